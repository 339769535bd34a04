# Kick rows of the crossings in ngspice

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "analysis"))

import crossings  # noqa: E402
import kick  # noqa: E402

NETLIST = ROOT / "cells" / "active_inductor.spice"


def test_every_kick_row_settles_on_the_schematic(tmp_path):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set, so ngspice has no models"
    bounds = crossings.limits()
    rows = crossings.read_kicks()
    assert rows, "benches/crossings.toml has no [[kick]] row"

    # Kick the block at each row as make crossings does, and judge it by the same rule
    for index, row in enumerate(rows, 1):
        figures = crossings.kick_one(NETLIST, row, tmp_path / f"kick_{index}")
        print(f"case: kick at {row['corner']}, V_G {row['vg']} V, V_ctrl {row['vctrl']} V, drop {row['vl_drop']} V: "
              f"settle_ns = {figures['settle_ns']}, settled = {figures['settled']}, "
              f"length_ns = {figures['length_ns']}")
        assert figures["length_ns"] >= kick.KICK_AFTER * 1e9 * 0.999
        assert not crossings.kick_misses(figures, bounds), (
            f"{row['corner']}: the kick did not settle within {bounds['kick']:g} ns "
            f"(settle_ns = {figures['settle_ns']}, settled = {figures['settled']})")
