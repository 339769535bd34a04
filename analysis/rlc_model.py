# RLC model of the active inductor

import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import op_values  # noqa: E402
import scan  # noqa: E402
import zin  # noqa: E402
from op_values import OpError  # noqa: E402

# Half circuit of side 1: role, model, drain, gate, source, bulk
ROLES = {
    "M1": ("sg13_lv_nmos", "inp", "g1", "s1", "vss"),
    "M3": ("sg13_lv_nmos", "s1", "g3", "vss", "vss"),
    "MS": ("sg13_lv_pmos", "inp", "vp", "vdd", "vdd"),
    "RS": ("sg13_lv_pmos", "inp", "vss", "cm", "vdd"),
    "RD": ("sg13_lv_pmos", "inp", "vb3", "dmid", "vdd"),
    "CC": ("sg13_lv_pmos", "g2", "inp", "g2", "g2"),
    "CB": ("sg13_lv_pmos", "s1", "g4", "s1", "s1"),
    "CV": ("sg13_lv_nmos", "s1", "vctrl", "s1", "vss"),
}

# Nets that a differential drive leaves at AC ground
AC_GROUND = {"vss", "vdd", "vg", "vctrl", "vl", "vb3", "cm", "dmid", "vp"}

# AC sweep for k1, k3 and the simulated Z_in
SWEEP_START_HZ = 1e8
SWEEP_STOP_HZ = 1e10
SWEEP_PER_DECADE = 100
POINT_HZ = {1: 1e9, 2: 2e9, 3: 3e9}
ITERATIONS = 20
F_TOL = 1e-6


class ModelError(ValueError):
    """A term, a coefficient or an input of the RLC model that is not usable."""


@dataclass
class Term:
    name: str
    node: str
    own: complex
    other: complex = 0j


# RLC and a, b, c, d

def abcd_from_rlc(l_s, r_s, r_p, c_p):
    """a, b, c, d of Z_in = (as + b)/(s^2 + cs + d) for L_S with r_S, in parallel with r_P and C_P."""
    for name, value in (("L_S", l_s), ("r_S", r_s), ("r_P", r_p), ("C_P", c_p)):
        if not (math.isfinite(value) and value > 0):
            raise ModelError(f"{name} = {value:.6g} is not positive")
    a = 1 / c_p
    b = r_s / (l_s * c_p)
    c = 1 / (c_p * r_p) + r_s / l_s
    d = (r_s + r_p) / (l_s * c_p * r_p)
    return a, b, c, d


def rlc_from_abcd(a, b, c, d):
    """L_S, r_S, r_P, C_P of the RLC model from a, b, c, d."""
    for name, value in (("a", a), ("b", b), ("c", c), ("d", d)):
        if not math.isfinite(value):
            raise ModelError(f"{name} = {value} is not finite")
    if a <= 0:
        raise ModelError(f"a = {a:.6g} is not positive, so C_P = 1/a is not")
    if b <= 0:
        raise ModelError(f"b = {b:.6g} is not positive, so r_S = L_S b/a is not: the series loss "
                         f"g_m1 + g_mb1 + g_ds1 + g_ds3 - k3 g_m3 is not positive")
    c_p = 1 / a
    if c - b / a <= 0:
        raise ModelError(f"c - b/a = {c - b / a:.6g} is not positive, so r_P is not: the parallel loss is "
                         f"not positive")
    r_p = a / (c - b / a)
    if c_p * r_p * d - b / a <= 0:
        raise ModelError(f"C_P r_P d - b/a = {c_p * r_p * d - b / a:.6g} is not positive, so L_S is not")
    l_s = r_p / (c_p * r_p * d - b / a)
    r_s = l_s * b / a
    return l_s, r_s, r_p, c_p


def f0_hz(a, b, c, d):
    """Frequency where Im Z_in falls through zero: omega^2 = d - bc/a."""
    if a <= 0:
        raise ModelError(f"a = {a:.6g} is not positive")
    square = d - b * c / a
    if square <= 0:
        raise ModelError(f"d - bc/a = {square:.6g} is not positive, so Im Z_in has no zero")
    return math.sqrt(square) / (2 * math.pi)


def z_of(abcd, freq):
    a, b, c, d = abcd
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    return (a * s + b) / (s * s + c * s + d)


def fit_abcd(freq, z):
    """a, b, c, d that fit a Z_in sweep in the least-squares sense.

    Each point gives a s + b - c s Z - d Z = s^2 Z, split into real and imaginary parts; the columns are
    scaled to unit norm first.
    """
    freq = np.asarray(freq, dtype=float)
    z = np.asarray(z, dtype=complex)
    if freq.size < 4 or freq.size != z.size:
        raise ModelError(f"a fit of a, b, c, d needs at least 4 points of f and Z, got {freq.size} and {z.size}")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(z))):
        raise ModelError("the sweep to fit holds a value that is not finite")
    s = 2j * np.pi * freq
    columns = np.stack([s, np.ones_like(s), -s * z, -z], axis=1)
    matrix = np.concatenate([columns.real, columns.imag])
    target = np.concatenate([(s * s * z).real, (s * s * z).imag])
    scale = np.linalg.norm(matrix, axis=0)
    solution, *_ = np.linalg.lstsq(matrix / scale, target, rcond=None)
    return tuple(float(value) for value in solution / scale)


# Terms of equation (4)

def node_vectors(k1, k3):
    """Each net's AC voltage as (share of v_d, share of v_s), v_d = v(inp) and v_s = v(s1)."""
    return {"inp": (1, 0), "inn": (-1, 0), "s1": (0, 1), "s2": (0, -1),
            "g1": (-k1, 0), "g2": (k1, 0), "g3": (0, -k3), "g4": (0, k3)}


def mos_terms(roles, k1, k3, omega):
    """Admittance terms of the devices on inp (node d) and s1 (node s).

    own is the term's share of the current into its node per volt of that node, other per volt of the
    other node. k1 = v(g1)/v(inn) and k3 = v(g3)/v(s2) may be complex.
    """
    jw = 1j * omega
    m1, m3, ms, rs, rd = roles["M1"], roles["M3"], roles["MS"], roles["RS"], roles["RD"]
    terms = [
        Term("M1 drain: g_ds1 - k1 g_m1", "d", m1["gds"] - k1 * m1["gm"], -(m1["gm"] + m1["gds"] + m1["gmb"])),
        Term("M1 drain: C_d1 = C_dd1 + C_jd1 + C_gdol1", "d", jw * cap_drain(m1), -jw * m1["cds"]),
        Term("M1 drain: k1 C_dg1, C_dg1 = C_dg + C_gdol", "d", jw * k1 * (m1["cdg"] + m1["cgdol"])),
        Term("M_S load: G_MS + s C_dMS", "d", ms["gds"] + jw * cap_drain(ms)),
        Term("sense device: G_RS + s C_RS", "d", rs["gds"] + jw * cap_drain(rs)),
        Term("loss device: G_RD + s C_RD", "d", rd["gds"] + jw * cap_drain(rd)),
        Term("gate coupling: C_C (1 - k1)", "d", jw * cap_gate(roles["CC"]) * (1 - k1)),
        Term("M1 source: g_m1 + g_ds1 + g_mb1", "s", m1["gm"] + m1["gds"] + m1["gmb"], k1 * m1["gm"] - m1["gds"]),
        Term("M1 source: C_s1 = C_ss1 + C_js1 + C_gsol1", "s", jw * (m1["css"] + m1["cjs"] + m1["cgsol"]),
             jw * (k1 * (m1["csg"] + m1["cgsol"]) - m1["csd"])),
        Term("M3 drain: g_ds3 - k3 g_m3", "s", m3["gds"] - k3 * m3["gm"]),
        Term("M3 drain: C_d3 + k3 C_dg3", "s", jw * (cap_drain(m3) + k3 * (m3["cdg"] + m3["cgdol"]))),
        Term("M4 gate through C_B: C_B (1 - k3)", "s", jw * cap_gate(roles["CB"]) * (1 - k3)),
    ]
    if "CV" in roles:
        terms.append(Term("varactor: C_v", "s", jw * cap_varactor(roles["CV"])))
    return terms


def cap_drain(values):
    """Capacitance at the drain: its own charge term, the junction and the overlap."""
    return values["cdd"] + values["cjd"] + values["cgdol"]


def cap_gate(values):
    """Capacitance between the gate and the other three terminals tied together."""
    return values["cgg"] + values["cgsol"] + values["cgdol"]


def cap_varactor(values):
    """Capacitance at drain and source tied together, gate and bulk at AC ground."""
    return (values["cdd"] + values["css"] - values["cds"] - values["csd"] + values["cjd"] + values["cjs"]
            + values["cgdol"] + values["cgsol"])


def capacitor_terms(capacitors, k1, k3, omega):
    """Terms of the capacitor cards on inp or s1; one from s1 to vctrl is an ideal varactor."""
    vectors = node_vectors(k1, k3)
    terms = []
    for card in capacitors:
        for here, there in (card.nets, card.nets[::-1]):
            node = {"inp": "d", "s1": "s"}.get(here)
            if node is None:
                continue
            if there in vectors:
                share = vectors[there]
            elif there in AC_GROUND:
                share = (0, 0)
            else:
                raise ModelError(f"capacitor {card.path} joins {here} to {there}, which is not a net of "
                                 f"the half circuit")
            own_index = 0 if node == "d" else 1
            own = 1j * omega * card.farad * (1 - share[own_index])
            other = -1j * omega * card.farad * share[1 - own_index]
            label = "varactor: C_v" if {here, there} == {"s1", "vctrl"} else f"capacitor {card.path}"
            terms.append(Term(f"{label} ({card.farad * 1e15:.4g} fF)", node, own, other))
    return terms


def find_roles(devices, capacitors):
    """Op-value lists of each role's instances; every device on inp or s1 must have a role."""
    found, taken = {}, set()
    ideal_varactor = any({"s1", "vctrl"} == set(card.nets) for card in capacitors)
    for role, (model, d, g, s, b) in ROLES.items():
        try:
            found[role] = op_values.find(devices, model, d, g, s, b)
        except OpError as err:
            if role == "CV" and ideal_varactor:
                continue
            raise ModelError(f"role {role}: {err}") from None
        taken.update(device.path for device, _ in found[role])
    for device in devices:
        if device.path not in taken and {"inp", "s1"} & set(device.nets.values()):
            raise ModelError(f"{device.path} ({device.model}, nets {device.nets}) is on inp or s1 but has no "
                             f"role in the half circuit")
    return found


def role_table(values, found, nodes):
    return {role: op_values.role_values(values, matches, nodes) for role, matches in found.items()}


def sums(terms, omega):
    """G and C of Y_D, Y_DS (node d) and Y_S, Y_SD (node s)."""
    totals = {"D": 0j, "DS": 0j, "S": 0j, "SD": 0j}
    for term in terms:
        if term.node == "d":
            totals["D"] += term.own
            totals["DS"] += term.other
        elif term.node == "s":
            totals["S"] += term.own
            totals["SD"] += term.other
        else:
            raise ModelError(f"term '{term.name}' is on node {term.node}, not d or s")
    out = {}
    for key, value in totals.items():
        out["G_" + key] = value.real
        out["C_" + key] = value.imag / omega
    return out


def coefficients(g):
    """a, b, c, d of equation (4) from the node sums.

    The paper's groups: C_D is C_gg1 + C_d1 + C_dMS, C_S is C_s1 + C_d3 + C_gg3 + 2C_S, G_S is
    g_m1 + g_ds1 + g_ds3 + g_mb1 - g_m3 and G_D is G_MS + g_ds1 - g_m1; the cross terms stand for
    C_gs1 + C_sg1 - C_ds1 - C_sd1 and the conductances beside it.
    """
    if g["C_S"] <= 0:
        raise ModelError(f"C_S = {g['C_S']:.6g} F is not positive")
    if g["C_D"] <= 0:
        raise ModelError(f"C_D = {g['C_D']:.6g} F is not positive")
    delta = g["C_D"] * g["C_S"] - g["C_DS"] * g["C_SD"]
    if delta <= 0:
        raise ModelError(f"C_D C_S - C_DS C_SD = {delta:.6g} F^2 is not positive")
    a = 2 * g["C_S"] / delta
    b = 2 * g["G_S"] / delta
    c = (g["C_D"] * g["G_S"] + g["C_S"] * g["G_D"] - g["C_DS"] * g["G_SD"] - g["C_SD"] * g["G_DS"]) / delta
    d = (g["G_D"] * g["G_S"] - g["G_DS"] * g["G_SD"]) / delta
    return a, b, c, d


def model_at(roles, capacitors, k1, k3, freq):
    """Terms, node sums and a, b, c, d at one frequency."""
    omega = 2 * math.pi * freq
    terms = mos_terms(roles, k1, k3, omega) + capacitor_terms(capacitors, k1, k3, omega)
    totals = sums(terms, omega)
    return terms, totals, coefficients(totals)


# AC run

def read_ac(path):
    """f, k1, k3 and Z_in from the AC run's file: f, then re and im of each of the three."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as err:
        raise ModelError(f"{path}: cannot read the AC sweep ({err})") from None
    if rows.shape[0] < 4 or rows.shape[1] != 7:
        raise ModelError(f"{path}: expected at least 4 rows of 7 columns, got {rows.shape[0]} x {rows.shape[1]}")
    if not np.all(np.isfinite(rows)):
        raise ModelError(f"{path}: the AC sweep holds a value that is not finite")
    freq = rows[:, 0]
    if np.any(np.diff(freq) <= 0):
        raise ModelError(f"{path}: the frequencies do not rise")
    return freq, rows[:, 1] + 1j * rows[:, 2], rows[:, 3] + 1j * rows[:, 4], rows[:, 5] + 1j * rows[:, 6]


def at(freq, values, where):
    """A complex value at where, interpolated in log f."""
    if not freq[0] <= where <= freq[-1]:
        raise ModelError(f"{where / 1e9:.6g} GHz lies outside the AC sweep, {freq[0] / 1e9:.6g} to "
                         f"{freq[-1] / 1e9:.6g} GHz")
    x = np.log(freq)
    return complex(np.interp(math.log(where), x, values.real), np.interp(math.log(where), x, values.imag))


def solve(roles, capacitors, freq, k1s, k3s, start_hz):
    """Model at its own f0: k1 and k3 are taken at the model's f0, found by iteration."""
    where = start_hz
    for _ in range(ITERATIONS):
        k1, k3 = at(freq, k1s, where), at(freq, k3s, where)
        terms, totals, abcd = model_at(roles, capacitors, k1, k3, where)
        f0 = f0_hz(*abcd)
        if abs(f0 - where) <= F_TOL * where:
            return {"f_hz": f0, "k1": k1, "k3": k3, "terms": terms, "totals": totals, "abcd": abcd}
        where = f0
    raise ModelError(f"f0 of the model did not settle in {ITERATIONS} steps (last {where / 1e9:.6g} GHz)")


# One-device fits

def fit_deck(corner, found, nodes, freq):
    """Each lumped device alone at its op bias, driven on the node of interest, one AC point."""
    process, vdd, temp = corner
    lines = ["one-device fits at the op bias", f".lib cornerMOSlv.lib mos_{process}", f".temp {temp}"]
    probes = []
    for role, driven in (("MS", "d"), ("RS", "d"), ("RD", "d"), ("CC", "g"), ("CB", "d"), ("CV", "d")):
        if role not in found:
            continue
        drive_net = ROLES[role][1 + "dgsb".index(driven)]
        used = {}
        for index, (device, _) in enumerate(found[role]):
            names = []
            for terminal in "dgsb":
                net = device.nets[terminal]
                names.append(f"{role.lower()}_{net}")
                used[net] = nodes[net]
            params = " ".join(f"{name}={value:.6g}" for name, value in device.params.items())
            lines.append(f"x{role.lower()}_{index} {' '.join(names)} {device.model} {params}")
        for net, volts in used.items():
            ac = " ac 1" if net == drive_net else ""
            lines.append(f"v{role.lower()}_{net} {role.lower()}_{net} 0 dc {volts:.9g}{ac}")
        probes.append((role, f"v{role.lower()}_{drive_net}"))
    lines += [".control", "set num_threads=1", f"ac lin 1 {freq:.9g} {freq:.9g}"]
    lines += [f"print -i({source})" for _, source in probes]
    lines += ["echo fits done", ".endc", ".end"]
    return "\n".join(lines) + "\n", probes


def parse_fits(stdout, probes, freq):
    """G (S) and C (F) of each fitted device from the printed currents."""
    if "fits done" not in stdout:
        raise ModelError("the one-device fit run did not finish (no 'fits done' line)")
    fits = {}
    for role, source in probes:
        key = f"-i({source})"
        lines = [line for line in stdout.splitlines() if line.strip().lower().startswith(key + " =")]
        if len(lines) != 1:
            raise ModelError(f"fit output: expected one line '{key} = re,im', found {len(lines)}")
        try:
            real, imag = (float(word) for word in lines[0].split("=", 1)[1].split(","))
        except ValueError:
            raise ModelError(f"fit output: cannot read '{lines[0].strip()}'") from None
        if not (math.isfinite(real) and math.isfinite(imag)):
            raise ModelError(f"fit output: '{lines[0].strip()}' is not finite")
        fits[role] = {"g_s": real, "c_f": imag / (2 * math.pi * freq)}
    return fits


def op_lumped(roles):
    """The same lumped values from the op values, for the fits to compare."""
    out = {}
    for role in ("MS", "RS", "RD"):
        values = roles[role]
        out[role] = {"g_s": values["gds"], "c_f": cap_drain(values)}
    out["CC"] = {"g_s": 0.0, "c_f": cap_gate(roles["CC"])}
    out["CB"] = {"g_s": 0.0, "c_f": cap_gate(roles["CB"])}
    if "CV" in roles:
        out["CV"] = {"g_s": 0.0, "c_f": cap_varactor(roles["CV"])}
    return out


# Point

def ac_control():
    return [f"ac dec {SWEEP_PER_DECADE} {SWEEP_START_HZ:g} {SWEEP_STOP_HZ:g}",
            "set wr_singlescale",
            "wrdata ac.txt v(xdut.g1)/v(inn) v(xdut.g3)/v(xdut.s2) v(inp)-v(inn)",
            "echo ac done"]


def well_cards(path=scan.WELLS):
    """Capacitor cards of the wells include, with the xdut. prefix taken off their nets."""
    cards = []
    for number, words in op_values.logical_lines(path):
        if not words[0].lower().startswith("c"):
            raise ModelError(f"{path}: line {number}: '{words[0]}' is not a capacitor card")
        if len(words) != 4:
            raise ModelError(f"{path}: line {number}: a capacitor card must read 'C n1 n2 value'")
        nets = tuple("vss" if net == "0" else net.lower().removeprefix("xdut.") for net in words[1:3])
        cards.append(op_values.Capacitor(words[0].lower(), nets,
                                         op_values.parse_value(words[3], f"{path}: line {number}")))
    return cards


def analyse(netlist, corner_name, point, folder, wells=scan.WELLS):
    """Op values, k1 and k3, the model and its check against the simulated Z_in at one tuning point."""
    folder = Path(folder)
    devices, block_caps = op_values.flatten(netlist)
    capacitors = block_caps + well_cards(wells) + [
        op_values.Capacitor("cwire_p (bench)", ("inp", "vss"), op_values.PORT_LOAD_F)]
    found = find_roles(devices, capacitors)
    corner = scan.read_corner(corner_name)
    setting = op_values.point_setting(point)

    # Run op and the AC sweep together
    text = op_values.op_deck(netlist, corner, setting, devices, wells, after=ac_control())
    stdout = scan.run_ngspice(folder, text, "hand.sp")
    if "ac done" not in stdout:
        raise ModelError(f"{folder}: the AC sweep did not finish")
    nodes, values = op_values.parse_op(stdout, devices)
    roles = role_table(values, found, nodes)
    freq, k1s, k3s, zs = read_ac(folder / "ac.txt")

    # Solve the model at its own f0
    model = solve(roles, capacitors, freq, k1s, k3s, POINT_HZ[point])
    l_s, r_s, r_p, c_p = rlc_from_abcd(*model["abcd"])
    f0_sim = zin.find_f0(freq, zs)
    if f0_sim is None:
        raise ModelError(f"{folder}: the simulated Im Z_in does not fall through zero")

    # Try the real parts of k1 and k3 alone
    real_k = model_at(roles, capacitors, model["k1"].real, model["k3"].real, model["f_hz"])[2]

    # Fit the lumped devices alone
    fit_text, probes = fit_deck(corner, found, nodes, model["f_hz"])
    fits = parse_fits(scan.run_ngspice(folder, fit_text, "fits.sp"), probes, model["f_hz"])
    m1 = roles["M1"]
    gate1 = cap_gate(m1)
    return {
        "corner": corner_name, "point": point, "setting": setting,
        "model": model, "roles": roles, "quantities": quantities(roles), "fits": fits,
        "op_lumped": op_lumped(roles),
        "rlc": {"l_s_nh": l_s * 1e9, "r_s_ohm": r_s, "r_p_ohm": r_p, "c_p_ff": c_p * 1e15},
        "f0_model_ghz": model["f_hz"] / 1e9, "f0_sim_ghz": f0_sim / 1e9,
        "f0_err_pct": 100 * (model["f_hz"] - f0_sim) / f0_sim,
        "f0_real_k_ghz": f0_hz(*real_k) / 1e9,
        "k1_divider": cap_gate(roles["CC"]) / (cap_gate(roles["CC"]) + gate1),
        "l_first_order_nh": 1e9 * 2 * model["totals"]["C_S"] / (model["k1"].real * m1["gm"] ** 2),
        "z_sim_at_f0": at(freq, zs, model["f_hz"]),
        "z_model_at_f0": complex(z_of(model["abcd"], model["f_hz"])),
    }


def quantities(roles):
    """The op-value quantities of equation (4), each summed over the role's fingers, in mS and fF."""
    m1, m3, ms, rs, rd = roles["M1"], roles["M3"], roles["MS"], roles["RS"], roles["RD"]
    values = {
        "g_m1_ms": m1["gm"] * 1e3, "g_mb1_ms": m1["gmb"] * 1e3, "g_ds1_ms": m1["gds"] * 1e3,
        "g_m3_ms": m3["gm"] * 1e3, "g_ds3_ms": m3["gds"] * 1e3, "g_ms_ms": ms["gds"] * 1e3,
        "g_rs_ms": rs["gds"] * 1e3, "g_rd_ms": rd["gds"] * 1e3,
        "c_gg1_ff": cap_gate(m1), "c_d1_ff": cap_drain(m1),
        "c_dg1_ff": m1["cdg"] + m1["cgdol"], "c_s1_ff": m1["css"] + m1["cjs"] + m1["cgsol"],
        "c_sg1_ff": m1["csg"] + m1["cgsol"], "c_gs1_ff": m1["cgs"] + m1["cgsol"], "c_ds1_ff": m1["cds"],
        "c_sd1_ff": m1["csd"], "c_d3_ff": cap_drain(m3), "c_dg3_ff": m3["cdg"] + m3["cgdol"],
        "c_gg3_ff": cap_gate(m3), "c_dms_ff": cap_drain(ms),
        "c_rs_ff": cap_drain(rs), "c_rd_ff": cap_drain(rd),
        "c_c_ff": cap_gate(roles["CC"]),
        "c_b_ff": cap_gate(roles["CB"]),
    }
    if "CV" in roles:
        values["c_v_ff"] = cap_varactor(roles["CV"])
    return {name: value * 1e15 if name.startswith("c_") else value for name, value in values.items()}


def cross_shares(result):
    """Share of C_D C_S taken by the cross term here and by the paper's printed one, in %."""
    totals, named = result["model"]["totals"], result["quantities"]
    product = totals["C_D"] * totals["C_S"] * 1e30
    paper = named["c_gs1_ff"] + named["c_sg1_ff"] - named["c_ds1_ff"] - named["c_sd1_ff"]
    return 100 * totals["C_DS"] * totals["C_SD"] * 1e30 / product, 100 * paper ** 2 / product


def worst(results, key):
    """The result whose |key| is largest."""
    if not results:
        raise ModelError("no results to pick the worst of")
    return max(results, key=lambda result: abs(result[key]))


def report(result):
    """name = value lines of one point."""
    model = result["model"]
    lines = [f"point {result['point']} at {result['corner']}: vg {result['setting'][0]} V, "
             f"vctrl {result['setting'][1]} V, vl_drop {result['setting'][2]} V"]
    k1, k3 = model["k1"], model["k3"]
    lines += [f"f_model_ghz = {model['f_hz'] / 1e9:.4f}",
              f"k1 = {k1.real:.4f} {k1.imag:+.4f}j", f"k3 = {k3.real:.4f} {k3.imag:+.4f}j",
              f"k1_divider = {result['k1_divider']:.4f}"]
    for name, value in result["quantities"].items():
        lines.append(f"{name} = {value:.4f}")
    omega = 2 * math.pi * model["f_hz"]
    for term in model["terms"]:
        lines.append(f"term '{term.name}' on {term.node}: g_own_ms = {term.own.real * 1e3:.4f}, "
                     f"c_own_ff = {term.own.imag / omega * 1e15:.3f}, g_other_ms = {term.other.real * 1e3:.4f}, "
                     f"c_other_ff = {term.other.imag / omega * 1e15:.3f}")
    totals = model["totals"]
    for key in ("D", "DS", "S", "SD"):
        lines.append(f"g_{key.lower()}_ms = {totals['G_' + key] * 1e3:.4f}")
        lines.append(f"c_{key.lower()}_ff = {totals['C_' + key] * 1e15:.3f}")
    here, paper = cross_shares(result)
    lines += [f"cross_share_pct = {here:.3f}", f"paper_cross_share_pct = {paper:.3f}"]
    for name, value in zip("abcd", model["abcd"]):
        lines.append(f"{name} = {value:.6g}")
    rlc = result["rlc"]
    lines += [f"l_s_nh = {rlc['l_s_nh']:.4f}", f"r_s_ohm = {rlc['r_s_ohm']:.2f}",
              f"r_p_ohm = {rlc['r_p_ohm']:.1f}", f"c_p_ff = {rlc['c_p_ff']:.2f}",
              f"l_first_order_nh = {result['l_first_order_nh']:.4f}"]
    for role, fit in result["fits"].items():
        op = result["op_lumped"][role]
        lines.append(f"{role.lower()}_c_op_ff = {op['c_f'] * 1e15:.3f}, {role.lower()}_c_fit_ff = "
                     f"{fit['c_f'] * 1e15:.3f}, {role.lower()}_g_op_us = {op['g_s'] * 1e6:.3f}, "
                     f"{role.lower()}_g_fit_us = {fit['g_s'] * 1e6:.3f}")
    z_sim, z_model = result["z_sim_at_f0"], result["z_model_at_f0"]
    lines += [f"re_z_sim_at_f0_ohm = {z_sim.real:.2f}", f"re_z_model_at_f0_ohm = {z_model.real:.2f}",
              f"f0_model_ghz = {result['f0_model_ghz']:.4f}", f"f0_sim_ghz = {result['f0_sim_ghz']:.4f}",
              f"f0_err_pct = {result['f0_err_pct']:.2f}",
              f"f0_real_k_ghz = {result['f0_real_k_ghz']:.4f}"]
    return lines


def plain(value):
    """JSON form of the results: complex as [re, im], terms as lists."""
    if isinstance(value, complex):
        return [value.real, value.imag]
    if isinstance(value, Term):
        return {"name": value.name, "node": value.node, "own": plain(value.own), "other": plain(value.other)}
    if isinstance(value, dict):
        return {key: plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [plain(item) for item in value]
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hand model of the active inductor at its tuning points.")
    parser.add_argument("--netlist", default=str(op_values.NETLIST))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--points", type=int, nargs="+", default=[1, 2, 3])
    parser.add_argument("--out", required=True, help="folder for one run folder a point")
    args = parser.parse_args(argv)
    results = []
    for point in args.points:
        folder = Path(args.out) / f"{args.corner}_p{point}"
        print(f"hand model at {args.corner} point {point} in {folder}", flush=True)
        try:
            result = analyse(args.netlist, args.corner, point, folder)
        except (ModelError, OpError, scan.ScanError, zin.ZinError) as err:
            print(f"rlc_model: {args.corner} point {point}: {err}", file=sys.stderr)
            return 1
        print("\n".join(report(result)), flush=True)
        (folder / "model.json").write_text(json.dumps(plain(result), indent=1))
        results.append(result)
    pick = worst(results, "f0_err_pct")
    print(f"worst_f0_err_pct = {pick['f0_err_pct']:.2f} (point {pick['point']})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
