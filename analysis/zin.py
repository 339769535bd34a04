# Z_in measurement of the active inductor

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

F_10MHZ = 10e6
F_100MHZ = 100e6
F_2GHZ = 2.0e9

MIN_POINTS = 5
POINT_TOL = 1e-6
DUPLICATE_TOL = 1e-9
VS_DIFF_LIMIT_MV = 50.0
REFINE_STEP = 1e-3

# DC states of benches/dc_states.inc: the end of each forced branch and the op from the symmetric start
DC_STATES = ("symmetric", "up", "down")
DC_BRANCHES = ("up", "down")

# A branch counts as forced only if its start lies this far from zero on the side of its forcing. A weak
# forcing can leave the circuit on the unstable branch of a latch, where V(s1) - V(s2) moves against it.
DC_FORCED_MIN_V = 0.5

# ngspice prints 9 digits, so a step read back from its file can be 1e-5 over the step it swept.
STEP_SLACK = 1e-4

# Duplicate points may differ in their last printed digits, because an added point comes from its own
# ac run with its own operating point.
VALUE_TOL = 1e-6

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
NON_FINITE = re.compile(r"[+-]?(nan|inf|infinity)", re.IGNORECASE)


class ZinError(ValueError):
    """A sweep, fine sweep or list of DC states that cannot be measured."""


# Reading sweeps

def parse_number(word, where):
    if NON_FINITE.fullmatch(word):
        raise ZinError(f"{where}: value '{word}' is not finite")
    if not NUMBER.fullmatch(word):
        raise ZinError(f"{where}: '{word}' is not a number")
    value = float(word)
    if not math.isfinite(value):
        raise ZinError(f"{where}: value '{word}' is not finite")
    return value


def read_lines(path, error=None):
    """The lines of a text file, or error (ZinError unless given) naming the file."""
    error = error or ZinError
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except FileNotFoundError:
        raise error(f"{path}: no such file") from None
    except IsADirectoryError:
        raise error(f"{path}: not a file") from None
    except UnicodeDecodeError:
        raise error(f"{path}: not a text file") from None
    except OSError as err:
        raise error(f"{path}: cannot read ({err.strerror})") from None


def read_sweep(path):
    """Frequencies (Hz) and Z (ohm) from a file of `wrdata FILE z`.

    Each line holds freq, Re Z and Im Z. Sweeps appended to one file must be separated by a blank line,
    and each must rise in frequency. They are merged and sorted.
    """
    name = str(path)
    lines = read_lines(path)

    # Parse the lines block by block
    points = []
    previous = None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            previous = None
            continue
        where = f"{name}: line {number}"
        if len(words) != 3:
            raise ZinError(f"{where}: {len(words)} columns, expected 3 (freq re im)")
        freq, real, imag = (parse_number(word, where) for word in words)
        if freq <= 0:
            raise ZinError(f"{where}: frequency {freq:g} Hz is not positive")
        if previous is not None and freq <= previous[0] * (1 + DUPLICATE_TOL):
            raise ZinError(f"{where}: frequency {freq:g} Hz does not rise from {previous[0]:g} Hz on line "
                           f"{previous[1]} (separate appended sweeps with a blank line)")
        previous = (freq, number)
        points.append((freq, complex(real, imag), number))
    if not points:
        raise ZinError(f"{name}: empty file, no sweep points")

    # Merge the blocks
    points.sort(key=lambda point: point[0])
    kept = [points[0]]
    for freq, z, number in points[1:]:
        last_freq, last_z, last_number = kept[-1]
        if freq - last_freq < DUPLICATE_TOL * freq:
            if abs(z - last_z) > VALUE_TOL * max(abs(z), abs(last_z)):
                raise ZinError(f"{name}: lines {last_number} and {number}: {freq:g} Hz twice with different Z "
                               f"({last_z.real:g}{last_z.imag:+g}j and {z.real:g}{z.imag:+g}j ohm)")
            continue
        kept.append((freq, z, number))

    f = np.array([point[0] for point in kept])
    z = np.array([point[1] for point in kept])
    return check_sweep(f, z, name)


def check_sweep(f, z, name="sweep"):
    """The sweep as float and complex arrays, or ZinError if it cannot be measured."""
    try:
        f = np.asarray(f, dtype=float)
        z = np.asarray(z, dtype=complex)
    except (TypeError, ValueError) as err:
        raise ZinError(f"{name}: not numeric ({err})") from None
    if f.ndim != 1 or z.ndim != 1 or f.size != z.size:
        raise ZinError(f"{name}: frequency and Z must be 1-D and of one length, got {f.shape} and {z.shape}")
    if f.size < MIN_POINTS:
        raise ZinError(f"{name}: {f.size} points, a sweep needs at least {MIN_POINTS}")
    bad = np.nonzero(~np.isfinite(f) | ~np.isfinite(z))[0]
    if bad.size:
        raise ZinError(f"{name}: point {bad[0]} is not finite")
    bad = np.nonzero(f <= 0)[0]
    if bad.size:
        raise ZinError(f"{name}: point {bad[0]}: frequency {f[bad[0]]:g} Hz is not positive")
    bad = np.nonzero(np.diff(f) <= DUPLICATE_TOL * f[1:])[0]
    if bad.size:
        raise ZinError(f"{name}: point {bad[0] + 1}: frequency {f[bad[0] + 1]:g} Hz does not rise")
    return f, z


def point_at(f, target, label, name="sweep"):
    """Index of the swept point at exactly the target frequency (1 ppm)."""
    near = np.nonzero(np.abs(f - target) <= POINT_TOL * target)[0]
    if not near.size:
        raise ZinError(f"{name}: no swept point at exactly {label}")
    return int(near[np.argmin(np.abs(f[near] - target))])


# Figures

def crossing(z):
    """Index i of the first pair with Im Z > 0 at point i and Im Z <= 0 at point i + 1, or None."""
    im = z.imag
    falls = np.nonzero((im[:-1] > 0) & (im[1:] <= 0))[0]
    return int(falls[0]) if falls.size else None


def interpolate(f, values, i, at):
    share = (at - f[i]) / (f[i + 1] - f[i])
    return float(values[i] + share * (values[i + 1] - values[i]))


def f0_at(f, z, i):
    im = z.imag
    return float(f[i] + (f[i + 1] - f[i]) * im[i] / (im[i] - im[i + 1]))


def find_f0(f, z):
    """First frequency where Im Z falls through zero (Hz), or None."""
    f, z = check_sweep(f, z)
    i = crossing(z)
    return None if i is None else f0_at(f, z, i)


def refine_f0(f, z, name="fine sweep"):
    """f0 (Hz) from a linear sweep around the crossing, with a step of at most 0.1% of f0."""
    f, z = check_sweep(f, z, name)
    i = crossing(z)
    if i is None:
        raise ZinError(f"{name}: Im Z does not fall through zero from {f[0] / 1e9:.6g} to {f[-1] / 1e9:.6g} GHz, "
                       f"so the fine sweep does not bracket f0")
    f0 = f0_at(f, z, i)

    # Check the step against f0
    step = float(np.max(np.diff(f)))
    limit = REFINE_STEP * f0
    if step > limit * (1 + STEP_SLACK):
        raise ZinError(f"{name}: step {step / 1e6:.6g} MHz is over the limit of {limit / 1e6:.6g} MHz "
                       f"(0.1% of f0 = {f0 / 1e9:.6g} GHz)")
    return f0


def refine_in_bracket(f, z, fine_f, fine_z, name="fine sweep"):
    """Refined f0 (Hz), which must lie between the two coarse points around the coarse crossing."""
    f, z = check_sweep(f, z)
    f0 = refine_f0(fine_f, fine_z, name)
    i = crossing(z)
    if i is None:
        raise ZinError(f"{name}: the coarse sweep has no crossing to refine")
    if not f[i] <= f0 <= f[i + 1]:
        raise ZinError(f"{name}: the fine crossing at {f0 / 1e9:.6g} GHz lies outside the coarse "
                       f"bracket {f[i] / 1e9:.6g} to {f[i + 1] / 1e9:.6g} GHz")
    return f0


def q_of(point):
    if point.imag > 0 and point.real > 0:
        return float(point.imag / point.real)
    return None


def q_at(f, z, freq, label=None):
    """Q = Im Z / Re Z at the swept point at freq, or None unless Im Z > 0 and Re Z > 0 there."""
    f, z = check_sweep(f, z)
    return q_of(z[point_at(f, freq, label or f"{freq:g} Hz")])


def q_2ghz(f, z):
    return q_at(f, z, F_2GHZ, "2.0 GHz")


def l_nh(f, z):
    """Im Z / omega at the swept point at 100 MHz, in nH."""
    f, z = check_sweep(f, z)
    i = point_at(f, F_100MHZ, "100 MHz")
    return float(z[i].imag / (2 * math.pi * f[i]) * 1e9)


def re_10mhz(f, z):
    f, z = check_sweep(f, z)
    return float(z[point_at(f, F_10MHZ, "10 MHz")].real)


def q_peak(f, z):
    """(Q, frequency in Hz) of the largest Q over the points with Im Z > 0 and Re Z > 0, or None."""
    f, z = check_sweep(f, z)
    inductive = (z.imag > 0) & (z.real > 0)
    if not inductive.any():
        return None
    q = np.full(f.size, -np.inf)
    q[inductive] = z.imag[inductive] / z.real[inductive]
    i = int(np.argmax(q))
    return float(q[i]), float(f[i])


def f_re_neg(f, z, f0):
    """Lowest swept frequency above f0 with Re Z < 0 (Hz), or None."""
    f, z = check_sweep(f, z)
    if f0 is None:
        return None
    below = np.nonzero((f > f0) & (z.real < 0))[0]
    return float(f[below[0]]) if below.size else None


def band_top(f, z, f0):
    """Highest swept frequency below f0 with Im Z <= 0 (Hz), the top of a capacitive band, or None.

    Without f0 the whole sweep counts. None means Im Z > 0 from the first swept frequency up to f0.
    """
    f, z = check_sweep(f, z)
    end = np.inf if f0 is None else f0
    inside = np.nonzero((f < end) & (z.imag <= 0))[0]
    return float(f[inside[-1]]) if inside.size else None


def zpeak(f, z):
    """Largest |Z| over the sweep, in ohm."""
    f, z = check_sweep(f, z)
    return float(np.max(np.abs(z)))


def read_dc_states(path):
    """The DC states that benches/dc_states.inc writes, in V, as a dict.

    The file holds "up FORCED END", "down FORCED END" and "symmetric STATE", each once, and comment lines
    that begin with #. The dict has the keys symmetric, up, down, up_forced and down_forced.
    """
    name = str(path)
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise ZinError(f"{name}: no such file") from None
    except (OSError, UnicodeDecodeError) as err:
        raise ZinError(f"{name}: cannot read ({err})") from None
    states = {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        where = f"{name}: line {number}"
        kind = words[0]
        columns = 2 if kind == "symmetric" else 3 if kind in DC_BRANCHES else None
        if columns is None:
            raise ZinError(f"{where}: '{kind}' is no DC state (expected {', '.join(DC_STATES)})")
        if len(words) != columns:
            raise ZinError(f"{where}: {len(words)} columns, expected {columns} for {kind}")
        if kind in states:
            raise ZinError(f"{where}: {kind} a second time")
        values = [parse_number(word, where) for word in words[1:]]
        if kind == "symmetric":
            states["symmetric"] = values[0]
        else:
            states[f"{kind}_forced"], states[kind] = values
    missing = [kind for kind in DC_STATES if kind not in states]
    if missing:
        raise ZinError(f"{name}: no {', '.join(missing)} state, the DC search writes {', '.join(DC_STATES)}")
    return states


def dc_keys():
    return DC_STATES + tuple(f"{branch}_forced" for branch in DC_BRANCHES)


def check_dc_states(dc_states):
    """The DC states as a dict of floats, or ZinError if any is missing or not a finite number."""
    if not isinstance(dc_states, dict):
        raise ZinError(f"DC states: not a dict of {', '.join(dc_keys())}: {dc_states!r}")
    missing = [key for key in dc_keys() if key not in dc_states]
    if missing:
        raise ZinError(f"DC states: no {', '.join(missing)}")
    checked = {}
    for key in dc_keys():
        value = dc_states[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ZinError(f"DC states: {key} = {value!r} is not a number")
        if not math.isfinite(value):
            raise ZinError(f"DC states: {key} = {value!r} is not finite")
        checked[key] = float(value)
    return checked


def vs_diff_mv(dc_states):
    """Spread of V(s1) - V(s2) over the symmetric op and the ends of both branches, in mV."""
    states = check_dc_states(dc_states)
    values = [states[kind] * 1e3 for kind in DC_STATES]

    # Round to 1 nV so that states entered 50 mV apart do not read as 49.999999 mV.
    return round(max(values) - min(values), 6)


def unforced_branches(dc_states):
    """Reasons for each branch whose start did not reach DC_FORCED_MIN_V on the side of its forcing."""
    states = check_dc_states(dc_states)
    reasons = []
    for branch, sign in (("up", 1), ("down", -1)):
        start = states[f"{branch}_forced"]
        if not sign * start >= DC_FORCED_MIN_V:
            reasons.append(f"dc_not_forced: the {branch} branch starts at V(s1) - V(s2) = {start:.4g} V, not "
                           f"{'+' if sign > 0 else '-'}{DC_FORCED_MIN_V:g} V or beyond, so it may not reach a "
                           f"second state")
    return reasons


def phase_slope_at_f0(f, z, f0):
    """|d(angle Z)/d omega| at f0 in seconds, over the two swept points around f0."""
    f, z = check_sweep(f, z)
    if f0 is None or not math.isfinite(f0) or not f[0] <= f0 <= f[-1]:
        raise ZinError(f"phase slope: f0 = {f0} Hz is not inside the sweep")
    i = min(int(np.searchsorted(f, f0, side="right")) - 1, f.size - 2)
    phase = np.unwrap(np.angle(z))
    return float(abs((phase[i + 1] - phase[i]) / (2 * math.pi * (f[i + 1] - f[i]))))


# Validity

def dc_reasons(dc_states):
    """Reasons why the DC states do not show one DC state, or none. dc_states None means none were given."""
    if dc_states is None:
        return ["dc_unknown: no DC states were given, so a second DC state is not ruled out"]
    reasons = []
    spread = vs_diff_mv(dc_states)
    if spread >= VS_DIFF_LIMIT_MV:
        reasons.append(f"second_dc_state: V(s1) - V(s2) differs by {spread:.4g} mV between the symmetric op "
                       f"and the forced branches (limit {VS_DIFF_LIMIT_MV:g} mV)")
    return reasons + unforced_branches(dc_states)


def validity(f, z, dc_states):
    """(valid, reasons) of one setting. dc_states is a dict as read_dc_states() gives, or None for none."""
    f, z = check_sweep(f, z)
    reasons = []

    # Check Re Z at 10 MHz
    real = re_10mhz(f, z)
    if not real > 0:
        reasons.append(f"re_10mhz: Re Z at 10 MHz is {real:.4g} ohm, not positive")

    # Check for a second DC state
    reasons += dc_reasons(dc_states)

    # Check Im Z from 100 MHz up to f0
    # An f0 at or below 100 MHz fails too, because Im Z is not positive just above it.
    i = crossing(z)
    f0 = None if i is None else f0_at(f, z, i)
    if f0 is not None and f0 <= F_100MHZ:
        reasons.append(f"im_not_positive: Im Z falls through zero at {f0 / 1e6:.4g} MHz, below 100 MHz, "
                       f"so it is not positive from 100 MHz up to f0")
    else:
        band = (f >= F_100MHZ * (1 - POINT_TOL)) & (f < (np.inf if f0 is None else f0))
        bad = np.nonzero(band & (z.imag <= 0))[0]
        if bad.size:
            first = bad[0]
            reasons.append(f"im_not_positive: Im Z is not positive at {bad.size} point(s) from 100 MHz up to f0, "
                           f"first {z[first].imag:.4g} ohm at {f[first] / 1e6:.4g} MHz")

    # Check f0 and Re Z there
    if f0 is None:
        reasons.append(f"no_f0: Im Z does not fall through zero from {f[0] / 1e9:.4g} to {f[-1] / 1e9:.4g} GHz")
    else:
        real = interpolate(f, z.real, i, f0)
        if not real > 0:
            reasons.append(f"re_f0: Re Z at f0 = {f0 / 1e9:.4g} GHz is {real:.4g} ohm, not positive")

    return not reasons, reasons


def measure(f, z, dc_states):
    """Every figure of one setting, with its validity."""
    f, z = check_sweep(f, z)
    f0 = find_f0(f, z)
    peak = q_peak(f, z)
    valid, reasons = validity(f, z, dc_states)
    return {
        "f0_hz": f0,
        "q_2ghz": q_2ghz(f, z),
        "l_nh": l_nh(f, z),
        "q_peak": None if peak is None else peak[0],
        "fq_peak_hz": None if peak is None else peak[1],
        "f_re_neg_hz": f_re_neg(f, z, f0),
        "band_top_hz": band_top(f, z, f0),
        "zpeak_ohm": zpeak(f, z),
        "re_10mhz_ohm": re_10mhz(f, z),
        "vs_diff_mv": None if dc_states is None else vs_diff_mv(dc_states),
        "valid": valid,
        "reasons": reasons,
    }


# Extremes over settings

def finite_or_none(record, key, setting):
    if key not in record:
        raise ZinError(f"setting {setting}: the record has no {key}")
    value = record[key]
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ZinError(f"setting {setting}: {key} = {value!r} is not a finite number")
    return value


def extremes(records, figure):
    """Least and greatest of one figure over the valid settings, the bad settings and the best Q(2 GHz).

    Each record is a measure() result. Its "setting" key labels it, else its index does. A figure of None is
    skipped, and with no valid value the result is None. Ties go to the first record.
    """
    result = {"figure": figure, "settings": 0, "bad_settings": 0,
              "min": None, "min_setting": None, "max": None, "max_setting": None,
              "q_2ghz_best": None, "q_2ghz_best_setting": None}
    for index, record in enumerate(records):
        setting = record.get("setting", index)
        result["settings"] += 1

        # Count the bad settings
        if not isinstance(record.get("valid"), bool):
            raise ZinError(f"setting {setting}: the record has no valid flag")
        if not record["valid"]:
            result["bad_settings"] += 1
            continue

        # Update the extremes
        value = finite_or_none(record, figure, setting)
        if value is not None:
            if result["min"] is None or value < result["min"]:
                result["min"], result["min_setting"] = value, setting
            if result["max"] is None or value > result["max"]:
                result["max"], result["max_setting"] = value, setting
        q = finite_or_none(record, "q_2ghz", setting)
        if q is not None and (result["q_2ghz_best"] is None or q > result["q_2ghz_best"]):
            result["q_2ghz_best"], result["q_2ghz_best_setting"] = q, setting
    return result


# Command line

class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.print_usage(sys.stderr)
        print(f"zin.py: {message}", file=sys.stderr)
        sys.exit(1)


def show(value, scale=1.0):
    return "none" if value is None else f"{value / scale:.6g}"


def main(argv=None):
    parser = Parser(description="Measure Z_in from an ngspice wrdata sweep of z = V(inp) - V(inn).")
    parser.add_argument("sweep", help="decade sweep with the 10 MHz, 100 MHz and 2.0 GHz points")
    parser.add_argument("--dc", metavar="FILE", help="DC states as benches/dc_states.inc writes them")
    parser.add_argument("--fine", metavar="FILE", help="linear sweep around f0 for the refined f0")
    args = parser.parse_args(argv)

    # Measure and refine f0
    try:
        f, z = read_sweep(args.sweep)
        dc_states = None if args.dc is None else read_dc_states(args.dc)
        try:
            figures = measure(f, z, dc_states)
        except ZinError as err:
            raise ZinError(f"{args.sweep}: {err}") from None
        f0 = figures["f0_hz"]
        if args.fine:
            fine_f, fine_z = read_sweep(args.fine)
            if f0 is not None:
                f0 = refine_in_bracket(f, z, fine_f, fine_z, args.fine)
    except ZinError as err:
        print(f"zin.py: {err}", file=sys.stderr)
        return 1

    # Print the figures
    # An invalid setting prints no f0, so that a row reading f0_ghz cannot pass on it.
    print(f"f0_ghz = {show(f0 if figures['valid'] else None, 1e9)}")
    print(f"q_2ghz = {show(figures['q_2ghz'])}")
    print(f"l_nh = {show(figures['l_nh'])}")
    print(f"q_peak = {show(figures['q_peak'])}")
    print(f"fq_peak_ghz = {show(figures['fq_peak_hz'], 1e9)}")
    print(f"f_re_neg_ghz = {show(figures['f_re_neg_hz'], 1e9)}")
    print(f"zpeak_ohm = {show(figures['zpeak_ohm'])}")
    print(f"re_10mhz_ohm = {show(figures['re_10mhz_ohm'])}")
    print(f"vs_diff_mv = {show(figures['vs_diff_mv'])}")
    print(f"valid = {1 if figures['valid'] else 0}")
    keywords = [reason.split(":", 1)[0] for reason in figures["reasons"]]
    print(f"reasons = {' '.join(keywords) if keywords else 'none'}")
    for reason in figures["reasons"]:
        print(f"reason = {reason}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
