# Operating-point values of the active inductor

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import scan  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "cells" / "active_inductor.spice"
BLOCK = "active_inductor"
PORTS = ("inp", "inn", "vg", "vctrl", "vl", "vdd", "vss")
PORT_LOAD_F = 10e-15

MOS_MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}

# PSP103 operating-point values read for every device
# Charges follow PSP: cXX = dQX/dVX and cXY = -dQX/dVY. The overlap (cgsol, cgdol) and junction (cjs, cjd)
# capacitances are listed apart from the intrinsic ones, and every value covers all fingers of the instance.
OP_NAMES = ("ids", "vds", "vgs", "vsb", "vth", "gm", "gmb", "gds",
            "cgg", "cgd", "cgs", "cgb", "cdd", "cdg", "cds", "cdb", "csd", "csg", "css", "csb",
            "cbd", "cbg", "cbs", "cbb", "cgsol", "cgdol", "cjs", "cjd")

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*", re.IGNORECASE)
OP_LINE = re.compile(r"^@n\.([\w.]+)\.nsg13_lv_[np]mos\[(\w+)\]\s*=\s*(\S+)\s*$")
CHARGE = re.compile(r"c[dgsb]{2}")
NODE_LINE = re.compile(r"^v\(([\w.]+)\)\s*=\s*(\S+)\s*$")


class OpError(RuntimeError):
    """A netlist, an ngspice run or an output line that the operating point cannot be read from."""


@dataclass
class Device:
    path: str
    model: str
    nets: dict
    params: dict = field(default_factory=dict)


@dataclass
class Capacitor:
    path: str
    nets: tuple
    farad: float


# Netlist

def parse_value(word, where):
    """A SPICE number with an optional scale suffix, as a float."""
    match = VALUE.fullmatch(word.strip())
    if not match:
        raise OpError(f"{where}: '{word}' is not a number")
    value = float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0)
    if not math.isfinite(value):
        raise OpError(f"{where}: '{word}' is not finite")
    return value


def logical_lines(path):
    """(line number, words) of a netlist, with continuations joined and comments dropped."""
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise OpError(f"{path}: cannot read ({err.strerror})") from None
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise OpError(f"{path}: line {number}: a continuation with no line before it")
            lines[-1][1].extend(line.lstrip()[1:].split())
            continue
        lines.append((number, line.split()))
    return lines


def read_netlist(path):
    """Subcircuits of a netlist: {name: (ports, [(line number, words)])}."""
    subckts = {}
    current = None
    for number, words in logical_lines(path):
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise OpError(f"{path}: line {number}: .subckt inside .subckt {current}")
            if len(words) < 2:
                raise OpError(f"{path}: line {number}: .subckt without a name")
            current = words[1].lower()
            ports = [word.lower() for word in words[2:] if "=" not in word]
            subckts[current] = (ports, [])
        elif head == ".ends":
            if current is None:
                raise OpError(f"{path}: line {number}: .ends without .subckt")
            current = None
        elif current is not None:
            subckts[current][1].append((number, [word.lower() for word in words]))
    if current is not None:
        raise OpError(f"{path}: .subckt {current} has no .ends")
    return subckts


def split_params(words, where):
    """Nets and name=value parameters of an element line."""
    nets, params = [], {}
    for word in words:
        if "=" in word:
            name, _, value = word.partition("=")
            params[name] = parse_value(value, f"{where}: {name}")
        elif params:
            raise OpError(f"{where}: '{word}' follows the parameters")
        else:
            nets.append(word)
    return nets, params


def flatten(path, top=BLOCK):
    """MOS devices and capacitors of subcircuit top, with nested subcircuits expanded."""
    subckts = read_netlist(path)
    if top not in subckts:
        raise OpError(f"{path}: no .subckt {top}")
    devices, capacitors = [], []

    # Expand one subcircuit into the lists
    def expand(name, prefix, netmap, depth):
        if depth > 10:
            raise OpError(f"{path}: subcircuit {name} nests deeper than 10 levels")
        ports, lines = subckts[name]

        def net(word):
            if word in ("0", "gnd"):
                return "vss"
            return netmap.get(word, f"{prefix}{word}")

        for number, words in lines:
            where = f"{path}: line {number}"
            kind = words[0][0]
            if kind == "x":
                nets, params = split_params(words[1:], where)
                if len(nets) < 2:
                    raise OpError(f"{where}: instance {words[0]} has no subcircuit name")
                model, nets = nets[-1], nets[:-1]
                if model in MOS_MODELS:
                    if len(nets) != 4:
                        raise OpError(f"{where}: {words[0]} has {len(nets)} nets, a {model} has 4")
                    if params.get("m", 1.0) != 1.0:
                        raise OpError(f"{where}: {words[0]} has m={params['m']:g}; the op values are read "
                                      f"per instance, so split it into instances")
                    devices.append(Device(prefix + words[0], model,
                                          dict(zip("dgsb", (net(word) for word in nets))), params))
                elif model in subckts:
                    inner_ports = subckts[model][0]
                    if len(inner_ports) != len(nets):
                        raise OpError(f"{where}: {words[0]} has {len(nets)} nets, {model} has "
                                      f"{len(inner_ports)} ports")
                    inner = {port: net(word) for port, word in zip(inner_ports, nets)}
                    expand(model, f"{prefix}{words[0]}.", inner, depth + 1)
                else:
                    raise OpError(f"{where}: {words[0]} calls {model}, which is neither a device nor a "
                                  f"subcircuit of {path}")
            elif kind == "c":
                nets, params = split_params(words[1:], where)
                if len(nets) != 3:
                    raise OpError(f"{where}: capacitor {words[0]} must read 'C n1 n2 value'")
                if params:
                    listed = " ".join(f"{name}={value:g}" for name, value in params.items())
                    raise OpError(f"{where}: capacitor {words[0]} has {listed}; the hand model reads a "
                                  f"plain value only")
                farad = parse_value(nets[2], where)
                capacitors.append(Capacitor(prefix + words[0], (net(nets[0]), net(nets[1])), farad))
            elif kind == "r":
                raise OpError(f"{where}: resistor {words[0]}: the hand model has no wire resistance, so "
                              f"it reads a netlist with capacitors only")
            else:
                raise OpError(f"{where}: element {words[0]} is not a MOS device, a subcircuit or a "
                              f"capacitor")

    expand(top, "", {port: port for port in subckts[top][0]}, 0)
    if not devices:
        raise OpError(f"{path}: .subckt {top} holds no {' or '.join(MOS_MODELS)} device")
    return devices, capacitors


def find(devices, model, d, g, s, b):
    """Devices of one role, by model and terminal nets: [(device, swapped)].

    swapped is True where the instance's drain is on net s, as in every other finger of an extracted
    device.
    """
    found = []
    for device in devices:
        nets = device.nets
        if device.model != model or nets["g"] != g or nets["b"] != b:
            continue
        if (nets["d"], nets["s"]) == (d, s):
            found.append((device, False))
        elif (nets["d"], nets["s"]) == (s, d):
            found.append((device, True))
    if not found:
        raise OpError(f"no {model} with drain {d}, gate {g}, source {s} and bulk {b}")
    return found


# Operating point

def bench(netlist, corner, setting, wells=scan.WELLS):
    """Circuit lines of the zin testbench at one setting: supply, controls, port wires, wells, nodeset."""
    process, vdd, temp = corner
    vg, vctrl, drop = setting
    return [
        f"op values of the active inductor at {process}",
        f".lib cornerMOSlv.lib mos_{process}",
        f".include {Path(netlist).resolve()}",
        f".include {Path(wells).resolve()}",
        f".temp {temp}",
        f"vdd vdd 0 {vdd}",
        f"vvg vg 0 {vg}",
        f"vvctrl vctrl 0 {vctrl}",
        f"vvl vl 0 {vdd - drop:.6f}",
        f"xdut {' '.join(PORTS[:-1])} 0 {BLOCK}",
        f"cwire_p inp 0 {PORT_LOAD_F}",
        f"cwire_n inn 0 {PORT_LOAD_F}",
        "iin inn inp dc 0 ac 1",
        ".nodeset v(xdut.s1)=0.45 v(xdut.s2)=0.45",
    ]


def probe(net):
    """The ngspice vector of a block net."""
    if net == "vss":
        return "0"
    return net if net in PORTS else f"xdut.{net}"


def instance(device):
    kind = MOS_MODELS[device.model]
    return f"@n.xdut.{device.path}.nsg13_lv_{kind}mos"


def op_deck(netlist, corner, setting, devices, wells=scan.WELLS, after=()):
    """One op run that prints the node voltages and every op value of every device, then runs after."""
    nets = sorted({net for device in devices for net in device.nets.values()} - {"vss"})
    # Print 12 digits, so that the sign of a V_DS of tens of nV (R_S or R_D, which carry no DC current) is read
    # as PSP takes it when it picks the instance's frame.
    lines = bench(netlist, corner, setting, wells) + [".control", "set num_threads=1", "set numdgt=12", "op"]
    lines += [f"print v({probe(net)})" for net in nets]
    for device in devices:
        lines += [f"print {instance(device)}[{name}]" for name in OP_NAMES]
    lines += ["echo op values done", *after, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_op(stdout, devices):
    """Node voltages {net: V} and op values {device path: {name: value}} from the op run's output."""
    if "op values done" not in stdout:
        raise OpError("the op run did not finish (no 'op values done' line)")
    nodes, values = {"vss": 0.0}, {}
    paths = {device.path for device in devices}
    for line in stdout.splitlines():
        line = line.strip()
        match = OP_LINE.match(line)
        if match:
            path = match[1].removeprefix("xdut.")
            if path not in paths:
                raise OpError(f"op output: '{line}' names no device of the netlist")
            values.setdefault(path, {})[match[2]] = scan_number(match[3], line)
            continue
        match = NODE_LINE.match(line)
        if match:
            nodes[match[1].removeprefix("xdut.")] = scan_number(match[2], line)
            continue
        if line.startswith("@n.") or line.startswith("v("):
            raise OpError(f"op output: cannot read '{line}'")
    for device in devices:
        missing = [name for name in OP_NAMES if name not in values.get(device.path, {})]
        if missing:
            raise OpError(f"op output: {device.path} has no {', '.join(missing)}")
        for net in device.nets.values():
            if net not in nodes:
                raise OpError(f"op output: no voltage of net {net} ({device.path})")
    return nodes, values


def scan_number(word, line):
    try:
        value = float(word)
    except ValueError:
        raise OpError(f"op output: '{word}' is not a number in '{line}'") from None
    if not math.isfinite(value):
        raise OpError(f"op output: '{word}' is not finite in '{line}'")
    return value


# Roles

def reframe(values, swapped):
    """Op values of an instance seen from the role's drain and source.

    With drain and source swapped, the drain current is minus the instance's, so g_m and g_mb change sign
    and g_ds takes in g_m + g_ds + g_mb; the capacitances swap their d and s.
    """
    if not swapped:
        return dict(values)
    letter = {"d": "s", "s": "d", "g": "g", "b": "b"}
    out = dict(values)
    for name, value in values.items():
        if CHARGE.fullmatch(name):
            out["c" + letter[name[1]] + letter[name[2]]] = value
    out["cgsol"], out["cgdol"] = values["cgdol"], values["cgsol"]
    out["cjs"], out["cjd"] = values["cjd"], values["cjs"]
    out["gm"] = -values["gm"]
    out["gmb"] = -values["gmb"]
    out["gds"] = values["gm"] + values["gds"] + values["gmb"]
    out["ids"] = -values["ids"]
    out["vds"] = -values["vds"]
    out["vgs"] = values["vgs"] - values["vds"]
    out["vsb"] = values["vsb"] + values["vds"]
    out["vth"] = values["vth"]
    return out


def printed_reversed(device, nodes):
    """True where PSP prints the instance with drain and source swapped.

    PSP103 in ngspice prints every instance in its forward frame, with the drain on the higher net of an
    NMOS and on the lower net of a PMOS, so a finger drawn the other way round comes out already swapped.
    """
    polarity = 1.0 if MOS_MODELS[device.model] == "n" else -1.0
    return polarity * (nodes[device.nets["d"]] - nodes[device.nets["s"]]) < 0


def role_values(values, found, nodes):
    """One role's op values, summed over its fingers; voltages and V_T come from the first finger."""
    total = {}
    for device, swapped in found:
        framed = reframe(values[device.path], swapped != printed_reversed(device, nodes))
        for name, value in framed.items():
            if name in ("vds", "vgs", "vsb", "vth"):
                total.setdefault(name, value)
            else:
                total[name] = total.get(name, 0.0) + value
    total["fingers"] = len(found)
    return total


# Run

def run(netlist, corner_name, setting, folder, wells=scan.WELLS):
    """Devices, capacitors, node voltages and op values of the block at one setting."""
    devices, capacitors = flatten(netlist)
    corner = scan.read_corner(corner_name)
    stdout = scan.run_ngspice(Path(folder), op_deck(netlist, corner, setting, devices, wells), "op.sp")
    nodes, values = parse_op(stdout, devices)
    return devices, capacitors, nodes, values


def point_setting(point, controls_path=scan.CONTROLS):
    """(vg, vctrl, vl_drop) of tuning point 1, 2 or 3."""
    if point not in (1, 2, 3):
        raise OpError(f"point {point} is not 1, 2 or 3")
    controls = scan.read_params(controls_path)
    names = [f"vg_p{point}", f"vctrl_p{point}", f"vl_drop_p{point}"]
    missing = [name for name in names if name not in controls]
    if missing:
        raise OpError(f"{controls_path}: missing {', '.join(missing)}")
    return tuple(controls[name] for name in names)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the op values of every device of the block.")
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--point", type=int, default=2)
    parser.add_argument("--out", required=True, help="run folder")
    args = parser.parse_args(argv)
    try:
        setting = point_setting(args.point)
        print(f"op of {args.netlist} at {args.corner} point {args.point} (vg {setting[0]} V, "
              f"vctrl {setting[1]} V, vl_drop {setting[2]} V)", flush=True)
        devices, _, nodes, values = run(args.netlist, args.corner, setting, args.out)
    except (OpError, scan.ScanError) as err:
        print(f"op_values: {err}", file=sys.stderr)
        return 1

    # Print the values with their units
    units = {"ids": "a", "vds": "v", "vgs": "v", "vsb": "v", "vth": "v", "gm": "s", "gmb": "s", "gds": "s"}
    for net in sorted(nodes):
        print(f"v_{net}_v = {nodes[net]:.6g}")
    for device in devices:
        for name in OP_NAMES:
            print(f"{device.path}.{name}_{units.get(name, 'f')} = {values[device.path][name]:.6g}")
    Path(args.out, "op_values.json").write_text(json.dumps({"nodes": nodes, "values": values}, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
