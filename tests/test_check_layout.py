# Layout check tests

import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

from layout_cells import CaseError, draw_case

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "lib" / "check_layout.py"
CASES = ROOT / "tests" / "cases" / "check_layout.toml"
CASE_KEYS = {"name", "gap", "draw", "expect", "says", "not_says", "miss"}


def run(*paths):
    r = subprocess.run([sys.executable, str(CHECK), *map(str, paths)], capture_output=True, text=True, cwd=ROOT)
    return r.returncode, r.stdout


def load_cases(path=CASES):
    """The drawn cases; a case with a missing or unknown field stops the load with its name."""
    with open(path, "rb") as f:
        cases = tomllib.load(f).get("case", [])
    if not cases:
        raise ValueError(f"{path}: no [[case]] entries")
    for case in cases:
        name = case.get("name", "(unnamed)")
        unknown = set(case) - CASE_KEYS
        if unknown:
            raise ValueError(f"{path}: case {name}: unknown field(s) {', '.join(sorted(unknown))}")
        if case.get("expect") not in ("pass", "fail") or not case.get("says") or "draw" not in case:
            raise ValueError(f"{path}: case {name}: needs draw, expect (pass or fail) and says")
    return cases


def case_params():
    params = []
    for case in load_cases():
        marks = [pytest.mark.xfail(reason=case["miss"], strict=True)] if "miss" in case else []
        params.append(pytest.param(case, id=case["name"], marks=marks))
    return params


# Drawn cases

@pytest.mark.parametrize("case", case_params())
def test_drawn_case(tmp_path, case):
    print(f"case {case['name']}: drawing and checking")
    rc, out = run(draw_case(tmp_path / f"{case['name']}.gds", case["draw"]))
    if case["expect"] == "pass":
        assert rc == 0 and out.rstrip().endswith("LAYOUT CHECK PASS"), out
    else:
        assert rc == 1 and out.rstrip().endswith("LAYOUT CHECK FAIL"), out
    for text in case["says"]:
        assert text in out, f"missing '{text}' in:\n{out}"
    for text in case.get("not_says", []):
        assert text not in out, f"unexpected '{text}' in:\n{out}"


def test_case_file_garbled(tmp_path):
    bad = tmp_path / "cases.toml"
    bad.write_text('[[case]]\nname = "x"\ndraw = {}\nexpect = "maybe"\nsays = ["x"]\n')
    with pytest.raises(ValueError, match="case x: needs draw, expect"):
        load_cases(bad)
    bad.write_text('[[case]]\nname = "y"\ndraw = {}\nexpect = "pass"\nsays = ["x"]\ncolour = 1\n')
    with pytest.raises(ValueError, match="case y: unknown field"):
        load_cases(bad)
    bad.write_text("[[case]\n")
    with pytest.raises(tomllib.TOMLDecodeError):
        load_cases(bad)


def test_drawing_rejects_bad_parameters(tmp_path):
    with pytest.raises(CaseError, match="unknown drawing parameter"):
        draw_case(tmp_path / "x.gds", {"rowz": []})
    with pytest.raises(CaseError, match="beside a drain"):
        draw_case(tmp_path / "x.gds", {"rows": ["DAD"]})
    assert not (tmp_path / "x.gds").exists()


# Input that cannot be checked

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
    rc, out = run(draw_case(tmp_path / "ringonly.gds", {"devices": False}))
    assert rc == 2 and "ringonly.gds: cannot check: no devices" in out, out


def test_no_ring_fails(tmp_path):
    rc, out = run(draw_case(tmp_path / "noring.gds", {"rings": []}))
    assert rc == 2 and "noring.gds: cannot check: no ring" in out, out


def test_one_bad_file_fails_the_run(tmp_path):
    rc, out = run(draw_case(tmp_path / "clean.gds", {}), tmp_path / "nothing.gds")
    assert rc == 2 and "ring_gap_um = 0.180  pass" in out and out.rstrip().endswith("LAYOUT CHECK FAIL"), out


def test_no_argument_fails():
    rc, out = run()
    assert rc == 2 and out.rstrip().endswith("LAYOUT CHECK FAIL"), out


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


# Placement rules on fingers given directly (positions in nm, database unit 1 nm)

def placement_rules():
    sys.path.insert(0, str(ROOT / "lib"))
    import check_layout
    return check_layout


def finger(x, dev, y=500, island=(0, 0, 10000, 1000), dummy=False):
    box = db.Box(*island)
    gate = db.Box(x - 65, y - 500, x + 65, y + 500)
    net = "s" if dummy else dev
    return {"x": float(x), "y": float(y), "area": 130.0 * 1000.0, "kind": "NMOS", "island": box,
            "island_box": True, "size": (1000, 130), "gbox": gate, "gspan": (gate.bottom, gate.top),
            "g": "g" + net, "sd": frozenset(("s", "d" + net)) if not dummy else frozenset(("s",)),
            "names": {"G": "g" + net, "S": "s", "D": "d" + net}, "dummy": dummy}


def mirror_row(xs_a, xs_b, pitch=500):
    """A row with a dummy at each end and devices A and B at the given finger places (in pitches)."""
    places = xs_a + xs_b
    left, right = min(places) - 1, max(places) + 1
    return ([finger(left * pitch, "D", dummy=True), finger(right * pitch, "D", dummy=True)] +
            [finger(round(x * pitch), "a") for x in xs_a] + [finger(round(x * pitch), "b") for x in xs_b])


@pytest.mark.parametrize("swap", [False, True])
def test_mirror_offsets_in_pitches(swap):
    check = placement_rules()
    cases = (([1, 4], [2, 3], "0.000", 0), ([1], [2], "0.500", 0), ([1, 2], [3, 4], "1.000", 2))
    for a, b, figure_expected, count in cases:
        figure, faults = check.check_mirror_rows(mirror_row(b, a) if swap else mirror_row(a, b), 0.001)
        assert figure == figure_expected and len(faults) == count, (a, b, figure, faults)


@pytest.mark.parametrize("swap", [False, True])
def test_mirror_just_past_half_pitch_fails(swap):
    check = placement_rules()
    # Stand the two fingers 1.02 pitches apart, so each is 0.51 pitch from the row centre
    first, second = ("a", "b") if not swap else ("b", "a")
    row = [finger(0, "D", dummy=True), finger(500, first), finger(1010, second), finger(1510, "D", dummy=True)]
    figure, faults = check.check_mirror_rows(row, 0.001)
    assert figure == "0.510" and len(faults) == 2 and "off the row centre" in faults[0], (figure, faults)


def test_mirror_row_of_dummies_only_fails():
    check = placement_rules()
    figure, faults = check.check_mirror_rows([finger(0, "D", dummy=True), finger(500, "D", dummy=True)], 0.001)
    assert figure == "none" and faults and "row without working fingers" in faults[0]


@pytest.mark.parametrize("swap", [False, True])
def test_halves_side_by_side_just_past_level_fails(swap):
    check = placement_rules()
    left = [finger(x, "a", y=500) for x in (500, 1000)]
    for dy, ok in ((5, True), (6, False)):
        right = [finger(x, "b", y=500 + dy) for x in (3000, 3500)]
        figure, faults = check.check_halves(right + left if swap else left + right, 0.001)
        assert (faults == []) == ok, (dy, figure, faults)
        assert figure.startswith("side by side (dx 2.500")


@pytest.mark.parametrize("swap", [False, True])
def test_interleaved_halves_just_past_grid_step_fail(swap):
    check = placement_rules()
    for dx, ok in ((5, True), (6, False)):
        a = [finger(x, "a") for x in (500, 2000)]
        b = [finger(x + dx, "b") for x in (1000, 1500)]
        figure, faults = check.check_halves(b + a if swap else a + b, 0.001)
        assert (faults == []) == ok, (dx, figure, faults)


def test_unknown_family_cannot_check(tmp_path):
    rc, out = run(draw_case(tmp_path / "other.gds", {"cell": "other_test"}))
    assert rc == 2 and "cannot check: top cell other_test is of no known family" in out, out


def test_dogbone_needs_one_centred_gate_span():
    check = placement_rules()
    island = (0, 0, 3000, 300)
    centred = [finger(x, "a", y=150, island=island) for x in (500, 1000)]
    for f in centred:
        f["gspan"] = (75, 225)
    assert check.dogbone(centred[0], centred, 0.001)
    off = [dict(f, gspan=(60, 210)) for f in centred]
    assert not check.dogbone(off[0], off, 0.001)
    mixed = [centred[0], dict(centred[1], gspan=(50, 250))]
    assert not check.dogbone(mixed[0], mixed, 0.001)
    full = [dict(f, gspan=(0, 300)) for f in centred]
    assert not check.dogbone(full[0], full, 0.001)
