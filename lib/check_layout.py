# lib/check_layout.py: balind's own layout check of what the kit's DRC and LVS cannot see: a closed, contacted
# guard ring, dummies at both ends of every device row, coincident centroids of the matched devices A and B.
# Reads GDS files (python lib/check_layout.py GDS...); writes one line per cell and check; exit 0 only on pass.

import os
import re
import sys

import numpy as np
import klayout.db as db

RULES_TCL = os.path.join(os.path.dirname(os.path.abspath(__file__)), "rules.tcl")


def rule_um(name, path=RULES_TCL):
    """One rule value from lib/rules.tcl (the generators' own table), by the kit's rule name."""
    with open(path) as f:
        for line in f:
            m = re.match(r"\s*(\S+)\s+([-+0-9.eE]+)\s*$", line)
            if m and m.group(1) == name:
                return float(m.group(2))
    raise KeyError(f"lib/check_layout.py: no rule named {name} in {path}")


GRID_UM = rule_um("grid")      # layout grid; the centroids of A and B may lie this far apart in x and in y
CNT_B1_UM = rule_um("Cnt.b1")  # the largest contact spacing allowed (large arrays): the widest gap in the ring
LAYERS = {           # IHP SG13G2 GDS layer/datatype
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "metal1": (8, 0),
    "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
}
TEXTS = {"metal1": (8, 25), "metal2": (10, 25), "metal3": (30, 25)}


class CannotCheck(Exception):
    """The file cannot be checked at all (missing, unreadable, no top cell, no devices)."""


def read_top(path):
    """Read a GDS file and return (layout, top cell), flattened; stops with a message on bad input."""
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


def loop_closed(region, gates):
    """True when some polygon of the region has a hole that holds every gate."""
    for poly in region.merged().each():
        for h in range(poly.holes()):
            hole = db.Region(db.Polygon(list(poly.each_point_hole(h))))
            if gates.not_inside(hole).is_empty():
                return True
    return False


def contacts_closed(contacts, gates, gap_dbu):
    """True when the contacts, each grown by half gap_dbu, join into a loop around the gates. Shapes are
    doubled first so that half a gap of odd dbu stays exact."""
    x2 = db.ICplxTrans(2.0)
    grown = contacts.transformed(x2).sized(gap_dbu, gap_dbu, 2).merged()
    return loop_closed(grown, gates.transformed(x2))


def widest_contact_gap_dbu(contacts, gates, limit_dbu):
    """The smallest gap (dbu) at which the contacts close a loop around the gates, i.e. the widest gap
    the ring's contacts leave; None when they close no loop at any gap up to the ring's size."""
    hi = limit_dbu
    top = max(contacts.bbox().width(), contacts.bbox().height())
    while not contacts_closed(contacts, gates, hi):
        if hi > top:
            return None
        hi *= 2
    lo = 0 if hi == limit_dbu else hi // 2
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if contacts_closed(contacts, gates, mid):
            hi = mid
        else:
            lo = mid
    return hi


def gap_places_um(contacts, gap_dbu, dbu):
    """Midpoints (um) of the neighbouring contact pairs that stand gap_dbu apart (the larger of the x and
    y gaps); a pair is neighbouring when no third contact is nearer (centre to centre) to both."""
    b = np.array([(c.left, c.bottom, c.right, c.top) for c in (p.bbox() for p in contacts.each())], float)
    mid = (b[:, :2] + b[:, 2:]) / 2.0
    places = set()
    for i in range(len(b)):
        gx = np.maximum(b[:, 0] - b[i, 2], b[i, 0] - b[:, 2])
        gy = np.maximum(b[:, 1] - b[i, 3], b[i, 1] - b[:, 3])
        for j in np.nonzero(np.maximum(gx, gy) == gap_dbu)[0]:
            dij = np.hypot(*(mid[j] - mid[i]))
            di = np.hypot(*(mid - mid[i]).T)
            dj = np.hypot(*(mid - mid[j]).T)
            if j > i and not np.any((di < dij) & (dj < dij)):
                x, y = (mid[i] + mid[j]) / 2.0 * dbu
                places.add((round(x, 3), round(y, 3)))
    return sorted(places)


def check_ring(regs, dbu):
    """Check 1: tie diffusion, its contacts and the metal1 over it each close a loop around all gates.
    Returns (figure text, list of faults)."""
    gates = regs["activ"] & regs["gatpoly"]
    tie = regs["activ"].not_interacting(regs["gatpoly"])
    faults = []
    if not loop_closed(tie, gates):
        faults.append("ring open: the tie diffusion (Activ) is no closed loop around the gates")
    if not loop_closed(regs["metal1"] & tie, gates):
        faults.append("ring open: the metal1 over the ring is no closed loop around the gates")
    contacts = regs["cont"].interacting(tie)
    limit_dbu = round(CNT_B1_UM / dbu)
    gap_dbu = widest_contact_gap_dbu(contacts, gates, limit_dbu) if not contacts.is_empty() else None
    if gap_dbu is None:
        faults.append("ring not contacted: the ring's contacts close no loop around the gates")
        return "none", faults
    gap_um = gap_dbu * dbu
    if gap_dbu > limit_dbu:
        places = gap_places_um(contacts, gap_dbu, dbu)
        at = ", ".join(f"({x:.3f}, {y:.3f})" for x, y in places[:4]) + (" ..." if len(places) > 4 else "")
        faults.append(f"ring not contacted: the ring's contacts leave a gap of {gap_um:.3f} um, "
                      f"over Cnt.b1 = {CNT_B1_UM:.3f} um, at {at} um")
    return f"{gap_um:.3f}", faults


def net_key(net, device, terminal):
    """Identity of a terminal's net; an open terminal is a net of its own."""
    return net.cluster_id if net is not None else ("open", device.id(), terminal)


def net_name(net):
    return net.expanded_name() if net is not None else "(open)"


def extract_fingers(layout, top, regs):
    """MOS fingers of the top cell with their nets and gate geometry (dbu), one dict per finger."""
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
        act = regs["activ"].interacting(shapes).bbox()
        nets = {k: dev.net_for_terminal(term[k]) for k in ("G", "S", "D")}
        keys = {k: net_key(n, dev, k) for k, n in nets.items()}
        fingers.append({
            "x": cx, "y": cy, "area": area, "row": (act.bottom, act.top), "kind": dev.device_class().name,
            "g": keys["G"], "sd": frozenset((keys["S"], keys["D"])),
            "names": {k: net_name(n) for k, n in nets.items()},
            "dummy": keys["G"] == keys["S"] == keys["D"],
        })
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


def rows_of(fingers):
    """Fingers grouped into rows by their Activ y-range, rows from the bottom up, fingers left to right."""
    rows = {}
    for f in fingers:
        rows.setdefault((f["kind"], f["row"]), []).append(f)
    return [sorted(rows[k], key=lambda f: f["x"]) for k in sorted(rows, key=lambda k: (k[1], k[0]))]


def describe(f):
    n = f["names"]
    return f"gate {n['G']}, source/drain {n['S']}/{n['D']}"


def check_dummies(fingers, dbu):
    """Check 2: the first and the last finger of every row are dummies. Returns (figure text, faults)."""
    rows = rows_of(fingers)
    faults = []
    for i, row in enumerate(rows, 1):
        y0, y1 = row[0]["row"]
        where = f"row {i} of {len(rows)} (y {y0 * dbu:.3f} to {y1 * dbu:.3f} um)"
        for end, f in (("left", row[0]), ("right", row[-1])):
            if not f["dummy"]:
                faults.append(f"no dummy at row end: {where}, {end} end: the finger there is on {describe(f)}")
    counts = " ".join(str(len(r)) for r in rows)
    return f"{len(rows)} (fingers {counts})", faults


def check_centroids(fingers, dbu):
    """Check 3: the gate-area-weighted centroids of A and B lie within one grid step in x and in y."""
    groups = {}
    for f in fingers:
        if not f["dummy"]:
            groups.setdefault((f["kind"], f["g"], f["sd"]), []).append(f)
    big = sorted(groups.values(), key=len, reverse=True)[:2]
    if len(big) < 2 or len(big[0]) != len(big[1]):
        sizes = ", ".join(str(len(g)) for g in big) or "none"
        return "none", [f"no matched pair: the largest groups of fingers on the same nets hold {sizes} fingers"]
    cen = []
    for g in big:
        w = np.array([f["area"] for f in g])
        xy = np.array([(f["x"], f["y"]) for f in g])
        cen.append((w[:, None] * xy).sum(axis=0) / w.sum() * dbu)
    dx, dy = cen[1] - cen[0]
    dist = float(np.hypot(dx, dy))
    figure = f"{dist:.3f} (dx {dx:.3f}, dy {dy:.3f})"
    gates = [g[0]["names"]["G"] for g in big]
    if max(abs(dx), abs(dy)) > GRID_UM + 1e-9:
        return figure, [f"centroids apart: A (gate {gates[0]}, {len(big[0])} fingers) at ({cen[0][0]:.3f}, "
                        f"{cen[0][1]:.3f}) um and B (gate {gates[1]}) at ({cen[1][0]:.3f}, {cen[1][1]:.3f}) um "
                        f"are {dist:.3f} um apart (dx {dx:.3f} um, dy {dy:.3f} um; limit {GRID_UM} um in x and y)"]
    return figure, []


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
    results = (("ring_gap_um", check_ring(regs, dbu)), ("rows", check_dummies(fingers, dbu)),
               ("centroid_apart_um", check_centroids(fingers, dbu)))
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
