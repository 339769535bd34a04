# Tests of the zin bench's post script

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "zin_post.py"
CASES = ROOT / "tests" / "cases" / "zin_post"
FIGURE = re.compile(r"([a-z]\w*) = (\S+)")
sys.path.insert(0, str(ROOT / "analysis"))

import zin  # noqa: E402

# valid and re_negative are zin runs of the stand-in netlist at tt and point 2. For re_negative a -5 mS
# conductance was put across inp and inn, so that Re Z is negative at f0 while the DC state stays single.
# no_f0 is the point 3 run cut off at 3 GHz, below its f0. Their zin_dc.txt files hold the three op states of
# those runs in the format of benches/dc_states.inc, with the forced starts (1.62697 V) of a zin run of the
# schematic at tt and point 2. unforced_dc.txt starts the up branch at 0.2517 V, the state that a 0.3 mA
# forcing gave there.


def run_folder(tmp_path, case, **replaced):
    """A run folder holding the files of a case, with some of them replaced or removed (None)."""
    folder = tmp_path / "run"
    shutil.copytree(CASES / case, folder)
    for name, source in replaced.items():
        target = folder / f"zin_{name}.txt"
        if source is None:
            target.unlink()
        else:
            shutil.copy(CASES / source, target)
    return folder


def post(folder, by_environment=False):
    """Exit code, figures and text of the post script on one run folder."""
    environment = os.environ | {"SIGNOFF_DIR": str(folder)}
    argv = [sys.executable, str(POST)] + ([] if by_environment else [str(folder)])
    done = subprocess.run(argv, capture_output=True, text=True, cwd=ROOT, env=environment, timeout=60)
    figures = {}
    for line in done.stdout.splitlines():
        if match := FIGURE.fullmatch(line):
            figures[match[1]] = float(match[2])
    print(done.stdout + done.stderr)
    return done.returncode, figures, done.stdout + done.stderr


# Valid setting

def test_valid_prints_refined_f0(tmp_path):
    code, figures, _ = post(run_folder(tmp_path, "valid"))
    assert code == 0
    assert figures["valid"] == 1
    fine_f, fine_z = zin.read_sweep(CASES / "valid" / "zin_fine.txt")
    assert figures["f0_ghz"] == pytest.approx(zin.refine_f0(fine_f, fine_z) / 1e9, rel=1e-5)
    for name in ("zpeak_ohm", "l_nh", "q_peak", "fq_peak_ghz", "q_2ghz"):
        assert name in figures
    assert figures["vs_diff_mv"] == pytest.approx(1e3 * (9.5482e-05 + 3.05708e-05), rel=1e-4)
    assert "f_re_neg_ghz" not in figures


def test_valid_reads_signoff_dir(tmp_path):
    code, figures, _ = post(run_folder(tmp_path, "valid"), by_environment=True)
    assert code == 0
    assert "f0_ghz" in figures


def test_refined_f0_lies_in_coarse_bracket(tmp_path):
    _, figures, _ = post(run_folder(tmp_path, "valid"))
    f, z = zin.read_sweep(CASES / "valid" / "zin_z.txt")
    i = zin.crossing(z)
    assert f[i] / 1e9 <= figures["f0_ghz"] <= f[i + 1] / 1e9


# Invalid settings

def test_negative_re_at_f0_prints_no_f0(tmp_path):
    code, figures, text = post(run_folder(tmp_path, "re_negative"))
    assert code == 0
    assert figures["valid"] == 0
    assert "f0_ghz" not in figures
    assert "invalid setting: re_f0" in text
    assert "f_re_neg_ghz" in figures


def test_second_dc_state_prints_no_f0(tmp_path):
    code, figures, text = post(run_folder(tmp_path, "valid", dc="latched_dc.txt"))
    assert code == 0
    assert figures["valid"] == 0
    assert "f0_ghz" not in figures
    assert "invalid setting: second_dc_state" in text


def test_unforced_branch_prints_no_f0(tmp_path):
    code, figures, text = post(run_folder(tmp_path, "valid", dc="unforced_dc.txt"))
    assert code == 0
    assert figures["valid"] == 0
    assert "f0_ghz" not in figures
    assert "invalid setting: dc_not_forced: the up branch starts at V(s1) - V(s2) = 0.2517 V" in text


def test_no_crossing_needs_no_fine_sweep(tmp_path):
    code, figures, text = post(run_folder(tmp_path, "no_f0"))
    assert code == 0
    assert figures["valid"] == 0
    assert "f0_ghz" not in figures
    assert "q_2ghz" in figures
    assert "invalid setting: no_f0" in text


def test_printed_lines_are_figures_or_reasons(tmp_path):
    _, _, text = post(run_folder(tmp_path, "re_negative"))
    for line in text.splitlines():
        assert FIGURE.fullmatch(line) or line.startswith(("invalid setting: ", "zin_post.py: "))
        assert not line.lower().startswith("error")


# Files that cannot be measured

@pytest.mark.parametrize("name", ["z", "fine", "dc"])
def test_missing_file_fails(tmp_path, name):
    code, figures, text = post(run_folder(tmp_path, "valid", **{name: None}))
    assert code == 1
    assert "f0_ghz" not in figures
    assert f"zin_{name}.txt: no such file" in text


def test_garbled_sweep_fails(tmp_path):
    code, figures, text = post(run_folder(tmp_path, "valid", z="garbled_z.txt"))
    assert code == 1
    assert "f0_ghz" not in figures
    assert "zin_z.txt: line 20: 2 columns" in text


def test_garbled_dc_states_fail(tmp_path):
    code, _, text = post(run_folder(tmp_path, "valid", dc="garbled_dc.txt"))
    assert code == 1
    assert "zin_dc.txt: line 2: 4 columns, expected 3 for up" in text


def test_missing_dc_state_fails(tmp_path):
    code, _, text = post(run_folder(tmp_path, "valid", dc="two_starts_dc.txt"))
    assert code == 1
    assert "zin_dc.txt: no down state" in text


def test_fine_sweep_without_crossing_fails(tmp_path):
    code, figures, text = post(run_folder(tmp_path, "valid", fine="fine_above_f0.txt"))
    assert code == 1
    assert "f0_ghz" not in figures
    assert "does not bracket f0" in text


def test_no_run_folder_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(POST)], capture_output=True, text=True, env=environment, timeout=60)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr
