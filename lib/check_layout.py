# Own layout check of guard rings, device rows and matched devices

import os
import re
import sys

import numpy as np
import klayout.db as db
from scipy.spatial import Delaunay, QhullError

RULES_TCL = os.path.join(os.path.dirname(os.path.abspath(__file__)), "rules.tcl")


def rule_um(name, path=RULES_TCL):
    """One rule value from lib/rules.tcl, by the kit's rule name."""
    with open(path) as f:
        for line in f:
            m = re.match(r"\s*(\S+)\s+([-+0-9.eE]+)\s*$", line)
            if m and m.group(1) == name:
                return float(m.group(2))
    raise KeyError(f"lib/check_layout.py: no rule named {name} in {path}")


GRID_UM = rule_um("grid")
CNT_B1_UM = rule_um("Cnt.b1")

# Diffusion pieces that overlap in y and stand closer than this in x form one device row.
ROW_GAP_UM = 1.0

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0), "metal1": (8, 0),
    "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
}
TEXTS = {"metal1": (8, 25), "metal2": (10, 25), "metal3": (30, 25)}


class CannotCheck(Exception):
    """The file cannot be checked at all (missing, unreadable, no top cell, no devices)."""


def read_top(path):
    """Read a GDS file and return (layout, top cell), flattened."""
    if not os.path.exists(path):
        raise CannotCheck("no such file")
    if not os.path.isfile(path):
        raise CannotCheck("not a file")
    if os.path.getsize(path) == 0:
        raise CannotCheck("empty file")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as err:  # klayout reports a garbled stream as RuntimeError
        raise CannotCheck(f"unreadable as GDS: {str(err).splitlines()[0]}")
    tops = layout.top_cells()
    if not tops:
        raise CannotCheck("no top cell")
    if len(tops) > 1:
        raise CannotCheck("more than one top cell: " + ", ".join(sorted(c.name for c in tops)))
    top = tops[0]
    layout.flatten(top.cell_index(), -1, True)
    if top.bbox().empty():
        raise CannotCheck(f"top cell {top.name} is empty")
    return layout, top


def layer_regions(layout, top):
    """Merged region of each drawing layer of the top cell."""
    return {name: db.Region(top.begin_shapes_rec(layout.layer(*ld))).merged() for name, ld in LAYERS.items()}


def where(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; {box.right * dbu:.3f}, {box.top * dbu:.3f}) um"


def point(x, y, dbu=1.0):
    return f"({x * dbu:.3f}, {y * dbu:.3f})"


def loop_closed(region, gates):
    """True when some polygon of the region has a hole that holds every gate."""
    for poly in region.merged().each():
        for h in range(poly.holes()):
            hole = db.Region(db.Polygon(list(poly.each_point_hole(h))))
            if gates.not_inside(hole).is_empty():
                return True
    return False


# --- guard rings ---

def find_rings(regs):
    """Every piece of tie diffusion whose bounding box holds gates is a ring; the other pieces are taps.
    A ring is closed when a hole of it holds every gate of its bounding box."""
    gates = regs["activ"] & regs["gatpoly"]
    tie = regs["activ"].not_interacting(regs["gatpoly"])
    rings = []
    for poly in tie.each():
        near = gates.interacting(db.Region(poly.bbox()))
        if near.is_empty():
            continue
        piece = db.Region(poly)
        holes = db.Region([db.Polygon(list(poly.each_point_hole(h))) for h in range(poly.holes())])
        if (piece - regs["psd"]).is_empty():
            kind = "p"
        elif (piece & regs["psd"]).is_empty():
            kind = "n"
        else:
            kind = "mixed"
        if (piece - regs["nwell"]).is_empty():
            well = "in"
        elif (piece & regs["nwell"]).is_empty():
            well = "out"
        else:
            well = "partly"
        rings.append({"piece": piece, "box": poly.bbox(), "holes": holes, "near": near, "kind": kind,
                      "well": well, "closed": not holes.is_empty() and near.not_inside(holes).is_empty()})
    return sorted(rings, key=lambda r: (r["box"].left, r["box"].bottom))


def gates_outside(gates, rings, kind):
    """Gates that lie in no hole of a closed ring of the given kind."""
    inside = db.Region()
    for ring in rings:
        if ring["closed"] and ring["kind"] == kind:
            inside += ring["holes"]
    return gates.not_inside(inside.merged())


def check_rings(rings, regs, dbu):
    """Every ring closed in diffusion and metal1, of the type its gates need: NMOS gates in a closed p+
    ring outside the n-well, PMOS gates in a closed n+ ring in the n-well."""
    faults = []
    for ring in rings:
        at = where(ring["box"], dbu)
        if not ring["closed"]:
            faults.append(f"ring open: the tie diffusion (Activ) at {at} is no closed loop around the gates")
        elif not loop_closed(regs["metal1"] & ring["piece"], ring["near"]):
            faults.append(f"ring open: the metal1 over the ring at {at} is no closed loop around the gates")
        if ring["kind"] == "mixed":
            faults.append(f"ring type: the ring at {at} is partly p+ and partly n+")
        elif ring["kind"] == "p" and ring["well"] != "out":
            how = "in" if ring["well"] == "in" else "partly in"
            faults.append(f"ring type: the p+ ring at {at} lies {how} an n-well")
        elif ring["kind"] == "n" and ring["well"] != "in":
            faults.append(f"ring type: the n+ ring at {at} is not inside an n-well")
    gates = regs["activ"] & regs["gatpoly"]
    for mos, kind, gs in (("NMOS", "p", gates - regs["psd"]), ("PMOS", "n", gates & regs["psd"])):
        out = gates_outside(gs, rings, kind)
        if not out.is_empty():
            c = out.bbox().center()
            held = [r["kind"] for r in rings if r["closed"] and r["kind"] != kind and
                    out.not_inside(r["holes"]).is_empty()]
            why = f" (a closed {held[0]}+ ring holds them)" if held else ""
            faults.append(f"gates outside a ring: {out.count()} {mos} gates lie in no closed {kind}+ ring{why}, "
                          f"around {point(c.x, c.y, dbu)} um")
    kinds = ", ".join(r["kind"] for r in rings)
    return f"{len(rings)} ({kinds})" if rings else "0", faults


def contact_edges(boxes):
    """Neighbouring contacts: the edges of a Delaunay triangulation of their centres, with the
    distance (dbu) between the two contacts' edges in any direction."""
    n = len(boxes)
    centres = (boxes[:, :2] + boxes[:, 2:]) / 2.0
    pairs = set()
    try:
        if n < 3:
            raise QhullError("too few points")
        for simplex in Delaunay(centres).simplices:
            for a in range(3):
                i, j = sorted((int(simplex[a]), int(simplex[(a + 1) % 3])))
                pairs.add((i, j))
    except QhullError:
        # Contacts in one line enclose nothing: neighbours along the line are enough.
        order = np.lexsort((centres[:, 1], centres[:, 0]))
        pairs = {tuple(sorted((int(a), int(b)))) for a, b in zip(order, order[1:])}
    pairs = np.array(sorted(pairs), dtype=int).reshape(-1, 2)
    a, b = boxes[pairs[:, 0]], boxes[pairs[:, 1]]
    gx = np.maximum(0.0, np.maximum(b[:, 0] - a[:, 2], a[:, 0] - b[:, 2]))
    gy = np.maximum(0.0, np.maximum(b[:, 1] - a[:, 3], a[:, 1] - b[:, 3]))
    return pairs, np.hypot(gx, gy)


def hull(points):
    """Convex hull of a few integer points (monotone chain), counter-clockwise."""
    pts = sorted(set(points))

    def half(seq):
        out = []
        for p in seq:
            while len(out) >= 2 and ((out[-1][0] - out[-2][0]) * (p[1] - out[-2][1]) -
                                     (out[-1][1] - out[-2][1]) * (p[0] - out[-2][0])) <= 0:
                out.pop()
            out.append(p)
        return out

    lower, upper = half(pts), half(reversed(pts))
    return lower[:-1] + upper[:-1]


def bridged(contacts, boxes, pairs, dist, limit):
    """The contacts with every neighbouring pair no further apart than limit joined by their hull."""
    region = contacts.dup()
    for (i, j), d in zip(pairs, dist):
        if d <= limit:
            corners = [(int(x), int(y)) for k in (i, j) for x in boxes[k, 0::2] for y in boxes[k, 1::2]]
            region.insert(db.Polygon([db.Point(x, y) for x, y in hull(corners)]))
    return region.merged()


def widest_contact_gap(contacts, gates):
    """The widest gap (dbu, edge to edge in any direction) that the ring's contacts leave: the least
    distance at which joining neighbouring contacts closes a loop around the gates; with the places of the
    pairs that stand that far apart. None when they close no loop at all."""
    boxes = np.array([(b.left, b.bottom, b.right, b.top) for b in (p.bbox() for p in contacts.each())], float)
    pairs, dist = contact_edges(boxes)

    # Step up through the distances: longer joins cross the ring's inside, so closing is not monotonic
    for gap in np.unique(dist):
        if loop_closed(bridged(contacts, boxes, pairs, dist, gap), gates):
            break
    else:
        return None, []
    at = [pairs[k] for k in np.nonzero(np.abs(dist - gap) < 1e-6)[0]]
    places = sorted({(round((boxes[i, 0] + boxes[i, 2] + boxes[j, 0] + boxes[j, 2]) / 4.0),
                      round((boxes[i, 1] + boxes[i, 3] + boxes[j, 1] + boxes[j, 3]) / 4.0)) for i, j in at})
    return float(gap), places


def check_contacts(rings, regs, dbu):
    """Every ring's contacts close a loop with no gap over Cnt.b1; the figure is the widest gap of all
    rings."""
    faults, widest = [], None
    limit = CNT_B1_UM / dbu
    for ring in rings:
        at = where(ring["box"], dbu)
        contacts = regs["cont"].interacting(ring["piece"])
        gap, places = widest_contact_gap(contacts, ring["near"]) if not contacts.is_empty() else (None, [])
        if gap is None:
            faults.append(f"ring not contacted: the contacts of the ring at {at} close no loop around the gates")
            continue
        widest = gap if widest is None else max(widest, gap)
        if gap > limit + 1e-6:
            spots = ", ".join(point(x, y, dbu) for x, y in places[:4]) + (" ..." if len(places) > 4 else "")
            faults.append(f"ring not contacted: the contacts of the ring at {at} leave a gap of "
                          f"{gap * dbu:.3f} um, over Cnt.b1 = {CNT_B1_UM:.3f} um, at {spots} um")
    return ("none" if widest is None else f"{widest * dbu:.3f}"), faults


# --- devices ---

def net_key(net, device, terminal):
    """Identity of a terminal's net; an open terminal is a net of its own."""
    return net.cluster_id if net is not None else ("open", device.id(), terminal)


def net_name(net):
    return net.expanded_name() if net is not None else "(open)"


def extract_fingers(layout, top, regs):
    """MOS fingers of the top cell with their nets, gate geometry (dbu) and diffusion piece; a dummy
    (gate, source and drain on one net) also says whether that net reaches a rail, a port or a device."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    lay = {name: l2n.make_layer(layout.layer(*ld), name) for name, ld in LAYERS.items()}
    txt = {name: l2n.make_text_layer(layout.layer(*ld), name + "_text") for name, ld in TEXTS.items()}
    gate = lay["activ"] & lay["gatpoly"]
    sd = lay["activ"] - lay["gatpoly"]
    pgate = gate & lay["psd"]
    ngate = gate - lay["psd"]
    for region, name in ((gate, "gate"), (sd, "sd"), (pgate, "pgate"), (ngate, "ngate")):
        l2n.register(region, name)
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("NMOS"), {"SD": sd, "G": ngate, "P": lay["gatpoly"]})
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("PMOS"), {"SD": sd, "G": pgate, "P": lay["gatpoly"]})

    # Connect diffusion, poly and the metal stack
    chain = ("metal1", "via1", "metal2", "via2", "metal3")
    for name in chain + ("gatpoly", "cont"):
        l2n.connect(lay[name])
    l2n.connect(sd)
    l2n.connect(sd, lay["cont"])
    l2n.connect(lay["gatpoly"], lay["cont"])
    l2n.connect(lay["cont"], lay["metal1"])
    for a, b in zip(chain, chain[1:]):
        l2n.connect(lay[a], lay[b])
    for name, t in txt.items():
        l2n.connect(lay[name], t)
    l2n.extract_netlist()  # devices are not combined: one device per finger

    # Read each finger
    circuit = l2n.netlist().top_circuit()
    fingers = []
    for dev in circuit.each_device() if circuit is not None else []:
        term = {t.name: t.id() for t in dev.device_class().terminal_definitions()}
        shapes = db.Region()
        for r in l2n.shapes_of_terminal(dev.terminal_ref(term["G"])).values():
            shapes += r
        shapes.merge()
        pts = [np.array([(p.x, p.y) for p in poly.each_point_hull()], float) for poly in shapes.each()]
        area, cx, cy = polygon_moments(pts)
        island = regs["activ"].interacting(shapes)
        nets = {k: dev.net_for_terminal(term[k]) for k in ("G", "S", "D")}
        keys = {k: net_key(n, dev, k) for k, n in nets.items()}
        gbox = shapes.bbox()
        fingers.append({
            "x": cx, "y": cy, "area": area, "kind": dev.device_class().name,
            "island": island.bbox(), "island_box": island.count() == 1 and next(island.each()).is_box(),
            "size": (gbox.height(), gbox.width()), "gbox": gbox, "gspan": (gbox.bottom, gbox.top),
            "g": keys["G"], "sd": frozenset((keys["S"], keys["D"])), "net": nets["G"],
            "names": {k: net_name(n) for k, n in nets.items()},
            "dummy": keys["G"] == keys["S"] == keys["D"],
        })

    # Find the nets that tie a dummy down: a rail's diffusion, a port label or a working device
    tie = regs["activ"].not_interacting(regs["gatpoly"])
    working = {k for f in fingers if not f["dummy"] for k in (f["g"], *f["sd"])}
    for f in fingers:
        if f["dummy"]:
            net = f["net"]
            labelled = net is not None and bool(net.name)
            railed = net is not None and not l2n.shapes_of_net(net, sd, True).interacting(tie).is_empty()
            f["tied"] = labelled or railed or f["g"] in working
    return fingers


def polygon_moments(hulls):
    """Total area and centroid of polygons given as arrays of hull points (shoelace)."""
    area = cx = cy = 0.0
    for p in hulls:
        x, y = p[:, 0], p[:, 1]
        xn, yn = np.roll(x, -1), np.roll(y, -1)
        cross = x * yn - xn * y
        area += cross.sum() / 2.0
        cx += ((x + xn) * cross).sum() / 6.0
        cy += ((y + yn) * cross).sum() / 6.0
    if area == 0.0:
        return 0.0, 0.0, 0.0
    return abs(area), cx / area, cy / area


def rows_of(fingers, dbu):
    """Fingers grouped into rows: diffusion pieces of one kind that overlap in y and stand less than
    ROW_GAP_UM apart in x; rows from the bottom up, fingers left to right."""
    pieces = sorted({(f["kind"], f["island"].left, f["island"].bottom, f["island"].right, f["island"].top)
                     for f in fingers})
    parent = list(range(len(pieces)))

    def root(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    gap = ROW_GAP_UM / dbu
    for i, a in enumerate(pieces):
        for j, b in enumerate(pieces[:i]):
            overlap_y = min(a[4], b[4]) > max(a[2], b[2])
            apart_x = max(a[1] - b[3], b[1] - a[3])
            if a[0] == b[0] and overlap_y and apart_x < gap:
                parent[root(i)] = root(j)
    row_of = {p: root(i) for i, p in enumerate(pieces)}
    rows = {}
    for f in fingers:
        b = f["island"]
        rows.setdefault(row_of[(f["kind"], b.left, b.bottom, b.right, b.top)], []).append(f)
    rows = [sorted(r, key=lambda f: f["x"]) for r in rows.values()]
    return sorted(rows, key=lambda r: (min(f["island"].bottom for f in r), r[0]["x"]))


def dogbone(finger, row, dbu):
    """True when the finger's diffusion piece is a dogbone: every gate on it spans one y range, narrower than
    the piece and centred on it, as a finger too narrow for its contacts is drawn."""
    b = finger["island"]
    spans = {f["gspan"] for f in row if f["island"] == b}
    if len(spans) != 1:
        return False
    low, high = spans.pop()
    return high - low < b.height() and abs((low + high) - (b.bottom + b.top)) <= 2 * GRID_UM / dbu


def describe(f):
    n = f["names"]
    return f"gate {n['G']}, source/drain {n['S']}/{n['D']}"


def check_rows(fingers, dbu):
    """Every row straight (one height, rectangular pieces) and ending in a dummy at both ends; every
    dummy tied to a rail, a port or a device."""
    rows = rows_of(fingers, dbu)
    faults = []
    for i, row in enumerate(rows, 1):
        y0 = min(f["island"].bottom for f in row)
        y1 = max(f["island"].top for f in row)
        name = f"row {i} of {len(rows)} (y {y0 * dbu:.3f} to {y1 * dbu:.3f} um)"
        spans = sorted({(f["island"].bottom, f["island"].top) for f in row})
        if len(spans) > 1:
            heights = ", ".join(f"{a * dbu:.3f} to {b * dbu:.3f}" for a, b in spans)
            faults.append(f"row not aligned: {name} holds diffusion at y {heights} um")
        for f in row:
            if not f["island_box"] and not dogbone(f, row, dbu):
                faults.append(f"row not straight: the diffusion of {name} at {where(f['island'], dbu)} "
                              f"is no rectangle")
                break
        for end, f in (("left", row[0]), ("right", row[-1])):
            if not f["dummy"]:
                faults.append(f"no dummy at row end: {name}, {end} end: the finger there is on {describe(f)}")
        for f in row:
            if f["dummy"] and not f["tied"]:
                faults.append(f"dummy floating: {name}, the dummy at x {f['x'] * dbu:.3f} um has gate, source and "
                              f"drain on net {f['names']['G']}, which reaches no rail, port or device")
    counts = " ".join(str(len(r)) for r in rows)
    return f"{len(rows)} (fingers {counts})", faults


def end_sides(fingers):
    """For each finger (by id), how many of its sides face the end of its diffusion piece."""
    pieces = {}
    for f in fingers:
        b = f["island"]
        pieces.setdefault((f["kind"], b.left, b.bottom, b.right, b.top), []).append(f)
    sides = {}
    for piece in pieces.values():
        piece.sort(key=lambda f: f["x"])
        for k, f in enumerate(piece):
            sides[id(f)] = (k == 0) + (k == len(piece) - 1)
    return sides


def matched_pairs(groups):
    """Pairs of groups that are matched devices: one kind, as many fingers, the same finger sizes, and
    interleaved (their gate areas' bounding boxes overlap)."""
    pairs = []
    for i, a in enumerate(groups):
        for b in groups[i + 1:]:
            if a["kind"] != b["kind"] or len(a["fingers"]) != len(b["fingers"]) or a["sizes"] != b["sizes"]:
                continue
            if a["box"].overlaps(b["box"]):
                pairs.append((a, b))
    return pairs


def check_matching(fingers, dbu):
    """Every matched pair: gate-area-weighted centroids within one grid step in x and in y, and as many
    finger sides at a diffusion end."""
    found = {}
    for f in fingers:
        if not f["dummy"]:
            found.setdefault((f["kind"], f["g"], f["sd"]), []).append(f)
    groups = []
    for (kind, _, _), members in found.items():
        box = db.Box()
        for f in members:
            box += f["gbox"]
        w = np.array([f["area"] for f in members])
        xy = np.array([(f["x"], f["y"]) for f in members])
        groups.append({"kind": kind, "fingers": members, "box": box, "gate": members[0]["names"]["G"],
                       "sizes": sorted(f["size"] for f in members),
                       "centre": (w[:, None] * xy).sum(axis=0) / w.sum() * dbu})
    groups.sort(key=lambda g: (g["gate"], g["box"].left, g["box"].bottom))
    pairs = matched_pairs(groups)
    if not pairs:
        sizes = ", ".join(str(len(g["fingers"])) for g in groups) or "none"
        return "none", [f"no matched pair: no two interleaved groups of fingers of one kind, count and size "
                        f"(the groups hold {sizes} fingers)"]
    sides = end_sides(fingers)
    faults, worst = [], None
    for a, b in pairs:
        dx, dy = b["centre"] - a["centre"]
        if worst is None or max(abs(dx), abs(dy)) > max(abs(worst[0]), abs(worst[1])):
            worst = (dx, dy)
        if max(abs(dx), abs(dy)) > GRID_UM + 1e-9:
            ca, cb = a["centre"], b["centre"]
            faults.append(f"centroids apart: A (gate {a['gate']}, {len(a['fingers'])} fingers) at "
                          f"({ca[0]:.3f}, {ca[1]:.3f}) um and B (gate {b['gate']}) at ({cb[0]:.3f}, {cb[1]:.3f}) um "
                          f"are {float(np.hypot(dx, dy)):.3f} um apart (dx {dx:.3f} um, dy {dy:.3f} um; "
                          f"limit {GRID_UM} um in x and y)")
        ends_a = sum(sides[id(f)] for f in a["fingers"])
        ends_b = sum(sides[id(f)] for f in b["fingers"])
        if ends_a != ends_b:
            faults.append(f"unequal diffusion ends: A (gate {a['gate']}) has {ends_a} finger sides at a diffusion "
                          f"end, B (gate {b['gate']}) has {ends_b}")
    dx, dy = worst
    return f"{float(np.hypot(dx, dy)):.3f} (dx {dx:.3f}, dy {dy:.3f})", faults


def row_pitch(row):
    """The least centre-to-centre step between neighbouring fingers of a row (dbu)."""
    xs = sorted(f["x"] for f in row)
    steps = [b - a for a, b in zip(xs, xs[1:]) if b - a > 0]
    return min(steps) if steps else None


def check_mirror_rows(fingers, dbu):
    """Every device of every row of a mirror: its centroid within half a finger pitch of the centre of the
    row's working fingers; the figure is the worst offset in pitches."""
    faults, worst = [], None
    rows = rows_of(fingers, dbu)
    for i, row in enumerate(rows, 1):
        working = [f for f in row if not f["dummy"]]
        pitch = row_pitch(row)
        if not working or pitch is None:
            faults.append(f"row without working fingers: row {i} of {len(rows)} holds no device beside its dummies")
            continue
        centre = (min(f["x"] for f in working) + max(f["x"] for f in working)) / 2.0
        devices = {}
        for f in working:
            devices.setdefault((f["g"], f["sd"]), []).append(f)
        for members in devices.values():
            w = np.array([f["area"] for f in members])
            x = float((w * np.array([f["x"] for f in members])).sum() / w.sum())
            off = abs(x - centre) / pitch
            worst = off if worst is None else max(worst, off)
            if abs(x - centre) > pitch / 2.0 + 1e-6:
                faults.append(f"off the row centre: in row {i} of {len(rows)} the device on "
                              f"{describe(members[0])} ({len(members)} fingers) has its centroid at x "
                              f"{x * dbu:.3f} um, {abs(x - centre) * dbu:.3f} um from the row centre "
                              f"{centre * dbu:.3f} um (limit half a pitch, {pitch * dbu / 2.0:.3f} um)")
    return ("none" if worst is None else f"{worst:.3f}"), faults


def check_halves(fingers, dbu):
    """The halves of a varactor array: one half passes alone; two interleaved halves must share their
    centroid within one grid step; two halves side by side (each in a well of its own) must be alike and
    level, with their centroids within one grid step in y. Figures are the right half less the left."""
    groups = {}
    for f in fingers:
        if not f["dummy"]:
            groups.setdefault((f["kind"], f["g"], f["sd"]), []).append(f)
    if len(groups) == 1:
        return "one half", []
    if len(groups) != 2:
        return "none", [f"not two halves: the array holds {len(groups)} groups of working fingers"]
    (a, b) = sorted(groups.values(), key=lambda g: (min(f["gbox"].left for f in g), min(f["gbox"].bottom for f in g)))
    box = [db.Box(), db.Box()]
    centre = []
    for k, members in enumerate((a, b)):
        for f in members:
            box[k] += f["gbox"]
        w = np.array([f["area"] for f in members])
        centre.append((w[:, None] * np.array([(f["x"], f["y"]) for f in members])).sum(axis=0) / w.sum() * dbu)
    dx, dy = centre[1] - centre[0]
    if sorted(f["size"] for f in a) != sorted(f["size"] for f in b):
        return "none", [f"halves unlike: the halves hold {len(a)} and {len(b)} fingers of unequal sizes"]
    if box[0].overlaps(box[1]):
        figure = f"{float(np.hypot(dx, dy)):.3f} (dx {dx:.3f}, dy {dy:.3f})"
        if max(abs(dx), abs(dy)) > GRID_UM + 1e-9:
            return figure, [f"centroids apart: the interleaved halves' centroids are {float(np.hypot(dx, dy)):.3f} um "
                            f"apart (dx {dx:.3f} um, dy {dy:.3f} um; limit {GRID_UM} um in x and y)"]
        return figure, []
    figure = f"side by side (dx {dx:.3f}, dy {dy:.3f})"
    if abs(dy) > GRID_UM + 1e-9:
        return figure, [f"centroids apart: the halves side by side are not level (dy {dy:.3f} um; limit {GRID_UM} um)"]
    return figure, []


# Each cell family's placement check, by the top cell's name
FAMILIES = {"quad_": ("centroid_apart_um", check_matching), "mirror_": ("row_offset_pitch", check_mirror_rows),
            "var_": ("halves_apart_um", check_halves)}


def family(name):
    for prefix, rule in FAMILIES.items():
        if name.startswith(prefix):
            return rule
    raise CannotCheck(f"top cell {name} is of no known family (its name must begin {', '.join(FAMILIES)})")


def check_file(path):
    """All checks of one file: returns (lines, passed); CannotCheck when it cannot run."""
    layout, top = read_top(path)
    dbu = layout.dbu
    regs = layer_regions(layout, top)
    if (regs["activ"] & regs["gatpoly"]).is_empty():
        raise CannotCheck(f"no devices: no gate (GatPoly over Activ) in top cell {top.name}")
    fingers = extract_fingers(layout, top, regs)
    if not fingers:
        raise CannotCheck(f"no devices extracted in top cell {top.name}")
    if regs["activ"].not_interacting(regs["gatpoly"]).is_empty():
        raise CannotCheck(f"no ring: no tie diffusion (Activ without gates) in top cell {top.name}")
    label, placement = family(top.name)
    rings = find_rings(regs)
    results = (("rings", check_rings(rings, regs, dbu)), ("ring_gap_um", check_contacts(rings, regs, dbu)),
               ("rows", check_rows(fingers, dbu)), (label, placement(fingers, dbu)))
    lines, ok = [], True
    for name, (figure, faults) in results:
        verdict = "pass" if not faults else "FAIL: " + "; ".join(faults)
        lines.append(f"{top.name} {name} = {figure}  {verdict}")
        ok = ok and not faults
    return lines, ok


def main(argv):
    if not argv:
        print("usage: python lib/check_layout.py GDS [GDS ...]", file=sys.stderr)
        print("LAYOUT CHECK FAIL")
        return 2
    status = 0
    for path in argv:
        print(f"checking {path}", file=sys.stderr)
        try:
            lines, ok = check_file(path)
        except CannotCheck as err:
            lines, ok, status = [f"{path}: cannot check: {err}"], False, 2
        except Exception as err:  # a crash is a failure that names the file, never a pass
            lines, ok, status = [f"{path}: cannot check: crash: {type(err).__name__}: {err}"], False, 2
        for line in lines:
            print(line)
        if not ok and status == 0:
            status = 1
    print("LAYOUT CHECK PASS" if status == 0 else "LAYOUT CHECK FAIL")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
