# Kick and V_L step runs

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import scan  # noqa: E402
import transient  # noqa: E402
from scan import ScanError  # noqa: E402
from transient import TransientError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "cells" / "active_inductor.spice"

PULSE_UA = 60.0
PULSE_START = 100e-12
PULSE_EDGE = 10e-12
PULSE_WIDTH = 50e-12
PULSE_END = PULSE_START + 2 * PULSE_EDGE + PULSE_WIDTH
# Record 100 ns after the pulse. The kick row of benches/crossings.toml without the loss pair R_D
# (tests/faults/rd_removed.patch) stays within 1% of its first peak from about 20 to 40 ns after the
# pulse and bursts again near 57 ns, so a record that ends 25 ns after the pulse ends in such a lull.
KICK_AFTER = 100e-9
FINE_UNTIL = 0.5e-9
FINE_STEP = 5e-12
KICK_STEP = 10e-12

STEP_AT = 20e-9
STEP_EDGE = 1e-9
STEP_V = 0.005
STEP_LENGTH = 500e-9
STEP_MAX = 0.5e-9

# Printed times carry 9 digits, so a step read back can be a little over the step that was set.
STEP_SLACK = 1.001


class KickError(RuntimeError):
    """A setting, an input or a run that the kick or the step cannot use."""


# Decks

def spice(value):
    return f"{value:.6g}"


def circuit(title, netlist, corner, setting, wells, vl_source):
    """Title and circuit lines shared by the kick and the step, with no AC drive."""
    return scan.bench(f"{title} of the active inductor at {corner[0]}", netlist, corner, setting, wells,
                      vl_source=vl_source, drive=False)


def kick_deck(netlist, corner, setting, wells=scan.WELLS, pulse_ua=PULSE_UA, after=KICK_AFTER):
    """A differential current pulse between the ports and the free ringing after it, written to kick.txt."""
    pulse = " ".join(spice(value) for value in (PULSE_START, PULSE_EDGE, PULSE_EDGE, PULSE_WIDTH))
    times = [k * FINE_STEP for k in range(round(FINE_UNTIL / FINE_STEP) + 1)]
    points = [f"{spice(time)} 0" for time in times]
    lines = circuit("kick", netlist, corner, setting, wells, scan.VL_SOURCE)
    lines.append(f"ikick inn inp pulse(0 {pulse_ua:g}u {pulse} 1)")

    # Force a time point every 5 ps through the pulse with a dummy PWL source, because tran takes one
    # maximum step for the whole run and 5 ps throughout would double its time.
    lines.append("vgrid grid 0 pwl(")
    lines += ["+ " + " ".join(points[index:index + 10]) for index in range(0, len(points), 10)]
    lines += ["+ )", "rgrid grid 0 1k"]

    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"tran {spice(FINE_STEP)} {spice(PULSE_END + after)} 0 {spice(KICK_STEP)}",
        "let vdiff = v(inp)-v(inn)",
        "wrdata kick.txt vdiff",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def step_deck(netlist, corner, setting, wells=scan.WELLS):
    """V_L up by 5 mV at 20 ns with a 1 ns edge, 500 ns long. The common mode and v_diff go to step.txt."""
    low = "{vdd_v-vl_drop}"
    high = f"{{vdd_v-vl_drop+{STEP_V}}}"
    vl_source = f"vvl vl 0 pwl(0 {low} {spice(STEP_AT)} {low} {spice(STEP_AT + STEP_EDGE)} {high})"
    lines = circuit("V_L step", netlist, corner, setting, wells, vl_source)
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"tran {spice(STEP_MAX)} {spice(STEP_LENGTH)} 0 {spice(STEP_MAX)}",
        "let vcm = (v(inp)+v(inn))/2",
        "let vdiff = v(inp)-v(inn)",
        "wrdata step.txt vcm vdiff",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Runs

def check_steps(t, rules, name):
    """Every time step of t against rules of (from time, largest step), the later rule taking over."""
    steps = np.diff(t)
    for index, (start, largest) in enumerate(rules):
        stop = rules[index + 1][0] if index + 1 < len(rules) else math.inf
        inside = np.nonzero((t[:-1] >= start) & (t[:-1] < stop))[0]
        over = inside[steps[inside] > largest * STEP_SLACK]
        if over.size:
            at = over[0]
            raise KickError(f"{name}: time step of {steps[at] * 1e12:g} ps at {t[at] * 1e9:g} ns, more than "
                            f"{largest * 1e12:g} ps")


def check_inputs(netlist, wells, corner, setting):
    if not os.environ.get("PDK_ROOT"):
        raise KickError("PDK_ROOT is not set, so ngspice has no models")
    for path in (netlist, wells):
        if not Path(path).is_file():
            raise KickError(f"{path}: no such file")
    vdd = corner[1]
    vg, vctrl, drop = setting
    if not all(math.isfinite(value) for value in (vg, vctrl, drop)):
        raise KickError(f"setting {setting} is not finite")
    if not 0 <= drop < vdd:
        raise KickError(f"V_L drop {drop} V is outside 0 to vdd ({vdd} V)")


def simulate(folder, deck, name, vectors):
    """Run one deck in its own folder and read back its wave."""
    folder.mkdir(parents=True, exist_ok=True)
    wave = folder / f"{name}.txt"

    # Remove the wave of an earlier run, because a failed tran still exits 0 and writes nothing.
    wave.unlink(missing_ok=True)
    scan.run_ngspice(folder, deck, f"{name}.sp")
    try:
        t, values = transient.read_wave(wave)
    except TransientError as err:
        raise TransientError(f"{err} (see {folder / name}.sp.log)") from None
    if len(values) != vectors:
        raise TransientError(f"{wave}: {len(values)} vectors, expected {vectors}")
    return t, values, str(wave)


def run_kick(netlist, corner_name, setting, folder, wells=scan.WELLS, pulse_ua=PULSE_UA):
    corner = scan.read_corner(corner_name)
    check_inputs(netlist, wells, corner, setting)
    if not (math.isfinite(pulse_ua) and pulse_ua > 0):
        raise KickError(f"pulse of {pulse_ua} uA is not a positive current")
    deck = kick_deck(netlist, corner, setting, wells, pulse_ua)
    t, (v,), name = simulate(Path(folder), deck, "kick", 1)
    check_steps(t, [(0.0, FINE_STEP), (FINE_UNTIL, KICK_STEP)], name)
    return transient.kick_figures(t, v, PULSE_END, pulse_start=PULSE_START, name=name)


def run_step(netlist, corner_name, setting, folder, diff_ref_v, wells=scan.WELLS):
    corner = scan.read_corner(corner_name)
    check_inputs(netlist, wells, corner, setting)
    t, (v_cm, v_diff), name = simulate(Path(folder), step_deck(netlist, corner, setting, wells), "step", 2)
    check_steps(t, [(0.0, STEP_MAX)], name)
    return transient.step_figures(t, v_cm, v_diff, STEP_AT, diff_ref_v, name=name)


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a kick or a V_L step of the block at one setting.")
    parser.add_argument("mode", choices=("kick", "step"))
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--wells", default=str(scan.WELLS))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vg", type=float, required=True, metavar="V")
    parser.add_argument("--vctrl", type=float, required=True, metavar="V")
    parser.add_argument("--vl-drop", type=float, required=True, metavar="V", help="V_L below vdd")
    parser.add_argument("--pulse-ua", type=float, default=PULSE_UA, help="kick current")
    parser.add_argument("--diff-ref", type=float, metavar="V",
                        help="first peak of the kick for the step's burst limit, else the kick is run first")
    parser.add_argument("--out", required=True, help="run folder")
    args = parser.parse_args(argv)
    setting = (args.vg, args.vctrl, args.vl_drop)
    out = Path(args.out)

    # Run the kick, and the step if asked
    try:
        print(f"{args.mode} of {args.netlist} at {args.corner} (vg {args.vg} V, vctrl {args.vctrl} V, "
              f"vl_drop {args.vl_drop} V)", flush=True)
        kick = None
        if args.mode == "kick" or args.diff_ref is None:
            kick = run_kick(args.netlist, args.corner, setting, out / "kick", args.wells, args.pulse_ua)
        step = None
        if args.mode == "step":
            diff_ref = kick["first_peak_v"] if args.diff_ref is None else args.diff_ref
            step = run_step(args.netlist, args.corner, setting, out / "step", diff_ref, args.wells)
    except (KickError, ScanError, TransientError) as err:
        print(f"kick.py: {err}", file=sys.stderr)
        return 1

    # Print the figures
    if kick is not None:
        transient.print_kick(kick)
    if step is not None:
        transient.print_step(step)
    return 0


if __name__ == "__main__":
    sys.exit(main())
