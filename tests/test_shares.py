# Mismatch share tests

import math
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "shares"
NETLIST = ROOT / "cells" / "active_inductor.spice"
sys.path.insert(0, str(ROOT / "analysis"))

import scan  # noqa: E402
import shares  # noqa: E402
from shares import ShareError  # noqa: E402

TINY = (CASES / "tiny.spice").read_text()
BAD = (CASES / "bad.spice").read_text()


def line_of(text, name):
    return next(line for line in text.splitlines() if line.split()[:1] == [name])


# Shifted netlists

def test_vt_shift_of_a_plain_device():
    print("case: +2 mV on XN1 (nmos) lowers its gate through Vshift_XN1, and +2 mV on XP1 (pmos) raises it")
    text = shares.shift_netlist(TINY, "XN1", "vt", 0.002)
    assert line_of(text, "XN1").split()[1:5] == ["a", "gshift_xn1", "vss", "vss"]
    assert line_of(text, "Vshift_XN1").split() == ["Vshift_XN1", "gshift_xn1", "vg", "dc", "-0.002"]
    text = shares.shift_netlist(TINY, "XP1", "vt", 0.002)
    assert line_of(text, "Vshift_XP1").split() == ["Vshift_XP1", "gshift_xp1", "b", "dc", "0.002"]
    assert text.index("Vshift_XP1") < text.index(".ends")


def test_vt_shift_of_a_diode_leaves_the_drain():
    print("case: XD1 has drain and gate on b, so only its gate moves to the new net")
    text = shares.shift_netlist(TINY, "XD1", "vt", 0.001)
    assert line_of(text, "XD1").split()[1:5] == ["b", "gshift_xd1", "vss", "vss"]
    assert line_of(text, "Vshift_XD1").split()[1:3] == ["gshift_xd1", "b"]


def test_l_shift():
    print("case: XP1 l=0.2u on a continuation line grows by 2 nm, and nothing else changes")
    text = shares.shift_netlist(TINY, "XP1", "l", 2e-9)
    words = line_of(text, "XP1").split()
    assert math.isclose(shares.spice_number(words[words.index("ng=2") - 1][2:]), 0.202e-6, rel_tol=1e-9)
    assert "w=4u" in words
    assert line_of(text, "XN1") == line_of(TINY, "XN1")


@pytest.mark.parametrize("text, device, kind, says", [
    (TINY, "XM9", "vt", "XM9: no such device"),
    (BAD, "XTWICE", "l", "XTWICE: found 2 times"),
    (BAD, "XNOGATE", "vt", "XNOGATE: no gate field"),
    (BAD, "XGARBLED", "l", "XGARBLED: l=about0.5u is not a number"),
    (TINY, "XN1", "tox", "XN1: unknown shift kind 'tox'"),
])
def test_bad_shift_fails(text, device, kind, says):
    print(f"case: {device} {kind} must fail with '{says}'")
    with pytest.raises(ShareError, match=says):
        shares.shift_netlist(text, device, kind, 1e-9)


def test_groups_of_the_tiny_netlist():
    print("case: one group per device, in netlist order")
    assert shares.groups(TINY) == [["XN1"], ["XD1"], ["XP1"]]


# Kit sigmas

def test_sigma_of_m3():
    print("case: M3 w=48u l=0.13u has 3.9 mV / sqrt(6.24) = 1.561 mV, and dl is 2 nm")
    line = "XM3 s1 g3 vss vss sg13_lv_nmos w=48u l=0.13u ng=12 m=1"
    assert shares.sigma_of(line, "vt") == pytest.approx(1.561e-3, abs=1e-6)
    assert shares.sigma_of(line, "l") == pytest.approx(2e-9)


def test_sigma_without_the_kit_fails(tmp_path, monkeypatch):
    print("case: PDK_ROOT at an empty folder, and a kit file without the nmos names")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ShareError, match="no such kit mismatch file"):
        shares.sigma_of(line_of(TINY, "XN1"), "vt")
    with pytest.raises(ShareError, match="no number for sg13g2_lv_nmos_delvto_mm"):
        shares.sigma_of(line_of(TINY, "XN1"), "vt", kit=CASES / "nokit_mismatch.lib")


# Root-sum-square and shares

@pytest.mark.parametrize("order", [1, -1])
def test_rss_and_shares(order):
    print(f"case: 3 and 4 % on XA and 0 % on XB add to 5 %, in {'netlist' if order > 0 else 'reverse'} order")
    items = [(("XA", "vt"), 3.0), (("XA", "l"), -4.0), (("XB", "vt"), 0.0)][::order]
    table = dict(items)
    assert shares.rss(table.values()) == pytest.approx(5.0)
    assert shares.shares(table) == pytest.approx({"XA": 100.0, "XB": 0.0})
    table = dict([(("XA", "vt"), 1.0), (("XB", "l"), 3.0)][::order])
    assert shares.shares(table) == pytest.approx({"XA": 10.0, "XB": 90.0})


def test_shares_of_nothing_fail():
    print("case: no shift moved f0")
    with pytest.raises(ShareError, match="no variance"):
        shares.shares({("XA", "vt"): 0.0})


# ngspice

def test_m3_threshold_lowers_f0(tmp_path):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set, so ngspice has no models"

    # Hand estimate
    # At tt, V_G 1.01 V, V_ctrl 1.08 V and a 30 mV drop, M3 carries about 265 uA with gm/I about 15 /V.
    # A 10 mV higher threshold cuts its current by gm/I * dVT, about 15%. Only one half of the pair moves,
    # and to first order the differential port sees the mean of both halves, so about 7.5%. f0 goes as
    # sqrt(gm_a gm_b) / C with gm near sqrt(I), so f0 goes as sqrt(I) and drops by about 3.8%.
    estimate_pct = -0.5 * 0.5 * 15 * 0.010 * 100

    text, params = shares.study_netlist(NETLIST.read_text())
    folder = tmp_path / "run"
    deck = shares.shift_deck(folder / "study.spice", scan.WELLS, scan.read_corner("tt"), (1.01, 1.08, 0.03),
                             [([("sh_xm3", 0.010)], [])], params)
    stdout = shares.run_ngspice(folder, "shifts.sp", {"study.spice": text, "shifts.sp": deck})
    (nominal, shifted), _, _ = shares.read_runs(folder, stdout, ["the nominal run", "XM3 +10 mV"])
    change_pct = 100 * (shifted / nominal - 1)
    print(f"case: M3 +10 mV moves f0 from {nominal / 1e9:.5f} to {shifted / 1e9:.5f} GHz ({change_pct:+.3f}%), "
          f"hand estimate {estimate_pct:+.2f}%")
    assert estimate_pct * 2 < change_pct < estimate_pct / 2


def test_samples_repeat_with_their_seed(tmp_path):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set, so ngspice has no models"
    corner, setting = scan.read_corner("tt"), (1.01, 1.08, 0.03)
    runs = []
    for name in ("first", "second"):
        deck = shares.sample_deck(NETLIST, scan.WELLS, corner, setting, 2, 5)
        stdout = shares.run_ngspice(tmp_path / name, "samples.sp", {"samples.sp": deck})
        runs.append(shares.read_runs(tmp_path / name, stdout, ["sample 0", "sample 1"])[0])
    print(f"case: two runs of seed 5 give f0 {[round(f / 1e9, 6) for f in runs[0]]} and "
          f"{[round(f / 1e9, 6) for f in runs[1]]} GHz")
    assert runs[0] == runs[1]
    assert runs[0][0] != runs[0][1]
