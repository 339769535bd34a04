# RLC model of the active inductor

import importlib.util
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "analysis"))

import op_values  # noqa: E402
import rlc_model  # noqa: E402
import scan  # noqa: E402
from rlc_model import ModelError  # noqa: E402

NETLIST = ROOT / "cells" / "active_inductor.spice"
FAULT = ROOT / "tests" / "faults" / "rlc_cp_rp_swapped.patch"

# Known RLC networks: L_S (H), r_S, r_P (ohm), C_P (F)
NETWORKS = [(69e-9, 334.0, 528.0, 81e-15), (256e-9, 748.0, 1486.0, 79e-15), (2e-9, 3.0, 5e3, 1e-12)]
IDEAL_CV_F = 200e-15


def close(got, want, tolerance):
    return abs(got - want) <= tolerance * abs(want)


# Round trip

@pytest.mark.parametrize("network", NETWORKS)
def test_round_trip(network):
    print(f"round trip of L_S, r_S, r_P, C_P = {network}")
    back = rlc_model.rlc_from_abcd(*rlc_model.abcd_from_rlc(*network))

    # List every changed value, in the order of the mapping
    order = (3, 2, 0, 1)
    names = ("L_S", "r_S", "r_P", "C_P")
    changed = [f"{names[index]} ({network[index]:.6g} came back as {back[index]:.6g})" for index in order
               if not close(back[index], network[index], 1e-9)]
    assert not changed, "round trip changed " + ", ".join(changed)


def test_round_trip_matches_equation_6():
    l_s, r_s, r_p, c_p = NETWORKS[0]
    s = 2j * math.pi * 1.7e9
    z_direct = 1 / (s * c_p + 1 / r_p + 1 / (r_s + s * l_s))
    z_model = rlc_model.z_of(rlc_model.abcd_from_rlc(*NETWORKS[0]), 1.7e9)
    assert abs(z_model - z_direct) <= 1e-9 * abs(z_direct), "round trip changed Z_in"


def test_f0_of_rlc():
    l_s, r_s, r_p, c_p = NETWORKS[0]
    want = math.sqrt(1 / (l_s * c_p) - (r_s / l_s) ** 2) / (2 * math.pi)
    assert close(rlc_model.f0_hz(*rlc_model.abcd_from_rlc(*NETWORKS[0])), want, 1e-12)


def test_fit_recovers_abcd():
    abcd = rlc_model.abcd_from_rlc(*NETWORKS[0])
    freq = np.linspace(1e9, 3e9, 41)
    fitted = rlc_model.fit_abcd(freq, rlc_model.z_of(abcd, freq))
    for got, want in zip(fitted, abcd):
        assert close(got, want, 1e-6)


# Conditions of the mapping

def edges(network):
    """a, b, c, d of a network, and the value of each where its condition reaches zero."""
    a, b, c, d = rlc_model.abcd_from_rlc(*network)
    return dict(a=a, b=b, c=c, d=d), {"a": 0.0, "b": 0.0, "c": b / a, "d": (b / a) * (c - b / a)}


@pytest.mark.parametrize("coefficient, says", [("a", "C_P = 1/a"), ("b", "r_S"), ("c", "r_P"), ("d", "L_S")])
def test_mapping_fails_just_past_each_condition(coefficient, says):
    values, edge = edges(NETWORKS[0])
    values[coefficient] = edge[coefficient] * (1 - 1e-6) if edge[coefficient] else -1e-30
    print(f"{coefficient} just past its edge: {values[coefficient]:.6g}")
    with pytest.raises(ModelError, match=re.escape(says)):
        rlc_model.rlc_from_abcd(values["a"], values["b"], values["c"], values["d"])


@pytest.mark.parametrize("coefficient", ["c", "d"])
def test_mapping_holds_just_inside_each_condition(coefficient):
    values, edge = edges(NETWORKS[0])
    values[coefficient] = edge[coefficient] * (1 + 1e-6)
    l_s, r_s, r_p, c_p = rlc_model.rlc_from_abcd(values["a"], values["b"], values["c"], values["d"])
    assert min(l_s, r_s, r_p, c_p) > 0


def test_mapping_refuses_a_value_that_is_not_finite():
    a, b, c, d = rlc_model.abcd_from_rlc(*NETWORKS[0])
    with pytest.raises(ModelError, match="not finite"):
        rlc_model.rlc_from_abcd(a, float("nan"), c, d)


@pytest.mark.parametrize("index", range(4))
def test_network_must_be_positive(index):
    network = list(NETWORKS[0])
    network[index] = -network[index]
    with pytest.raises(ModelError, match="not positive"):
        rlc_model.abcd_from_rlc(*network)


def test_f0_needs_d_above_bc_over_a():
    a, b, c, d = rlc_model.abcd_from_rlc(*NETWORKS[0])
    edge = b * c / a
    assert rlc_model.f0_hz(a, b, c, edge * (1 + 1e-9)) > 0
    with pytest.raises(ModelError, match="d - bc/a"):
        rlc_model.f0_hz(a, b, c, edge * (1 - 1e-9))


def node_sums(**changes):
    totals = {"G_D": 3.7e-3, "C_D": 163e-15, "G_DS": -4.0e-3, "C_DS": 2.8e-15,
              "G_S": 1.5e-3, "C_S": 306e-15, "G_SD": 2.2e-3, "C_SD": 4.7e-15}
    totals.update(changes)
    return totals


@pytest.mark.parametrize("name, says", [("C_S", "C_S ="), ("C_D", "C_D =")])
def test_coefficients_need_positive_node_capacitance(name, says):
    assert rlc_model.coefficients(node_sums(C_DS=0.0, C_SD=0.0, **{name: 1e-18}))[0] > 0
    with pytest.raises(ModelError, match=says):
        rlc_model.coefficients(node_sums(C_DS=0.0, C_SD=0.0, **{name: -1e-18}))


def test_coefficients_need_positive_determinant():
    product = 163e-15 * 306e-15
    rlc_model.coefficients(node_sums(C_DS=math.sqrt(product) * (1 - 1e-6), C_SD=math.sqrt(product)))
    with pytest.raises(ModelError, match="C_D C_S - C_DS C_SD"):
        rlc_model.coefficients(node_sums(C_DS=math.sqrt(product) * (1 + 1e-6), C_SD=math.sqrt(product)))


def test_coefficients_match_a_two_node_solve():
    totals = node_sums()
    s = 2j * math.pi * 2e9
    y = {key: totals["G_" + key] + s * totals["C_" + key] for key in ("D", "DS", "S", "SD")}
    z_half = y["S"] / (y["D"] * y["S"] - y["DS"] * y["SD"])
    z_model = rlc_model.z_of(rlc_model.coefficients(totals), 2e9)
    assert abs(z_model - 2 * z_half) <= 1e-9 * abs(z_half)


# Picking the worst point

@pytest.mark.parametrize("errors", [(1.0, -3.0), (-3.0, 1.0)])
def test_worst_takes_the_largest_error_in_either_order(errors):
    results = [{"point": index, "f0_err_pct": error} for index, error in enumerate(errors, 1)]
    assert rlc_model.worst(results, "f0_err_pct")["f0_err_pct"] == -3.0


def test_worst_of_nothing_fails():
    with pytest.raises(ModelError, match="no results"):
        rlc_model.worst([], "f0_err_pct")


# Capacitor cards and roles

def test_capacitor_between_the_drains_counts_twice():
    card = op_values.Capacitor("cx", ("inp", "inn"), 10e-15)
    terms = rlc_model.capacitor_terms([card], 0.7, 0.7, 1.0)
    assert [term.node for term in terms] == ["d"]
    assert abs(terms[0].own - 20e-15j) < 1e-24


def test_capacitor_to_an_unknown_net_fails():
    card = op_values.Capacitor("cx", ("s1", "n7"), 10e-15)
    with pytest.raises(ModelError, match="n7"):
        rlc_model.capacitor_terms([card], 0.7, 0.7, 1.0)


def test_device_without_a_role_fails():
    devices, capacitors = op_values.flatten(NETLIST)
    extra = op_values.Device("xextra", "sg13_lv_nmos", {"d": "inp", "g": "vss", "s": "vss", "b": "vss"})
    with pytest.raises(ModelError, match="xextra"):
        rlc_model.find_roles(devices + [extra], capacitors)


def test_missing_role_fails():
    devices, capacitors = op_values.flatten(NETLIST)
    kept = [device for device in devices if device.path != "xms1"]
    with pytest.raises(ModelError, match="role MS"):
        rlc_model.find_roles(kept, capacitors)


def test_well_cards_are_read():
    cards = rlc_model.well_cards()
    assert {card.nets for card in cards} >= {("s1", "vss"), ("g1", "vss")}


def test_well_cards_refuse_another_element(tmp_path):
    path = tmp_path / "wells.inc"
    path.write_text("* wells\nrwell xdut.s1 0 1k\n")
    with pytest.raises(ModelError, match="not a capacitor"):
        rlc_model.well_cards(path)


# Broken ngspice output

def test_ac_sweep_missing_fails(tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        rlc_model.read_ac(tmp_path / "ac.txt")


@pytest.mark.parametrize("body, says", [
    ("1e9 1 0 1 0 1\n2e9 1 0 1 0 1\n3e9 1 0 1 0 1\n4e9 1 0 1 0 1\n", "7 columns"),
    ("1e9 1 0 1 0 1 0\n2e9 1 0 1 0 nan 0\n3e9 1 0 1 0 1 0\n4e9 1 0 1 0 1 0\n", "not finite"),
    ("1e9 1 0 1 0 1 0\n3e9 1 0 1 0 1 0\n2e9 1 0 1 0 1 0\n4e9 1 0 1 0 1 0\n", "do not rise"),
    ("1e9 1 0 1 0 1 0\n2e9 1 0 x 0 1 0\n", "cannot read"),
])
def test_garbled_ac_sweep_fails(tmp_path, body, says):
    path = tmp_path / "ac.txt"
    path.write_text(body)
    with pytest.raises(ModelError, match=says):
        rlc_model.read_ac(path)


def test_point_outside_the_sweep_fails():
    freq = np.array([1e9, 2e9, 3e9, 4e9])
    with pytest.raises(ModelError, match="outside the AC sweep"):
        rlc_model.at(freq, np.ones(4, dtype=complex), 5e9)


@pytest.mark.parametrize("stdout, says", [
    ("-i(vms_inp) = 1e-3,2e-4\n", "did not finish"),
    ("fits done\n", "found 0"),
    ("-i(vms_inp) = 1e-3;2e-4\nfits done\n", "cannot read"),
    ("-i(vms_inp) = nan,2e-4\nfits done\n", "not finite"),
])
def test_broken_fit_output_fails(stdout, says):
    with pytest.raises(ModelError, match=says):
        rlc_model.parse_fits(stdout, [("MS", "vms_inp")], 2e9)


# Against ngspice

def rlc_deck(network, start, stop):
    l_s, r_s, r_p, c_p = network
    return "\n".join([
        "ideal RLC network", f"ls a m {l_s}", f"rs m 0 {r_s}", f"rp a 0 {r_p}", f"cp a 0 {c_p}",
        "iin 0 a dc 0 ac 1", ".control", "set num_threads=1", "set wr_singlescale",
        f"ac lin 201 {start} {stop}", "wrdata z.txt v(a)", ".endc", ".end"]) + "\n"


@pytest.mark.parametrize("network", NETWORKS[:2])
def test_ideal_rlc_in_ngspice_maps_back_within_1_percent(tmp_path, network):
    f0 = rlc_model.f0_hz(*rlc_model.abcd_from_rlc(*network))
    print(f"ideal RLC with f0 {f0 / 1e9:.4g} GHz in ngspice")
    scan.run_ngspice(tmp_path, rlc_deck(network, 0.5 * f0, 1.5 * f0), "rlc.sp")
    rows = np.loadtxt(tmp_path / "z.txt")
    fitted = rlc_model.fit_abcd(rows[:, 0], rows[:, 1] + 1j * rows[:, 2])
    back = rlc_model.rlc_from_abcd(*fitted)
    for name, got, want in zip(("L_S", "r_S", "r_P", "C_P"), back, network):
        print(f"{name}: {got:.6g} against {want:.6g}")
        assert close(got, want, 0.01), f"{name} = {got:.6g}, the network has {want:.6g}"


def ideal_varactor_netlist(path):
    """The block with ideal capacitors from s1 and s2 to vctrl in place of its varactors."""
    text = NETLIST.read_text()
    swapped = re.sub(r"^XCV([12]) (s[12]) vctrl .*$", rf"CV\1 \2 vctrl {IDEAL_CV_F}", text, flags=re.MULTILINE)
    assert "XCV" not in swapped and len(re.findall(r"^CV[12] ", swapped, flags=re.MULTILINE)) == 2
    path.write_text("* active inductor with ideal capacitors in place of its varactors\n" + swapped)
    return path


@pytest.fixture(scope="module")
def ideal_varactor_result(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ideal_cv")
    netlist = ideal_varactor_netlist(folder / "ideal_cv.spice")
    print(f"block with {IDEAL_CV_F * 1e15:g} fF in place of each varactor at tt point 2")
    return rlc_model.analyse(netlist, "tt", 2, folder / "run")


def test_ideal_varactors_enter_as_c_v(ideal_varactor_result):
    names = [term.name for term in ideal_varactor_result["model"]["terms"]]
    assert f"varactor: C_v ({IDEAL_CV_F * 1e15:g} fF)" in names


def test_ideal_varactors_match_equation_4(ideal_varactor_result):
    result = ideal_varactor_result
    print(f"f0 model {result['f0_model_ghz']:.4f} GHz, simulated {result['f0_sim_ghz']:.4f} GHz")
    assert abs(result["f0_err_pct"]) <= 2.0
    z_sim, z_model = result["z_sim_at_f0"], result["z_model_at_f0"]
    assert abs(z_model - z_sim) <= 0.03 * abs(z_sim), f"Z at f0: model {z_model:.4g}, simulated {z_sim:.4g}"


def test_twice_c_v_would_miss_the_ideal_varactor_block(ideal_varactor_result):
    result = ideal_varactor_result
    model = result["model"]
    omega = 2 * math.pi * model["f_hz"]
    terms = [rlc_model.Term(term.name, term.node, 2 * term.own if term.name.startswith("varactor") else term.own,
                            term.other) for term in model["terms"]]
    doubled = rlc_model.f0_hz(*rlc_model.coefficients(rlc_model.sums(terms, omega)))
    error = 100 * (doubled / 1e9 - result["f0_sim_ghz"]) / result["f0_sim_ghz"]
    print(f"with 2 C_v the model's f0 would be off by {error:.1f}%")
    assert abs(error) > 5.0


def test_schematic_model_matches_simulation(tmp_path):
    result = rlc_model.analyse(NETLIST, "tt", 2, tmp_path)
    print("\n".join(rlc_model.report(result)))
    assert abs(result["f0_err_pct"]) <= 1.0
    z_sim, z_model = result["z_sim_at_f0"], result["z_model_at_f0"]
    assert abs(z_model - z_sim) <= 0.01 * abs(z_sim)
    for role, fit in result["fits"].items():
        op = result["op_lumped"][role]
        assert close(fit["c_f"], op["c_f"], 0.01), f"{role}: fitted {fit['c_f']:.4g} F, op {op['c_f']:.4g} F"


def test_main_fails_on_a_point_other_than_1_2_3(tmp_path, capsys):
    assert rlc_model.main(["--points", "4", "--out", str(tmp_path)]) == 1
    assert "point 4" in capsys.readouterr().err


# Planted fault

def test_planted_swap_is_caught(tmp_path):
    lines = FAULT.read_text().splitlines()
    assert "deliberate test bug" in lines[0]
    shutil.copytree(ROOT / "analysis", tmp_path / "analysis")
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULT)], cwd=tmp_path, check=True)
    spec = importlib.util.spec_from_file_location("rlc_model_fault", tmp_path / "analysis" / "rlc_model.py")
    planted = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(planted)
    back = planted.rlc_from_abcd(*rlc_model.abcd_from_rlc(*NETWORKS[0]))
    print(f"planted mapping gives C_P = {back[3]:.6g}, r_P = {back[2]:.6g}")
    assert not close(back[3], NETWORKS[0][3], 0.01)
