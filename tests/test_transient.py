# Kick and V_L step measurement tests

import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "transient"
NETLIST = ROOT / "cells" / "active_inductor.spice"
WELLS = ROOT / "benches" / "wells.inc"
sys.path.insert(0, str(ROOT / "analysis"))

import kick as kick_run  # noqa: E402
import transient  # noqa: E402
from transient import TransientError  # noqa: E402

PULSE_START, PULSE_END = 100e-12, 170e-12
KICK_STEP, KICK_LENGTH = 10e-12, 25e-9
STEP_AT, STEP_GRID, STEP_LENGTH = 20e-9, 0.5e-9, 500e-9
BASELINE_V, CM_V, CM_STEP_V = 0.6, 0.55, 2.4e-3
F0_HZ, A_V = 2e9, 10e-3


def write_wave(path, t, *vectors, pairs=False):
    """A wrdata file, with wr_singlescale unless pairs."""
    columns = [t]
    for vector in vectors:
        if pairs and len(columns) > 1:
            columns.append(t)
        columns.append(vector)
    rows = [" ".join(f"{value: .8e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(rows) + "\n")
    return path


def kick_time():
    return np.arange(round((PULSE_END + KICK_LENGTH) / KICK_STEP) + 1) * KICK_STEP


def ringing(t, q=5.0, amplitude=A_V, f0=F0_HZ, tau=None):
    """A sine from the pulse end with the decay of Q (or the time constant tau), zero before."""
    x = np.clip(t - PULSE_END, 0, None)
    tau = q / (math.pi * f0) if tau is None else tau
    return np.where(t >= PULSE_END, amplitude * np.exp(-x / tau) * np.sin(2 * math.pi * f0 * x), 0.0)


def bump(t, centre, height, width=0.2e-9):
    """A triangle of the given height at centre, which must be a sample."""
    return height * np.clip(1 - np.abs(t - centre) / (width / 2), 0, None)


def kick(t, d, **options):
    return transient.kick_figures(t, BASELINE_V + d, PULSE_END, pulse_start=PULSE_START, **options)


def step_time():
    return np.arange(round(STEP_LENGTH / STEP_GRID) + 1) * STEP_GRID


def first_order(t, tau=10e-9, step=CM_STEP_V):
    x = np.clip(t - STEP_AT, 0, None)
    return CM_V + step * (1 - np.exp(-x / tau))


def step(t, v_cm, v_diff=None, diff_ref=A_V):
    v_diff = np.full_like(t, 1e-3) if v_diff is None else v_diff
    return transient.step_figures(t, v_cm, v_diff, STEP_AT, diff_ref)


# Reading waves

def test_both_wrdata_layouts(tmp_path):
    print("case: one record written with and without wr_singlescale")
    t = kick_time()[:50]
    first, second = np.sin(t * 1e10), np.cos(t * 1e10)
    single = transient.read_wave(write_wave(tmp_path / "single.txt", t, first, second))
    paired = transient.read_wave(write_wave(tmp_path / "paired.txt", t, first, second, pairs=True))
    for read_t, values in (single, paired):
        assert values.shape == (2, 50)
        assert np.allclose(read_t, t, rtol=1e-8, atol=0)
        assert np.allclose(values, [first, second], rtol=1e-7, atol=1e-12)


@pytest.mark.parametrize("case, says", [
    ("empty.txt", "empty file"),
    ("garbled_line.txt", "line 3: '6.0O200000e-01' is not a number"),
    ("wrong_columns.txt", "line 3: 2 columns, expected 3"),
    ("nan_value.txt", "line 3: value 'nan' is not finite"),
    ("repeated_time.txt", "line 4: time 2e-11 s does not rise"),
    ("few_points.txt", "3 samples"),
])
def test_bad_wave_files(case, says):
    print(f"case: {case} must fail with '{says}'")
    with pytest.raises(TransientError) as err:
        transient.read_wave(CASES / case)
    assert str(CASES / case) in str(err.value)
    assert says in str(err.value)


def test_missing_wave_file(tmp_path):
    print("case: a wave file that is not there")
    with pytest.raises(TransientError, match="no such file") as err:
        transient.read_wave(tmp_path / "kick.txt")
    assert str(tmp_path / "kick.txt") in str(err.value)


# Kick

def test_kick_settles_in_tau_ln_100():
    t = kick_time()
    q = 10.0
    tau = q / (math.pi * F0_HZ)
    figures = kick(t, ringing(t, q))
    print(f"case: Q {q} at {F0_HZ / 1e9} GHz, tau {tau * 1e9:.3f} ns, tau ln 100 {tau * math.log(100) * 1e9:.3f} "
          f"ns, settle {figures['settle_ns']:.3f} ns")
    assert abs(figures["settle_ns"] - tau * math.log(100) * 1e9) < 1e9 / F0_HZ
    assert figures["settled"] and not figures["growing"]
    assert figures["first_peak_ns"] == pytest.approx(0.25e9 / F0_HZ, abs=0.03)
    omega = 2 * math.pi * F0_HZ
    turn = math.atan(omega * tau) / omega
    assert figures["first_peak_v"] == pytest.approx(A_V * math.exp(-turn / tau) * math.sin(omega * turn), rel=1e-3)
    assert figures["period_ns"] == pytest.approx(1e9 / F0_HZ, rel=1e-3)


@pytest.mark.parametrize("share, late", [(0.0101, True), (0.0099, False)])
def test_kick_settle_limit(share, late):
    t = kick_time()
    clean = kick(t, ringing(t))
    centre = PULSE_END + 15e-9
    figures = kick(t, ringing(t) + bump(t, centre, share * clean["first_peak_v"]))
    print(f"case: a bump of {share * 100}% of the first peak at 15 ns, settle {figures['settle_ns']:.3f} ns")
    if late:
        assert 15 < figures["settle_ns"] < 15.1
    else:
        assert figures["settle_ns"] == pytest.approx(clean["settle_ns"])
        assert figures["settle_ns"] < 5


@pytest.mark.parametrize("first, second", [(0.05, 0.015), (0.015, 0.05)])
def test_kick_settle_takes_the_last_bump(first, second):
    t = kick_time()
    peak = kick(t, ringing(t))["first_peak_v"]
    d = ringing(t) + bump(t, PULSE_END + 10e-9, first * peak) + bump(t, PULSE_END + 15e-9, second * peak)
    figures = kick(t, d)
    print(f"case: bumps of {first * 100}% at 10 ns and {second * 100}% at 15 ns, settle "
          f"{figures['settle_ns']:.3f} ns")
    assert 15 < figures["settle_ns"] < 15.1


@pytest.mark.parametrize("first, second", [(0.03, 0.06), (0.06, 0.03)])
def test_kick_growth_takes_the_largest_late_swing(first, second):
    t = kick_time()
    peak = kick(t, ringing(t))["first_peak_v"]
    d = ringing(t) + bump(t, PULSE_END + 21e-9, first * peak) + bump(t, PULSE_END + 23e-9, second * peak)
    figures = kick(t, d)
    print(f"case: late bumps of {first * 100}% and {second * 100}%, growth {figures['growth']:.4f}")
    assert figures["growth"] == pytest.approx(0.06, rel=1e-6)
    assert not figures["growing"]


def test_kick_that_never_settles(tmp_path, capsys):
    t = kick_time()
    wave = write_wave(tmp_path / "kick.txt", t, BASELINE_V + ringing(t, q=200))
    assert transient.main(["kick", str(wave), "--pulse-end", str(PULSE_END),
                           "--pulse-start", str(PULSE_START)]) == 0
    out = capsys.readouterr().out
    print(f"case: Q 200 rings past the record\n{out}")
    assert f"settle_ns = {KICK_LENGTH * 1e9:g}\n" in out
    assert "settled = 0\n" in out and "growing = 0\n" in out


def test_growing_kick():
    t = kick_time()
    figures = kick(t, ringing(t, tau=-10e-9, amplitude=1e-3))
    print(f"case: a ringing that grows with a time constant of 10 ns, growth {figures['growth']:.3f}")
    assert figures["growing"] and figures["growth"] > 1
    assert not figures["settled"]


def test_slow_tail_apart_from_the_ringing():
    t = kick_time()
    tail_v, tail_tau = 0.4e-3, 8e-9
    x = np.clip(t - PULSE_END, 0, None)
    tail = np.where(t >= PULSE_END, tail_v * np.exp(-x / tail_tau), 0.0)
    figures = kick(t, ringing(t) + tail)
    given = kick(t, ringing(t) + tail, f0=F0_HZ)
    peak = figures["first_peak_v"]
    ring_tau = 5 / (math.pi * F0_HZ)
    print(f"case: Q 5 ringing and a 4% tail of 8 ns: ring {figures['ring_settle_ns']:.3f} ns, tail "
          f"{figures['tail_settle_ns']:.3f} ns, {figures['tail_pct_at_20ns']:.4f}% at 20 ns, settle "
          f"{figures['settle_ns']:.3f} ns")
    tail_pct = 100 * tail_v * math.exp(-20e-9 / tail_tau) / peak
    assert figures["tail_pct_at_20ns"] == pytest.approx(tail_pct, rel=1e-3)
    assert figures["tail_settle_ns"] == pytest.approx(tail_tau * math.log(tail_v / (0.01 * peak)) * 1e9, abs=0.02)
    assert abs(figures["ring_settle_ns"] - ring_tau * math.log(A_V / (0.01 * peak)) * 1e9) < 1e9 / F0_HZ
    assert figures["settle_ns"] == pytest.approx(figures["tail_settle_ns"], abs=0.02)
    assert given["period_ns"] == 1e9 / F0_HZ
    assert figures["period_ns"] == pytest.approx(1e9 / F0_HZ, rel=0.01)
    assert given["tail_settle_ns"] == pytest.approx(figures["tail_settle_ns"], abs=0.02)


def test_kick_without_ringing_is_all_tail():
    t = kick_time()
    x = np.clip(t - PULSE_END, 0, None)
    d = np.where(t >= PULSE_END, A_V * (np.exp(-x / 3e-9) - np.exp(-x / 0.2e-9)), 0.0)
    figures = kick(t, d)
    print(f"case: an overdamped kick, tail {figures['tail_settle_ns']:.3f} ns, settle "
          f"{figures['settle_ns']:.3f} ns")
    assert figures["period_ns"] is None
    assert figures["tail_settle_ns"] == figures["settle_ns"]
    assert figures["ring_settle_ns"] == 0


def test_overdamped_kick_peaks_at_the_pulse_end():
    t = kick_time()
    figures = transient.kick_figures(t, BASELINE_V + decay(t, 1e-9), PULSE_END, pulse_start=PULSE_START)
    print(f"case: a ramp over the pulse, then a fall of 1 ns, peak {figures['first_peak_v'] * 1e3:.3f} mV at "
          f"{figures['first_peak_ns']:.3f} ns, settle {figures['settle_ns']:.3f} ns")
    assert figures["first_peak_v"] == pytest.approx(A_V, rel=1e-6)
    assert figures["first_peak_ns"] == pytest.approx(0, abs=1e-6)
    assert figures["settle_ns"] == pytest.approx(math.log(100), abs=0.02)


def decay(t, fall=10e-9):
    """A ramp over the pulse, then a fall without ringing."""
    ramp = np.clip((t - PULSE_START) / (PULSE_END - PULSE_START), 0, 1)
    return A_V * np.where(t < PULSE_END, ramp, np.exp(-(t - PULSE_END) / fall))


@pytest.mark.parametrize("q, period_ns", [(1.0, None), (3.0, 0.5)])
def test_late_tail_crossing_sets_no_period(q, period_ns):
    t = kick_time()
    x = np.clip(t - PULSE_END, 0, None)
    tail = np.where(t >= PULSE_END, 0.2e-3 * (1 - x / 10e-9) * np.exp(-x / 8e-9), 0.0)
    figures = kick(t, ringing(t, q) + tail)
    print(f"case: Q {q} and a tail that crosses zero at 10 ns, period {figures['period_ns']} ns")
    if period_ns is None:
        assert figures["period_ns"] is None
    else:
        assert figures["period_ns"] == pytest.approx(period_ns, rel=0.02)


@pytest.mark.parametrize("change, says", [
    (lambda t, v: (t[:10], v[:10], PULSE_END), "before the pulse ends"),
    (lambda t, v: (t[:18], v[:18], t[17]), "no sample after the pulse"),
    (lambda t, v: (t, np.full_like(v, BASELINE_V), PULSE_END), "first peak is zero"),
    (lambda t, v: (np.where(np.arange(t.size) == 40, t[39], t), v, PULSE_END), "sample 40: time"),
    (lambda t, v: (t, np.where(np.arange(t.size) == 60, np.nan, v), PULSE_END), "sample 60 is not finite"),
])
def test_bad_kicks(change, says):
    print(f"case: a kick that must fail with '{says}'")
    t = kick_time()
    t, v, end = change(t, BASELINE_V + ringing(t))
    with pytest.raises(TransientError, match=says):
        transient.kick_figures(t, v, end, pulse_start=PULSE_START)


# V_L step

def test_cm_settle_of_a_first_order_step():
    t = step_time()
    figures = step(t, first_order(t))
    print(f"case: first-order step of 10 ns, settle {figures['cm_settle_ns']:.4f} ns against 10 ln 50 ns")
    assert figures["cm_settle_ns"] == pytest.approx(10 * math.log(50), abs=0.02)
    assert figures["cm_step_v"] == pytest.approx(CM_STEP_V, rel=1e-9)
    assert figures["cm_overshoot_pct"] == 0 and figures["cm_settled"]


@pytest.mark.parametrize("share, late", [(0.0202, True), (0.0198, False)])
def test_cm_band_limit(share, late):
    t = step_time()
    figures = step(t, first_order(t) + bump(t, 300e-9, -share * CM_STEP_V, width=2e-9))
    print(f"case: a dip of {share * 100}% of the step at 300 ns, settle {figures['cm_settle_ns']:.3f} ns")
    if late:
        assert 280 < figures["cm_settle_ns"] < 281
    else:
        assert figures["cm_settle_ns"] == pytest.approx(10 * math.log(50), abs=0.02)


@pytest.mark.parametrize("first, second", [(0.05, 0.03), (0.03, 0.05)])
def test_cm_settle_takes_the_last_dip(first, second):
    t = step_time()
    v_cm = first_order(t) - bump(t, 150e-9, first * CM_STEP_V, 2e-9) - bump(t, 300e-9, second * CM_STEP_V, 2e-9)
    figures = step(t, v_cm)
    print(f"case: dips of {first * 100}% at 150 ns and {second * 100}% at 300 ns, settle "
          f"{figures['cm_settle_ns']:.3f} ns")
    assert 280 < figures["cm_settle_ns"] < 281


def test_second_order_overshoot():
    t = step_time()
    x = np.clip(t - STEP_AT, 0, None)
    omega, tau = 2 * math.pi / 40e-9, 20e-9
    v_cm = CM_V + CM_STEP_V * (1 - np.exp(-x / tau) * (np.cos(omega * x) + np.sin(omega * x) / (omega * tau)))
    figures = step(t, v_cm)
    print(f"case: second order with omega tau = pi, overshoot {figures['cm_overshoot_pct']:.3f}% against "
          f"{100 / math.e:.3f}%")
    assert figures["cm_overshoot_pct"] == pytest.approx(100 / math.e, abs=0.01)
    assert figures["cm_settled"]


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("first, second", [(0.03, 0.08), (0.08, 0.03)])
def test_overshoot_takes_the_largest(sign, first, second):
    t = step_time()
    v_cm = first_order(t, step=sign * CM_STEP_V)
    v_cm += bump(t, 250e-9, sign * first * CM_STEP_V, 2e-9) + bump(t, 350e-9, sign * second * CM_STEP_V, 2e-9)
    figures = step(t, v_cm)
    print(f"case: step of {sign * CM_STEP_V * 1e3} mV with overshoots of {first * 100}% and {second * 100}%, "
          f"{figures['cm_overshoot_pct']:.3f}%")
    assert figures["cm_overshoot_pct"] == pytest.approx(8, abs=1e-6)


def test_undershoot_is_no_overshoot():
    t = step_time()
    figures = step(t, first_order(t) + bump(t, 100e-9, -0.08 * CM_STEP_V, 2e-9))
    print(f"case: an 8% dip against the step, overshoot {figures['cm_overshoot_pct']}%")
    assert figures["cm_overshoot_pct"] == 0


@pytest.mark.parametrize("share, exceeds", [(0.0101, True), (0.0099, False)])
def test_diff_burst_limit(share, exceeds):
    t = step_time()
    figures = step(t, first_order(t), 1e-3 + bump(t, 30e-9, -share * A_V, 2e-9))
    print(f"case: a differential burst of {share * 100}% of the kick's first peak, "
          f"{figures['diff_burst_v'] * 1e6:.2f} uV, exceeds {figures['diff_burst_exceeds']}")
    assert figures["diff_burst_v"] == pytest.approx(share * A_V, rel=1e-6)
    assert figures["diff_burst_exceeds"] == exceeds
    assert (figures["diff_settle_ns"] > 0) == exceeds


@pytest.mark.parametrize("first, second", [(150e-6, 300e-6), (300e-6, 150e-6)])
def test_diff_burst_takes_the_largest(first, second):
    t = step_time()
    v_diff = 1e-3 + bump(t, 30e-9, first, 2e-9) - bump(t, 60e-9, second, 2e-9)
    figures = step(t, first_order(t), v_diff)
    print(f"case: bursts of {first * 1e6:g} and {second * 1e6:g} uV, {figures['diff_burst_v'] * 1e6:.2f} uV")
    assert figures["diff_burst_v"] == pytest.approx(300e-6, rel=1e-6)
    assert 40 < figures["diff_settle_ns"] < 41
    assert figures["diff_burst_exceeds"]


def test_cm_that_never_settles(tmp_path, capsys):
    t = step_time()
    wave = write_wave(tmp_path / "step.txt", t, first_order(t, tau=300e-9), np.full_like(t, 1e-3))
    assert transient.main(["step", str(wave), "--step-at", str(STEP_AT), "--diff-ref", str(A_V)]) == 0
    out = capsys.readouterr().out
    print(f"case: a 300 ns step still moving at the end\n{out}")
    assert f"cm_settle_ns = {(STEP_LENGTH - STEP_AT) * 1e9:g}\n" in out
    assert "cm_settled = 0\n" in out and "diff_burst_exceeds = 0\n" in out


def test_growing_cm_envelope_stops(tmp_path, capsys):
    t = step_time()
    x = np.clip(t - STEP_AT, 0, None)
    v_cm = first_order(t) + 0.3e-3 * np.exp(x / 200e-9) * np.sin(2 * math.pi * x / 20e-9)
    print("case: a common-mode ringing that grows with a time constant of 200 ns")
    with pytest.raises(TransientError, match="growing common-mode envelope"):
        step(t, v_cm)
    wave = write_wave(tmp_path / "step.txt", t, v_cm, np.full_like(t, 1e-3))
    assert transient.main(["step", str(wave), "--step-at", str(STEP_AT), "--diff-ref", str(A_V)]) == 1
    err = capsys.readouterr().err
    assert err.startswith(f"transient.py: {wave}: growing common-mode envelope")


@pytest.mark.parametrize("change, says", [
    (lambda t, v, ref: (t, np.full_like(v, CM_V), STEP_AT, ref), "no step"),
    (lambda t, v, ref: (t + 30e-9, v, STEP_AT, ref), "no sample before the step"),
    (lambda t, v, ref: (t, v, 460e-9, ref), "not before the last 10%"),
    (lambda t, v, ref: (t, v, STEP_AT, 0.0), "reference 0.0 V is not positive"),
    (lambda t, v, ref: (t[::-1], v, STEP_AT, ref), "does not rise"),
])
def test_bad_steps(change, says):
    print(f"case: a step that must fail with '{says}'")
    t = step_time()
    t, v_cm, at, ref = change(t, first_order(t), A_V)
    with pytest.raises(TransientError, match=says):
        transient.step_figures(t, v_cm, np.full_like(t, 1e-3), at, ref)


# Command line

def test_kick_command_line(tmp_path, capsys):
    t = kick_time()
    wave = write_wave(tmp_path / "kick.txt", t, BASELINE_V + ringing(t, q=10))
    assert transient.main(["kick", str(wave), "--pulse-end", str(PULSE_END)]) == 0
    out = capsys.readouterr().out
    print(f"case: kick command line\n{out}")
    names = [line.split(" = ")[0] for line in out.splitlines()]
    assert names == ["first_peak_mv", "first_peak_ns", "settle_ns", "settled", "period_ns", "ring_settle_ns",
                     "tail_pct_at_20ns", "tail_settle_ns", "growth", "growing"]


def test_command_line_errors_name_the_file(tmp_path, capsys):
    print("case: the command line on a missing file and on a kick file given as a step")
    missing = tmp_path / "none.txt"
    assert transient.main(["kick", str(missing), "--pulse-end", "1.7e-10"]) == 1
    assert capsys.readouterr().err == f"transient.py: {missing}: no such file\n"
    t = kick_time()
    wave = write_wave(tmp_path / "kick.txt", t, BASELINE_V + ringing(t))
    assert transient.main(["step", str(wave), "--step-at", "2e-8", "--diff-ref", "0.01"]) == 1
    assert capsys.readouterr().err.startswith(f"transient.py: {wave}: 1 vectors, expected 2")


# Runner

def test_kick_deck():
    print("case: kick deck at tt, vg 1.08 V, vctrl 0.5 V, drop 30 mV")
    text = kick_run.kick_deck(NETLIST, ("tt", 1.2, 25.0), (1.08, 0.5, 0.03), WELLS)
    lines = text.splitlines()
    assert lines[0] == "kick of the active inductor at tt"
    for line in [".lib cornerMOSlv.lib mos_tt", f".include {NETLIST}", f".include {WELLS}", ".temp 25.0",
                 ".param vdd_v=1.2 vg=1.08 vctrl=0.5 vl_drop=0.03", "vvl vl 0 {vdd_v-vl_drop}",
                 "xdut inp inn vg vctrl vl vdd 0 active_inductor", "cload_inp inp 0 1e-14",
                 "cload_inn inn 0 1e-14", "ikick inn inp pulse(0 60u 1e-10 1e-11 1e-11 5e-11 1)",
                 "set num_threads=1", "tran 5e-12 1.0017e-07 0 1e-11", "wrdata kick.txt vdiff"]:
        assert line in lines
    grid = text.split("vgrid grid 0 pwl(", 1)[1].split(")", 1)[0].replace("+", " ").split()
    times = [float(word) for word in grid[::2]]
    assert len(times) == 101 and times[-1] == 0.5e-9 and set(grid[1::2]) == {"0"}


def test_step_deck():
    print("case: V_L step deck at ss")
    lines = kick_run.step_deck(NETLIST, ("ss", 1.08, 125.0), (0.9, 0.3, 0.02), WELLS).splitlines()
    assert lines[0] == "V_L step of the active inductor at ss"
    for line in [".lib cornerMOSlv.lib mos_ss", ".param vdd_v=1.08 vg=0.9 vctrl=0.3 vl_drop=0.02",
                 "vvl vl 0 pwl(0 {vdd_v-vl_drop} 2e-08 {vdd_v-vl_drop} 2.1e-08 {vdd_v-vl_drop+0.005})",
                 "set num_threads=1", "tran 5e-10 5e-07 0 5e-10", "wrdata step.txt vcm vdiff"]:
        assert line in lines
    assert not any(line.startswith("ikick") for line in lines)


@pytest.mark.parametrize("at, extra, says", [
    (None, 0, None),
    (0.3e-9, 1e-12, "6 ps at 0.3 ns, more than 5 ps"),
    (0.7e-9, 1e-12, None),
    (0.7e-9, 6e-12, "11 ps at 0.7 ns, more than 10 ps"),
])
def test_time_step_rule(at, extra, says):
    print(f"case: a time step {extra * 1e12:g} ps over 5 ps at {at} s")
    t = np.arange(200) * 5e-12
    if at is not None:
        t = np.where(t > at + 1e-15, t + extra, t)
    rules = [(0.0, 5e-12), (0.5e-9, 10e-12)]
    if says:
        with pytest.raises(kick_run.KickError, match=says):
            kick_run.check_steps(t, rules, "kick.txt")
    else:
        kick_run.check_steps(t, rules, "kick.txt")


def test_kick_and_step_in_ngspice(tmp_path, capsys):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set, so ngspice has no models"
    argv = ["step", "--netlist", str(NETLIST), "--wells", str(WELLS), "--corner", "tt", "--vg", "1.08",
            "--vctrl", "0.5", "--vl-drop", "0.03", "--out", str(tmp_path)]
    code = kick_run.main(argv)
    out, err = capsys.readouterr()
    print(f"case: kick and V_L step of the block at tt\n{out}{err}")
    assert code == 0, err
    figures = dict(line.split(" = ") for line in out.splitlines()[1:])
    # Allow no period where the setting is damped too much to ring
    assert all(math.isfinite(float(value)) for name, value in figures.items()
               if not (name == "period_ns" and value == "none"))
    assert 5 <= float(figures["first_peak_mv"]) <= 20
    assert (tmp_path / "kick" / "kick.txt").is_file() and (tmp_path / "step" / "step.txt").is_file()
