# Overdrive and recovery of the block

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kick  # noqa: E402
import scan  # noqa: E402
import transient  # noqa: E402
from kick import KickError  # noqa: E402
from scan import ScanError  # noqa: E402
from transient import TransientError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "cells" / "active_inductor.spice"
ROWS = ROOT / "benches" / "overdrive.toml"

ROW_KEYS = ("corner", "vg", "vctrl", "vl_drop", "current_ma", "width_us", "record_us")
DRIVE_START = 1e-6
DRIVE_EDGE = 10e-9
MAX_STEP = 100e-9

# Each port must end within 2 mV of its voltage before the drive. ngspice's default reltol of 1e-3 allows
# about 1 mV on a node near 1 V, so a tighter bound would judge the solver.
BACK_MV = 2.0
BACK_SPAN = 0.1

# A turn counts once a port has moved 1 mV back from its last extreme, so that solver noise is no turn.
TURN_BAND_V = 1e-3

# A drive that moves the ports apart by less than 100 mV does not overdrive the block.
DRIVE_MIN_V = 0.1


class OverdriveError(RuntimeError):
    """A row, an input or a run that the overdrive bench cannot use."""


# Rows

def read_rows(path=ROWS):
    """The [[overdrive]] rows of benches/overdrive.toml, each at a known corner with finite values."""
    known = [corner["name"] for corner in scan.known_corners()]
    rows = scan.read_tables(path, "overdrive", ROW_KEYS, known, OverdriveError, "rows", " ".join(known))
    if not rows:
        raise OverdriveError(f"{path}: no [[overdrive]] row")
    for number, row in enumerate(rows, 1):
        where = f"{path}: overdrive {number}"
        if row["current_ma"] == 0 or row["width_us"] <= 0:
            raise OverdriveError(f"{where}: the drive needs a current other than 0 and a positive width")
        if row["record_us"] * 1e-6 < 2 * (DRIVE_START + row["width_us"] * 1e-6 + 2 * DRIVE_EDGE):
            raise OverdriveError(f"{where}: record_us = {row['record_us']} ends before twice the drive's end, "
                                 "so its second half would hold the drive")
    return rows


# Deck

def deck(netlist, corner, row, wells=scan.WELLS, max_step=MAX_STEP, method=None):
    """A differential current from inn into inp for width_us, then the block left alone until record_us."""
    setting = (row["vg"], row["vctrl"], row["vl_drop"])
    width = row["width_us"] * 1e-6
    pulse = " ".join(kick.spice(value) for value in (DRIVE_START, DRIVE_EDGE, DRIVE_EDGE, width))
    lines = kick.circuit("overdrive", netlist, corner, setting, wells, scan.VL_SOURCE)
    lines.append(f"idrive inn inp pulse(0 {row['current_ma']:g}m {pulse} 1)")
    lines += [".control", "set num_threads=1", "set wr_singlescale"]
    if method:
        lines.append(f"option method={method}")
    lines += [
        f"tran {kick.spice(max_step / 10)} {kick.spice(row['record_us'] * 1e-6)} 0 {kick.spice(max_step)}",
        "wrdata overdrive.txt v(inp) v(inn)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Figures

def turns(t, v, start, band=TURN_BAND_V):
    """Reversals of v after start, each counted once v has moved band back from its last extreme."""
    inside = v[t >= start]
    count, direction = 0, 0
    extreme = inside[0] if inside.size else 0.0
    for value in inside[1:]:

        # Wait until v leaves the first sample by band
        if direction == 0:
            if abs(value - extreme) > band:
                direction, extreme = (1 if value > extreme else -1), value
            continue

        # Follow the extreme, and turn when v comes back from it by band
        if direction * (value - extreme) > 0:
            extreme = value
        elif direction * (extreme - value) > band:
            count, direction, extreme = count + 1, -direction, value
    return count


def figures(t, v_inp, v_inn, drive_end, name="overdrive"):
    """Figures of the ports' record: the drive's split, the return at the end and the turns of the second half.

    drive_mv is the largest split of the ports from their split before the drive, back_mv the largest distance
    of either port from its voltage before the drive over the last tenth of the record, and turns the
    reversals of either port over the second half.
    """
    t, (v_inp, v_inn) = transient.check_record(t, [v_inp, v_inn], name)
    drive_end = transient.check_time(drive_end, "drive end", name)
    before = t < DRIVE_START
    if not before.any():
        raise TransientError(f"{name}: no sample before the drive at {DRIVE_START * 1e6:g} us")
    if t[-1] < 2 * drive_end:
        raise TransientError(f"{name}: the record ends at {t[-1] * 1e6:g} us, before twice the drive's end "
                             f"({2 * drive_end * 1e6:g} us)")
    rest = (v_inp[before][-1], v_inn[before][-1])
    split = np.abs((v_inp - v_inn) - (rest[0] - rest[1]))
    last = t >= t[-1] * (1 - BACK_SPAN)
    back = max(np.abs(v_inp[last] - rest[0]).max(), np.abs(v_inn[last] - rest[1]).max())
    half = t[-1] / 2
    return {
        "rest_inp_v": float(rest[0]), "rest_inn_v": float(rest[1]),
        "drive_mv": float(split[t <= drive_end].max() * 1e3),
        "back_mv": float(back * 1e3),
        "turns": max(turns(t, v_inp, half), turns(t, v_inn, half)),
        "record_us": float(t[-1] * 1e6),
    }


def misses(result):
    """The rules that a row's figures break: drive, back and turns."""
    found = []
    if result["drive_mv"] < DRIVE_MIN_V * 1e3:
        found.append("drive")
    if result["back_mv"] > BACK_MV:
        found.append("back")
    if result["turns"] > 0:
        found.append("turns")
    return found


# Runs

def run_row(netlist, row, folder, wells=scan.WELLS, max_step=MAX_STEP, method=None):
    """Simulate one row in its own folder and return its figures."""
    corner = scan.read_corner(row["corner"])
    setting = (row["vg"], row["vctrl"], row["vl_drop"])
    try:
        kick.check_inputs(netlist, wells, corner, setting)
    except KickError as err:
        raise OverdriveError(str(err)) from None
    text = deck(netlist, corner, row, wells, max_step, method)
    try:
        t, (v_inp, v_inn), name = kick.simulate(Path(folder), text, "overdrive", 2)
    except (ScanError, TransientError) as err:
        raise OverdriveError(f"overdrive at {row['corner']}: {err}") from None
    drive_end = DRIVE_START + 2 * DRIVE_EDGE + row["width_us"] * 1e-6
    return figures(t, v_inp, v_inn, drive_end, name=name)


def describe(row):
    return (f"{row['corner']}, V_G {row['vg']:g} V, V_ctrl {row['vctrl']:g} V, drop {row['vl_drop'] * 1e3:g} mV, "
            f"{row['current_ma']:g} mA for {row['width_us']:g} us, {row['record_us']:g} us record")


def show(result):
    return "\n".join([f"drive_mv = {result['drive_mv']:.3f}", f"back_mv = {result['back_mv']:.4f}",
                      f"turns = {result['turns']}", f"record_us = {result['record_us']:.3f}"])


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="Drive the ports apart at each row and check that the block "
                                                 "comes back.")
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--wells", default=str(scan.WELLS))
    parser.add_argument("--rows", default=str(ROWS))
    parser.add_argument("--out", required=True, help="run folder")
    args = parser.parse_args(argv)

    # Run every row and count the ones that miss
    try:
        rows = read_rows(args.rows)
        failed = 0
        for index, row in enumerate(rows, 1):
            print(f"overdrive {index} of {len(rows)}: {describe(row)}", flush=True)
            result = run_row(args.netlist, row, Path(args.out) / f"row_{index}", args.wells)
            print(show(result), flush=True)
            found = misses(result)
            if found:
                failed += 1
                print(f"overdrive {index}: misses {', '.join(found)}", flush=True)
    except (OverdriveError, ScanError, TransientError) as err:
        print(f"overdrive.py: {err}", file=sys.stderr)
        return 2
    print(f"overdrive: {len(rows) - failed} of {len(rows)} rows came back")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
