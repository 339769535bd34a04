# DC-state search in ngspice

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SEARCH = ROOT / "benches" / "dc_states.inc"
CASES = ROOT / "tests" / "cases" / "dc_states"
sys.path.insert(0, str(ROOT / "analysis"))

import zin  # noqa: E402


def run_deck(folder, case, search=SEARCH, starts=None):
    """Run one case circuit as xdut at tt, with the DC-state search or with op starts from nodesets."""
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set, so ngspice has no models"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder)
    lines = [f"* DC states of {case}", ".lib cornerMOSlv.lib mos_tt", f".include {CASES / case}",
             "Vdd vdd 0 1.2", "xdut vdd 0 toy_latch"]
    if starts is None:
        lines += [".control", "set num_threads=1", "set dc_file = dc.txt", ".endc", f".include {search}"]
    else:
        lines += [".param dn=0", ".nodeset v(xdut.s1)={0.6+dn/2} v(xdut.s2)={0.6-dn/2}", ".control",
                  "set num_threads=1"]
        for diff in starts:
            lines += [f"alterparam dn={diff}", "reset", "op", "let ds = v(xdut.s1) - v(xdut.s2)",
                      "echo start $&ds"]
        lines.append(".endc")
    (folder / "run.sp").write_text("\n".join(lines + [".end"]) + "\n")
    env = dict(os.environ, PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, env=env,
                          timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


@pytest.mark.parametrize("case, states", [("toy_latch.spice", 2), ("degenerated_latch.spice", 2),
                                          ("one_state.spice", 1)])
def test_search_counts_states(tmp_path, case, states):
    run_deck(tmp_path, case)
    dc_states = zin.read_dc_states(tmp_path / "dc.txt")
    reasons = zin.dc_reasons(dc_states)
    print(f"case {case}: {dc_states}, spread {zin.vs_diff_mv(dc_states)} mV, reasons {reasons}")
    assert not zin.unforced_branches(dc_states)
    if states == 2:
        assert [reason.split(":")[0] for reason in reasons] == ["second_dc_state"]
        assert dc_states["up"] > 0.5 and dc_states["down"] < -0.5
    else:
        assert reasons == []


def test_nodeset_starts_miss_the_toy_latch(tmp_path):
    out = run_deck(tmp_path, "toy_latch.spice", starts=(0.0, 0.1, -0.3))
    states = [float(line.split()[1]) for line in out.splitlines() if line.startswith("start ")]
    print(f"case toy latch from nodesets 0, +0.1 and -0.3 V: {states}")
    assert len(states) == 3 and max(abs(state) for state in states) < 1e-3


def test_weak_forcing_is_not_a_search(tmp_path):
    weak = tmp_path / "weak_search.inc"
    text = SEARCH.read_text()
    assert "dc Idc_force 2m 0 -200u" in text and "dc Idc_force -2m 0 200u" in text
    weak.write_text(text.replace("2m 0 -200u", "40u 0 -4u").replace("-2m 0 200u", "-40u 0 4u"))
    run_deck(tmp_path / "run", "toy_latch.spice", search=weak)
    dc_states = zin.read_dc_states(tmp_path / "run" / "dc.txt")
    reasons = zin.dc_reasons(dc_states)
    print(f"case toy latch forced by 40 uA: {dc_states}, reasons {reasons}")
    assert dc_states["up_forced"] < 0 < dc_states["down_forced"]
    assert [reason.split(":")[0] for reason in reasons] == ["dc_not_forced", "dc_not_forced"]
