# Kick rows of the crossings in ngspice

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "analysis"))

import crossings  # noqa: E402
import kick  # noqa: E402
import scan  # noqa: E402

NETLIST = ROOT / "cells" / "active_inductor.spice"


def test_every_kick_row_settles_on_the_schematic(tmp_path):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set, so ngspice has no models"
    limit = scan.read_spec_limit("kick_settle", "max")
    rows = crossings.read_kicks()
    assert rows, "benches/crossings.toml has no [[kick]] row"

    # Kick the block at each row with a 100 ns record
    for index, row in enumerate(rows, 1):
        setting = (row["vg"], row["vctrl"], row["vl_drop"])
        figures = kick.run_kick(NETLIST, row["corner"], setting, tmp_path / f"kick_{index}")
        print(f"case: kick at {row['corner']}, {setting}: settle_ns = {figures['settle_ns']:.3f}, "
              f"settled = {figures['settled']}, length_ns = {figures['length_ns']:.1f}")
        assert figures["length_ns"] >= 99.9
        assert figures["settled"] and figures["settle_ns"] <= limit, (
            f"{row['corner']} {setting}: the kick did not settle within {limit:g} ns "
            f"(settle_ns = {figures['settle_ns']:.3f}, settled = {figures['settled']})")
