# Z_in measurement tests

import itertools
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
ZIN = ROOT / "analysis" / "zin.py"
CASES = ROOT / "tests" / "cases" / "zin"
sys.path.insert(0, str(ROOT / "analysis"))

import zin  # noqa: E402
from zin import ZinError  # noqa: E402

L_H, RS_OHM, RP_OHM, CP_F = 5e-9, 5.0, 5000.0, 0.563e-12
GRID_STEP = 10 ** (1 / 20) - 1
FORCED_V = 1.388


def dc(symmetric=0.0, up=0.001, down=-0.0005, up_forced=FORCED_V, down_forced=-FORCED_V):
    """DC states as benches/dc_states.inc reports them, in V."""
    return {"symmetric": symmetric, "up": up, "down": down, "up_forced": up_forced, "down_forced": down_forced}


DC_OK = dc()


def rlc(f, l=L_H, rs=RS_OHM, rp=RP_OHM, cp=CP_F):
    """L with r_S in series, in parallel with r_P and C_P."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    return 1 / (1 / (rs + s * l) + 1 / rp + s * cp)


def rlc_f0(l=L_H, rs=RS_OHM, rp=RP_OHM, cp=CP_F):
    """Where Im Z of rlc() is zero, from Z = (a s + b) / (s^2 + c s + d)."""
    a = 1 / cp
    b = rs / (l * cp)
    c = 1 / (rp * cp) + rs / l
    d = (1 + rs / rp) / (l * cp)
    return math.sqrt(d - b * c / a) / (2 * math.pi)


def tank(f, l=50e-6, c=127e-12, r=1000.0):
    """Parallel LC at 2 MHz, which is capacitive above it."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    return 1 / (1 / (s * l) + s * c + 1 / r)


def decade(start_exp=7, stop_exp=10):
    """20 points a decade, plus the point at exactly 2.0 GHz."""
    return np.sort(np.append(10 ** (np.arange(20 * start_exp, 20 * stop_exp + 1) / 20), 2.0e9))


def sweep(**model):
    f = decade()
    return f, rlc(f, **model)


def index_of(f, freq):
    return int(np.argmin(np.abs(f - freq)))


def write_wrdata(path, *blocks):
    """Write sweeps as ngspice wrdata does, one block after another, separated by a blank line."""
    with open(path, "w") as out:
        for number, (f, z) in enumerate(blocks):
            if number:
                out.write("\n")
            for freq, value in zip(f, z):
                out.write(f"{freq: .8e} {value.real: .8e} {value.imag: .8e} \n")
    return path


# Clean analytic sweep

def test_f0_of_rlc_within_one_grid_step():
    f, z = sweep()
    exact = rlc_f0()
    f0 = zin.find_f0(f, z)
    print(f"case rlc: f0 {f0 / 1e9:.5f} GHz against {exact / 1e9:.5f} GHz")
    i = zin.crossing(z)
    assert f[i] <= exact <= f[i + 1] and f[i] <= f0 <= f[i + 1]
    assert abs(f0 / exact - 1) < GRID_STEP


def test_measure_rlc():
    f, z = sweep()
    figures = zin.measure(f, z, DC_OK)
    print(f"case rlc: {figures}")
    assert set(figures) == {"f0_hz", "q_2ghz", "l_nh", "q_peak", "fq_peak_hz", "f_re_neg_hz", "band_top_hz", "zpeak_ohm",
                            "re_10mhz_ohm", "vs_diff_mv", "valid", "reasons"}
    assert figures["valid"] is True and figures["reasons"] == []
    at_2ghz = rlc([2.0e9])[0]
    assert figures["q_2ghz"] == pytest.approx(at_2ghz.imag / at_2ghz.real)
    assert figures["l_nh"] == pytest.approx(rlc([1e8])[0].imag / (2 * math.pi * 1e8) * 1e9)
    assert 4.9 < figures["l_nh"] < 5.1
    assert figures["re_10mhz_ohm"] == pytest.approx(rlc([1e7])[0].real)
    assert figures["vs_diff_mv"] == pytest.approx(1.5)
    assert figures["f_re_neg_hz"] is None
    assert figures["zpeak_ohm"] == pytest.approx(np.max(np.abs(z)))
    q = z.imag / z.real
    assert figures["q_peak"] == pytest.approx(np.max(q)) and figures["fq_peak_hz"] == f[np.argmax(q)]


def test_sweep_without_exact_points_fails():
    f, z = sweep()
    for freq, label in ((2.0e9, "2.0 GHz"), (1e8, "100 MHz"), (1e7, "10 MHz")):
        print(f"case missing point: {label}")
        keep = np.abs(f - freq) > 1e-3 * freq
        with pytest.raises(ZinError, match=f"no swept point at exactly {label}"):
            zin.measure(f[keep], z[keep], DC_OK)


def test_exact_point_tolerance():
    f, z = sweep()
    i = index_of(f, 2.0e9)
    f[i] = 2.0e9 * (1 + 0.9e-6)
    assert zin.q_2ghz(f, z) is not None
    f[i] = 2.0e9 * (1 + 1.1e-6)
    with pytest.raises(ZinError, match="2.0 GHz"):
        zin.q_2ghz(f, z)


# Refinement

def fine_sweep(step_share, exact, count=21, offset=0.37):
    """Linear sweep with a step of step_share * exact, around exact and off the grid by offset steps."""
    step = step_share * exact
    f = exact + step * (np.arange(count) - count // 2 - offset)
    return f, rlc(f)


def test_refine_within_step():
    exact = rlc_f0()
    f, z = fine_sweep(1e-3, exact)
    f0 = zin.refine_f0(f, z)
    print(f"case refine: f0 {f0 / 1e9:.7f} GHz against {exact / 1e9:.7f} GHz")
    assert abs(f0 / exact - 1) < 1e-3


def test_refine_step_at_limit_passes():
    exact = rlc_f0()
    for offset in (0.0, 0.37, 0.5, 0.9):
        f, z = fine_sweep(1e-3, exact, offset=offset)
        print(f"case refine 0.1% step, offset {offset}")
        assert abs(zin.refine_f0(f, z) / exact - 1) < 1e-3


def test_refine_step_over_limit_fails():
    f, z = fine_sweep(1.001e-3, rlc_f0())
    print("case refine 0.1001% step")
    with pytest.raises(ZinError, match=r"step 2\.998\d* MHz is over the limit of 2\.995\d* MHz \(0\.1% of f0"):
        zin.refine_f0(f, z)


def test_refine_step_slack():
    exact = rlc_f0()
    for over, passes in ((0.3e-4, True), (3e-4, False)):
        f, z = fine_sweep(1e-3 * (1 + over), exact)
        print(f"case refine step {over:.1e} over 0.1% of f0, against a slack of {zin.STEP_SLACK:g}")
        if passes:
            assert abs(zin.refine_f0(f, z) / exact - 1) < 1e-3
        else:
            with pytest.raises(ZinError, match="over the limit"):
                zin.refine_f0(f, z)


def test_refine_not_bracketing_fails():
    exact = rlc_f0()
    f = exact * (1.01 + 1e-3 * np.arange(21))
    with pytest.raises(ZinError, match="does not bracket f0"):
        zin.refine_f0(f, rlc(f))


def test_refine_with_coarse_step_fails():
    f, z = sweep()
    with pytest.raises(ZinError, match="over the limit"):
        zin.refine_f0(f, z)


# Validity limits

def test_re_10mhz_limit():
    f, z = sweep()
    i = index_of(f, 1e7)
    for real, valid in ((-1e-3, False), (0.0, False), (1e-3, True)):
        z[i] = complex(real, z[i].imag)
        ok, reasons = zin.validity(f, z, DC_OK)
        print(f"case Re Z(10 MHz) = {real} ohm: {ok} {reasons}")
        assert ok is valid
        assert any(r.startswith("re_10mhz:") for r in reasons) is not valid


def test_vs_diff_limit():
    f, z = sweep()
    for states, spread, valid in (((0.0, 0.05, 0.0), 50.0, False), ((0.0, 0.0499, 0.0), 49.9, True),
                                  ((0.0, 0.0, -0.05), 50.0, False), ((0.0, 0.0, -0.0499), 49.9, True),
                                  ((0.01, 0.06, -0.01), 70.0, False), ((0.1, -0.3, 0.25), 550.0, False)):
        ok, reasons = zin.validity(f, z, dc(*states))
        print(f"case DC states {states}: {zin.vs_diff_mv(dc(*states))} mV, {ok}")
        assert zin.vs_diff_mv(dc(*states)) == pytest.approx(spread) and ok is valid
        assert any(r.startswith("second_dc_state:") for r in reasons) is not valid


def test_opposite_latched_states():
    f, z = sweep()
    for states in ((0.08, 0.08, -0.08), (-0.08, 0.08, -0.08)):
        ok, reasons = zin.validity(f, z, dc(*states))
        print(f"case DC states {states}: {zin.vs_diff_mv(dc(*states))} mV, {ok}")
        assert zin.vs_diff_mv(dc(*states)) == pytest.approx(160.0)
        assert not ok and reasons[0].startswith("second_dc_state:")


def test_vs_diff_any_order():
    for states, spread in (((0.0, 1e-4, -2e-4), 0.3), ((0.03, -0.03, 0.0), 60.0), ((0.02, 0.07, -0.001), 71.0)):
        for order in itertools.permutations(states):
            print(f"case vs_diff {order}")
            assert zin.vs_diff_mv(dc(*order)) == pytest.approx(spread)


def test_forced_start_limit():
    f, z = sweep()
    limit = zin.DC_FORCED_MIN_V
    for up_forced, down_forced, valid in ((limit, -limit, True), (limit - 1e-4, -FORCED_V, False),
                                          (FORCED_V, -limit + 1e-4, False), (-0.27, -FORCED_V, False),
                                          (FORCED_V, 0.27, False), (-FORCED_V, FORCED_V, False)):
        ok, reasons = zin.validity(f, z, dc(up_forced=up_forced, down_forced=down_forced))
        print(f"case forced starts {up_forced} and {down_forced} V: {ok} {reasons}")
        assert ok is valid
        assert all(r.startswith("dc_not_forced:") for r in reasons)


def test_dc_states_garbage_fails():
    f, z = sweep()
    missing = dict(DC_OK)
    del missing["down_forced"]
    for states, text in ((missing, "no down_forced"), ({}, "no symmetric"), ([0.0, 0.0, 0.0], "not a dict"),
                         (dc(up=float("nan")), "up = nan is not finite"),
                         (dc(down=float("inf")), "down = inf is not finite"),
                         (dc(symmetric="x"), "symmetric = 'x' is not a number"),
                         (dc(up_forced=True), "up_forced = True is not a number")):
        print(f"case DC states {states}")
        with pytest.raises(ZinError, match=text):
            zin.measure(f, z, states)


def write_dc(path, text):
    path.write_text(text)
    return path


def test_read_dc_states(tmp_path):
    path = write_dc(tmp_path / "dc.txt", "# V(s1) - V(s2) in V\nup 1.38825 -8.88423E-06\n"
                                         "down -1.38835 -2.72959E-05\n\nsymmetric 1.76324E-05\n")
    states = zin.read_dc_states(path)
    print(f"case DC file: {states}")
    assert states == {"up_forced": 1.38825, "up": -8.88423e-06, "down_forced": -1.38835, "down": -2.72959e-05,
                      "symmetric": 1.76324e-05}


@pytest.mark.parametrize("text, says", [
    ("up 1.4 0\ndown -1.4 0\n", r"no symmetric state"),
    ("symmetric 0\nup 1.4 0\n", r"no down state"),
    ("symmetric 0\nup 1.4 0\ndown -1.4\n", r"line 3: 2 columns, expected 3 for down"),
    ("symmetric 0 1\nup 1.4 0\ndown -1.4 0\n", r"line 1: 3 columns, expected 2 for symmetric"),
    ("symmetric 0\nup 1.4 0\ndown -1.4 0\nup 1.4 0\n", r"line 4: up a second time"),
    ("symmetric 0\nup 1.4 0 V\ndown -1.4 0\n", r"line 2: 4 columns"),
    ("symmetric 0\nup 1.4 nan\ndown -1.4 0\n", r"line 2: value 'nan' is not finite"),
    ("symmetric 0\nup 1.4 0\nside -1.4 0\n", r"line 3: 'side' is no DC state"),
    ("1.45537E-05\n-3.05708E-05\n9.5482E-05\n", r"line 1: '1.45537E-05' is no DC state"),
    ("", r"no symmetric, up, down state"),
])
def test_bad_dc_file_fails(tmp_path, text, says):
    path = write_dc(tmp_path / "dc.txt", text)
    print(f"case DC file {text!r}")
    with pytest.raises(ZinError, match=says):
        zin.read_dc_states(path)


def test_missing_dc_file_fails(tmp_path):
    with pytest.raises(ZinError, match=r"nodc\.txt: no such file"):
        zin.read_dc_states(tmp_path / "nodc.txt")


def test_no_dc_states_is_not_valid():
    f, z = sweep()
    figures = zin.measure(f, z, None)
    assert figures["valid"] is False and figures["vs_diff_mv"] is None
    assert figures["reasons"][0].startswith("dc_unknown:")


def test_im_negative_at_100mhz():
    f, z = sweep()
    i = index_of(f, 1e8)
    z[i] = complex(z[i].real, -1e-3)
    ok, reasons = zin.validity(f, z, DC_OK)
    print(f"case Im Z(100 MHz) = -1 mohm: {ok} {reasons}")
    assert not ok and [r.split(":")[0] for r in reasons] == ["im_not_positive"]


def test_capacitive_band_past_100mhz():
    f, z = sweep()
    low = (f >= 1e7) & (f <= 1.5e8)
    z[low] = z[low].real - 1j * z[low].imag
    f0 = zin.find_f0(f, z)
    ok, reasons = zin.validity(f, z, DC_OK)
    print(f"case capacitive from 10 to 150 MHz: f0 {f0 / 1e9:.4f} GHz, {ok} {reasons}")
    assert abs(f0 / rlc_f0() - 1) < GRID_STEP
    assert not ok and [r.split(":")[0] for r in reasons] == ["im_not_positive"]
    assert "at 4 point(s)" in reasons[0] and "at 100 MHz" in reasons[0]


@pytest.mark.xfail(strict=True, reason="a one-point dip above 100 MHz is itself the first falling crossing, so "
                                       "it becomes f0, nothing lies between 100 MHz and f0 and the setting "
                                       "reads valid with f0 = 0.50 GHz")
def test_im_dip_between_100mhz_and_resonance():
    f, z = sweep()
    i = index_of(f, 10 ** 8.7)
    z[i] = complex(z[i].real, -1e-3)
    print(f"case Im Z dip at {f[i] / 1e6:.0f} MHz: f0 {zin.find_f0(f, z) / 1e9:.3f} GHz")
    ok, reasons = zin.validity(f, z, DC_OK)
    assert not ok


def test_re_f0_limit():
    f, z = sweep()
    i = zin.crossing(z)
    for real, valid in ((-1e-3, False), (0.0, False), (1e-3, True)):
        z[i] = complex(real, z[i].imag)
        z[i + 1] = complex(real, z[i + 1].imag)
        ok, reasons = zin.validity(f, z, DC_OK)
        print(f"case Re Z(f0) = {real} ohm: {ok} {reasons}")
        assert ok is valid
        assert any(r.startswith("re_f0:") for r in reasons) is not valid


def test_negative_damping_is_invalid():
    net = RS_OHM * CP_F / L_H
    for share, valid in ((0.95, True), (1.05, False)):
        f, z = sweep(rp=-1 / (net * share))
        figures = zin.measure(f, z, DC_OK)
        print(f"case r_P cancels {share:.0%} of the damping: {figures['valid']} {figures['reasons']}")
        assert figures["valid"] is valid and figures["f0_hz"] is not None
        assert figures["f_re_neg_hz"] is not None and figures["f_re_neg_hz"] > figures["f0_hz"]


def test_no_f0():
    f = decade()
    z = rlc(f, cp=1e-16)
    figures = zin.measure(f, z, DC_OK)
    print(f"case no crossing: {figures['reasons']}")
    assert figures["f0_hz"] is None and figures["f_re_neg_hz"] is None
    assert figures["valid"] is False and [r.split(":")[0] for r in figures["reasons"]] == ["no_f0"]


def test_false_first_crossing():
    f = np.sort(np.append(10 ** (np.arange(120, 201) / 20), 2.0e9))
    z = rlc(f) + tank(f)
    assert np.all(z.imag[(f > 2.1e6) & (f < 1.9e8)] < 0) and np.all(z.imag[f > 2.3e8][:20] > 0)
    figures = zin.measure(f, z, DC_OK)
    print(f"case capacitive band 2 to 200 MHz: f0 {figures['f0_hz'] / 1e6:.3f} MHz, {figures['reasons']}")
    assert 1.99e6 < figures["f0_hz"] < 2.24e6
    assert figures["valid"] is False and figures["reasons"][0].startswith("im_not_positive:")


# Q

def test_no_q_where_re_and_im_negative():
    f, z = sweep()
    i = index_of(f, 2.0e9)
    z[i] = complex(-1.0, -50.0)
    figures = zin.measure(f, z, DC_OK)
    print(f"case Z(2 GHz) = -1 - 50j: q_2ghz {figures['q_2ghz']}, q_peak {figures['q_peak']}")
    assert figures["q_2ghz"] is None and figures["q_peak"] < 10 and figures["fq_peak_hz"] != 2.0e9


def test_no_q_where_one_part_negative():
    f, z = sweep()
    i = index_of(f, 2.0e9)
    for value in (complex(-1.0, 50.0), complex(1.0, -50.0), complex(0.0, 50.0), complex(1.0, 0.0)):
        z[i] = value
        print(f"case Z(2 GHz) = {value}")
        assert zin.q_2ghz(f, z) is None


def test_q_peak_any_order():
    f, z = sweep()
    low, high = index_of(f, 1e9), index_of(f, 2.0e9)
    for q_low, q_high in ((100.0, 90.0), (90.0, 100.0)):
        z[low], z[high] = complex(1.0, q_low), complex(1.0, q_high)
        peak = zin.q_peak(f, z)
        print(f"case Q {q_low} at 1 GHz, {q_high} at 2 GHz: peak {peak}")
        assert peak == (100.0, f[low] if q_low > q_high else f[high])


def test_q_peak_none_without_inductive_point():
    f = decade()
    assert zin.q_peak(f, -rlc(f)) is None


# Phase slope

def test_phase_slope_at_f0():
    exact = rlc_f0()
    f, z = fine_sweep(1e-3, exact)
    slope = zin.phase_slope_at_f0(f, z, zin.refine_f0(f, z))
    small = 1e-6 * exact
    phase = np.angle(rlc([exact - small, exact + small]))
    expect = abs(phase[1] - phase[0]) / (2 * math.pi * 2 * small)
    print(f"case phase slope: {slope:.4g} s against {expect:.4g} s")
    assert slope == pytest.approx(expect, rel=1e-2)


def test_phase_slope_grows_with_q():
    slopes = []
    for rs in (10.0, 5.0, 2.0):
        f, z = sweep(rs=rs)
        slopes.append(zin.phase_slope_at_f0(f, z, zin.find_f0(f, z)))
    print(f"case phase slope against r_S 10, 5, 2 ohm: {slopes}")
    assert slopes[0] < slopes[1] < slopes[2]


def test_phase_slope_outside_sweep_fails():
    f, z = sweep()
    for f0 in (None, 1e6, 2e10, float("nan")):
        with pytest.raises(ZinError, match="not inside the sweep"):
            zin.phase_slope_at_f0(f, z, f0)


# Extremes over settings

def record(setting, valid, f0_hz, q_2ghz):
    return {"setting": setting, "valid": valid, "f0_hz": f0_hz, "q_2ghz": q_2ghz}


def test_extremes_any_order():
    a, b = record("a", True, 1.0e9, 3.0), record("b", True, 3.0e9, 6.0)
    for records in ([a, b], [b, a]):
        result = zin.extremes(records, "f0_hz")
        print(f"case extremes {[r['setting'] for r in records]}: {result}")
        assert (result["min"], result["min_setting"]) == (1.0e9, "a")
        assert (result["max"], result["max_setting"]) == (3.0e9, "b")
        assert (result["q_2ghz_best"], result["q_2ghz_best_setting"]) == (6.0, "b")
        assert result["bad_settings"] == 0 and result["settings"] == 2


def test_extremes_skip_invalid_settings():
    good = [record("a", True, 1.5e9, 3.0), record("b", True, 2.5e9, 4.0)]
    for bad in (record("low", False, 0.2e9, 50.0), record("high", False, 9.0e9, 50.0)):
        for records in (good + [bad], [bad] + good):
            result = zin.extremes(records, "f0_hz")
            print(f"case extremes with invalid {bad['setting']}: {result}")
            assert (result["min"], result["max"], result["q_2ghz_best"]) == (1.5e9, 2.5e9, 4.0)
            assert result["bad_settings"] == 1


def test_extremes_none_without_valid_values():
    result = zin.extremes([record("a", False, 1e9, 5.0), record("b", False, 2e9, 6.0)], "f0_hz")
    assert result["min"] is None and result["max"] is None and result["q_2ghz_best"] is None
    assert result["bad_settings"] == 2
    result = zin.extremes([record("a", True, 1e9, None), record("b", True, 2e9, None)], "q_2ghz")
    assert result["min"] is None and result["max"] is None and result["q_2ghz_best"] is None
    assert result["bad_settings"] == 0
    assert zin.extremes([], "f0_hz")["min"] is None


def test_extremes_best_q_ignores_none():
    for records in ([record("a", True, 1e9, None), record("b", True, 2e9, 4.0)],
                    [record("b", True, 2e9, 4.0), record("a", True, 1e9, None)]):
        result = zin.extremes(records, "q_2ghz")
        assert (result["q_2ghz_best"], result["q_2ghz_best_setting"]) == (4.0, "b")
        assert (result["min"], result["max"]) == (4.0, 4.0)


def test_extremes_ties_go_first():
    result = zin.extremes([record("a", True, 2e9, 5.0), record("b", True, 2e9, 5.0)], "f0_hz")
    assert result["min_setting"] == "a" and result["max_setting"] == "a" and result["q_2ghz_best_setting"] == "a"


def test_extremes_of_measured_settings():
    net = RS_OHM * CP_F / L_H
    settings = {"l4n": {"l": 4e-9}, "l6n": {"l": 6e-9}, "latched": {"l": 2e-9}, "oscillating": {"rp": -1 / (net * 1.5)}}
    records = []
    for name, model in settings.items():
        f, z = sweep(**model)
        states = dc(0.0, 0.08, -0.08) if name == "latched" else DC_OK
        records.append(dict(zin.measure(f, z, states), setting=name))
    result = zin.extremes(records, "f0_hz")
    print(f"case measured settings: {result}")
    assert result["bad_settings"] == 2
    assert result["min_setting"] == "l6n" and result["max_setting"] == "l4n"
    assert result["q_2ghz_best_setting"] in ("l4n", "l6n")


def test_extremes_garbage_fails():
    with pytest.raises(ZinError, match="setting a: the record has no f0_ghz"):
        zin.extremes([record("a", True, 1e9, 3.0)], "f0_ghz")
    with pytest.raises(ZinError, match="setting 0: the record has no valid flag"):
        zin.extremes([{"f0_hz": 1e9, "q_2ghz": 3.0}], "f0_hz")
    with pytest.raises(ZinError, match="not a finite number"):
        zin.extremes([record("a", True, float("nan"), 3.0)], "f0_hz")


# Reading files

def test_read_two_blocks():
    f, z = zin.read_sweep(CASES / "two_blocks.txt")
    print(f"case two blocks: {len(f)} points")
    assert list(f) == [1e7, 1e8, 1e9, 2e9, 5e9, 1e10]
    assert z[3] == complex(6.0, 70.0) and z[2] == complex(5.2, 32.0)


def test_read_ngspice_files():
    f, z = zin.read_sweep(CASES / "rlc_z.txt")
    exact = rlc_f0()
    figures = zin.measure(f, z, DC_OK)
    f0 = zin.refine_f0(*zin.read_sweep(CASES / "rlc_fine.txt"))
    print(f"case ngspice rlc: {len(f)} points, f0 {figures['f0_hz'] / 1e9:.5f} GHz, refined {f0 / 1e9:.6f} GHz")
    assert len(f) == 62 and figures["valid"] is True
    assert abs(figures["f0_hz"] / exact - 1) < GRID_STEP and abs(f0 / exact - 1) < 1e-3
    assert figures["q_2ghz"] == pytest.approx(zin.q_of(rlc([2.0e9])[0]), rel=1e-6)


@pytest.mark.parametrize("name, text", [
    ("missing.txt", r"missing\.txt: no such file"),
    ("empty.txt", r"empty\.txt: empty file"),
    ("short.txt", r"short\.txt: 4 points, a sweep needs at least 5"),
    ("text_line.txt", r"text_line\.txt: line 3: 'frequency' is not a number"),
    ("columns.txt", r"columns\.txt: line 4: 2 columns, expected 3"),
    ("nan.txt", r"nan\.txt: line 4: value 'nan' is not finite"),
    ("falling.txt", r"falling\.txt: line 4: frequency 5e\+08 Hz does not rise from 1e\+09 Hz on line 3"),
    ("zero_freq.txt", r"zero_freq\.txt: line 1: frequency 0 Hz is not positive"),
    ("duplicate_differs.txt", r"duplicate_differs\.txt: lines 4 and 7: 2e\+09 Hz twice with different Z"),
])
def test_bad_file_fails(name, text):
    print(f"case {name}")
    with pytest.raises(ZinError, match=text):
        zin.read_sweep(CASES / name)


def test_bad_lines_fail(tmp_path):
    good = " 1.00000000e+07  5.00000000e+00  3.14159265e-01 \n"
    for line, text in ((" 2e7 5 inf \n", "value 'inf' is not finite"), (" 2e7 5 1e999 \n", "not finite"),
                       (" 2e7 5 1_0 \n", "'1_0' is not a number"), (" 2e7 5 1 2 \n", "4 columns"),
                       (" -2e7 5 1 \n", "not positive"), (" 1e7 5 0.314159265 \n", "does not rise")):
        path = tmp_path / "bad.txt"
        path.write_text(good + line + good.replace("e+07", "e+08") * 4)
        print(f"case line {line.strip()!r}")
        with pytest.raises(ZinError, match=f"bad.txt: line 2: .*{text}"):
            zin.read_sweep(path)


def test_bad_arrays_fail():
    f, z = sweep()
    for bad_f, bad_z, text in ((f[:4], z[:4], "4 points"), (f, np.where(f == 1e9, np.nan, z), "not finite"),
                               (f[::-1], z[::-1], "does not rise"), (f - 1e7, z, "not positive"),
                               (f, z[:-1], "of one length")):
        print(f"case array: {text}")
        with pytest.raises(ZinError, match=text):
            zin.measure(bad_f, bad_z, DC_OK)


def test_duplicate_point_merged(tmp_path):
    f, z = sweep()
    two = f == 2.0e9
    path = write_wrdata(tmp_path / "z.txt", (f[~two], z[~two]), (f[two], z[two]), (f[two], z[two] * (1 + 1e-8)))
    read_f, read_z = zin.read_sweep(path)
    print(f"case duplicate 2 GHz point: {len(read_f)} points read")
    assert np.allclose(read_f, f, rtol=1e-8) and np.allclose(read_z, z, rtol=1e-7)


def test_duplicate_value_tolerance(tmp_path):
    f, z = sweep()
    two = f == 2.0e9
    for share, passes in ((0.5e-6, True), (2e-6, False)):
        path = write_wrdata(tmp_path / "z.txt", (f[~two], z[~two]), (f[two], z[two]),
                            (f[two], z[two] * (1 + share)))
        print(f"case duplicate 2 GHz point {share:.1e} apart, against a tolerance of {zin.VALUE_TOL:g}")
        if passes:
            assert len(zin.read_sweep(path)[0]) == len(f)
        else:
            with pytest.raises(ZinError, match="2e\\+09 Hz twice with different Z"):
                zin.read_sweep(path)


# Command line

def run(*args):
    result = subprocess.run([sys.executable, str(ZIN), *map(str, args)], capture_output=True, text=True, cwd=ROOT)
    return result.returncode, result.stdout, result.stderr


def figures_of(out):
    lines = [line.split(" = ", 1) for line in out.splitlines()]
    assert all(len(pair) == 2 for pair in lines), out
    return {name: value for name, value in lines if name != "reason"}


def test_cli_prints_figures(tmp_path):
    f, z = sweep()
    two = f == 2.0e9
    coarse = write_wrdata(tmp_path / "z.txt", (f[~two], z[~two]), (f[two], z[two]))
    exact = rlc_f0()
    fine = write_wrdata(tmp_path / "fine.txt", fine_sweep(1e-3, exact))
    states = write_dc(tmp_path / "dc.txt", "symmetric 0.0\nup 1.388 0.001\ndown -1.388 -0.0005\n")
    rc, out, err = run(coarse, "--dc", states, "--fine", fine)
    print(f"case cli:\n{out}{err}")
    assert rc == 0, err
    figures = figures_of(out)
    assert list(figures) == ["f0_ghz", "q_2ghz", "l_nh", "q_peak", "fq_peak_ghz", "f_re_neg_ghz", "zpeak_ohm",
                             "re_10mhz_ohm", "vs_diff_mv", "valid", "reasons"]
    assert abs(float(figures["f0_ghz"]) * 1e9 / exact - 1) < 1e-3
    assert figures["valid"] == "1" and figures["reasons"] == "none" and figures["f_re_neg_ghz"] == "none"
    assert float(figures["vs_diff_mv"]) == pytest.approx(1.5)


def test_cli_invalid_setting_prints_no_f0(tmp_path):
    f, z = sweep()
    path = write_wrdata(tmp_path / "z.txt", (f, z))
    states = write_dc(tmp_path / "dc.txt", "symmetric 0.0\nup 1.388 0.1\ndown -1.388 -0.3\n")
    rc, out, err = run(path, "--dc", states)
    print(f"case cli latched:\n{out}")
    figures = figures_of(out)
    assert rc == 0 and figures["f0_ghz"] == "none" and figures["valid"] == "0"
    assert figures["reasons"] == "second_dc_state" and "reason = second_dc_state: " in out
    rc, out, err = run(path)
    assert rc == 0 and figures_of(out)["reasons"] == "dc_unknown" and figures_of(out)["vs_diff_mv"] == "none"


def test_cli_fails_on_bad_input(tmp_path):
    f, z = sweep()
    good = write_wrdata(tmp_path / "z.txt", (f, z))
    far = write_wrdata(tmp_path / "far.txt", (f[-30:-10], z[-30:-10]))
    for args, text in (((CASES / "text_line.txt",), "text_line.txt: line 3"),
                       ((CASES / "missing.txt",), "missing.txt: no such file"),
                       ((good, "--dc", write_dc(tmp_path / "two.txt", "symmetric 0\nup 1.4 0\n")),
                        "two.txt: no down state"),
                       ((good, "--dc", tmp_path / "nodc.txt"), "nodc.txt: no such file"),
                       ((good, "--fine", CASES / "nan.txt"), "nan.txt: line 4"),
                       ((good, "--fine", far), "over the limit"),
                       ((), "required")):
        rc, out, err = run(*args)
        print(f"case cli {[str(a) for a in args]}: rc {rc}, {err.strip().splitlines()[-1]}")
        assert rc == 1 and text in err and out == ""


# Capacitive band below f0

def band_sweep():
    f = [1e7, 2e7, 5e7, 1e8, 3e8, 1e9, 2e9, 3e9, 5e9, 1e10]
    im = [-4.0, -1.0, 0.0, 2.0, 4.0, 6.0, -1.0, -3.0, 2.0, -1.0]
    return np.array(f), np.array([complex(10.0, x) for x in im])


def test_band_top_is_the_last_non_positive_point_below_f0():
    print("case: Im Z <= 0 up to 50 MHz, then positive up to f0 near 1.5 GHz")
    f, z = band_sweep()
    assert zin.band_top(f, z, 1.5e9) == 5e7


def test_band_top_none_without_a_band():
    print("case: Im Z > 0 from the first point to f0 gives none")
    f, z = band_sweep()
    z[:3] = [complex(10.0, 1.0)] * 3
    assert zin.band_top(f, z, 1.5e9) is None


def test_band_top_without_f0_takes_the_whole_sweep():
    print("case: no f0, so the last point with Im Z <= 0 over the sweep")
    f, z = band_sweep()
    assert zin.band_top(f, z, None) == 1e10


def test_band_top_garbled_sweep_fails():
    print("case: a sweep with a frequency that does not rise fails")
    f, z = band_sweep()
    f[4] = f[3]
    with pytest.raises(ZinError, match="does not rise"):
        zin.band_top(f, z, 1.5e9)
