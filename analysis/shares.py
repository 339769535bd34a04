# Mismatch shares of the f0 spread

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import scan  # noqa: E402
import zin  # noqa: E402
from scan import ScanError  # noqa: E402
from zin import ZinError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
KIT_MISMATCH = Path("ihp-sg13g2") / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_mismatch.lib"

# Kinds of shift
# vt, l and w are edits of the netlist. u is the mobility factor, which only ngspice's alter can reach.
SHIFT_KINDS = ("vt", "l", "w")
STUDY_KINDS = ("vt", "l", "w", "u")
KIT_NAMES = {"vt": "delvto", "u": "factuo", "l": "dl", "w": "dw"}
PARAM_PREFIX = {"vt": "sh", "l": "dl", "w": "dw"}

# Fine sweep around the coarse crossing, as in scan.py
FINE_SPAN = scan.FINE_SPAN
FINE_POINTS = scan.FINE_POINTS

SEED = 1
RELTOL = 1e-4

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*", re.IGNORECASE)


class ShareError(ValueError):
    """A netlist, device, shift or kit file that the study cannot use."""


# Netlist

def spice_number(word):
    """The value of a SPICE number such as 0.13u, or None if the word is none."""
    match = VALUE.fullmatch(word)
    if not match:
        return None
    value = float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0)
    return value if math.isfinite(value) else None


class Device:
    """One MOS instance line: name, four nodes, model and its key=value parameters."""

    def __init__(self, body, first=0, last=0):
        self.first, self.last = first, last
        words = re.sub(r"\s*=\s*", "=", body).split()
        if not words:
            raise ShareError("empty device line")
        self.name = words[0]
        positional = []
        for word in words:
            if "=" in word:
                break
            positional.append(word)
        self.params = [word.split("=", 1) for word in words[len(positional):] if "=" in word]
        if len(positional) < 2:
            raise ShareError(f"{self.name}: no model and no nodes on the line")
        self.nodes, self.model = positional[1:-1], positional[-1]
        if len(self.nodes) < 2:
            raise ShareError(f"{self.name}: no gate field (nodes {' '.join(self.nodes) or 'none'}, "
                             f"expected drain gate source bulk)")
        if len(self.nodes) != 4:
            raise ShareError(f"{self.name}: {len(self.nodes)} nodes ({' '.join(self.nodes)}), expected drain gate "
                             f"source bulk")
        kind = self.model.lower()
        if "nmos" in kind:
            self.polarity = "n"
        elif "pmos" in kind:
            self.polarity = "p"
        else:
            raise ShareError(f"{self.name}: model {self.model} is neither an nmos nor a pmos")

    def raw(self, key):
        for name, value in self.params:
            if name.lower() == key:
                return value
        return None

    def size(self, key, default=None):
        raw = self.raw(key)
        if raw is None:
            if default is None:
                raise ShareError(f"{self.name}: no {key}= on the line")
            return default
        value = spice_number(raw)
        if value is None:
            raise ShareError(f"{self.name}: {key}={raw} is not a number")
        return value

    def set(self, key, value):
        for pair in self.params:
            if pair[0].lower() == key:
                pair[1] = value
                return
        raise ShareError(f"{self.name}: no {key}= on the line")

    def line(self):
        return " ".join([self.name, *self.nodes, self.model, *(f"{name}={value}" for name, value in self.params)])

    def instance(self):
        """The kit's PSP instance inside this device, as ngspice names it below xdut."""
        return f"n.xdut.{self.name.lower()}.nsg13_lv_{self.polarity}mos"


def statements(lines):
    """(first line, last line, text) of each statement, with its + continuation lines joined."""
    found = []
    for index, line in enumerate(lines):
        if line.startswith("+") and found:
            first, _, body = found[-1]
            found[-1] = (first, index, body + " " + line[1:])
        else:
            found.append((index, index, line))
    return found


def is_device(body):
    words = body.split()
    return bool(words) and words[0][0] in "xX" and bool(re.search(r"\s(\S*[np]mos)(\s|$)", body, re.I))


def find(lines, name):
    """The one device of that instance name (any case)."""
    hits = [(first, last, body) for first, last, body in statements(lines)
            if body.split()[:1] and body.split()[0].lower() == name.lower()]
    if not hits:
        raise ShareError(f"{name}: no such device in the netlist")
    if len(hits) > 1:
        where = ", ".join(str(first + 1) for first, _, _ in hits)
        raise ShareError(f"{name}: found {len(hits)} times in the netlist (lines {where})")
    first, last, body = hits[0]
    return Device(body, first, last)


def groups(text):
    """One group per device, in netlist order, because every device mismatches on its own."""
    return [[body.split()[0]] for _, _, body in statements(text.splitlines()) if is_device(body)]


def param_name(name, kind):
    return f"{PARAM_PREFIX[kind]}_{name.lower()}"


def edit(text, name, kind, amount):
    """The text with one device shifted by a number or by a parameter name."""
    if kind not in SHIFT_KINDS:
        raise ShareError(f"{name}: unknown shift kind {kind!r} (expected {', '.join(SHIFT_KINDS)})")
    lines = text.splitlines()
    device = find(lines, name)
    words = {word.lower() for word in re.split(r"[\s=]+", text)}
    if kind == "vt":
        source, net, gate = f"Vshift_{device.name}", f"gshift_{device.name.lower()}", device.nodes[1]
        if source.lower() in words or net in words:
            raise ShareError(f"{device.name}: already has {source} or the net {net}, so it cannot be shifted again")

        # Lower the nmos gate and raise the pmos gate, so that +amount always raises |VT|
        if isinstance(amount, str):
            value = f"{{{'-' if device.polarity == 'n' else ''}{amount}}}"
        else:
            value = f"{-amount if device.polarity == 'n' else amount:.9g}"

        # Move only the gate, so that a diode-connected drain stays on its net
        device.nodes[1] = net
        new = [device.line(), f"{source} {net} {gate} dc {value}"]
    else:
        old = device.size(kind)
        device.set(kind, f"{{{old:.9g}+{amount}}}" if isinstance(amount, str) else f"{old + amount:.9g}")
        new = [device.line()]
    lines[device.first:device.last + 1] = new
    return "\n".join(lines) + ("\n" if text.endswith("\n") else "")


def shift_netlist(text, device, kind, amount):
    """The netlist text with one device shifted: vt in V (a rise of |VT|), l or w in m."""
    if isinstance(amount, bool) or not isinstance(amount, (int, float)) or not math.isfinite(amount):
        raise ShareError(f"{device}: shift {amount!r} is not a finite number")
    return edit(text, device, kind, float(amount))


def study_netlist(text):
    """The netlist with a shift parameter for every device and kind, and the names of those parameters."""
    params = []
    for (name,) in groups(text):
        for kind in SHIFT_KINDS:
            params.append(param_name(name, kind))
            text = edit(text, name, kind, params[-1])
    return text, params


# Kit

def kit_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ShareError("PDK_ROOT is not set, so the kit's mismatch file cannot be found")
    return Path(root) / KIT_MISMATCH


def kit_constants(path):
    """The .param values of the kit's mismatch file, by lower-case name."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise ShareError(f"{path}: no such kit mismatch file") from None
    except (OSError, UnicodeDecodeError) as err:
        raise ShareError(f"{path}: cannot read the kit mismatch file ({err})") from None
    values = {}
    for line in text.splitlines():
        if line.strip().lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                values[name.lower()] = spice_number(value)
    return values


def sigma_of(device_line, kind, kit=None):
    """The kit's one-sigma of a device: V for vt, m for l and w, a fraction for u."""
    device = Device(" ".join(part.lstrip("+") for part in device_line.splitlines()))
    if kind not in STUDY_KINDS:
        raise ShareError(f"{device.name}: unknown shift kind {kind!r} (expected {', '.join(STUDY_KINDS)})")
    path = Path(kit) if kit else kit_file()
    name = f"sg13g2_lv_{device.polarity}mos_{KIT_NAMES[kind]}_mm"
    value = kit_constants(path).get(name)
    if value is None:
        raise ShareError(f"{path}: no number for {name}, which {device.name} needs")
    if kind in ("l", "w"):
        return value

    # Scale by m but not by ng, as the kit's wrapper does, because w is the total width.
    area_um2 = device.size("m", 1.0) * device.size("w") * device.size("l") * 1e12
    if not area_um2 > 0:
        raise ShareError(f"{device.name}: gate area {area_um2:g} um2 is not positive")
    return value / math.sqrt(area_um2)


# Figures

def rss(values):
    return float(math.sqrt(sum(value * value for value in values)))


def shares(table):
    """Each device's share of the f0 variance in %, from {(device, kind): df0_pct}."""
    total = sum(value * value for value in table.values())
    if not total > 0:
        raise ShareError("no shift moved f0, so there is no variance to share")
    parts = {}
    for (device, _), value in table.items():
        parts[device] = parts.get(device, 0.0) + value * value
    return {device: 100.0 * part / total for device, part in parts.items()}


def sample_sigma_pct(values):
    """sigma/mean of the samples in %, with n - 1."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise ShareError(f"{values.size} sample(s), a spread needs at least 2")
    return float(100.0 * np.std(values, ddof=1) / np.mean(values))


# Deck

def header(title, section, netlist, wells, corner, setting):
    # Tighten reltol to 1e-4, because the gates of M3 and M4 hang on a few pA through RB1 and RB2. At the
    # default 1e-3 the op at ff stops up to 0.07% off in f0, which swamps the smaller devices.
    return scan.bench(title, netlist, corner, setting, wells, section=section) + [f".option reltol={RELTOL}"]


def measure_lines(index):
    """op, the decade sweep and the fine sweep around its crossing, for run index."""
    return [
        "op",
        "let vs_diff = v(xdut.s1)-v(xdut.s2)",
        f"echo op {index} $&vs_diff",
        "ac dec 20 1e7 1e10",
        "let z = v(inp)-v(inn)",
        f"wrdata coarse_{index:04d}.txt z",
        "let im_z = imag(z)",
        "let f0_coarse = 0",
        "meas ac f0_coarse when im_z=0 fall=1",
        f"let f0_low = f0_coarse/{FINE_SPAN}",
        f"let f0_high = f0_coarse*{FINE_SPAN}",
        "set f0_low = $&f0_low",
        "set f0_high = $&f0_high",
        "if $f0_low > 0",
        f"ac lin {FINE_POINTS} $f0_low $f0_high",
        "let z = v(inp)-v(inn)",
        f"wrdata fine_{index:04d}.txt z",
        "end",
        f"echo done {index}",
        "destroy all",
    ]


def shift_deck(netlist, wells, corner, setting, runs, params):
    """One deck that runs the nominal circuit and then each shift, by alterparam and reset.

    runs holds, per shift, the (parameter, value) pairs and the (instance, factuo) pairs to alter.
    """
    lines = header(f"f0 shifts of the active inductor at {corner[0]}", f"mos_{corner[0]}", netlist, wells,
                   corner, setting)
    lines += [f".param {name}=0" for name in params]
    lines += [".control", "set num_threads=1", "set wr_singlescale"]
    previous = []
    for index, (values, alters) in enumerate([([], [])] + list(runs)):
        lines += [f"alterparam {name}=0" for name, _ in previous]
        lines += [f"alterparam {name}={value:.9g}" for name, value in values]
        lines.append("reset")
        for instance, value in alters:
            lines += [f"alter @{instance}[factuo]={value:.9g}", f"let factuo_now = @{instance}[factuo]",
                      f"echo alter {index} $&factuo_now"]
        lines += measure_lines(index)
        previous = values
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def sample_deck(netlist, wells, corner, setting, samples, seed):
    """One deck that draws the kit's mismatch anew at each reset, from a fixed seed."""
    lines = header(f"f0 mismatch samples of the active inductor at {corner[0]}", f"mos_{corner[0]}_mismatch",
                   netlist, wells, corner, setting)

    # Seed with setseed before the first reset. Neither a set rndseed in the control block nor one in
    # .spiceinit made the draws repeat, and .option seed draws the same sample at every reset.
    lines += [".control", "set num_threads=1", "set wr_singlescale", f"setseed {seed}"]
    for index in range(samples):
        lines += ["reset", *measure_lines(index)]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def run_ngspice(folder, name, files):
    """Write the files into an emptied folder and run the deck name there; return stdout."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(kit_file().parent.parent / ".spiceinit", folder / ".spiceinit")
    for file, text in files.items():
        (folder / file).write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, env=env)
    (folder / (name + ".log")).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ShareError(f"{folder / name}: ngspice exited with {result.returncode} (see {name}.log)")
    return result.stdout


def read_runs(folder, stdout, labels):
    """f0 (Hz) and V(s1) - V(s2) (V) of each run, and the factuo that each alter reached."""
    done, vs_diff, alters = set(), {}, {}
    for line in stdout.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "done":
            done.add(int(words[1]))
        elif len(words) == 3 and words[0] in ("op", "alter"):
            try:
                value = float(words[2])
            except ValueError:
                raise ShareError(f"{folder}: cannot read '{line.strip()}'") from None
            (vs_diff if words[0] == "op" else alters).setdefault(int(words[1]), []).append(value)
    f0 = []
    for index, label in enumerate(labels):
        if index not in done or index not in vs_diff:
            raise ShareError(f"{folder}: ngspice stopped before {label} finished")
        fine = folder / f"fine_{index:04d}.txt"
        try:
            f, z = zin.read_sweep(folder / f"coarse_{index:04d}.txt")
            if not fine.exists():
                raise ShareError(f"{label}: Im Z does not fall through zero from 10 MHz to 10 GHz, so it has no f0")
            fine_f, fine_z = zin.read_sweep(fine)
            f0.append(zin.refine_in_bracket(f, z, fine_f, fine_z, f"fine sweep of {label}"))
        except ZinError as err:
            raise ShareError(f"{label}: {err}") from None
    return f0, [vs_diff[index][0] for index in range(len(labels))], alters


# Study

def study(netlist, wells, corner_name, setting, out, samples=0, seed=SEED):
    """Shift every device by one sigma of each kind, and optionally draw mismatch samples."""
    out = Path(out)
    try:
        text = Path(netlist).read_text()
    except OSError as err:
        raise ShareError(f"{netlist}: cannot read the netlist ({err.strerror})") from None
    if not Path(wells).is_file():
        raise ShareError(f"{wells}: no such wells include")
    if samples == 1 or samples < 0:
        raise ShareError(f"--samples {samples}: a spread needs at least 2 samples (or 0 for none)")
    corner = scan.read_corner(corner_name)
    lines = text.splitlines()

    # List the shifts and their sigmas
    rows, runs = [], []
    for group in groups(text):
        devices = [find(lines, name) for name in group]
        for kind in STUDY_KINDS:
            sigmas = [sigma_of(device.line(), kind) for device in devices]
            if kind == "u":
                runs.append(([], [(device.instance(), 1.0 + sigma) for device, sigma in zip(devices, sigmas)]))
            else:
                runs.append(([(param_name(device.name, kind), sigma) for device, sigma in zip(devices, sigmas)], []))
            rows.append({"device": "+".join(group), "kind": kind, "sigma": sigmas[0]})
    if not rows:
        raise ShareError(f"{netlist}: no nmos or pmos devices to shift")

    # Clear the old result first, so that a failed run leaves none behind
    (out / "shares.txt").unlink(missing_ok=True)
    shifted, params = study_netlist(text)
    folder = out / "shifts"
    started = time.monotonic()
    print(f"shares {corner_name}: nominal and {len(runs)} shifts in one ngspice run", flush=True)
    deck = shift_deck(folder / "study.spice", wells, corner, setting, runs, params)
    stdout = run_ngspice(folder, "shifts.sp", {"study.spice": shifted, "shifts.sp": deck})
    seconds = time.monotonic() - started
    labels = ["the nominal run"] + [f"{row['device']} {row['kind']}" for row in rows]
    f0, vs_diff, alters = read_runs(folder, stdout, labels)

    # Check that each mobility alter reached the instance
    for index, (_, wanted) in enumerate(runs, 1):
        got = alters.get(index, [])
        if len(got) != len(wanted) or any(abs(a - b) > 1e-5 for a, (_, b) in zip(got, wanted)):
            raise ShareError(f"{labels[index]}: factuo read back as {got}, expected {[b for _, b in wanted]}")

    nominal = f0[0]
    for row, value in zip(rows, f0[1:]):
        row["df0_pct"] = 100.0 * (value / nominal - 1.0)
    table = {(row["device"], row["kind"]): row["df0_pct"] for row in rows}
    result = {
        "corner": corner_name, "process": corner[0], "vdd": corner[1], "temp": corner[2], "setting": setting,
        "f0_hz": nominal, "rows": rows, "shares": shares(table), "rss_pct": rss(table.values()),
        "vs_diff_max_mv": 1e3 * max(abs(value) for value in vs_diff),
        "seconds_per_shift": seconds / (len(runs) + 1), "samples": samples, "seed": seed,
    }

    # Draw the mismatch samples
    if samples:
        folder = out / "samples"
        print(f"shares {corner_name}: {samples} mismatch samples in one ngspice run, seed {seed}", flush=True)
        deck = sample_deck(netlist, wells, corner, setting, samples, seed)
        stdout = run_ngspice(folder, "samples.sp", {"samples.sp": deck})
        f0_samples, vs_samples, _ = read_runs(folder, stdout, [f"sample {k}" for k in range(samples)])
        result.update(sample_sigma_pct=sample_sigma_pct(f0_samples), sample_mean_hz=float(np.mean(f0_samples)),
                      sample_vs_diff_max_mv=1e3 * max(abs(value) for value in vs_samples))
        with open(folder / "f0.txt", "w") as handle:
            handle.write("# sample f0_ghz vs_diff_mv\n")
            for index, (value, vs) in enumerate(zip(f0_samples, vs_samples)):
                handle.write(f"{index} {value / 1e9:.6f} {vs * 1e3:.3f}\n")

    # Write the report in one step
    report = show(result)
    partial = out / "shares.txt.part"
    partial.write_text(report + "\n")
    partial.replace(out / "shares.txt")
    return result


def show(result):
    vg, vctrl, drop = result["setting"]
    lines = [f"# f0 mismatch shares at {result['corner']} ({result['process']}, {result['vdd']:g} V, "
             f"{result['temp']:g} C), V_G {vg:g} V, V_ctrl {vctrl:g} V, V_L drop {drop:g} V",
             "# sigma is in V for vt, in m for l and w, and a fraction of the mobility for u",
             f"f0_ghz = {result['f0_hz'] / 1e9:.6f}",
             "device kind sigma df0_pct"]
    lines += [f"{row['device']} {row['kind']} {row['sigma']:.4e} {row['df0_pct']:+.4f}" for row in result["rows"]]
    lines.append("device share_pct")
    ranked = sorted(result["shares"].items(), key=lambda item: -item[1])
    lines += [f"{device} {share:.2f}" for device, share in ranked]
    lines += [f"rss_pct = {result['rss_pct']:.4f}",
              f"vs_diff_max_mv = {result['vs_diff_max_mv']:.3f}",
              f"seconds_per_shift = {result['seconds_per_shift']:.3f}"]
    if result.get("sample_sigma_pct") is not None:
        lines += [f"sample_sigma_pct = {result['sample_sigma_pct']:.4f}",
                  f"samples = {result['samples']}",
                  f"seed = {result['seed']}",
                  f"sample_mean_ghz = {result['sample_mean_hz'] / 1e9:.6f}",
                  f"sample_vs_diff_max_mv = {result['sample_vs_diff_max_mv']:.3f}"]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure each device's share of the f0 spread under mismatch.")
    parser.add_argument("--netlist", default=str(ROOT / "cells" / "active_inductor.spice"))
    parser.add_argument("--wells", default=str(scan.WELLS))
    parser.add_argument("--corner", required=True, help="tt, ss, ff, sf or fs")
    parser.add_argument("--vg", type=float, required=True)
    parser.add_argument("--vctrl", type=float, required=True)
    parser.add_argument("--vl-drop", type=float, required=True)
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--samples", type=int, default=0, help="mismatch samples for the spread, 0 for none")
    parser.add_argument("--seed", type=int, default=SEED)
    args = parser.parse_args(argv)
    try:
        result = study(args.netlist, args.wells, args.corner, (args.vg, args.vctrl, args.vl_drop), args.out,
                       args.samples, args.seed)
    except (ShareError, ScanError, ZinError) as err:
        print(f"shares.py: {err}", file=sys.stderr)
        return 1
    print(show(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
