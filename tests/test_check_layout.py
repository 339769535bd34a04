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
