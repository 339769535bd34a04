# Synthetic cells for the layout check tests

import math

import klayout.db as db

ACT, POLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
M1, V1, M2, V2, M3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
M2_TEXT = (10, 25)

GATE_L_UM = 0.13
ROW_W_UM = 1.0
STRIP_UM = 0.36
PITCH_UM = GATE_L_UM + STRIP_UM
BREAK_UM = 0.30
CONT_UM = 0.16
RING_PITCH_UM = 0.34
RING_W_UM = 0.30
ROW_GAP_UM = 1.2
BUS_FIRST_UM = 1.0
BUS_STEP_UM = 0.5

DEFAULT_ROWS = ["DAABBBBAAD", "DBBAAAABBD"]
KNOWN_KEYS = {"rows", "kind", "rings", "devices", "drop", "shift_um", "offset", "jog", "float_dummy", "reverse",
              "cell"}
RING_KEYS = {"kind", "contact_gap_um", "pitch_um", "activ_gap", "metal_gap", "open", "drop_corner", "no_well",
             "in_well", "half_implant"}


class CaseError(ValueError):
    """A case's drawing parameters cannot be drawn."""


class Cell:
    """A flat cell drawn in um on the SG13G2 layers that the check reads."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        box = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.top.shapes(self.layout.layer(*layer)).insert(box)

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def region(self, layer, region):
        self.top.shapes(self.layout.layer(*layer)).insert(region)

    def text(self, layer, name, x, y):
        self.top.shapes(self.layout.layer(*layer)).insert(db.DText(name, db.DTrans(x, y)))

    def write(self, path):
        self.layout.write(str(path))
        return path


def um_region(*boxes):
    """Merged region of boxes (x0, y0, x1, y1) in um, at 1 nm database units."""
    return db.Region([db.DBox(*b).to_itype(0.001) for b in boxes]).merged()


def strip_nets(island, source):
    """Nets of the diffusion strips of one island, left to right: the source at both sides of a dummy and
    at the island's ends, a device's drain between the two fingers of a pair."""
    nets = [source]
    for dev in island:
        left = nets[-1]
        if dev == "D":
            if left != source:
                raise CaseError(f"a dummy in '{''.join(island)}' stands beside a drain")
            nets.append(source)
        elif left == source:
            nets.append("d" + dev.lower())
        elif left == "d" + dev.lower():
            nets.append(source)
        else:
            raise CaseError(f"device {dev} in '{''.join(island)}' would share a strip with {left}")
    return nets


def plan_rows(params):
    """Row y positions and bus sides: even rows take their buses below, odd rows above."""
    rows = params.get("rows", DEFAULT_ROWS)
    plans, y = [], 0.0
    for index, pattern in enumerate(rows):
        if not pattern or set(pattern) - set("ABCDEFGH|"):
            raise CaseError(f"row pattern '{pattern}' holds other letters than A to H, D and |")
        islands = [list(piece) for piece in pattern.split("|")]
        if any(not piece for piece in islands):
            raise CaseError(f"row pattern '{pattern}' has an empty piece")
        below = index % 2 == 0
        letters = sorted({d for piece in islands for d in piece if d != "D"})
        nets = ["s"] + [f"{kind}{d.lower()}" for d in letters for kind in ("g", "d")]
        stack = BUS_FIRST_UM + BUS_STEP_UM * len(nets)
        if below:
            y += stack
        plans.append({"index": index, "islands": islands, "y": y, "below": below, "nets": nets})
        y += ROW_W_UM + (stack if not below else 0.0) + ROW_GAP_UM
    return plans


def bus_y(plan, net):
    """Metal2 bus of a net of one row, on the row's bus side."""
    k = plan["nets"].index(net)
    if plan["below"]:
        return plan["y"] - BUS_FIRST_UM - BUS_STEP_UM * k
    return plan["y"] + ROW_W_UM + BUS_FIRST_UM + BUS_STEP_UM * k


def draw_rows(cell, params, source):
    """Every row: islands of shared diffusion, gates with their contacts, strips run to their buses."""
    drop = {tuple(d) for d in params.get("drop", [])}
    shift = params.get("shift_um", {})
    offset = params.get("offset")
    jog = params.get("jog")
    floating = tuple(params["float_dummy"]) if "float_dummy" in params else None
    plans = plan_rows(params)
    wires = []
    for plan in plans:
        y0 = plan["y"]
        out = -1 if plan["below"] else 1
        edge = y0 if plan["below"] else y0 + ROW_W_UM
        ymid = y0 + ROW_W_UM / 2
        ygate = edge + out * 0.54
        x = 0.0
        fingers = sum(len(p) for p in plan["islands"])
        position = 0
        for number, island in enumerate(plan["islands"]):
            dy = offset["dy_um"] if offset and [offset["row"], offset["island"]] == [plan["index"], number] else 0.0
            nets = strip_nets(island, source)
            ends = {0: "left", fingers - 1: "right"}
            float_here = [ends.get(position + i) for i, d in enumerate(island) if d == "D"]
            is_float = floating is not None and floating[0] == plan["index"] and floating[1] in float_here
            if is_float:
                if len(island) != 1:
                    raise CaseError("a floating dummy must stand alone on its island (put | beside it)")
                nets = ["float", "float"]
            width = STRIP_UM + len(island) * PITCH_UM
            cell.box(ACT, x, y0 + dy, x + width, y0 + ROW_W_UM + dy)
            if jog and [jog["row"], jog["island"]] == [plan["index"], number]:
                cell.box(ACT, x, y0 + dy + ROW_W_UM, x + STRIP_UM, y0 + dy + ROW_W_UM + 0.1)
            for k, net in enumerate(nets):
                xs = x + k * PITCH_UM + STRIP_UM / 2
                cell.square(CONT, xs, ymid + dy, CONT_UM)
                cell.square(M1, xs, ymid + dy, CONT_UM)
                target = ygate if net == "float" else bus_y(plan, net)
                wires.append((plan, net, xs, ymid + dy, target))
            for i, dev in enumerate(island):
                end = ends.get(position + i)
                if dev == "D" and (plan["index"], end) in drop:
                    continue
                xg = x + STRIP_UM + i * PITCH_UM + GATE_L_UM / 2 + shift.get(dev, 0.0)
                cell.box(POLY, xg - GATE_L_UM / 2, y0 + dy - 0.18, xg + GATE_L_UM / 2, y0 + dy + ROW_W_UM + 0.18)
                cell.box(POLY, xg - GATE_L_UM / 2, edge + dy, xg + GATE_L_UM / 2, ygate)
                cell.square(POLY, xg, ygate, 0.30)
                cell.square(CONT, xg, ygate, CONT_UM)
                cell.square(M1, xg, ygate, CONT_UM)
                if dev == "D" and is_float:
                    xl, xr = x + STRIP_UM / 2, x + STRIP_UM / 2 + PITCH_UM
                    cell.box(M1, xl - 0.08, ygate - 0.08, xr + 0.08, ygate + 0.08)
                    continue
                net = source if dev == "D" else "g" + dev.lower()
                wires.append((plan, net, xg, ygate, bus_y(plan, net)))
            position += len(island)
            x += width + BREAK_UM
    return plans, wires


def draw_wires(cell, wires, reverse):
    """Metal1 from each contact to its bus and a via1 there (a floating strap stops at its gate)."""
    for plan, net, x, y, target in reversed(wires) if reverse else wires:
        cell.box(M1, x - 0.08, y, x + 0.08, target)
        if net != "float":
            cell.square(V1, x, target, 0.19)
            cell.square(M1, x, target, 0.29)


def draw_buses(cell, plans, source_name, x_right):
    """Metal2 buses of every row, joined net by net through metal3 verticals left of the rows; the
    buses are labelled, the source bus with the rail's name."""
    order = []
    for plan in plans:
        order += [n for n in plan["nets"] if n not in order]
    x_left = -1.0 - 0.4 * len(order) - 0.3
    for k, net in enumerate(order):
        xv = -1.0 - 0.4 * k
        ys = [bus_y(plan, net) for plan in plans if net in plan["nets"]]
        for y in ys:
            cell.box(M2, x_left, y - 0.1, x_right, y + 0.1)
            cell.text(M2_TEXT, source_name if net == "s" else net, x_left + 0.1, y)
            if len(ys) > 1:
                cell.square(V2, xv, y, 0.19)
        if len(ys) > 1:
            cell.box(M3, xv - 0.1, min(ys) - 0.1, xv + 0.1, max(ys) + 0.1)
    return x_left, [bus_y(plan, "s") for plan in plans]


def ring_sites(n, pitch, contact_gap_um):
    """Contact positions (um from the first) along one side; a changed gap shifts the contacts after the
    middle one, all but the corner one."""
    pos = [k * pitch for k in range(n + 1)]
    if contact_gap_um is not None:
        extra = contact_gap_um - (pitch - CONT_UM)
        pos = [p + extra if n // 2 <= k < n else p for k, p in enumerate(pos)]
    return pos


def draw_ring(cell, box, ring):
    """A ring whose contact centres stand on a grid of whole pitches around box, metal1 over it, p+ or
    n+; optional faults: a contact gap on the bottom side, the bottom left corner contact left out, a cut
    in the right side's diffusion, in the top side's metal1, or in all three on the right side, p+ implant
    on the left half only, a p+ ring in an n-well (an n+ ring's well is left out by the caller)."""
    unknown = set(ring) - RING_KEYS
    if unknown:
        raise CaseError(f"unknown ring parameter(s): {', '.join(sorted(unknown))}")
    pitch = ring.get("pitch_um", RING_PITCH_UM)
    half = RING_W_UM / 2
    nx = math.ceil((box[2] - box[0] + 2 * half) / pitch)
    ny = math.ceil((box[3] - box[1] + 2 * half) / pitch)
    x0, y0 = round(box[0] - half, 3), round(box[1] - half, 3)
    x1, y1 = x0 + nx * pitch, y0 + ny * pitch
    sides = [(x0 - half, y0 - half, x1 + half, y0 + half), (x0 - half, y1 - half, x1 + half, y1 + half),
             (x0 - half, y0 - half, x0 + half, y1 + half), (x1 - half, y0 - half, x1 + half, y1 + half)]
    xm, ym = (x0 + x1) / 2, (y0 + y1) / 2
    right_cut = (x1 - 0.5, ym - 0.5, x1 + 0.5, ym + 0.5)
    cuts = {ACT: [], M1: [], PSD: []}
    if ring.get("activ_gap"):
        cuts[ACT].append(right_cut)
    if ring.get("metal_gap"):
        cuts[M1].append((xm - 0.3, y1 - 0.5, xm + 0.3, y1 + 0.5))
    if ring.get("open"):
        for layer in cuts:
            cuts[layer].append(right_cut)
    kind = ring.get("kind", "p")
    if kind not in ("p", "n"):
        raise CaseError(f"ring kind must be p or n, got '{kind}'")
    layers = (ACT, PSD, M1) if kind == "p" else (ACT, M1)
    for layer in layers:
        shape = um_region(*sides)
        for cut in cuts[layer]:
            shape -= um_region(cut)
        if layer == PSD and ring.get("half_implant"):
            shape &= um_region((x0 - half, y0 - half, xm, y1 + half))
        cell.region(layer, shape)
    if ring.get("in_well"):
        cell.region(NWELL, um_region(*sides).sized(310))
    sites = [(x0 + p, y0) for p in ring_sites(nx, pitch, ring.get("contact_gap_um"))]
    sites += [(x0 + p, y1) for p in ring_sites(nx, pitch, None)]
    sites += [(x, y0 + p) for x in (x0, x1) for p in ring_sites(ny, pitch, None)[1:-1]]
    cut_contacts = ring.get("activ_gap") or ring.get("open")
    for x, y in sites:
        if cut_contacts and abs(x - x1) < 0.5 and abs(y - ym) < 0.5:
            continue
        if ring.get("drop_corner") and abs(x - x0) < 1e-6 and abs(y - y0) < 1e-6:
            continue
        cell.square(CONT, x, y, CONT_UM)
    return (x0 - half, y0 - half, x1 + half, y1 + half), x0


def draw_case(path, params):
    """Draw one case's cell into a GDS file: rows of a common-source quad (or any pattern), buses, rings
    from the inside out, n-well and p+ implant; returns the path."""
    unknown = set(params) - KNOWN_KEYS
    if unknown:
        raise CaseError(f"unknown drawing parameter(s): {', '.join(sorted(unknown))}")
    kind = params.get("kind", "n")
    if kind not in ("n", "p"):
        raise CaseError(f"device kind must be n or p, got '{kind}'")
    rings = params.get("rings", [{"kind": "p"}])
    source_name = "vss" if kind == "n" else "vdd"
    cell = Cell(params.get("cell", "quad_test"))

    # Devices and buses
    source_buses = []
    if params.get("devices", True):
        plans, wires = draw_rows(cell, params, "s")
        draw_wires(cell, wires, params.get("reverse", False))
        devices = db.Region(cell.top.begin_shapes_rec(cell.layout.layer(*ACT))).bbox().to_dtype(0.001)
        x_left, source_buses = draw_buses(cell, plans, source_name, devices.right + 0.3)
        if kind == "p":
            cell.box(PSD, devices.left - 0.18, devices.bottom - 0.18, devices.right + 0.18, devices.top + 0.18)
        content = db.Region()
        for layer in (ACT, POLY, M1, M2, M3):
            content += db.Region(cell.top.begin_shapes_rec(cell.layout.layer(*layer)))
        bbox = content.bbox().to_dtype(0.001)
        outer = (bbox.left - 1.0, bbox.bottom - 1.0, bbox.right + 1.0, bbox.top + 1.0)
    else:
        outer = (0.0, 0.0, 10.0, 10.0)

    # Rings from the inside out
    # An n+ ring gets an n-well 0.31 um wider on both edges, and over all inside it unless it holds NMOS.
    inner_x = None
    for ring in rings:
        ring_box, centre_x = draw_ring(cell, outer, ring)
        inner_x = centre_x if inner_x is None else inner_x
        if ring.get("kind", "p") == "n" and not ring.get("no_well"):
            well = um_region((ring_box[0] - 0.31, ring_box[1] - 0.31, ring_box[2] + 0.31, ring_box[3] + 0.31))
            if kind == "n":
                inside = RING_W_UM + 0.31
                well -= um_region((ring_box[0] + inside, ring_box[1] + inside,
                                   ring_box[2] - inside, ring_box[3] - inside))
            cell.region(NWELL, well)
        outer = (ring_box[0] - 1.0, ring_box[1] - 1.0, ring_box[2] + 1.0, ring_box[3] + 1.0)

    # Tie the source buses to the innermost ring
    if inner_x is not None:
        for y in source_buses:
            cell.box(M2, inner_x - 0.1, y - 0.1, x_left, y + 0.1)
            cell.square(V1, inner_x, y, 0.19)

    # Put PMOS without an n+ ring in a well of their own
    if kind == "p" and source_buses and not any(r.get("kind", "p") == "n" for r in rings):
        cell.box(NWELL, devices.left - 0.5, devices.bottom - 0.5, devices.right + 0.5, devices.top + 0.5)
    return cell.write(path)
