# Kick and V_L step figures

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import zin  # noqa: E402
from zin import ZinError  # noqa: E402

MIN_POINTS = 10
KICK_SETTLE = 0.01
CM_BAND = 0.02
DIFF_BURST = 0.01
TAIL_AT = 20e-9
FINAL_SPAN = 0.1
ENVELOPE_SPAN = 0.2
PERIOD_CROSSINGS = 8

# A first peak below 1 nV is numerical noise on a flat record.
PEAK_MIN_V = 1e-9

# A step under 1 uV lies within ngspice's default voltage tolerance (vntol), so it counts as none.
STEP_MIN_V = 1e-6


class TransientError(ValueError):
    """A wave file or record that cannot be measured."""


# Reading waves

def read_wave(path):
    """Time (s) and the vectors, one row each, of `wrdata FILE v1 v2 ...`.

    Both layouts of wrdata are read: `time v1 v2 ...` with wr_singlescale set, and `time v1 time v2 ...`
    without it. An even number of columns, at least four, whose third, fifth and later odd columns repeat
    the first is read as pairs.
    """
    name = str(path)
    lines = zin.read_lines(path, TransientError)

    # Parse the lines
    rows, numbers = [], []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        where = f"{name}: line {number}"
        if rows and len(words) != len(rows[0]):
            raise TransientError(f"{where}: {len(words)} columns, expected {len(rows[0])} as on line "
                                 f"{numbers[0]}")
        if len(words) < 2:
            raise TransientError(f"{where}: 1 column, expected time and at least one vector")
        try:
            rows.append([zin.parse_number(word, where) for word in words])
        except ZinError as err:
            raise TransientError(str(err)) from None
        numbers.append(number)
    if not rows:
        raise TransientError(f"{name}: empty file, no samples")
    table = np.array(rows)

    # Split off the time columns of the pair layout
    columns = table.shape[1]
    if columns >= 4 and columns % 2 == 0 and all(np.array_equal(table[:, column], table[:, 0])
                                                  for column in range(2, columns, 2)):
        values = table[:, 1::2].T
    else:
        values = table[:, 1:].T

    # Check the time axis
    t = table[:, 0]
    falls = np.nonzero(np.diff(t) <= 0)[0]
    if falls.size:
        index = falls[0] + 1
        raise TransientError(f"{name}: line {numbers[index]}: time {t[index]:g} s does not rise from "
                             f"{t[index - 1]:g} s on line {numbers[index - 1]}")
    if t.size < MIN_POINTS:
        raise TransientError(f"{name}: {t.size} samples, a record needs at least {MIN_POINTS}")
    return t, values


def check_record(t, vectors, name):
    """Time and vectors as float arrays of one length, or TransientError."""
    try:
        t = np.asarray(t, dtype=float)
        vectors = [np.asarray(vector, dtype=float) for vector in vectors]
    except (TypeError, ValueError) as err:
        raise TransientError(f"{name}: not numeric ({err})") from None
    if t.ndim != 1 or any(vector.shape != t.shape for vector in vectors):
        shapes = ", ".join(str(vector.shape) for vector in vectors)
        raise TransientError(f"{name}: time and vectors must be 1-D and of one length, got {t.shape} and "
                             f"{shapes}")
    if t.size < MIN_POINTS:
        raise TransientError(f"{name}: {t.size} samples, a record needs at least {MIN_POINTS}")
    for vector in (t, *vectors):
        bad = np.nonzero(~np.isfinite(vector))[0]
        if bad.size:
            raise TransientError(f"{name}: sample {bad[0]} is not finite")
    falls = np.nonzero(np.diff(t) <= 0)[0]
    if falls.size:
        raise TransientError(f"{name}: sample {falls[0] + 1}: time {t[falls[0] + 1]:g} s does not rise")
    return t, vectors


def check_time(value, label, name):
    if value is None or not math.isfinite(value):
        raise TransientError(f"{name}: {label} {value} is not a finite time")
    return float(value)


# Shared measures

def first_turn(t, a, start):
    """Index of the first local maximum of a after time start, or None."""
    rising = a[1:-1] >= a[:-2]
    falling = a[1:-1] > a[2:]
    turns = np.nonzero(rising & falling)[0] + 1
    turns = turns[t[turns] > start]
    return int(turns[0]) if turns.size else None


def last_above(t, a, limit, start, quiet=0.0):
    """Time after start at which a last exceeds limit, and whether the record settled.

    A record settles only if it stays below the limit for quiet after that time. One that does not
    returns its whole length after start.
    """
    inside = np.nonzero(t >= start)[0]
    above = inside[a[inside] > limit]
    if not above.size:
        return 0.0, True
    last = int(above[-1])
    if last == t.size - 1:
        return float(t[-1] - start), False

    # Interpolate the crossing between the two samples
    share = (a[last] - limit) / (a[last] - a[last + 1])
    crossing = t[last] + share * (t[last + 1] - t[last])
    if t[-1] - crossing < quiet:
        return float(t[-1] - start), False
    return float(crossing - start), True


def growth_ratio(t, a, t_peak):
    """Largest a in the last 20% of the record over the largest in the 20% after t_peak."""
    span = ENVELOPE_SPAN * (t[-1] - t_peak)
    early = a[(t >= t_peak) & (t <= t_peak + span)].max()
    late = a[t >= t[-1] - span].max()
    if early == 0:
        return math.inf if late > 0 else 0.0
    return float(late / early)


def ringing_period(t, d, start):
    """Median time over two sign changes of d among its first few after start, or None.

    The sign changes count only while they stay evenly spaced. A slow tail that crosses zero long after
    the ringing died would otherwise set the period.
    """
    sides = d > 0
    index = np.nonzero(sides[:-1] != sides[1:])[0]
    index = index[t[index] >= start][:PERIOD_CROSSINGS]
    share = d[index] / (d[index] - d[index + 1])
    zeros = t[index] + share * (t[index + 1] - t[index])
    halves = np.diff(zeros)
    if halves.size:
        uneven = np.nonzero((halves > 2 * halves[0]) | (halves < halves[0] / 2))[0]
        if uneven.size:
            zeros = zeros[:uneven[0] + 1]
    if zeros.size < 3:
        return None
    return float(np.median(zeros[2:] - zeros[:-2]))


def moving_average(t, d, period, start):
    """Mean of d over one period centred on each sample from start on.

    The window is held at its last full position within period / 2 of either end, because a cut window
    lets the ringing through.
    """
    area = np.concatenate(([0.0], np.cumsum(np.diff(t) * (d[1:] + d[:-1]) / 2)))
    centre = np.clip(t[t >= start], start + period / 2, t[-1] - period / 2)
    return (np.interp(centre + period / 2, t, area) - np.interp(centre - period / 2, t, area)) / period


# Kick

def kick_figures(t, v, t_end_pulse, baseline=None, pulse_start=None, f0=None, name="kick"):
    """Figures of v = V(inp) - V(inn) after a differential current pulse that ends at t_end_pulse.

    Every _ns figure counts from the pulse end. The baseline is the mean of v up to pulse_start, which
    defaults to the first sample.
    """
    t, (v,) = check_record(t, [v], name)
    t_end_pulse = check_time(t_end_pulse, "pulse end", name)
    if t[-1] < t_end_pulse:
        raise TransientError(f"{name}: the record ends at {t[-1]:g} s, before the pulse ends at "
                             f"{t_end_pulse:g} s")
    if not np.any(t > t_end_pulse):
        raise TransientError(f"{name}: no sample after the pulse end at {t_end_pulse:g} s")

    # Find the baseline
    if baseline is None:
        start = t[0] if pulse_start is None else check_time(pulse_start, "pulse start", name)
        if start > t_end_pulse:
            raise TransientError(f"{name}: pulse start {start:g} s is after the pulse end {t_end_pulse:g} s")
        before = t <= start
        if not before.any():
            raise TransientError(f"{name}: no sample before the pulse start at {start:g} s")
        baseline = float(np.mean(v[before]))
    elif not math.isfinite(baseline):
        raise TransientError(f"{name}: baseline {baseline} is not finite")
    d = v - baseline
    a = np.abs(d)

    # Find the first peak
    # The first peak is the largest swing from the pulse start up to the first turn after the pulse end. A
    # 50 ps pulse puts it at or just before the pulse end, and an overdamped setting, which never turns
    # after the pulse, has it there too.
    if a[t > t_end_pulse].max() < PEAK_MIN_V:
        raise TransientError(f"{name}: the first peak is zero, v stays at its baseline {baseline:g} V")
    origin = t[0] if pulse_start is None else check_time(pulse_start, "pulse start", name)
    turn = first_turn(t, a, t_end_pulse)
    span = np.nonzero((t >= origin) & (t <= (t[-1] if turn is None else t[turn])))[0]
    peak_index = int(span[np.argmax(a[span])])
    peak = float(a[peak_index])
    t_peak = float(t[peak_index])
    if peak < PEAK_MIN_V:
        raise TransientError(f"{name}: the first peak is zero, {peak:.3g} V at {t_peak:g} s")
    limit = KICK_SETTLE * peak

    # Find the ringing period
    if f0 is not None:
        if not (math.isfinite(f0) and f0 > 0):
            raise TransientError(f"{name}: f0 {f0} is not a positive frequency")
        period = 1 / f0
    else:
        period = ringing_period(t, d, t_peak)

    # Split off the slow tail
    # Without two half periods of zero crossings there is no ringing to split, and all of v counts as tail.
    after = t >= t_end_pulse
    if period is None:
        slow = d[after]
    else:
        if t[-1] - t_end_pulse < period:
            raise TransientError(f"{name}: {(t[-1] - t_end_pulse) * 1e9:g} ns after the pulse is shorter than "
                                 f"one ringing period of {period * 1e9:g} ns")
        slow = moving_average(t, d, period, t_end_pulse)
    ring = d[after] - slow

    # Measure the settling
    # A ringing sample can fall on a zero crossing, so a settle time counts only after one quiet period.
    quiet = 0.0 if period is None else period
    settle, settled = last_above(t, a, limit, t_end_pulse, quiet)
    ring_settle, ring_settled = last_above(t[after], np.abs(ring), limit, t_end_pulse, quiet)
    tail_settle, tail_settled = last_above(t[after], np.abs(slow), limit, t_end_pulse, quiet)
    tail_time = t_end_pulse + TAIL_AT
    tail_pct = None
    if tail_time <= t[-1]:
        tail_pct = abs(float(np.interp(tail_time, t[after], slow))) / peak * 100

    # Check the envelope
    # growth compares peaks over 20% of the record after the first peak. A ringing that holds its
    # amplitude reads about 1 and never settles, and only growth > 1 counts as growing.
    growth = growth_ratio(t, a, t_peak)
    return {
        "baseline_v": baseline,
        "first_peak_v": peak,
        "first_peak_ns": (t_peak - t_end_pulse) * 1e9,
        "settle_ns": settle * 1e9,
        "settled": settled,
        "period_ns": None if period is None else period * 1e9,
        "ring_settle_ns": ring_settle * 1e9,
        "ring_settled": ring_settled,
        "tail_pct_at_20ns": tail_pct,
        "tail_settle_ns": tail_settle * 1e9,
        "tail_settled": tail_settled,
        "growth": growth,
        "growing": bool(growth > 1),
        "length_ns": (t[-1] - t_end_pulse) * 1e9,
    }


# V_L step

def step_figures(t, v_cm, v_diff, t_step, diff_ref_v, name="step"):
    """Figures of the drains' common mode v_cm and of v_diff after a V_L step at t_step.

    The final value is the mean over the last 10% of the record, and every _ns figure counts from t_step.
    diff_ref_v is the first peak of the kick at the same setting.
    """
    t, (v_cm, v_diff) = check_record(t, [v_cm, v_diff], name)
    t_step = check_time(t_step, "step time", name)
    if diff_ref_v is None or not (math.isfinite(diff_ref_v) and diff_ref_v > 0):
        raise TransientError(f"{name}: differential reference {diff_ref_v} V is not positive")
    before = t <= t_step
    if not before.any():
        raise TransientError(f"{name}: no sample before the step at {t_step:g} s")
    final_from = t[-1] - FINAL_SPAN * (t[-1] - t[0])
    if final_from <= t_step:
        raise TransientError(f"{name}: the step at {t_step:g} s is not before the last 10% of the record, "
                             f"which starts at {final_from:g} s")

    # Measure the common-mode step
    start = float(np.mean(v_cm[before]))
    final = float(np.mean(v_cm[t >= final_from]))
    step = final - start
    if abs(step) < STEP_MIN_V:
        raise TransientError(f"{name}: the common mode moves {step * 1e6:.3g} uV, which is no step")
    direction = math.copysign(1.0, step)
    error = v_cm - final
    after = t > t_step
    overshoot = max(0.0, float(np.max(direction * error[after]))) / abs(step) * 100
    settle, settled = last_above(t, np.abs(error), CM_BAND * abs(step), t_step)

    # Check the common-mode envelope
    # The envelope counts from the first turn of the response in the direction of the step, or from the
    # step if it never turns.
    turn = first_turn(t, direction * (v_cm - start), t_step)
    t_turn = t_step if turn is None else float(t[turn])
    growth = growth_ratio(t, np.abs(error), t_turn)
    if growth > 1:
        span = ENVELOPE_SPAN * (t[-1] - t_turn)
        late = np.abs(error[t >= t[-1] - span]).max()
        raise TransientError(f"{name}: growing common-mode envelope, {late * 1e3:.3g} mV off the final value "
                             f"in the last 20% of the record, {growth:.3g} times the 20% after the first peak")

    # Measure the differential burst
    burst = np.abs(v_diff - np.mean(v_diff[before]))
    burst_v = float(burst[after].max())
    diff_settle, diff_settled = last_above(t, burst, DIFF_BURST * diff_ref_v, t_step)
    return {
        "cm_step_v": step,
        "cm_overshoot_pct": overshoot,
        "cm_settle_ns": settle * 1e9,
        "cm_settled": settled,
        "cm_growth": growth,
        "diff_burst_v": burst_v,
        "diff_burst_exceeds": bool(burst_v > DIFF_BURST * diff_ref_v),
        "diff_settle_ns": diff_settle * 1e9,
        "diff_settled": diff_settled,
        "length_ns": (t[-1] - t_step) * 1e9,
    }


# Command line

class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.print_usage(sys.stderr)
        print(f"transient.py: {message}", file=sys.stderr)
        sys.exit(1)


def show(value, scale=1.0):
    if value is None:
        return "none"
    if isinstance(value, (bool, np.bool_)):
        return "1" if value else "0"
    return f"{value / scale:.6g}"


def print_kick(figures):
    print(f"first_peak_mv = {show(figures['first_peak_v'], 1e-3)}")
    print(f"first_peak_ns = {show(figures['first_peak_ns'])}")
    print(f"settle_ns = {show(figures['settle_ns'])}")
    print(f"settled = {show(figures['settled'])}")
    print(f"period_ns = {show(figures['period_ns'])}")
    print(f"ring_settle_ns = {show(figures['ring_settle_ns'])}")
    print(f"tail_pct_at_20ns = {show(figures['tail_pct_at_20ns'])}")
    print(f"tail_settle_ns = {show(figures['tail_settle_ns'])}")
    print(f"growth = {show(figures['growth'])}")
    print(f"growing = {show(figures['growing'])}")


def print_step(figures):
    print(f"cm_step_mv = {show(figures['cm_step_v'], 1e-3)}")
    print(f"cm_overshoot_pct = {show(figures['cm_overshoot_pct'])}")
    print(f"cm_settle_ns = {show(figures['cm_settle_ns'])}")
    print(f"cm_settled = {show(figures['cm_settled'])}")
    print(f"diff_burst_mv = {show(figures['diff_burst_v'], 1e-3)}")
    print(f"diff_burst_exceeds = {show(figures['diff_burst_exceeds'])}")
    print(f"diff_settle_ns = {show(figures['diff_settle_ns'])}")


def vectors_of(path, count, names):
    t, values = read_wave(path)
    if len(values) != count:
        raise TransientError(f"{path}: {len(values)} vectors, expected {count} ({names})")
    return t, values


def main(argv=None):
    parser = Parser(description="Measure a kick or a V_L step from an ngspice wrdata file.")
    modes = parser.add_subparsers(dest="mode", required=True)
    kick = modes.add_parser("kick", help="wrdata of v(inp)-v(inn) after a differential current pulse")
    kick.add_argument("wave")
    kick.add_argument("--pulse-end", type=float, required=True, metavar="S", help="end of the pulse (s)")
    kick.add_argument("--pulse-start", type=float, metavar="S", help="start of the pulse (s), for the baseline")
    kick.add_argument("--f0", type=float, metavar="HZ", help="ringing frequency, instead of the zero crossings")
    step = modes.add_parser("step", help="wrdata of the common mode and v(inp)-v(inn) around a V_L step")
    step.add_argument("wave")
    step.add_argument("--step-at", type=float, required=True, metavar="S", help="start of the step (s)")
    step.add_argument("--diff-ref", type=float, required=True, metavar="V", help="first peak of the kick (V)")
    args = parser.parse_args(argv)

    # Measure
    try:
        if args.mode == "kick":
            t, (v,) = vectors_of(args.wave, 1, "v(inp)-v(inn)")
            figures = kick_figures(t, v, args.pulse_end, pulse_start=args.pulse_start, f0=args.f0,
                                   name=args.wave)
        else:
            t, (v_cm, v_diff) = vectors_of(args.wave, 2, "common mode, then v(inp)-v(inn)")
            figures = step_figures(t, v_cm, v_diff, args.step_at, args.diff_ref, name=args.wave)
    except TransientError as err:
        print(f"transient.py: {err}", file=sys.stderr)
        return 1

    # Print the figures
    if args.mode == "kick":
        print_kick(figures)
    else:
        print_step(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
