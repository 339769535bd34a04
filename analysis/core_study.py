# Transient and mismatch study of the core

import argparse
import concurrent.futures
import math
import os
import shutil
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kick  # noqa: E402
import scan  # noqa: E402
import shares  # noqa: E402
import zin  # noqa: E402
from kick import KickError  # noqa: E402
from scan import ScanError  # noqa: E402
from shares import ShareError  # noqa: E402
from transient import TransientError  # noqa: E402
from zin import ZinError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "cells" / "active_inductor.spice"

CORNERS = ("tt", "ss", "ff", "sf", "fs")
PARTS = ("kicks", "steps", "mismatch", "lowfreq", "ms_halved")
MISMATCH_CORNERS = ("tt", "ss", "ff")
WORKERS = 4

TABLE_HEADER = "vg_v vctrl_v vl_drop_v valid f0_ghz q_2ghz l_nh idd_ma vgate_err_mv vs_diff_mv reasons"
TABLE_COLUMNS = len(TABLE_HEADER.split())

# The table prints f0 to 10 kHz, so its f0 and the one found again in the sweep agree to that.
F0_MATCH_HZ = 1e4

# Picks: label, record key, +1 for the largest or -1 for the least, and what the figure is
PICK_RULES = (
    ("slope", "phase_slope_s", 1, "phase slope at f0"),
    ("q_best", "q_2ghz", 1, "Q(2 GHz)"),
    ("f0_low", "f0_hz", -1, "f0"),
)

PEAK_TARGET_V = 12e-3
PEAK_MIN_V = 5e-3
PEAK_MAX_V = 20e-3

LOW_START_HZ = 100.0
LOW_STOP_HZ = 10e9
LOW_POINTS = ((100.0, "100hz"), (10e3, "10khz"), (1e6, "1mhz"), (10e6, "10mhz"))

MS_DEVICES = ("XMS1", "XMS2")

# The samples skip the DC-state search, because M3 and M4 have no DC loop. validity() still needs DC
# states, so it is given one state: no spread and both branches forced well past DC_FORCED_MIN_V.
ONE_STATE = {"symmetric": 0.0, "up": 0.0, "down": 0.0, "up_forced": 1.0, "down_forced": -1.0}


class StudyError(RuntimeError):
    """A table, a pick or a run that the study cannot use."""


KNOWN_ERRORS = (StudyError, KickError, ScanError, ShareError, TransientError, ZinError)


# Scan table

def number(word, where, none_ok=False):
    if none_ok and word.lower() == "nan":
        return None
    try:
        value = float(word)
    except ValueError:
        raise StudyError(f"{where}: '{word}' is not a number") from None
    if not math.isfinite(value):
        raise StudyError(f"{where}: '{word}' is not finite")
    return value


def read_table(path):
    """The settings of a scan table, in table order, with their validity, f0 and Q(2 GHz)."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise StudyError(f"{path}: no such scan table (make scan writes it)") from None
    except (OSError, UnicodeDecodeError) as err:
        raise StudyError(f"{path}: cannot read the scan table ({err})") from None
    records = []
    for line_number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        where = f"{path}: line {line_number}"
        if len(words) != TABLE_COLUMNS:
            raise StudyError(f"{where}: {len(words)} columns, expected {TABLE_COLUMNS} ({TABLE_HEADER})")
        setting = tuple(number(word, where) for word in words[:3])
        if words[3] not in ("0", "1"):
            raise StudyError(f"{where}: valid is '{words[3]}', not 0 or 1")
        f0_ghz = number(words[4], where, none_ok=True)
        q = number(words[5], where, none_ok=True)
        for word in words[6:10]:
            number(word, where)
        valid = words[3] == "1"
        if valid and f0_ghz is None:
            raise StudyError(f"{where}: a valid setting without f0")
        records.append({"setting": setting, "valid": valid, "f0_hz": None if f0_ghz is None else f0_ghz * 1e9,
                        "q_2ghz": q, "reasons": words[10], "line": line_number, "phase_slope_s": None})
    if not records:
        raise StudyError(f"{path}: no settings in the scan table")
    return records


def read_box(folder):
    """The table of one corner's scan folder, with the phase slope at f0 of every valid setting."""
    folder = Path(folder)
    table = folder / "table.txt"
    records = read_table(table)
    box = folder / "box"
    count = len(list(box.glob("sweep_*.txt")))
    if count != len(records):
        raise StudyError(f"{table}: {len(records)} settings, but {box} holds {count} sweep files")

    # Measure the phase slope from each valid sweep
    for index, item in enumerate(records):
        item["sweep"] = box / f"sweep_{index:05d}.txt"
        if not item["valid"]:
            continue
        where = f"{table}: line {item['line']}"
        try:
            f, z = zin.read_sweep(item["sweep"])
            f0 = zin.find_f0(f, z)
            if f0 is None or abs(f0 - item["f0_hz"]) > F0_MATCH_HZ:
                found = "none" if f0 is None else f"{f0 / 1e9:.5f} GHz"
                raise StudyError(f"{where}: f0 {item['f0_hz'] / 1e9:.5f} GHz, but {item['sweep'].name} gives "
                                 f"{found}, so the sweeps are not in table order")
            item["phase_slope_s"] = zin.phase_slope_at_f0(f, z, f0)
        except ZinError as err:
            raise StudyError(f"{where}: {err}") from None
    return records


def picks(records):
    """The valid settings of the largest phase slope, the best Q(2 GHz) and the lowest f0, by label."""
    valid = [item for item in records if item["valid"]]
    if not valid:
        raise StudyError(f"no valid setting among the {len(records)} of the box")
    chosen = {}
    for label, key, sign, figure in PICK_RULES:
        best = None
        for item in valid:
            value = item.get(key)
            if value is not None and (best is None or sign * value > sign * best[key]):
                best = item
        if best is None:
            raise StudyError(f"no valid setting has a {figure}")
        chosen[label] = tuple(best["setting"])
    return chosen


def read_point(point, path=scan.CONTROLS):
    """A tuning point of controls.inc as (vg, vctrl, vl_drop)."""
    values = scan.read_params(path)
    names = [f"{name}_p{point}" for name in ("vg", "vctrl", "vl_drop")]
    missing = [name for name in names if name not in values]
    if missing:
        raise StudyError(f"{path}: no {', '.join(missing)}")
    return tuple(values[name] for name in names)


# Kicks

def rescale_pulse(pulse_ua, first_peak_v):
    """The pulse that brings the first peak to 12 mV, if the kick is linear."""
    if not (math.isfinite(first_peak_v) and first_peak_v > 0):
        raise StudyError(f"first peak {first_peak_v} V cannot be rescaled")
    return pulse_ua * PEAK_TARGET_V / first_peak_v


def check_first_peak(first_peak_v, where):
    if not PEAK_MIN_V <= first_peak_v <= PEAK_MAX_V:
        raise StudyError(f"{where}: the rescaled kick's first peak is {first_peak_v * 1e3:.4g} mV, outside "
                         f"{PEAK_MIN_V * 1e3:g} to {PEAK_MAX_V * 1e3:g} mV")
    return first_peak_v


def scaled_kick(netlist, corner, setting, folder, wells):
    """The kick at the default pulse, then once more at the pulse that gives a 12 mV first peak."""
    folder = Path(folder)
    first = kick.run_kick(netlist, corner, setting, folder / "default", wells, kick.PULSE_UA)
    pulse = rescale_pulse(kick.PULSE_UA, first["first_peak_v"])
    try:
        final = kick.run_kick(netlist, corner, setting, folder / "scaled", wells, pulse)
    except TransientError as err:
        raise StudyError(f"{err} (pulse rescaled to {pulse:.4g} uA from a first peak of "
                         f"{first['first_peak_v'] * 1e3:.4g} mV at {kick.PULSE_UA:g} uA)") from None
    check_first_peak(final["first_peak_v"], f"{corner} kick at {setting}")
    return dict(final, pulse_ua=pulse, default_first_peak_v=first["first_peak_v"])


# Mismatch samples

def sample_figures(folder, stdout, samples):
    """f0 mean and spread of the valid samples, and the invalid ones counted by reason."""
    done = set()
    for line in stdout.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "done" and words[1].isdigit():
            done.add(int(words[1]))
    f0, reasons = [], {}
    for index in range(samples):
        if index not in done:
            raise StudyError(f"{folder}: ngspice stopped before sample {index} finished")
        f, z = zin.read_sweep(folder / f"coarse_{index:04d}.txt")
        valid, why = zin.validity(f, z, ONE_STATE)
        if not valid:
            for reason in why:
                keyword = reason.split(":", 1)[0]
                reasons[keyword] = reasons.get(keyword, 0) + 1
            continue
        fine_f, fine_z = zin.read_sweep(folder / f"fine_{index:04d}.txt")
        f0.append(zin.refine_in_bracket(f, z, fine_f, fine_z, f"fine sweep of sample {index}"))
    return {
        "samples": samples,
        "valid": len(f0),
        "invalid": samples - len(f0),
        "reasons": reasons,
        "f0_mean_hz": float(np.mean(f0)) if f0 else None,
        "f0_min_hz": min(f0, default=None),
        "f0_max_hz": max(f0, default=None),
        "sigma_pct": shares.sample_sigma_pct(f0) if len(f0) >= 2 else None,
    }


def mismatch(netlist, wells, corner_name, setting, folder, samples, seed=shares.SEED):
    corner = scan.read_corner(corner_name)
    deck = shares.sample_deck(netlist, wells, corner, setting, samples, seed)
    stdout = shares.run_ngspice(Path(folder), "samples.sp", {"samples.sp": deck})
    return sample_figures(Path(folder), stdout, samples)


# Low frequency

def low_deck(netlist, corner, setting, wells):
    lines = scan.bench(f"low-frequency sweep of the active inductor at {corner[0]}", netlist, corner, setting,
                       wells)
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"ac dec 20 {LOW_START_HZ:g} {LOW_STOP_HZ:g}",
        "let z = v(inp)-v(inn)",
        "wrdata low.txt z",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def low_figures(f, z):
    """Z at the low points, and the Im Z and Re Z checks of the validity from the whole sweep."""
    f, z = zin.check_sweep(f, z)
    figures = {}
    for freq, label in LOW_POINTS:
        point = z[zin.point_at(f, freq, label)]
        figures[f"re_{label}_ohm"], figures[f"im_{label}_ohm"] = float(point.real), float(point.imag)

    # Find f0 over the scan's own range, so that a crossing at low frequency does not stand in for it
    upper = f >= zin.F_10MHZ * (1 - zin.POINT_TOL)
    f0 = zin.find_f0(f[upper], z[upper])
    band = (f >= zin.F_100MHZ * (1 - zin.POINT_TOL)) & (f < (math.inf if f0 is None else f0))
    below = np.nonzero((f < zin.F_100MHZ * (1 - zin.POINT_TOL)) & (z.imag < 0))[0]
    figures.update(
        f0_hz=f0,
        im_positive_100mhz_to_f0=bool(np.all(z.imag[band] > 0)),
        re_positive_10mhz=figures["re_10mhz_ohm"] > 0,
        im_negative_from_hz=float(f[below[0]]) if below.size else None,
        im_negative_to_hz=float(f[below[-1]]) if below.size else None,
    )
    return figures


def low_frequency(netlist, wells, corner_name, setting, folder):
    corner = scan.read_corner(corner_name)
    folder = Path(folder)
    wave = folder / "low.txt"
    wave.unlink(missing_ok=True)
    scan.run_ngspice(folder, low_deck(netlist, corner, setting, wells), "low.sp")
    f, z = zin.read_sweep(wave)
    return low_figures(f, z)


# M_S halved

def halve_ms(text):
    """The netlist with XMS1 and XMS2 at half their width and half their fingers (at least one)."""
    lines = text.splitlines()
    for name in MS_DEVICES:
        device = shares.find(lines, name)
        device.set("w", f"{device.size('w') / 2 * 1e6:.9g}u")
        if device.raw("ng") is not None:
            device.set("ng", str(max(1, int(device.size("ng")) // 2)))
        lines[device.first:device.last + 1] = [device.line()]
    return "\n".join(lines) + ("\n" if text.endswith("\n") else "")


def halved_ac(netlist, wells, corner_name, setting, folder):
    """Validity, f0 and Re Z at f0 of one setting, with the DC-state search as in the scan."""
    corner = scan.read_corner(corner_name)
    folder = Path(folder)
    settings = [setting]
    stdout = scan.run_ngspice(folder, scan.deck(netlist, corner, settings, wells))
    (item,) = scan.measure_run(folder, settings, stdout)
    f, z = zin.read_sweep(folder / "sweep_00000.txt")
    crossing = zin.crossing(z)
    item["re_f0_ohm"] = None if crossing is None else zin.interpolate(f, z.real, crossing, item["f0_hz"])
    return item


# Report

def show(value, scale=1.0):
    if value is None:
        return "none"
    if isinstance(value, (bool, np.bool_)):
        return "1" if value else "0"
    if isinstance(value, str):
        return value
    if isinstance(value, tuple):
        return " ".join(f"{part:.4f}" for part in value)
    return f"{value / scale:.6g}"


class Block:
    """One corner and part of the report, printed line by line as it fills."""

    def __init__(self, corner, part):
        self.corner, self.part, self.lines, self.errors = corner, part, [], 0

    def put(self, name, value, scale=1.0):
        self.add(f"{name} = {show(value, scale)}")

    def error(self, err):
        self.errors += 1
        self.add(f"error = {err}")

    def add(self, line):
        self.lines.append(line)
        print(f"{self.corner}.{self.part}.{line}", flush=True)

    def result(self):
        return (f"# {self.corner} {self.part}", self.lines, self.errors)


def put_kick(block, label, figures):
    block.put(f"{label}.pulse_ua", figures["pulse_ua"])
    block.put(f"{label}.first_peak_mv", figures["first_peak_v"], 1e-3)
    block.put(f"{label}.settle_ns", figures["settle_ns"])
    block.put(f"{label}.settled", figures["settled"])
    block.put(f"{label}.ring_settle_ns", figures["ring_settle_ns"])
    block.put(f"{label}.tail_pct_at_20ns", figures["tail_pct_at_20ns"])
    block.put(f"{label}.tail_settle_ns", figures["tail_settle_ns"])
    block.put(f"{label}.period_ns", figures["period_ns"])
    block.put(f"{label}.growth", figures["growth"])
    block.put(f"{label}.growing", figures["growing"])


def picks_block(corner, records, chosen):
    block = Block(corner, "picks")
    block.put("settings", len(records))
    block.put("valid_settings", sum(item["valid"] for item in records))
    by_setting = {tuple(item["setting"]): item for item in records}
    for label, _, _, _ in PICK_RULES:
        item = by_setting[chosen[label]]
        block.put(f"{label}.setting", chosen[label])
        block.put(f"{label}.phase_slope_ns", item["phase_slope_s"], 1e-9)
        block.put(f"{label}.q_2ghz", item["q_2ghz"])
        block.put(f"{label}.f0_ghz", item["f0_hz"], 1e9)
    return block.result()


# Corner study

class Kicks:
    """Each setting's scaled kick, run once for both the kick report and the step reference."""

    def __init__(self, job, out):
        self.job, self.out, self.figures = job, out, {}

    def at(self, label, setting):
        if setting not in self.figures:
            job = self.job
            try:
                self.figures[setting] = scaled_kick(job["netlist"], job["corner"], setting, self.out / f"kick_{label}",
                                                    job["wells"])
            except KNOWN_ERRORS as err:
                self.figures[setting] = StudyError(f"{job['corner']} kick at {label} {setting}: {err}")
        return self.figures[setting]


def kicks_block(job, kicks):
    block = Block(job["corner"], "kicks")
    for label, _, _, _ in PICK_RULES:
        setting = job["picks"][label]
        block.put(f"{label}.setting", setting)
        figures = kicks.at(label, setting)
        if isinstance(figures, Exception):
            block.error(figures)
        else:
            put_kick(block, label, figures)
    return block.result()


def steps_block(job, kicks, out):
    corner = job["corner"]
    block = Block(corner, "steps")
    for label, setting in (("q_best", job["picks"]["q_best"]), ("vg_min", job["vg_min_setting"])):
        block.put(f"{label}.setting", setting)
        reference = kicks.at(label, setting)
        if isinstance(reference, Exception):
            block.error(StudyError(f"{corner} step at {label} {setting}: no kick for the burst limit ({reference})"))
            continue
        block.put(f"{label}.diff_ref_mv", reference["first_peak_v"], 1e-3)

        # Report a growing envelope as an error line and go on with the next setting
        try:
            figures = kick.run_step(job["netlist"], corner, setting, out / f"step_{label}", reference["first_peak_v"],
                                    job["wells"])
        except KNOWN_ERRORS as err:
            block.error(StudyError(f"{corner} step at {label} {setting}: {err}"))
            continue
        block.put(f"{label}.cm_step_mv", figures["cm_step_v"], 1e-3)
        block.put(f"{label}.cm_overshoot_pct", figures["cm_overshoot_pct"])
        block.put(f"{label}.cm_settle_ns", figures["cm_settle_ns"])
        block.put(f"{label}.cm_settled", figures["cm_settled"])
        block.put(f"{label}.diff_burst_mv", figures["diff_burst_v"], 1e-3)
        block.put(f"{label}.diff_burst_exceeds", figures["diff_burst_exceeds"])
    return block.result()


def mismatch_block(job, out):
    corner = job["corner"]
    block = Block(corner, "mismatch")
    block.put("samples", job["samples"])
    block.put("seed", shares.SEED)
    for label, setting in (("point2", job["point2"]), ("q_best", job["picks"]["q_best"])):
        block.put(f"{label}.setting", setting)
        try:
            figures = mismatch(job["netlist"], job["wells"], corner, setting, out / f"mismatch_{label}",
                               job["samples"])
        except KNOWN_ERRORS as err:
            block.error(StudyError(f"{corner} mismatch at {label} {setting}: {err}"))
            continue
        block.put(f"{label}.f0_mean_ghz", figures["f0_mean_hz"], 1e9)
        block.put(f"{label}.f0_sigma_pct", figures["sigma_pct"])
        block.put(f"{label}.f0_min_ghz", figures["f0_min_hz"], 1e9)
        block.put(f"{label}.f0_max_ghz", figures["f0_max_hz"], 1e9)
        block.put(f"{label}.invalid", figures["invalid"])
        reasons = " ".join(f"{name}:{count}" for name, count in sorted(figures["reasons"].items()))
        block.put(f"{label}.invalid_reasons", reasons or "none")
    return block.result()


def low_block(job, out):
    corner, setting = job["corner"], job["point2"]
    block = Block(corner, "lowfreq")
    block.put("setting", setting)
    try:
        figures = low_frequency(job["netlist"], job["wells"], corner, setting, out / "lowfreq")
    except KNOWN_ERRORS as err:
        block.error(StudyError(f"{corner} low-frequency sweep at point 2 {setting}: {err}"))
        return block.result()
    for _, label in LOW_POINTS:
        block.put(f"re_{label}_ohm", figures[f"re_{label}_ohm"])
        block.put(f"im_{label}_ohm", figures[f"im_{label}_ohm"])
    block.put("f0_ghz", figures["f0_hz"], 1e9)
    block.put("im_positive_100mhz_to_f0", figures["im_positive_100mhz_to_f0"])
    block.put("re_positive_10mhz", figures["re_positive_10mhz"])
    block.put("im_negative_lowest_hz", figures["im_negative_from_hz"])
    block.put("im_negative_highest_hz", figures["im_negative_to_hz"])
    return block.result()


def halved_block(job, out):
    corner, setting = job["corner"], job["picks"]["q_best"]
    block = Block(corner, "ms_halved")
    block.put("setting", setting)
    folder = out / "ms_halved"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "active_inductor_ms_halved.spice"
    try:
        netlist.write_text(halve_ms(Path(job["netlist"]).read_text()))
    except (ShareError, OSError) as err:
        block.error(StudyError(f"{corner} M_S halved: cannot write the netlist ({err})"))
        return block.result()

    # Check the validity as the scan does
    try:
        item = halved_ac(netlist, job["wells"], corner, setting, folder / "ac")
    except KNOWN_ERRORS as err:
        block.error(StudyError(f"{corner} M_S halved ac at {setting}: {err}"))
    else:
        block.put("valid", item["valid"])
        block.put("reasons", " ".join(reason.split(":", 1)[0] for reason in item["reasons"]) or "none")
        block.put("f0_ghz", item["f0_hz"], 1e9)
        block.put("re_f0_ohm", item["re_f0_ohm"])
        block.put("q_2ghz", item["q_2ghz"])

    # Kick at the default pulse
    try:
        figures = kick.run_kick(netlist, corner, setting, folder / "kick", job["wells"], kick.PULSE_UA)
    except KNOWN_ERRORS as err:
        block.error(StudyError(f"{corner} M_S halved kick at {setting}: {err}"))
    else:
        put_kick(block, "kick", dict(figures, pulse_ua=kick.PULSE_UA))
    return block.result()


def study_corner(job):
    """Every asked part at one corner. An item that fails becomes an error line and the next item runs."""
    corner, parts = job["corner"], job["parts"]
    out = Path(job["out"]) / corner
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    kicks = Kicks(job, out)
    blocks = []
    if "kicks" in parts:
        blocks.append(kicks_block(job, kicks))
    if "steps" in parts:
        blocks.append(steps_block(job, kicks, out))
    if "mismatch" in parts and corner in MISMATCH_CORNERS:
        blocks.append(mismatch_block(job, out))
    if "lowfreq" in parts and corner == "tt":
        blocks.append(low_block(job, out))
    if "ms_halved" in parts and corner == "tt":
        blocks.append(halved_block(job, out))
    return blocks


# Command line

def split_list(text, known, what):
    names = [name.strip() for name in text.split(",") if name.strip()]
    unknown = [name for name in names if name not in known]
    if unknown or not names:
        raise StudyError(f"{what} '{text}': expected a comma list of {', '.join(known)}")
    return names


def write_report(path, corners, results):
    lines = ["# Core study of the active inductor",
             "# Settings are V_G, V_ctrl and the V_L drop below vdd, in V."]
    for corner in corners:
        for title, body, _ in results[corner]:
            lines += ["", title, *body]
    partial = path.with_name(path.name + ".part")
    partial.write_text("\n".join(lines) + "\n")
    partial.replace(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Kicks, V_L steps and mismatch of the chosen core, per corner.")
    parser.add_argument("--scan", required=True, help="scan folder with one folder per corner")
    parser.add_argument("--out", required=True, help="study folder; each corner's folder is emptied first")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--wells", default=str(scan.WELLS))
    parser.add_argument("--samples", type=int, default=20, help="mismatch samples per setting")
    parser.add_argument("--part", default=",".join(PARTS), help="comma list of parts to run")
    args = parser.parse_args(argv)
    started = time.monotonic()
    out = Path(args.out)

    # Check the inputs and pick the settings
    try:
        known = tuple(corner["name"] for corner in scan.known_corners())
        corners = split_list(args.corners, known, "--corners")
        parts = split_list(args.part, PARTS, "--part")
        for path in (args.netlist, args.wells):
            if not Path(path).is_file():
                raise StudyError(f"{path}: no such file")
        if not os.environ.get("PDK_ROOT"):
            raise StudyError("PDK_ROOT is not set, so ngspice has no models")
        if args.samples < 2:
            raise StudyError(f"--samples {args.samples}: a spread needs at least 2 samples")
        controls = scan.read_controls()
        point2 = read_point(2)
        results, jobs = {}, []
        for corner in corners:
            scan.read_corner(corner)
            folder = Path(args.scan) / corner
            records = read_box(folder)
            try:
                chosen = picks(records)
            except StudyError as err:
                raise StudyError(f"{folder / 'table.txt'}: {err}") from None
            results[corner] = [picks_block(corner, records, chosen)]
            jobs.append({"corner": corner, "netlist": str(Path(args.netlist).resolve()),
                         "wells": str(Path(args.wells).resolve()), "out": str(out.resolve()), "picks": chosen,
                         "parts": parts, "samples": args.samples, "point2": point2,
                         "vg_min_setting": (controls["vg_min"], point2[1], controls["vl_drop_max"])})
    except KNOWN_ERRORS as err:
        print(f"core_study.py: {err}", file=sys.stderr)
        return 1

    # Clear the old report, so that a failed study leaves none behind
    out.mkdir(parents=True, exist_ok=True)
    (out / "report.txt").unlink(missing_ok=True)

    # Run the corners side by side
    with concurrent.futures.ProcessPoolExecutor(max_workers=min(WORKERS, len(jobs))) as pool:
        for job, blocks in zip(jobs, pool.map(study_corner, jobs)):
            results[job["corner"]] += blocks

    write_report(out / "report.txt", corners, results)
    errors = sum(block[2] for corner in corners for block in results[corner])
    print(f"report = {out / 'report.txt'}")
    print(f"errors = {errors}")
    print(f"study_seconds = {time.monotonic() - started:.1f}")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
