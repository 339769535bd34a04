# C-V of the capacitor cells

import argparse
import math
import os
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import op_values  # noqa: E402
import scan  # noqa: E402
from op_values import OpError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CELL_DIR = ROOT / "cells"
EXTRACTED_DIR = ROOT / "build" / "extracted"
FREQ_HZ = 2e9
FLAG_PCT = 10.0


class CvError(RuntimeError):
    """A netlist, a bias or an ngspice output that the C-V table cannot be made from."""


@dataclass(frozen=True)
class Cell:
    name: str
    half: str
    drive: str
    biases: str


# Cells, the half measured and its driven port
# The driven port is the node that the hand model's fit drives, so that the figures compare with its table.
CELLS = (
    Cell("var_cv", "XCV1", "s1", "vctrl"),
    Cell("var_cc", "XCC2", "inp", "points"),
    Cell("var_cb", "XCB2", "s1", "points"),
    Cell("var_cp", "XCP", "vp", "points"),
)


@dataclass
class Case:
    cell: Cell
    bias: str
    volts: dict
    subckt: str = ""


# Variants of an extracted cell, each a step further from the layout
# Each share of the difference is the step from one variant to the next.
VARIANTS = (
    ("extracted", "as extracted"),
    ("no_wire_c", "without the wiring capacitors"),
    ("no_wire_r", "and with every wire resistor at 1 mOhm"),
    ("no_dummies", "and without the dummies whose drain, gate and source share a net"),
    ("pre_layout", "and with pre_layout=1, the schematic's overlap length"),
)
SHARES = (("wire_c", "extracted", "no_wire_c"), ("wire_r", "no_wire_c", "no_wire_r"),
          ("dummies", "no_wire_r", "no_dummies"), ("overlap", "no_dummies", "pre_layout"),
          ("rest", "pre_layout", None))
SHORT_OHM = 1e-3


# Netlists

def subckt_ports(path, name):
    """Port names of .subckt name in a netlist file."""
    path = Path(path)
    if not path.is_file():
        raise CvError(f"{path}: no such netlist")
    try:
        subckts = op_values.read_netlist(path)
    except OpError as err:
        raise CvError(str(err)) from None
    if name not in subckts:
        raise CvError(f"{path}: no .subckt {name}")
    return subckts[name][0]


def check_netlists(cells, schematic_dir, extracted_dir=None):
    """Ports of each cell; an extracted netlist must have the schematic's ports in the same order."""
    ports = {}
    for cell in cells:
        want = subckt_ports(Path(schematic_dir) / f"{cell.name}.spice", cell.name)
        if cell.drive not in want:
            raise CvError(f"{cell.name}: the driven port {cell.drive} is not a port of the schematic")
        if extracted_dir is not None:
            path = Path(extracted_dir) / f"{cell.name}.spice"
            got = subckt_ports(path, cell.name)
            if got != want:
                raise CvError(f"{path}: ports {' '.join(got)} differ from the schematic's {' '.join(want)}")
        ports[cell.name] = want
    return ports


def base(net):
    """The port or net that an extracted subnet belongs to (s1__label0xt7 is on s1)."""
    return net.split("__", 1)[0]


def variant_lines(path, cell, variant):
    """The lines of one variant of an extracted cell, as .subckt CELL_VARIANT."""
    step = [name for name, _ in VARIANTS].index(variant)
    out, inside = [], False
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        words = raw.split()
        if not words or words[0].startswith("*"):
            continue
        where = f"{path}: line {number}"
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside = True
            out.append(" ".join([words[0], f"{cell}_{variant}", *words[2:]]))
            continue
        if not inside:
            continue
        if head.startswith(".ends"):
            out.append(".ends")
            return out
        if head.startswith("+"):
            raise CvError(f"{where}: continuation lines are not read here")
        kind = head[0]
        if kind == "c":
            if step < 1:
                out.append(raw)
        elif kind == "r":
            if len(words) != 4:
                raise CvError(f"{where}: a resistor must read 'R n1 n2 value'")
            out.append(raw if step < 2 else " ".join([*words[:3], f"{SHORT_OHM:g}"]))
        elif kind == "x":
            nets = [word for word in words[1:] if "=" not in word]
            if len(nets) != 5:
                raise CvError(f"{where}: {words[0]} is not a four-terminal device")
            if step >= 3 and base(nets[0]) == base(nets[1]) == base(nets[2]):
                continue
            if step >= 4:
                words = [word for word in words if not word.lower().startswith("pre_layout=")] + ["pre_layout=1"]
            out.append(" ".join(words))
        else:
            raise CvError(f"{where}: element {words[0]} is not a device, a resistor or a capacitor")
    raise CvError(f"{path}: no .subckt {cell} with its .ends")


def write_variants(path, cells, extracted_dir):
    """Every variant of every extracted cell into one include file."""
    lines = ["* variants of the extracted capacitor cells"]
    for cell in cells:
        for variant, _ in VARIANTS[1:]:
            lines += variant_lines(Path(extracted_dir) / f"{cell.name}.spice", cell.name, variant)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
    return path


# Biases from the block's op

def settings(controls_path=scan.CONTROLS):
    """Named settings (vg, vctrl, vl_drop): the three points, and point 2 at the ends of the V_ctrl range."""
    controls = scan.read_params(controls_path)
    names = ["vctrl_min", "vctrl_max"] + [f"{name}_p{point}" for point in (1, 2, 3)
                                          for name in ("vg", "vctrl", "vl_drop")]
    missing = [name for name in names if name not in controls]
    if missing:
        raise CvError(f"{controls_path}: missing {', '.join(missing)}")
    out = {f"point {point}": tuple(controls[f"{name}_p{point}"] for name in ("vg", "vctrl", "vl_drop"))
           for point in (1, 2, 3)}
    vg, _, drop = out["point 2"]
    for vctrl in (controls["vctrl_min"], controls["vctrl_p2"], controls["vctrl_max"]):
        out[f"vctrl {vctrl:g} V"] = (vg, vctrl, drop)
    return out


def op_deck(netlist, corner, named, nets):
    """One op of the block per setting, each followed by the voltages of nets."""
    first = next(iter(named.values()))
    lines = op_values.bench(netlist, corner, first)
    lines[0] = "op of the active inductor for the capacitor biases"
    lines += [".control", "set num_threads=1"]
    vdd = corner[1]
    for index, (vg, vctrl, drop) in enumerate(named.values()):
        lines += [f"alter vvg dc = {vg}", f"alter vvctrl dc = {vctrl}", f"alter vvl dc = {vdd - drop:.6f}",
                  "op", f"echo setting {index}"]
        lines += [f"print v({op_values.probe(net)})" for net in nets]
    lines += ["echo settings done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_ops(stdout, named, nets):
    """Node voltages {setting name: {net: V}} from the op run's output."""
    if "settings done" not in stdout:
        raise CvError("the op run did not finish (no 'settings done' line)")
    names = list(named)
    found = {}
    current = None
    for line in stdout.splitlines():
        line = line.strip()
        words = line.split()
        if words[:1] == ["setting"] and len(words) == 2:
            current = names[int(words[1])]
            found[current] = {"vss": 0.0}
            continue
        match = op_values.NODE_LINE.match(line)
        if match and current is not None:
            found[current][match[1].removeprefix("xdut.")] = number(match[2], f"op output '{line}'")
        elif line.startswith("v(") and current is not None:
            raise CvError(f"op output: cannot read '{line}'")
    for name in names:
        if name not in found:
            raise CvError(f"op output: no voltages for {name}")
        missing = [net for net in nets if net not in found[name]]
        if missing:
            raise CvError(f"op output: {name} has no voltage of {', '.join(missing)}")
    return found


def cases_from_ops(cells, ports, ops):
    """Every case: the cell's ports at the block's op voltages."""
    cases = []
    for cell in cells:
        if cell.biases == "vctrl":
            labels = [name for name in ops if name.startswith("vctrl ")]
        else:
            labels = [name for name in ops if name.startswith("point ")]
        for label in labels:
            cases.append(Case(cell, label, {port: ops[label][port] for port in ports[cell.name]}))
    return cases


# C-V deck

def cv_deck(title, netlists, corner, cases, ports, freq=FREQ_HZ):
    """Every case in one deck: each its own instance on DC sources, the driven port with 1 V AC."""
    process, _, temp = corner
    lines = [title, f".lib cornerMOSlv.lib mos_{process}", f".temp {temp}"]
    lines += [f".include {Path(path).resolve()}" for path in netlists]
    for index, case in enumerate(cases):
        nets = []
        for port in ports[case.cell.name]:
            if port == "vss":
                nets.append("0")
                continue
            net = f"c{index}_{port}"
            nets.append(net)
            ac = " ac 1" if port == case.cell.drive else ""
            lines.append(f"v{index}_{port} {net} 0 dc {case.volts[port]:.9g}{ac}")
        lines.append(f"x{index} {' '.join(nets)} {case.subckt or case.cell.name}")
    lines += [".control", "set num_threads=1", f"ac lin 1 {freq:.9g} {freq:.9g}"]
    for index, case in enumerate(cases):
        source = f"v{index}_{case.cell.drive}"
        lines += [f"let re{index} = real(-i({source}))", f"let im{index} = imag(-i({source}))",
                  f"echo cv {index} $&re{index} $&im{index}"]
    lines += ["echo cv done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def number(word, where):
    try:
        value = float(word)
    except ValueError:
        raise CvError(f"{where}: '{word}' is not a number") from None
    if not math.isfinite(value):
        raise CvError(f"{where}: '{word}' is not finite")
    return value


def parse_cv(stdout, count, freq=FREQ_HZ, run="C-V run"):
    """(G in S, C in F) of every case from the 'cv INDEX RE IM' lines."""
    if "cv done" not in stdout:
        raise CvError(f"{run}: ngspice stopped before the end (no 'cv done' line)")
    values = {}
    for line in stdout.splitlines():
        words = line.split()
        if words[:1] != ["cv"] or words[1:2] == ["done"]:
            continue
        if len(words) != 4:
            raise CvError(f"{run}: cannot read '{line.strip()}'")
        try:
            index = int(words[1])
        except ValueError:
            raise CvError(f"{run}: cannot read '{line.strip()}'") from None
        if index in values:
            raise CvError(f"{run}: case {index} printed twice")
        real = number(words[2], f"{run}: case {index}")
        imag = number(words[3], f"{run}: case {index}")
        values[index] = (real, imag / (2 * math.pi * freq))
    missing = [index for index in range(count) if index not in values]
    if missing:
        raise CvError(f"{run}: no value for case {missing[0]}")
    extra = [index for index in values if not 0 <= index < count]
    if extra:
        raise CvError(f"{run}: case {extra[0]} is not one of the {count} cases")
    return [values[index] for index in range(count)]


def run_cv(folder, netlists, corner, cases, ports, title):
    """G and C of every case from one ngspice run in folder."""
    text = cv_deck(title, netlists, corner, cases, ports)
    try:
        stdout = scan.run_ngspice(Path(folder), text, "cv.sp")
    except scan.ScanError as err:
        raise CvError(str(err)) from None
    return parse_cv(stdout, len(cases), run=f"{folder}/cv.sp")


# Comparison

def diff_pct(schematic, extracted):
    if schematic == 0:
        raise CvError("a schematic capacitance of zero cannot be compared")
    return 100 * (extracted - schematic) / schematic


def flagged(pct, limit=FLAG_PCT):
    return abs(pct) > limit


def worst(rows):
    """The row whose |diff_pct| is largest."""
    if not rows:
        raise CvError("no cases to pick the worst of")
    return max(rows, key=lambda row: abs(row["diff_pct"]))


def variant_cases(cases):
    """The cases once for every variant, in the order of VARIANTS."""
    out = []
    for variant, _ in VARIANTS:
        for case in cases:
            subckt = case.cell.name if variant == "extracted" else f"{case.cell.name}_{variant}"
            out.append(Case(case.cell, case.bias, case.volts, subckt))
    return out


def rows_of(cases, schematic, extracted=None):
    """One row a case; extracted holds the variants' (G, C) one after another, or the extracted alone."""
    rows = []
    count = len(cases)
    for index, case in enumerate(cases):
        row = {"cell": case.cell.name, "half": case.cell.half, "drive": case.cell.drive, "bias": case.bias,
               "g_sch": schematic[index][0], "c_sch": schematic[index][1]}
        if extracted is not None:
            row["g_ext"], row["c_ext"] = extracted[index]
            row["diff_pct"] = diff_pct(row["c_sch"], row["c_ext"])
            row["flag"] = flagged(row["diff_pct"])
            if len(extracted) == count * len(VARIANTS):
                c = {variant: extracted[slot * count + index][1] for slot, (variant, _) in enumerate(VARIANTS)}
                c[None] = row["c_sch"]
                row["shares"] = {name: c[high] - c[low] for name, high, low in SHARES}
        rows.append(row)
    return rows


def line_of(row):
    """One name = value line of a case."""
    text = (f"{row['cell']} {row['bias']} ({row['half']}, drive {row['drive']}): "
            f"c_schematic_ff = {row['c_sch'] * 1e15:.2f}, g_schematic_us = {row['g_sch'] * 1e6:.3f}")
    if "c_ext" in row:
        text += (f", c_extracted_ff = {row['c_ext'] * 1e15:.2f}, g_extracted_us = {row['g_ext'] * 1e6:.3f}, "
                 f"c_diff_pct = {row['diff_pct']:+.2f}")
        if "shares" in row:
            text += "".join(f", {name}_ff = {value * 1e15:+.2f}" for name, value in row["shares"].items())
        if row["flag"]:
            text += f"  FLAG over {FLAG_PCT:g}%"
    return text


def table(rows, header):
    """The report: a header and one table line a case."""
    names = [name for name, _, _ in SHARES] if all("shares" in row for row in rows) else []
    lines = list(header) + ["",
                            "| cell | bias | half | driven | C schematic (fF) | C extracted (fF) | difference (%) | "
                            "G schematic (uS) | G extracted (uS) | over 10% |"
                            + "".join(f" {name} (fF) |" for name in names),
                            "|---|---|---|---|---|---|---|---|---|---|" + "---|" * len(names)]
    for row in rows:
        lines.append(f"| {row['cell']} | {row['bias']} | {row['half']} | {row['drive']} | "
                     f"{row['c_sch'] * 1e15:.2f} | {row['c_ext'] * 1e15:.2f} | {row['diff_pct']:+.2f} | "
                     f"{row['g_sch'] * 1e6:.3f} | {row['g_ext'] * 1e6:.3f} | {'yes' if row['flag'] else 'no'} |"
                     + "".join(f" {row['shares'][name] * 1e15:+.2f} |" for name in names))
    if names:
        lines += ["", "The shares split the difference in steps, from the extracted netlist to the schematic:"]
        lines += [f"- {name}: the step to the variant {text}" for (name, _, _), (_, text) in
                  zip(SHARES, VARIANTS[1:])]
        lines.append("- rest: what the last variant still differs from the schematic")
    pick = worst(rows)
    lines += ["", f"worst_c_diff_pct = {pick['diff_pct']:+.2f} ({pick['cell']} {pick['bias']})",
              f"cases_over_10_pct = {sum(row['flag'] for row in rows)}"]
    return "\n".join(lines) + "\n"


def revision():
    """Short commit of the tree, with a note where it has uncommitted changes."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True,
                               check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return f"{commit} with uncommitted changes" if dirty else commit


# Run

def main(argv=None):
    parser = argparse.ArgumentParser(description="C-V of the capacitor cells, schematic against extracted.")
    parser.add_argument("--out", default=str(ROOT / "build" / "cv"), help="folder of the runs and the report")
    parser.add_argument("--cells", default=str(CELL_DIR), help="folder of the schematic cell netlists")
    parser.add_argument("--extracted", default=str(EXTRACTED_DIR), help="folder of the extracted netlists")
    parser.add_argument("--block", default=str(op_values.NETLIST), help="block netlist for the op voltages")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--schematic-only", action="store_true", help="skip the extracted netlists and the report")
    args = parser.parse_args(argv)
    out = Path(args.out)
    report = out / "report.txt"
    report.unlink(missing_ok=True)
    extracted_dir = None if args.schematic_only else Path(args.extracted)
    start = time.monotonic()
    try:
        # Check every netlist before the first run
        ports = check_netlists(CELLS, args.cells, extracted_dir)
        if not Path(args.block).is_file():
            raise CvError(f"{args.block}: no such netlist")
        corner = scan.read_corner(args.corner)

        # Take the biases from the block's op
        named = settings()
        nets = sorted({port for name in ports.values() for port in name} - {"vss"})
        print(f"cv: op of {Path(args.block).name} at {args.corner} for {len(named)} settings", flush=True)
        stdout = scan.run_ngspice(out / "op", op_deck(args.block, corner, named, nets), "op.sp")
        cases = cases_from_ops(CELLS, ports, parse_ops(stdout, named, nets))

        # Measure the schematic and the extracted cells
        schematic_files = [Path(args.cells) / f"{cell.name}.spice" for cell in CELLS]
        print(f"cv: {len(cases)} cases on the schematic netlists at {FREQ_HZ / 1e9:g} GHz", flush=True)
        schematic = run_cv(out / "schematic", schematic_files, corner, cases, ports,
                           "C-V of the capacitor cells, schematic")
        extracted = None
        if extracted_dir is not None:
            extracted_files = [extracted_dir / f"{cell.name}.spice" for cell in CELLS]
            extracted_files.append(write_variants(out / "extracted" / "variants.spice", CELLS, extracted_dir))
            print(f"cv: {len(cases)} cases on the extracted netlists and {len(VARIANTS) - 1} variants of them",
                  flush=True)
            extracted = run_cv(out / "extracted", extracted_files, corner, variant_cases(cases), ports,
                               "C-V of the capacitor cells, extracted")
        rows = rows_of(cases, schematic, extracted)
    except (CvError, OpError, scan.ScanError) as err:
        print(f"cv: {err}", file=sys.stderr)
        return 1

    # Print and write the report
    for row in rows:
        print(line_of(row))
    seconds = time.monotonic() - start
    if extracted is None:
        print(f"cv: schematic only, no report written ({seconds:.1f} s)")
        return 0
    pick = worst(rows)
    print(f"worst_c_diff_pct = {pick['diff_pct']:+.2f} ({pick['cell']} {pick['bias']})")
    print(f"cases_over_10_pct = {sum(row['flag'] for row in rows)}")
    header = [f"C-V of the capacitor cells at {args.corner}, {FREQ_HZ / 1e9:g} GHz, one half each",
              f"run: analysis/cv.py at {revision()}"]
    partial = report.with_suffix(".tmp")
    partial.write_text(table(rows, header))
    os.replace(partial, report)
    print(f"cv: wrote {report.relative_to(ROOT) if report.is_relative_to(ROOT) else report} ({seconds:.1f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
