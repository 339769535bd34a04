# Core study tests

import math
import os
import sys
import time
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "core_study"
NETLIST = ROOT / "cells" / "active_inductor.spice"
WELLS = ROOT / "benches" / "wells.inc"
sys.path.insert(0, str(ROOT / "analysis"))

import core_study  # noqa: E402
import kick  # noqa: E402
import zin  # noqa: E402
from core_study import StudyError  # noqa: E402
from transient import TransientError  # noqa: E402


def record(setting, valid=True, slope=1e-10, q=2.0, f0=2e9):
    return {"setting": setting, "valid": valid, "phase_slope_s": slope, "q_2ghz": q, "f0_hz": f0}


# Picks

@pytest.mark.parametrize("label, key, low, high, wanted", [
    ("slope", "slope", 1.0e-10, 1.5e-10, "high"),
    ("q_best", "q", 2.0, 3.5, "high"),
    ("f0_low", "f0", 1.8e9, 2.4e9, "low"),
])
@pytest.mark.parametrize("order", [1, -1])
def test_each_pick_in_both_orders(label, key, low, high, wanted, order):
    items = [record((0.9, 0.5, 0.035), **{key: low}), record((1.0, 0.5, 0.035), **{key: high})][::order]
    expected = (0.9, 0.5, 0.035) if wanted == "low" else (1.0, 0.5, 0.035)
    chosen = core_study.picks(items)
    print(f"case: {label} over {key} {low:g} and {high:g}, order {order}, picks {chosen[label]}")
    assert chosen[label] == expected


def test_tie_goes_to_the_first():
    print("case: two settings of equal figures, the first in table order is picked for all three")
    items = [record((0.9, 0.5, 0.035)), record((1.0, 0.5, 0.035))]
    assert set(core_study.picks(items).values()) == {(0.9, 0.5, 0.035)}


def test_invalid_setting_is_never_picked():
    print("case: an invalid setting with the best slope, Q and f0 of all")
    items = [record((0.9, 0.5, 0.035)), record((1.0, 0.5, 0.035), valid=False, slope=9e-10, q=20.0, f0=0.5e9),
             record((1.0, 0.6, 0.035), slope=0.5e-10, q=1.0, f0=2.5e9)]
    chosen = core_study.picks(items)
    assert (1.0, 0.5, 0.035) not in chosen.values()
    assert chosen == {"slope": (0.9, 0.5, 0.035), "q_best": (0.9, 0.5, 0.035), "f0_low": (0.9, 0.5, 0.035)}


def test_no_valid_setting_fails():
    print("case: every setting invalid")
    items = [record((0.9, 0.5, 0.035), valid=False), record((1.0, 0.5, 0.035), valid=False)]
    with pytest.raises(StudyError, match="no valid setting among the 2"):
        core_study.picks(items)


def test_no_q_among_the_valid_fails():
    print("case: valid settings, all with f0 below 2 GHz, so none has a Q(2 GHz)")
    with pytest.raises(StudyError, match=r"no valid setting has a Q\(2 GHz\)"):
        core_study.picks([record((0.9, 0.5, 0.035), q=None)])


# Scan table

def test_box_of_hand_written_sweeps():
    records = core_study.read_box(CASES / "good" / "tt")
    chosen = core_study.picks(records)
    print(f"case: three settings, the second invalid; picks {chosen}")
    assert [item["valid"] for item in records] == [True, False, True]
    assert records[1]["phase_slope_s"] is None and records[1]["f0_hz"] is None
    assert records[0]["phase_slope_s"] == pytest.approx(4.6954e-10, rel=1e-4)
    assert chosen == {"slope": (1.0, 0.5, 0.035), "q_best": (1.0, 0.5, 0.035), "f0_low": (0.9, 0.5, 0.035)}


@pytest.mark.parametrize("case, says", [
    ("missing", "no such scan table"),
    ("garbled", "line 3: '1.0O00' is not a number"),
    ("count", "3 settings, but .* holds 2 sweep files"),
    ("order", "line 2: f0 2.78330 GHz, but sweep_00000.txt gives 2.04017 GHz"),
])
def test_bad_tables(case, says):
    print(f"case: {case} must fail with '{says}'")
    with pytest.raises(StudyError, match=says) as err:
        core_study.read_box(CASES / case / "tt")
    assert str(CASES / case / "tt" / "table.txt") in str(err.value)


@pytest.mark.parametrize("line, says", [
    ("1.0 0.5 0.035 1 2.0 2.0 2.0 1.5 0.1 0.0", "10 columns, expected 11"),
    ("1.0 0.5 0.035 2 2.0 2.0 2.0 1.5 0.1 0.0 -", "valid is '2', not 0 or 1"),
    ("1.0 0.5 0.035 1 nan 2.0 2.0 1.5 0.1 0.0 -", "a valid setting without f0"),
    ("1.0 0.5 inf 0 nan nan 2.0 1.5 0.1 0.0 -", "'inf' is not finite"),
])
def test_bad_table_lines(tmp_path, line, says):
    path = tmp_path / "table.txt"
    path.write_text(f"# {core_study.TABLE_HEADER}\n{line}\n")
    print(f"case: '{line}' must fail with '{says}'")
    with pytest.raises(StudyError, match=f"table.txt: line 2: {says}"):
        core_study.read_table(path)


def test_empty_table_fails(tmp_path):
    print("case: a table with its header only")
    path = tmp_path / "table.txt"
    path.write_text(f"# {core_study.TABLE_HEADER}\n")
    with pytest.raises(StudyError, match="table.txt: no settings"):
        core_study.read_table(path)


def test_missing_table_stops_the_command_line(tmp_path, capsys):
    print("case: the command line on a corner without a table writes no report")
    code = core_study.main(["--scan", str(CASES / "missing"), "--out", str(tmp_path), "--corners", "tt"])
    err = capsys.readouterr().err
    assert code == 1
    assert str(CASES / "missing" / "tt" / "table.txt") in err
    assert not (tmp_path / "report.txt").exists()


def test_unknown_part_fails(tmp_path, capsys):
    print("case: --part with a part the study does not have")
    code = core_study.main(["--scan", str(CASES / "good"), "--out", str(tmp_path), "--part", "kicks,noise"])
    assert code == 1
    assert "--part 'kicks,noise'" in capsys.readouterr().err


# Pulse rescale

def test_rescale_is_linear():
    print("case: 200 uA gave a 10 mV first peak, so 240 uA gives 12 mV")
    assert core_study.rescale_pulse(200.0, 10e-3) == pytest.approx(240.0)


@pytest.mark.parametrize("peak_mv, passes", [
    (4.99, False), (5.0, True), (5.01, True), (19.99, True), (20.0, True), (20.01, False),
])
def test_first_peak_range(peak_mv, passes):
    print(f"case: a rescaled first peak of {peak_mv} mV {'passes' if passes else 'fails'}")
    if passes:
        assert core_study.check_first_peak(peak_mv * 1e-3, "tt kick") == peak_mv * 1e-3
    else:
        with pytest.raises(StudyError, match="tt kick: the rescaled kick's first peak .* outside 5 to 20 mV"):
            core_study.check_first_peak(peak_mv * 1e-3, "tt kick")


@pytest.mark.parametrize("final_mv, passes", [(4.99, False), (5.01, True), (19.99, True), (20.01, False)])
def test_scaled_kick_checks_the_rerun(tmp_path, monkeypatch, final_mv, passes):
    print(f"case: 10 mV at the default pulse, then {final_mv} mV after the rescale")
    pulses = []

    def fake_kick(netlist, corner, setting, folder, wells, pulse_ua):
        pulses.append(pulse_ua)
        return {"first_peak_v": (10.0 if len(pulses) == 1 else final_mv) * 1e-3}

    monkeypatch.setattr(kick, "run_kick", fake_kick)
    if passes:
        figures = core_study.scaled_kick(NETLIST, "tt", (1.0, 0.5, 0.035), tmp_path, WELLS)
        assert figures["pulse_ua"] == pytest.approx(kick.PULSE_UA * 1.2)
    else:
        with pytest.raises(StudyError, match=r"tt kick at \(1.0, 0.5, 0.035\): the rescaled kick's first peak"):
            core_study.scaled_kick(NETLIST, "tt", (1.0, 0.5, 0.035), tmp_path, WELLS)
    assert pulses == pytest.approx([kick.PULSE_UA, kick.PULSE_UA * 1.2])


def test_failed_rerun_names_the_pulse(tmp_path, monkeypatch):
    print("case: a 0.17 mV first peak asks for 4.2 mA, and that kick has no peak")

    def fake_kick(netlist, corner, setting, folder, wells, pulse_ua):
        if pulse_ua > kick.PULSE_UA:
            raise TransientError("kick.txt: no peak after the pulse, |v - baseline| never turns")
        return {"first_peak_v": 0.17e-3}

    monkeypatch.setattr(kick, "run_kick", fake_kick)
    with pytest.raises(StudyError) as err:
        core_study.scaled_kick(NETLIST, "sf", (0.8, 1.08, 0.05), tmp_path, WELLS)
    assert "never turns (pulse rescaled to 4235 uA from a first peak of 0.17 mV at 60 uA)" in str(err.value)


# Mismatch samples and the low-frequency sweep

def test_one_state_gives_no_dc_reason():
    print("case: the stand-in DC states add no reason to the validity")
    assert zin.dc_reasons(core_study.ONE_STATE) == []


def test_low_frequency_figures():
    f = 10 ** (2 + np.arange(161) / 20)
    w = 2 * math.pi * f
    z = 5.0 + 1j * w * 2e-9
    z = z / (1 + 1j * w * 1.5e-12 * z)
    z[20] -= 1j  # 1 kHz
    figures = core_study.low_figures(f, z)
    print(f"case: series R-L in parallel with C, Im Z pushed below zero at 1 kHz: {figures['im_negative_from_hz']} Hz")
    assert figures["re_100hz_ohm"] == pytest.approx(5.0, rel=1e-6)
    assert figures["im_negative_from_hz"] == pytest.approx(1e3) and figures["im_negative_to_hz"] == pytest.approx(1e3)
    assert figures["im_positive_100mhz_to_f0"] and figures["re_positive_10mhz"]
    assert figures["f0_hz"] == pytest.approx(2.9e9, rel=0.05)


# M_S halved

def test_halved_ms_netlist():
    text = core_study.halve_ms(NETLIST.read_text())
    rows = {line.split()[0]: line for line in text.splitlines() if line.split()}
    print(f"case: {rows['XMS1']}")
    for name in core_study.MS_DEVICES:
        assert "w=20u" in rows[name].split() and "ng=5" in rows[name].split()
    untouched = {line.split()[0]: line for line in NETLIST.read_text().splitlines() if line.split()}
    assert rows["XM1"] == untouched["XM1"] and len(rows) == len(untouched)


def test_halved_ms_keeps_one_finger():
    print("case: XMS1 of one finger stays at one finger")
    text = ("XMS1 inp vp vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1\n"
            "XMS2 inn vp vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1\n")
    assert "w=1.5u l=0.13u ng=1 m=1" in core_study.halve_ms(text)


# Error lines

def test_growing_step_is_an_error_line_and_the_next_runs(tmp_path, monkeypatch, capsys):
    print("case: the step at the best Q has a growing envelope, the step at vg_min still runs")
    figures = {"first_peak_v": 12e-3}
    monkeypatch.setattr(kick, "run_kick", lambda *args: figures)

    def fake_step(netlist, corner, setting, folder, diff_ref_v, wells):
        if setting == (1.0, 0.5, 0.035):
            raise TransientError("step.txt: growing common-mode envelope")
        return {"cm_step_v": 5e-3, "cm_overshoot_pct": 3.0, "cm_settle_ns": 40.0, "cm_settled": True,
                "diff_burst_v": 1e-5, "diff_burst_exceeds": False}

    monkeypatch.setattr(kick, "run_step", fake_step)
    job = {"corner": "tt", "netlist": str(NETLIST), "wells": str(WELLS), "picks": {"q_best": (1.0, 0.5, 0.035)},
           "vg_min_setting": (0.8, 1.08, 0.095)}
    title, lines, errors = core_study.steps_block(job, core_study.Kicks(job, tmp_path), tmp_path)
    print("\n".join(lines))
    assert errors == 1
    assert "error = tt step at q_best (1.0, 0.5, 0.035): step.txt: growing common-mode envelope" in lines
    assert "vg_min.cm_settle_ns = 40" in lines
    assert "tt.steps.error = tt step at q_best" in capsys.readouterr().out


# ngspice

def test_scaled_kick_in_ngspice(tmp_path):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set, so ngspice has no models"
    started = time.monotonic()
    figures = core_study.scaled_kick(NETLIST, "tt", (1.01, 1.08, 0.035), tmp_path, WELLS)
    seconds = time.monotonic() - started
    print(f"case: kick at tt, {figures['default_first_peak_v'] * 1e3:.3f} mV at {kick.PULSE_UA:g} uA, then "
          f"{figures['first_peak_v'] * 1e3:.3f} mV at {figures['pulse_ua']:.1f} uA, {seconds:.1f} s")
    assert figures["first_peak_v"] == pytest.approx(12e-3, rel=0.05)
    assert not figures["growing"]

    # Bound the cost by runs, not by the clock: one kick at the default pulse and one at the scaled pulse
    decks = sorted(path.relative_to(tmp_path).as_posix() for path in tmp_path.rglob("*.sp"))
    assert decks == ["default/kick.sp", "scaled/kick.sp"]


# Second means for the kick

def test_kick_settle_against_phase_slope(tmp_path):
    # Check the kick's settle time against the AC sweep of the same setting
    # A resonance whose amplitude decays with tau = |dphi/dw| at f0 falls to 1% in tau ln 100. The block is
    # no plain resonator, so the bound is loose, but a factor of 2 either way fails it.
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set, so ngspice has no models"
    import scan
    setting = (1.08, 0.0, 0.09)
    scan.run_ngspice(tmp_path / "ac", scan.deck(NETLIST, scan.read_corner("tt"), [setting]))
    f, z = zin.read_sweep(tmp_path / "ac" / "sweep_00000.txt")
    slope = zin.phase_slope_at_f0(f, z, zin.find_f0(f, z))
    figures = kick.run_kick(NETLIST, "tt", setting, tmp_path / "kick", WELLS, kick.PULSE_UA)
    predicted_ns = slope * math.log(100) * 1e9
    ratio = figures["settle_ns"] / predicted_ns
    print(f"case: tt at {setting}: settle {figures['settle_ns']:.3f} ns against tau ln 100 = "
          f"{predicted_ns:.3f} ns, ratio {ratio:.3f}")
    assert 0.67 < ratio < 1.5


# Second means for the V_L step

def test_step_against_two_operating_points(tmp_path):
    # Check the step's common-mode move against the ops before and after it
    # The step raises V_L by 5 mV, which is a 5 mV smaller drop, so two ops of the scan give the settled move.
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set, so ngspice has no models"
    import scan
    vg, vctrl, drop = 1.08, 0.0, 0.09
    settings = [(vg, vctrl, drop), (vg, vctrl, round(drop - kick.STEP_V, 6))]
    stdout = scan.run_ngspice(tmp_path / "op", scan.deck(NETLIST, scan.read_corner("tt"), settings))
    states = scan.parse_dc(stdout, 2)
    cm = [(states[k]["vinp_v"] + states[k]["vinn_v"]) / 2 for k in (0, 1)]
    figures = kick.run_step(NETLIST, "tt", settings[0], tmp_path / "step", 12e-3, WELLS)
    print(f"case: tt at {settings[0]}: step moves cm by {figures['cm_step_v'] * 1e3:.3f} mV, the two ops by "
          f"{(cm[1] - cm[0]) * 1e3:.3f} mV")
    assert figures["cm_step_v"] == pytest.approx(cm[1] - cm[0], rel=0.05)


def test_unknown_corner_fails(tmp_path, capsys):
    print("case: --corners nokit, which neither the specification nor the crossings hold")
    code = core_study.main(["--scan", str(tmp_path), "--out", str(tmp_path / "out"), "--corners", "nokit"])
    assert code == 1
    assert "--corners 'nokit'" in capsys.readouterr().err


def test_crossing_corner_is_known(tmp_path, capsys):
    print("case: --corners tt_cold is a crossing, so the study looks for its scan")
    code = core_study.main(["--scan", str(tmp_path), "--out", str(tmp_path / "out"), "--corners", "tt_cold"])
    assert code == 1
    err = capsys.readouterr().err
    assert "--corners" not in err and "tt_cold" in err
