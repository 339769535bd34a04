# Control-box scan of the active inductor

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import zin  # noqa: E402
from zin import ZinError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "active_inductor.limits.toml"
CROSSINGS = ROOT / "benches" / "crossings.toml"
CONTROLS = ROOT / "benches" / "controls.inc"
WELLS = ROOT / "benches" / "wells.inc"
DC_SEARCH = ROOT / "benches" / "dc_states.inc"
PORTS = "inp inn vg vctrl vl vdd vss"

VL_STEP = 0.005
MIN_POINTS = 5
PORT_LOAD_F = 10e-15
VL_SOURCE = "vvl vl 0 {vdd_v-vl_drop}"

# Controls of the deck before the first alterparam
START_SETTING = (1.0, 0.5, 0.02)
EDGE_DROP_MAX = 0.200
CONTROL_NAMES = ("vg_min", "vg_max", "vctrl_min", "vctrl_max", "vl_drop_min", "vl_drop_max")
DC_FIELDS = ("vs_diff_v", "idd_a", "vg1_v", "vg2_v", "vs1_v", "vs2_v", "vinp_v", "vinn_v", "vcm_v", "vvp_v",
             "vg3_v", "vg4_v", "vvb3_v")

# Fine sweep around the coarse crossing
# The coarse grid has 20 points a decade (12% apart), so 1.13 either side holds the bracket.
FINE_SPAN = 1.13
FINE_POINTS = 401


class ScanError(RuntimeError):
    """An input, a simulation or a record that the scan cannot use."""


# Inputs

def read_params(path):
    """The .param values of a SPICE include, as floats by name."""
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise ScanError(f"{path}: cannot read ({err.strerror})") from None
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("*", 1)[0].strip()
        if not words.lower().startswith(".param"):
            continue
        body = words[len(".param"):]
        pairs = re.findall(r"(\w+)\s*=\s*(\S+)", body)
        if not pairs or re.sub(r"(\w+)\s*=\s*(\S+)", "", body).strip():
            raise ScanError(f"{path}: line {number}: cannot read '{line.strip()}'")
        for name, value in pairs:
            try:
                values[name] = float(value)
            except ValueError:
                raise ScanError(f"{path}: line {number}: {name} = {value} is not a number") from None
            if not math.isfinite(values[name]):
                raise ScanError(f"{path}: line {number}: {name} = {value} is not finite")
    return values


def read_controls(path=CONTROLS):
    """The control ranges; every name must be there and every range must rise."""
    values = read_params(path)
    missing = [name for name in CONTROL_NAMES if name not in values]
    if missing:
        raise ScanError(f"{path}: missing {', '.join(missing)}")
    for low, high in (("vg_min", "vg_max"), ("vctrl_min", "vctrl_max"), ("vl_drop_min", "vl_drop_max")):
        if not values[low] < values[high]:
            raise ScanError(f"{path}: {low} = {values[low]} is not below {high} = {values[high]}")
    if values["vl_drop_min"] < 0:
        raise ScanError(f"{path}: vl_drop_min = {values['vl_drop_min']} puts V_L above vdd")
    return values


def read_corners(path):
    """The [[corner]] tables of a TOML file."""
    try:
        with open(path, "rb") as handle:
            corners = tomllib.load(handle).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise ScanError(f"{path}: cannot read the corners ({err})") from None
    for corner in corners:
        for key in ("name", "process", "vdd", "temp"):
            if key not in corner:
                raise ScanError(f"{path}: a corner has no {key}")
    return corners


def known_corners(path=LIMITS, crossings=CROSSINGS):
    """The corners of the specification, then those of the crossings unless crossings is None."""
    corners = read_corners(path)
    if crossings is not None:
        corners += read_corners(crossings)
    return corners


def read_corner(name, path=LIMITS, crossings=CROSSINGS):
    """Process, supply and temperature of a corner of the specification or of the crossings."""
    corners = known_corners(path, crossings)
    for corner in corners:
        if corner["name"] == name:
            return corner["process"], float(corner["vdd"]), float(corner["temp"])
    known = " ".join(corner["name"] for corner in corners)
    where = f"{path}" if crossings is None else f"{path} or {crossings}"
    raise ScanError(f"corner {name} is not in {where} (it has {known})")


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def read_tables(path, table, keys, corners, error, label, corners_label):
    """The [[table]] entries of a TOML file, each with exactly keys, a corner among corners and numbers in the
    other keys. error is the exception to raise, label names what is read and corners_label the corners."""
    try:
        with open(path, "rb") as handle:
            rows = tomllib.load(handle).get(table, [])
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise error(f"{path}: cannot read the {label} ({err})") from None
    if not isinstance(rows, list):
        raise error(f"{path}: {table} is not a list of [[{table}]] tables")
    checked = []
    for number, row in enumerate(rows, 1):
        where = f"{path}: {table} {number}"
        if not isinstance(row, dict):
            raise error(f"{where} is not a table")
        missing = [key for key in keys if key not in row]
        if missing:
            raise error(f"{where} has no {', '.join(missing)}")
        unknown = [key for key in row if key not in keys]
        if unknown:
            raise error(f"{where} has the unknown key {', '.join(unknown)}")
        if row["corner"] not in corners:
            raise error(f"{where}: corner {row['corner']!r} is not one of {corners_label}")
        for key in keys:
            if key != "corner" and not is_number(row[key]):
                raise error(f"{where}: {key} = {row[key]!r} is not a number")
        checked.append({key: row[key] for key in keys})
    return checked


def read_spec_row(name, path=LIMITS):
    """The one [[spec]] row name of the specification, as a table."""
    try:
        with open(path, "rb") as handle:
            rows = tomllib.load(handle).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise ScanError(f"{path}: cannot read the limits ({err})") from None
    found = [row for row in rows if isinstance(row, dict) and row.get("name") == name]
    if len(found) != 1:
        raise ScanError(f"{path}: {len(found)} [[spec]] rows are named {name}, not one")
    return found[0]


def read_spec_limit(name, bound, path=LIMITS):
    """The min or max of the [[spec]] row name of the specification, as a number."""
    if bound not in ("min", "max"):
        raise ScanError(f"bound {bound!r} is neither min nor max")
    value = read_spec_row(name, path).get(bound)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ScanError(f"{path}: the {bound} of spec row {name} is {value!r}, not a number")
    return float(value)


def axis(low, high, points):
    """points values from low to high, both ends included."""
    if points < MIN_POINTS:
        raise ScanError(f"a grid axis needs at least {MIN_POINTS} points, got {points}")
    return [round(float(value), 6) for value in np.linspace(low, high, points)]


def vl_axis(low, high, step=VL_STEP):
    """V_L drops from low to high in steps of at most step, both ends included."""
    count = max(1, math.ceil((high - low) / step - 1e-9))
    return [round(low + (high - low) * k / count, 6) for k in range(count + 1)]


def grid(controls, vg_points=5, vctrl_points=5):
    """Every setting (vg, vctrl, vl_drop) of the box."""
    vgs = axis(controls["vg_min"], controls["vg_max"], vg_points)
    vctrls = axis(controls["vctrl_min"], controls["vctrl_max"], vctrl_points)
    drops = vl_axis(controls["vl_drop_min"], controls["vl_drop_max"])
    return [(vg, vctrl, drop) for vg in vgs for vctrl in vctrls for drop in drops]


def edge_lines(controls, drop_max=EDGE_DROP_MAX):
    """Settings along V_L at the four corners of the V_G x V_ctrl range, past the box."""
    drops = vl_axis(0.0, drop_max)
    return [(vg, vctrl, drop) for vg in (controls["vg_min"], controls["vg_max"])
            for vctrl in (controls["vctrl_min"], controls["vctrl_max"]) for drop in drops]


# Deck

def dc_search(path=DC_SEARCH):
    """The element lines and the control lines of the DC-state search, which every setting repeats."""
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise ScanError(f"{path}: cannot read ({err.strerror})") from None
    elements, commands = [], []
    inside = None
    for line in text.splitlines():
        words = line.strip()
        if not words or words.startswith("*"):
            continue
        if words.lower() == ".control":
            inside = True
        elif words.lower() == ".endc":
            inside = False
        elif inside:
            commands.append(words)
        else:
            elements.append(words)
    if inside is not False or not elements or not commands:
        raise ScanError(f"{path}: expected elements and one closed .control block")
    return elements, commands


def bench(title, netlist, corner, setting, wells=WELLS, section=None, vl_source=VL_SOURCE, drive=True):
    """Circuit lines of the testbench around the block, which the scan, the kick and the share study share.

    The controls are parameters (vdd_v, vg, vctrl, vl_drop), so that alterparam can move them. section is the
    model section of cornerMOSlv.lib (mos_PROCESS by default), and drive adds the 1 A AC current.
    """
    process, vdd, temp = corner
    vg, vctrl, drop = setting
    lines = [
        title,
        f".lib cornerMOSlv.lib {section or f'mos_{process}'}",
        f".include {Path(netlist).resolve()}",
        f".include {Path(wells).resolve()}",
        f".temp {temp}",
        f".param vdd_v={vdd} vg={vg} vctrl={vctrl} vl_drop={drop}",
        "vdd vdd 0 {vdd_v}",
        "vvg vg 0 {vg}",
        "vvctrl vctrl 0 {vctrl}",
        vl_source,
        f"xdut {PORTS.replace('vss', '0')} active_inductor",
    ]
    if drive:
        lines.append("iin inn inp dc 0 ac 1")
    return lines + [f"cload_inp inp 0 {PORT_LOAD_F:g}", f"cload_inn inn 0 {PORT_LOAD_F:g}"]


def deck(netlist, corner, settings, wells=WELLS, fine=None, search=DC_SEARCH):
    """One ngspice deck that loops over the settings and writes one sweep file each."""
    elements, commands = dc_search(search)
    lines = [
        *bench(f"scan of the active inductor at {corner[0]}", netlist, corner, START_SETTING, wells),
        *elements,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set appendwrite",
    ]
    probes = ["let vs_diff = v(xdut.s1)-v(xdut.s2)", "let idd = -i(vdd)", "let vg1 = v(xdut.g1)",
              "let vg2 = v(xdut.g2)", "let vs1 = v(xdut.s1)", "let vs2 = v(xdut.s2)", "let vinp = v(inp)",
              "let vinn = v(inn)", "let vcm = v(xdut.cm)", "let vvp = v(xdut.vp)", "let vg3 = v(xdut.g3)",
              "let vg4 = v(xdut.g4)", "let vvb3 = v(xdut.vb3)"]
    shown = "$&vs_diff $&idd $&vg1 $&vg2 $&vs1 $&vs2 $&vinp $&vinn $&vcm $&vvp $&vg3 $&vg4 $&vvb3"
    for index, (vg, vctrl, drop) in enumerate(settings):
        lines += [f"alterparam vg={vg}", f"alterparam vctrl={vctrl}", f"alterparam vl_drop={drop}", "reset"]
        sweep = f"sweep_{index:05d}.txt"
        if fine is None:
            # The search ends on the op from the symmetric start, which the probes read.
            lines += [f"set dc_file = dc_{index:05d}.txt", *commands, *probes, f"echo dc {index} {shown}",
                      "ac dec 20 1e7 1e10", "let z = v(inp)-v(inn)", f"wrdata {sweep} z", f"echo >> {sweep}",
                      "ac lin 1 2e9 2e9", "let z = v(inp)-v(inn)", f"wrdata {sweep} z", f"echo done {index}"]
        else:
            low, high = fine[index]
            lines += [f"ac lin {FINE_POINTS} {low:.6e} {high:.6e}",
                      "let z = v(inp)-v(inn)", f"wrdata fine_{index:05d}.txt z", f"echo done {index}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(folder, text, name="scan.sp"):
    """Run one deck in its own folder; return stdout."""
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / name).write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, env=env)
    (folder / (name + ".log")).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ScanError(f"{folder / name}: ngspice exited with {result.returncode} (see {name}.log)")
    return result.stdout


# Records

def parse_dc(stdout, count):
    """The symmetric op's probes per setting from the echo lines: {index: {field: value}}."""
    states = {}
    done = set()
    for line in stdout.splitlines():
        words = line.split()
        if words[:1] == ["done"] and len(words) == 2:
            done.add(int(words[1]))
        if words[:1] != ["dc"]:
            continue
        if len(words) != 2 + len(DC_FIELDS):
            raise ScanError(f"cannot read DC line '{line.strip()}'")
        try:
            values = [float(word) for word in words[2:]]
        except ValueError:
            raise ScanError(f"cannot read DC line '{line.strip()}'") from None
        index = int(words[1])
        if index in states:
            raise ScanError(f"setting {index}: two DC lines")
        states[index] = dict(zip(DC_FIELDS, values))
    missing = [index for index in range(count) if index not in done]
    if missing:
        raise ScanError(f"ngspice stopped before setting {missing[0]} of {count} finished")
    for index in range(count):
        if index not in states:
            raise ScanError(f"setting {index}: the symmetric op printed no DC line")
    return states


def record(setting, f, z, symmetric, dc_states):
    """The measured figures of one setting."""
    vg = setting[0]
    figures = zin.measure(f, z, dc_states)
    figures.update(
        setting=list(setting),
        idd_ma=symmetric["idd_a"] * 1e3,
        vgate_err_mv=max(abs(symmetric["vg1_v"] - vg), abs(symmetric["vg2_v"] - vg)) * 1e3,
        vds1_v=min(symmetric["vinp_v"] - symmetric["vs1_v"], symmetric["vinn_v"] - symmetric["vs2_v"]),
        g3_sag_mv=max(symmetric["vvb3_v"] - symmetric["vg3_v"], symmetric["vvb3_v"] - symmetric["vg4_v"]) * 1e3,
    )
    return figures


def edges(records):
    """Per (vg, vctrl) line, the lowest V_L whose every higher V_L is valid (as a V_L drop, V)."""
    lines = {}
    for item in records:
        vg, vctrl, drop = item["setting"]
        lines.setdefault((vg, vctrl), []).append((drop, item["valid"]))
    result = {}
    for key, points in lines.items():
        edge = None
        for drop, valid in sorted(points):
            if not valid:
                break
            edge = drop
        result[key] = edge
    return result


def summary(records):
    """Figures over the box: extremes over valid settings only."""
    f0 = zin.extremes(records, "f0_hz")
    worst = {name: max((item[name] for item in records), default=None)
             for name in ("idd_ma", "vgate_err_mv", "vs_diff_mv", "g3_sag_mv")}
    bands = [item["band_top_hz"] for item in records if item["band_top_hz"] is not None]
    return {
        "settings": f0["settings"],
        "bad_settings": f0["bad_settings"],
        "f0_min_hz": f0["min"], "f0_min_setting": f0["min_setting"],
        "f0_max_hz": f0["max"], "f0_max_setting": f0["max_setting"],
        "q_2ghz_best": f0["q_2ghz_best"], "q_2ghz_best_setting": f0["q_2ghz_best_setting"],
        "idd_max_ma": worst["idd_ma"],
        "vgate_err_max_mv": worst["vgate_err_mv"],
        "vs_diff_max_mv": worst["vs_diff_mv"],
        "vds1_min_v": min((item["vds1_v"] for item in records), default=None),
        "g3_sag_max_mv": worst["g3_sag_mv"],
        "band_top_max_hz": max(bands, default=None),
    }


def measure_run(folder, settings, stdout):
    states = parse_dc(stdout, len(settings))
    records = []
    for index, setting in enumerate(settings):
        path = folder / f"sweep_{index:05d}.txt"
        try:
            f, z = zin.read_sweep(path)
            dc_states = zin.read_dc_states(folder / f"dc_{index:05d}.txt")
            records.append(record(setting, f, z, states[index], dc_states))
        except ZinError as err:
            raise ScanError(f"setting {index} {setting}: {err}") from None
    return records


def refine(folder, netlist, corner, records, picks, coarse):
    """Refined f0 of the picked records, from one linear sweep each in one ngspice run."""
    picks = [index for index in dict.fromkeys(picks) if index is not None]
    if not picks:
        return {}
    settings = [records[index]["setting"] for index in picks]
    windows = [(records[index]["f0_hz"] / FINE_SPAN, records[index]["f0_hz"] * FINE_SPAN) for index in picks]
    stdout = run_ngspice(folder, deck(netlist, corner, settings, fine=windows), "fine.sp")
    refined = {}
    for slot, index in enumerate(picks):
        if f"done {slot}" not in stdout:
            raise ScanError(f"{folder}: the fine sweep of setting {index} did not finish")
        f, z = zin.read_sweep(coarse / f"sweep_{index:05d}.txt")
        fine_f, fine_z = zin.read_sweep(folder / f"fine_{slot:05d}.txt")
        refined[index] = zin.refine_in_bracket(f, z, fine_f, fine_z,
                                               f"fine sweep of setting {records[index]['setting']}")
    return refined


# Scan

def scan(netlist, corner_name, out, controls_path=CONTROLS, vg_points=5, vctrl_points=5, with_edges=True):
    """Scan the box and the edge lines at one corner; write the table and the summary into out."""
    controls = read_controls(controls_path)
    corner = read_corner(corner_name)
    out = Path(out)
    if out.exists():
        shutil.rmtree(out)
    settings = grid(controls, vg_points, vctrl_points)
    print(f"scan {corner_name}: {len(settings)} settings of the box", flush=True)
    box = measure_run(out / "box", settings, run_ngspice(out / "box", deck(netlist, corner, settings)))

    # Refine f0 where a figure uses it
    total = summary(box)
    index_of = {tuple(item["setting"]): k for k, item in enumerate(box)}
    picks = [index_of.get(tuple(total[key])) if total[key] else None
             for key in ("f0_min_setting", "f0_max_setting", "q_2ghz_best_setting")]
    refined = refine(out / "fine", netlist, corner, box, picks, out / "box")
    for slot, key in zip(picks, ("f0_min", "f0_max", "q_2ghz_best")):
        total[f"{key}_f0_refined_hz"] = refined.get(slot)

    # Find the edge of validity in V_L at the range corners
    if with_edges:
        lines = edge_lines(controls)
        print(f"scan {corner_name}: {len(lines)} settings along V_L at the range corners", flush=True)
        edge_records = measure_run(out / "edges", lines, run_ngspice(out / "edges", deck(netlist, corner, lines)))
        total["edges_vl_drop_v"] = {f"vg={vg} vctrl={vctrl}": edge
                                    for (vg, vctrl), edge in edges(edge_records).items()}

    # Write the tables and the summary
    write_table(out / "table.txt", box)
    if with_edges:
        write_table(out / "edges_table.txt", edge_records)
    total.update(corner=corner_name, process=corner[0], vdd_v=corner[1], temp_c=corner[2])
    (out / "summary.json").write_text(json.dumps(total, indent=1) + "\n")
    return total


def write_table(path, records):
    """One line a setting, for the plots."""
    with open(path, "w") as handle:
        handle.write("# vg_v vctrl_v vl_drop_v valid f0_ghz q_2ghz l_nh idd_ma vgate_err_mv vs_diff_mv reasons\n")
        for item in records:
            vg, vctrl, drop = item["setting"]
            reasons = ",".join(reason.split(":", 1)[0] for reason in item["reasons"]) or "-"
            f0 = "nan" if item["f0_hz"] is None else f"{item['f0_hz'] / 1e9:.5f}"
            q = "nan" if item["q_2ghz"] is None else f"{item['q_2ghz']:.4f}"
            handle.write(f"{vg:.4f} {vctrl:.4f} {drop:.4f} {int(item['valid'])} {f0} {q} {item['l_nh']:.4f} "
                         f"{item['idd_ma']:.5f} {item['vgate_err_mv']:.4f} {item['vs_diff_mv']:.4f} {reasons}\n")


def show(total):
    """The summary as name = value lines."""
    def ghz(value):
        return "none" if value is None else f"{value / 1e9:.4f}"
    lines = [f"corner = {total['corner']}", f"settings = {total['settings']}",
             f"bad_settings = {total['bad_settings']}",
             f"f0_min_ghz = {ghz(total.get('f0_min_f0_refined_hz') or total['f0_min_hz'])}",
             f"f0_max_ghz = {ghz(total.get('f0_max_f0_refined_hz') or total['f0_max_hz'])}",
             f"q_2ghz_best = {'none' if total['q_2ghz_best'] is None else round(total['q_2ghz_best'], 3)}",
             f"q_2ghz_best_setting = {total['q_2ghz_best_setting']}",
             f"q_2ghz_best_f0_ghz = {ghz(total.get('q_2ghz_best_f0_refined_hz'))}",
             f"idd_max_ma = {total['idd_max_ma']:.4f}", f"vgate_err_max_mv = {total['vgate_err_max_mv']:.3f}",
             f"vs_diff_max_mv = {total['vs_diff_max_mv']:.3f}",
             f"g3_sag_max_mv = {total['g3_sag_max_mv']:.3f}",
             f"band_top_max_mhz = {'none' if total['band_top_max_hz'] is None else round(total['band_top_max_hz'] / 1e6, 2)}"]
    for key, edge in total.get("edges_vl_drop_v", {}).items():
        lines.append(f"edge_vl_drop_mv {key} = {'none' if edge is None else round(edge * 1e3, 1)}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Scan the control box of the active inductor at one corner.")
    parser.add_argument("--netlist", default=str(ROOT / "cells" / "active_inductor.spice"))
    parser.add_argument("--corner", required=True, help="tt, ss, ff, sf or fs")
    parser.add_argument("--out", required=True, help="run folder, emptied first")
    parser.add_argument("--controls", default=str(CONTROLS))
    parser.add_argument("--vg-points", type=int, default=5)
    parser.add_argument("--vctrl-points", type=int, default=5)
    parser.add_argument("--no-edges", action="store_true", help="skip the V_L lines past the box")
    args = parser.parse_args(argv)
    try:
        if not Path(args.netlist).is_file():
            raise ScanError(f"{args.netlist}: no such netlist")
        total = scan(args.netlist, args.corner, args.out, args.controls, args.vg_points, args.vctrl_points,
                     not args.no_edges)
    except (ScanError, ZinError) as err:
        print(f"scan.py: {err}", file=sys.stderr)
        return 1
    print(show(total))
    return 0


if __name__ == "__main__":
    sys.exit(main())
