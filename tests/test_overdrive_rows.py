# Overdrive rows in ngspice

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "analysis"))

import overdrive  # noqa: E402

NETLIST = ROOT / "cells" / "active_inductor.spice"
SENSE_ON_LOSS = ROOT / "tests" / "faults" / "sense_on_loss.patch"

# Gear at a fifth of the bench's largest step is the second simulation of the first row
CHECK_STEP = 20e-9
CHECK_METHOD = "gear"


def test_every_row_comes_back_on_the_schematic(tmp_path):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set, so ngspice has no models"
    rows = overdrive.read_rows()

    # Drive the block at each row and judge it by the bench's rules
    failed = []
    for index, row in enumerate(rows, 1):
        result = overdrive.run_row(NETLIST, row, tmp_path / f"row_{index}")
        found = overdrive.misses(result)
        print(f"case: overdrive at {overdrive.describe(row)}: drive_mv = {result['drive_mv']:.3f}, "
              f"back_mv = {result['back_mv']:.4f}, turns = {result['turns']}, misses = {found}")
        if found:
            failed.append(f"row {index} ({row['corner']}, V_G {row['vg']} V) misses {', '.join(found)}")
    assert not failed, "the block did not come back: " + "; ".join(failed)


def test_a_second_simulation_gives_the_same_figures_on_the_multivibrator(tmp_path):
    assert shutil.which("patch"), "patch is not on PATH"
    row = overdrive.read_rows()[0]

    # Put the sense back on the loss pair, where the first row swings for its whole record
    copy = tmp_path / "active_inductor.spice"
    shutil.copy(NETLIST, copy)
    with open(SENSE_ON_LOSS) as patch_file:
        done = subprocess.run(["patch", str(copy)], stdin=patch_file, capture_output=True, text=True)
    assert done.returncode == 0, f"patch failed: {done.stdout}{done.stderr}"

    # Run it with the bench's settings and again with Gear at a fifth of the step
    bench = overdrive.run_row(copy, row, tmp_path / "bench")
    check = overdrive.run_row(copy, row, tmp_path / "check", max_step=CHECK_STEP, method=CHECK_METHOD)
    for name, result in (("bench", bench), ("gear", check)):
        print(f"case: {name}: drive_mv = {result['drive_mv']:.3f}, back_mv = {result['back_mv']:.3f}, "
              f"turns = {result['turns']}")
    assert bench["turns"] >= 10 and abs(bench["turns"] - check["turns"]) <= 2
    assert bench["drive_mv"] == pytest.approx(check["drive_mv"], rel=0.02)
    assert bench["back_mv"] > 100 and check["back_mv"] > 100
