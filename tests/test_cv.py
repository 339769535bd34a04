# C-V of the capacitor cells

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "cv_ideal"
EXTRACTED = ROOT / "tests" / "cases" / "cv_extracted"
sys.path.insert(0, str(ROOT / "analysis"))

import cv  # noqa: E402
import scan  # noqa: E402
from cv import CvError  # noqa: E402

VAR_CV = cv.CELLS[0]
VAR_CV_PORTS = {"var_cv": ["s1", "s2", "vctrl", "vss"]}

# Gate oxide of sg13_lv_nmos: toxo of the kit's PSP card and epsroxo 3.9
TOX_M = 2.2404e-9
COX_F_PER_M2 = 3.9 * 8.854e-12 / TOX_M
VARACTOR_W_M, VARACTOR_L_M = 10e-6, 1e-6


def near(value, rel):
    return pytest.approx(value, rel=rel, abs=0)


def stdout_of(pairs, done=True):
    """ngspice output with one 'cv INDEX RE IM' line per pair."""
    lines = ["Circuit: C-V", "Doing analysis at TEMP = 25.000000"]
    lines += [f"cv {index} {real} {imag}" for index, (real, imag) in enumerate(pairs)]
    if done:
        lines.append("cv done")
    return "\n".join(lines) + "\n"


def varactor_case(vs, vctrl):
    return cv.Case(VAR_CV, f"vctrl {vctrl} V", {"s1": vs, "s2": vs, "vctrl": vctrl, "vss": 0.0})


# Output of the C-V run

def test_cv_lines_are_read():
    print("case: two cases read as G = Re I and C = Im I / omega at 2 GHz")
    omega = 2 * math.pi * cv.FREQ_HZ
    values = cv.parse_cv(stdout_of([(1e-7, omega * 100e-15), (2e-6, omega * 1e-12)]), 2)
    assert values[0] == (1e-7, near(100e-15, 1e-12))
    assert values[1] == (2e-6, near(1e-12, 1e-12))


@pytest.mark.parametrize("body, says", [
    (stdout_of([(1e-7, "1.2e-3x")]), "is not a number"),
    (stdout_of([(1e-7, "nan")]), "is not finite"),
    (stdout_of([(1e-7, 1e-3)]).replace("cv 0 1e-07 0.001", "cv 0 1e-07"), "cannot read"),
    (stdout_of([(1e-7, 1e-3)]).replace("cv 0", "cv zero"), "cannot read"),
    (stdout_of([(1e-7, 1e-3)]), "no value for case 1"),
    (stdout_of([(1e-7, 1e-3), (1e-7, 1e-3)], done=False), "no 'cv done' line"),
    ("", "no 'cv done' line"),
    (stdout_of([(1e-7, 1e-3), (1e-7, 1e-3)]).replace("cv 1", "cv 0"), "printed twice"),
])
def test_broken_cv_output_fails(body, says):
    print(f"case: broken output must fail with '{says}'")
    with pytest.raises(CvError, match=says):
        cv.parse_cv(body, 2)


def test_op_output_needs_every_setting_and_net():
    print("case: an op run that lost a setting or a net fails and names it")
    named = {"point 1": (0.85, 1.08, 0.07), "point 2": (0.95, 0.54, 0.07)}
    good = "setting 0\nv(xdut.s1) = 3.7e-01\nsetting 1\nv(xdut.s1) = 4.0e-01\nsettings done\n"
    assert cv.parse_ops(good, named, ["s1"])["point 2"]["s1"] == 0.40
    with pytest.raises(CvError, match="no voltages for point 2"):
        cv.parse_ops("setting 0\nv(xdut.s1) = 3.7e-01\nsettings done\n", named, ["s1"])
    with pytest.raises(CvError, match="point 1 has no voltage of s2"):
        cv.parse_ops(good, named, ["s1", "s2"])
    with pytest.raises(CvError, match="is not a number"):
        cv.parse_ops(good.replace("3.7e-01", "3.7e-0l"), named, ["s1"])
    with pytest.raises(CvError, match="did not finish"):
        cv.parse_ops(good.replace("settings done", ""), named, ["s1"])


# The 10% flag

def rows_at(percents):
    cases = [varactor_case(0.4, vctrl) for vctrl in (0.0, 0.54)][:len(percents)]
    schematic = [(0.0, 100e-15) for _ in percents]
    extracted = [(0.0, 100e-15 * (1 + pct / 100)) for pct in percents]
    return cv.rows_of(cases, schematic, extracted)


@pytest.mark.parametrize("pct, flag", [(9.99, False), (10.01, True), (-9.99, False), (-10.01, True)])
def test_flag_at_10_percent(pct, flag):
    print(f"case: a difference of {pct:+.2f}% is {'flagged' if flag else 'not flagged'}")
    row = rows_at([pct])[0]
    assert row["diff_pct"] == near(pct, 1e-9)
    assert row["flag"] is flag
    assert ("FLAG" in cv.line_of(row)) is flag


@pytest.mark.parametrize("percents", [(9.99, 10.01), (10.01, 9.99)])
def test_worst_and_count_in_either_order(percents):
    print(f"case: differences {percents} give the worst 10.01% and one case over 10%")
    rows = rows_at(list(percents))
    assert cv.worst(rows)["diff_pct"] == near(10.01, 1e-9)
    report = cv.table(rows, ["title"])
    assert "worst_c_diff_pct = +10.01" in report
    assert "cases_over_10_pct = 1" in report
    assert sum(line.endswith("| yes |") for line in report.splitlines()) == 1


def test_worst_of_nothing_fails():
    with pytest.raises(CvError, match="no cases"):
        cv.worst([])


# Netlists

def test_missing_netlist_fails(tmp_path):
    print("case: a missing schematic netlist is named")
    with pytest.raises(CvError, match=r"var_cv\.spice: no such netlist"):
        cv.check_netlists([VAR_CV], tmp_path)


def test_cell_without_its_subckt_fails(tmp_path):
    print("case: a netlist that holds another subcircuit is named")
    (tmp_path / "var_cv.spice").write_text(".subckt var_cb s1 s2 g3 g4 vss\nC1 s1 g4 1f\n.ends\n")
    with pytest.raises(CvError, match=r"var_cv\.spice: no \.subckt var_cv"):
        cv.check_netlists([VAR_CV], tmp_path)


def test_extracted_ports_must_follow_the_schematic(tmp_path):
    print("case: an extracted netlist with its ports in another order fails")
    (tmp_path / "var_cv.spice").write_text(".subckt var_cv s2 s1 vctrl vss\nC1 s1 vctrl 1f\n.ends\n")
    with pytest.raises(CvError, match="differ from the schematic"):
        cv.check_netlists([VAR_CV], CASES, tmp_path)


def test_missing_extracted_netlist_stops_before_any_run(tmp_path, capsys):
    print("case: no extracted netlists: exit 1, the file named, the old report gone and nothing run")
    (tmp_path / "report.txt").write_text("old report\n")
    code = cv.main(["--out", str(tmp_path), "--extracted", str(tmp_path / "none")])
    err = capsys.readouterr().err
    assert code == 1
    assert "var_cv.spice: no such netlist" in err
    assert not (tmp_path / "report.txt").exists()
    assert not (tmp_path / "op").exists()


# Variants of an extracted cell

def variant(name):
    return cv.variant_lines(EXTRACTED / "var_cv.spice", "var_cv", name)


def test_variants_step_from_the_layout_to_the_schematic():
    print("case: each variant drops the wiring C, shorts the wire R, drops the dummy, then sets pre_layout=1")
    no_c = variant("no_wire_c")
    assert no_c[0] == ".subckt var_cv_no_wire_c s1 s2 vctrl vss" and no_c[-1] == ".ends"
    assert not [line for line in no_c if line.startswith("Cw")]
    assert "Rw2 s1__label0xt1 s1__label0xt2 5" in no_c
    no_r = variant("no_wire_r")
    assert "Rw2 s1__label0xt1 s1__label0xt2 0.001" in no_r
    no_dummies = variant("no_dummies")
    assert [line.split()[0] for line in no_dummies if line.startswith("X")] == ["X0", "X2"]
    last = variant("pre_layout")
    devices = [line for line in last if line.startswith("X")]
    assert all(line.endswith("pre_layout=1") and "pre_layout=0" not in line for line in devices)


def test_shares_add_up_to_the_difference():
    print("case: the shares of one case add up to extracted less schematic")
    cases = [varactor_case(0.4, 0.54)]
    extracted = [(0.0, c * 1e-15) for c in (48.0, 36.0, 36.5, 17.0, 19.0)]
    row = cv.rows_of(cases, [(0.0, 14e-15)], extracted)[0]
    assert row["shares"]["wire_c"] == near(12e-15, 1e-9)
    assert row["shares"]["wire_r"] == near(-0.5e-15, 1e-9)
    assert row["shares"]["dummies"] == near(19.5e-15, 1e-9)
    assert row["shares"]["overlap"] == near(-2e-15, 1e-9)
    assert row["shares"]["rest"] == near(5e-15, 1e-9)
    assert sum(row["shares"].values()) == near(row["c_ext"] - row["c_sch"], 1e-9)


def test_variant_of_a_missing_subckt_fails(tmp_path):
    path = tmp_path / "var_cc.spice"
    path.write_text(".subckt var_cc g1 g2 inp inn vss\nCw0 g1 vss 1f\n.ends\n")
    with pytest.raises(CvError, match="no .subckt var_cv"):
        cv.variant_lines(path, "var_cv", "no_wire_c")


def test_variant_refuses_another_element(tmp_path):
    path = tmp_path / "var_cv.spice"
    path.write_text(".subckt var_cv s1 s2 vctrl vss\nL1 s1 vss 1n\n.ends\n")
    with pytest.raises(CvError, match="element L1"):
        cv.variant_lines(path, "var_cv", "no_wire_c")


# Against ngspice

def test_ideal_capacitor_in_ngspice(tmp_path):
    print("case: 100 fF ideal capacitors in place of the varactors read back as 100 fF")
    cases = [varactor_case(0.4, 0.54)]
    netlist = CASES / "var_cv.spice"
    (g_s, c_f), = cv.run_cv(tmp_path, [netlist], scan.read_corner("tt"), cases, VAR_CV_PORTS, "ideal C-V")
    print(f"c_ff = {c_f * 1e15:.4f}, g_us = {g_s * 1e6:.6f}")
    assert c_f == near(100e-15, 1e-4)
    assert abs(g_s) < 1e-12


def test_varactor_in_ngspice_against_cox_w_l(tmp_path):
    print("case: the schematic varactor in strong inversion against C_ox W L, and in accumulation")
    cox_w_l = COX_F_PER_M2 * VARACTOR_W_M * VARACTOR_L_M
    cases = [varactor_case(0.0, 1.08), varactor_case(0.0, -0.5)]
    netlist = ROOT / "cells" / "var_cv.spice"
    (_, inversion), (_, accumulation) = cv.run_cv(tmp_path, [netlist], scan.read_corner("tt"), cases,
                                                   VAR_CV_PORTS, "varactor C-V")
    print(f"cox_w_l_ff = {cox_w_l * 1e15:.2f}, c_inversion_ff = {inversion * 1e15:.2f}, "
          f"c_accumulation_ff = {accumulation * 1e15:.2f}")

    # Inversion ties the channel to s, so s sees C_ox W L less poly depletion, plus overlap and junction
    assert inversion == near(cox_w_l, 0.15)

    # Accumulation ties the channel to the substrate, so s sees overlap and junction alone
    assert accumulation < 0.15 * cox_w_l
