# tests/test_check_layout.py: pytest of lib/check_layout.py on small synthetic GDS cells drawn here with
# klayout.db (a clean quad in its guard ring, then one fault each) and on bad input; the built cells are
# checked by make check-layout. Writes its fixtures to pytest's tmp_path only.

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "lib" / "check_layout.py"

PITCH_UM = 1.2                 # one finger (own Activ island) every PITCH_UM
W_UM, ROW2_Y_UM = 1.0, 3.0     # finger width; bottom of the upper row (the lower row stands at y = 0)
ROWS = ("DAABBBBAAD", "DBBAAAABBD")
NETS = ("ga", "gb", "da", "db", "sa", "sb")
CPITCH_UM, CONT_UM = 0.34, 0.16  # ring contacts: 0.16 squares 0.18 apart
ACT, POLY, CONT, PSD, M1, V1, M2, V2, M3 = (1, 0), (5, 0), (6, 0), (14, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)


def run(*paths):
    r = subprocess.run([sys.executable, str(CHECK), *map(str, paths)], capture_output=True, text=True, cwd=ROOT)
    return r.returncode, r.stdout + r.stderr


class Cell:
    """A flat cell drawn in um on the SG13G2 layers that the check reads."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("quad_test")

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layout.layer(*layer)).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def sq(self, layer, x, y, a):
        self.box(layer, x - a / 2, y - a / 2, x + a / 2, y + a / 2)

    def write(self, path):
        self.layout.write(str(path))
        return path


def bus_y(row, net):
    """Metal2 bus of a net: below the lower row, above the upper row."""
    k = NETS.index(net)
    return -1.0 - 0.5 * k if row == 0 else ROW2_Y_UM + W_UM + 1.0 + 0.5 * k


def draw_finger(c, row, x0, dev):
    """One finger on its own island at x0: gate contacted beyond the active on its buses' side, source and
    drain contacted and run in metal1 to their buses (a dummy: all three strapped together instead)."""
    y0 = 0.0 if row == 0 else ROW2_Y_UM
    out = -1 if row == 0 else 1                    # towards the buses
    edge = y0 if row == 0 else y0 + W_UM
    ym = y0 + W_UM / 2
    c.box(ACT, x0, y0, x0 + 0.81, y0 + W_UM)
    xs, xg, xd = x0 + 0.15, x0 + 0.405, x0 + 0.66
    c.box(POLY, xg - 0.065, y0 - 0.18, xg + 0.065, y0 + W_UM + 0.18)
    yg = edge + out * 0.54                         # gate contact on a poly pad
    c.box(POLY, xg - 0.065, edge, xg + 0.065, yg)
    c.sq(POLY, xg, yg, 0.30)
    for x, y in ((xs, ym), (xd, ym), (xg, yg)):
        c.sq(CONT, x, y, CONT_UM)
        c.sq(M1, x, y, CONT_UM)
    if dev == "D":
        ystrap = edge + out * 0.85
        for x, y in ((xs, ym), (xd, ym), (xg, yg)):
            c.box(M1, x - 0.08, y, x + 0.08, ystrap)
        c.box(M1, xs - 0.08, ystrap - 0.08, xd + 0.08, ystrap + 0.08)
        return
    d = dev.lower()
    for x, y, net in ((xs, ym, "s" + d), (xd, ym, "d" + d), (xg, yg, "g" + d)):
        yb = bus_y(row, net)
        c.box(M1, x - 0.08, y, x + 0.08, yb)
        c.sq(V1, x, yb, 0.19)
        c.sq(M1, x, yb, 0.29)


def draw_buses(c, x_right):
    """Metal2 buses of both rows, joined net by net through metal3 verticals on the left."""
    for k, net in enumerate(NETS):
        xv = -1.0 - 0.4 * k
        for row in (0, 1):
            c.box(M2, -3.6, bus_y(row, net) - 0.1, x_right, bus_y(row, net) + 0.1)
            c.top.shapes(c.layout.layer(10, 25)).insert(db.DText(net, db.DTrans(-3.5, bus_y(row, net))))
            c.sq(V2, xv, bus_y(row, net), 0.19)
        c.box(M3, xv - 0.1, bus_y(0, net) - 0.1, xv + 0.1, bus_y(1, net) + 0.1)


def ring_sites(n, cont_gap_um):
    """Contact positions (um from the first) along one side; a changed gap shifts the contacts after the
    middle one, all but the corner one."""
    pos = np.arange(n + 1) * CPITCH_UM
    if cont_gap_um is not None:
        pos[n // 2:n] += cont_gap_um - (CPITCH_UM - CONT_UM)
    return pos


def um_region(*boxes):
    """Merged region of boxes (x0, y0, x1, y1) in um, at 1 nm database units."""
    return db.Region([db.DBox(*b).to_itype(0.001) for b in boxes]).merged()


def draw_ring(c, x0, y0, nx, ny, cont_gap_um=None, activ_gap=False, metal_gap=False):
    """A p+ ring whose contact centres stand on a grid of nx by ny pitches from (x0, y0), 0.30 um wide,
    metal1 over it; optional gaps: in the bottom contacts, the right diffusion, the top metal1."""
    x1, y1 = x0 + nx * CPITCH_UM, y0 + ny * CPITCH_UM
    h = 0.15
    sides = [(x0 - h, y0 - h, x1 + h, y0 + h), (x0 - h, y1 - h, x1 + h, y1 + h),
             (x0 - h, y0 - h, x0 + h, y1 + h), (x1 - h, y0 - h, x1 + h, y1 + h)]
    xm, ym = (x0 + x1) / 2, (y0 + y1) / 2
    cuts = {ACT: (x1 - 0.5, ym - 0.3, x1 + 0.5, ym + 0.3) if activ_gap else None,
            M1: (xm - 0.3, y1 - 0.5, xm + 0.3, y1 + 0.5) if metal_gap else None}
    for layer in (ACT, PSD, M1):
        r = um_region(*sides)
        if cuts.get(layer):
            r -= um_region(cuts[layer])
        c.top.shapes(c.layout.layer(*layer)).insert(r)
    sites = [(x0 + p, y0) for p in ring_sites(nx, cont_gap_um)] + [(x0 + p, y1) for p in ring_sites(nx, None)]
    sites += [(x, y0 + p) for x in (x0, x1) for p in ring_sites(ny, None)[1:-1]]
    for x, y in sites:
        if not (activ_gap and abs(x - x1) < 0.5 and abs(y - ym) < 0.5):
            c.sq(CONT, x, y, CONT_UM)


def draw_quad(path, drop=(), shift_a_um=0.0, reverse=False, ring=True, devices=True, **ring_faults):
    """The clean quad (rows DAABBBBAAD over DBBAAAABBD, matched A and B, contacted ring) or one fault:
    drop = {(row, 'left'|'right')} leaves out that dummy; shift_a_um moves every A finger in x; reverse
    draws the fingers right to left."""
    c = Cell()
    if devices:
        fingers = [(row, i, dev) for row, pat in enumerate(ROWS) for i, dev in enumerate(pat)]
        for row, i, dev in reversed(fingers) if reverse else fingers:
            end = "left" if i == 0 else "right" if i == len(ROWS[row]) - 1 else None
            if dev == "D" and (row, end) in drop:
                continue
            draw_finger(c, row, i * PITCH_UM + (shift_a_um if dev == "A" else 0.0), dev)
        draw_buses(c, len(ROWS[0]) * PITCH_UM)
    if ring:
        draw_ring(c, -4.42, -4.42, 50, 37, **ring_faults)
    return c.write(path)


# --- clean cell and ring faults ---

def test_clean_cell_passes(tmp_path):
    rc, out = run(draw_quad(tmp_path / "clean.gds"))
    assert rc == 0, out
    assert "quad_test ring_gap_um = 0.180  pass" in out
    assert "quad_test rows = 2 (fingers 10 10)  pass" in out
    assert "quad_test centroid_apart_um = 0.000" in out
    assert out.rstrip().endswith("LAYOUT CHECK PASS")


def test_ring_diffusion_gap_fails(tmp_path):
    rc, out = run(draw_quad(tmp_path / "q.gds", activ_gap=True))
    assert rc == 1 and "ring open: the tie diffusion" in out and "LAYOUT CHECK FAIL" in out, out


def test_ring_metal1_gap_fails(tmp_path):
    rc, out = run(draw_quad(tmp_path / "q.gds", metal_gap=True))
    assert rc == 1 and "ring open: the metal1" in out and "ring not contacted" not in out, out


@pytest.mark.parametrize("gap_um, ok", [(0.205, False), (0.200, True), (0.195, True)])
def test_ring_contact_gap(tmp_path, gap_um, ok):
    rc, out = run(draw_quad(tmp_path / "q.gds", cont_gap_um=gap_um))
    assert f"ring_gap_um = {gap_um:.3f}" in out, out
    assert (rc == 0) == ok, out
    assert ("ring not contacted" in out) != ok, out


# --- dummies at the row ends ---

@pytest.mark.parametrize("reverse", [False, True], ids=["drawn_left_to_right", "drawn_right_to_left"])
@pytest.mark.parametrize("row", [0, 1], ids=["row_ABBA", "row_BAAB"])
@pytest.mark.parametrize("end", ["left", "right"])
def test_missing_dummy_fails(tmp_path, end, row, reverse):
    rc, out = run(draw_quad(tmp_path / "q.gds", drop={(row, end)}, reverse=reverse))
    assert rc == 1, out
    assert f"no dummy at row end: row {row + 1} of 2" in out and f"{end} end" in out, out
    other = "right" if end == "left" else "left"
    assert f"{other} end" not in out, out


# --- centroids of A and B ---

@pytest.mark.parametrize("shift_um", [-0.010, 0.010], ids=["A_left_of_B", "B_left_of_A"])
def test_centroids_two_steps_apart_fail(tmp_path, shift_um):
    rc, out = run(draw_quad(tmp_path / "q.gds", shift_a_um=shift_um))
    assert rc == 1 and "centroids apart" in out and "0.010 um apart" in out, out


@pytest.mark.parametrize("shift_um", [-0.005, 0.005, 0.002])
def test_centroids_one_step_apart_pass(tmp_path, shift_um):
    rc, out = run(draw_quad(tmp_path / "q.gds", shift_a_um=shift_um))
    assert rc == 0 and f"centroid_apart_um = {abs(shift_um):.3f}" in out, out


# --- input that cannot be checked ---

def test_missing_file_fails(tmp_path):
    rc, out = run(tmp_path / "nothing.gds")
    assert rc == 2 and "nothing.gds: cannot check: no such file" in out and "LAYOUT CHECK FAIL" in out, out


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(np.random.default_rng(7).integers(0, 256, 4096, dtype=np.uint8).tobytes())
    rc, out = run(path)
    assert rc == 2 and "garbled.gds: cannot check: unreadable" in out, out


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    rc, out = run(path)
    assert rc == 2 and "empty.gds: cannot check: empty file" in out, out


def test_no_top_cell_fails(tmp_path):
    db.Layout().write(str(tmp_path / "nocell.gds"))
    rc, out = run(tmp_path / "nocell.gds")
    assert rc == 2 and "nocell.gds: cannot check: no top cell" in out, out


def test_no_devices_fails(tmp_path):
    rc, out = run(draw_quad(tmp_path / "ringonly.gds", devices=False))
    assert rc == 2 and "ringonly.gds: cannot check: no devices" in out, out


def test_no_ring_fails(tmp_path):
    rc, out = run(draw_quad(tmp_path / "noring.gds", ring=False))
    assert rc == 2 and "noring.gds: cannot check: no ring" in out, out


def test_one_bad_file_fails_the_run(tmp_path):
    rc, out = run(draw_quad(tmp_path / "clean.gds"), tmp_path / "nothing.gds")
    assert rc == 2 and "ring_gap_um = 0.180  pass" in out and out.rstrip().endswith("LAYOUT CHECK FAIL"), out


def test_rules_read_from_rules_tcl(tmp_path):
    sys.path.insert(0, str(ROOT / "lib"))
    import check_layout
    assert check_layout.rule_um("Cnt.b1") == 0.20 and check_layout.rule_um("grid") == 0.005
    garbled = tmp_path / "rules.tcl"
    garbled.write_text("array set rules {\n    Cnt.b1 zero\n}\n")
    with pytest.raises(KeyError, match="no rule named Cnt.b1"):
        check_layout.rule_um("Cnt.b1", str(garbled))
    with pytest.raises(KeyError, match="no rule named Nope.a"):
        check_layout.rule_um("Nope.a")
