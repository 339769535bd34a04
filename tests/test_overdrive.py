# Overdrive figure and row tests

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "overdrive"
sys.path.insert(0, str(ROOT / "analysis"))

import overdrive  # noqa: E402
import transient  # noqa: E402
from overdrive import OverdriveError  # noqa: E402
from transient import TransientError  # noqa: E402

REST_V = 0.98
DRIVE_END = overdrive.DRIVE_START + 2 * overdrive.DRIVE_EDGE + 10e-6
LENGTH = 1e-3
STEP = 100e-9
GOOD_ROW = {"corner": "ss", "vg": 1.08, "vctrl": 0.0, "vl_drop": 0.08, "current_ma": 0.5, "width_us": 10,
            "record_us": 1000}


def record(inp=None, inn=None):
    """Ports at rest, split by 0.6 V during the drive, then the given offsets from the rest voltage."""
    t = np.arange(round(LENGTH / STEP) + 1) * STEP
    split = np.where((t >= overdrive.DRIVE_START) & (t <= DRIVE_END), 0.3, 0.0)
    v_inp = REST_V + split + (np.zeros_like(t) if inp is None else inp(t))
    v_inn = REST_V - split + (np.zeros_like(t) if inn is None else inn(t))
    return t, v_inp, v_inn


def figures(inp=None, inn=None):
    return overdrive.figures(*record(inp, inn), DRIVE_END)


def after(value, start=DRIVE_END):
    """value from start on, zero before."""
    return lambda t: np.where(t > start, value, 0.0)


def wiggle(height, at=0.7e-3, width=20e-6):
    """One bump of the given height at a time of the second half."""
    return lambda t: height * np.clip(1 - np.abs(t - at) / (width / 2), 0, None)


def toml_value(value):
    if isinstance(value, bool):
        return str(value).lower()
    return f'"{value}"' if isinstance(value, str) else repr(value)


def write_rows(path, *rows):
    text = []
    for row in rows:
        text.append("[[overdrive]]")
        text += [f"{key} = {toml_value(value)}" for key, value in row.items()]
    path.write_text("\n".join(text) + "\n")
    return path


# Figures

def test_a_quiet_return_meets_every_rule():
    print("case: the ports split by 0.6 V and come straight back")
    result = figures()
    assert result["drive_mv"] == pytest.approx(600, rel=1e-9)
    assert result["back_mv"] == pytest.approx(0, abs=1e-9)
    assert result["turns"] == 0
    assert overdrive.misses(result) == []


@pytest.mark.parametrize("offset_mv, missed", [(1.99, False), (2.01, True)])
def test_back_is_judged_just_inside_and_just_past_its_limit(offset_mv, missed):
    print(f"case: inp ends {offset_mv} mV above its rest voltage")
    result = figures(inp=after(offset_mv * 1e-3))
    assert result["back_mv"] == pytest.approx(offset_mv, rel=1e-6)
    assert ("back" in overdrive.misses(result)) is missed


@pytest.mark.parametrize("port", ["inp", "inn"])
def test_back_takes_the_port_further_from_rest(port):
    print(f"case: {port} ends 5 mV off and the other port 1 mV off")
    far, near = after(5e-3), after(-1e-3)
    result = figures(inp=far, inn=near) if port == "inp" else figures(inp=near, inn=far)
    assert result["back_mv"] == pytest.approx(5, rel=1e-6)


def test_back_reads_the_whole_last_tenth_not_only_the_end():
    print("case: inp is 3 mV off at 95% of the record and back at the end")
    result = figures(inp=wiggle(3e-3, at=0.95e-3))
    assert result["back_mv"] == pytest.approx(3, rel=1e-3)
    assert "back" in overdrive.misses(result)


@pytest.mark.parametrize("height_mv, turns", [(0.9, 0), (1.1, 1)])
def test_a_bump_in_the_second_half_turns_only_past_the_band(height_mv, turns):
    print(f"case: one bump of {height_mv} mV on inp at 700 us")
    result = figures(inp=wiggle(height_mv * 1e-3))
    assert result["turns"] == turns
    assert ("turns" in overdrive.misses(result)) is (turns > 0)


def test_a_bump_in_the_first_half_is_no_turn():
    print("case: one bump of 50 mV on inp at 300 us")
    assert figures(inp=wiggle(50e-3, at=0.3e-3))["turns"] == 0


@pytest.mark.parametrize("port", ["inp", "inn"])
def test_turns_take_the_port_that_turns_more(port):
    print(f"case: {port} swings 0.9 V every 22 us and the other port once")
    swing = lambda t: np.where(t > DRIVE_END, 0.45 * np.sign(np.sin(2 * math.pi * t / 44e-6)), 0.0)
    once = wiggle(5e-3)
    result = figures(inp=swing, inn=once) if port == "inp" else figures(inp=once, inn=swing)
    assert result["turns"] >= 20
    assert overdrive.misses(result) == ["back", "turns"]


def test_a_slow_creep_back_is_no_turn():
    print("case: inp creeps back from 10 mV with a 150 us time constant")
    creep = lambda t: np.where(t > DRIVE_END, 10e-3 * np.exp(-(t - DRIVE_END) / 150e-6), 0.0)
    result = figures(inp=creep)
    assert result["turns"] == 0
    assert result["back_mv"] == pytest.approx(10 * math.exp(-(0.9e-3 - DRIVE_END) / 150e-6), rel=1e-3)


@pytest.mark.parametrize("split_v, missed", [(0.0999, True), (0.1001, False)])
def test_a_weak_drive_is_a_miss(split_v, missed):
    print(f"case: the drive splits the ports by {split_v * 1e3:g} mV")
    t, v_inp, v_inn = record()
    inside = (t >= overdrive.DRIVE_START) & (t <= DRIVE_END)
    v_inp = np.where(inside, REST_V + split_v / 2, REST_V)
    v_inn = np.where(inside, REST_V - split_v / 2, REST_V)
    result = overdrive.figures(t, v_inp, v_inn, DRIVE_END)
    assert ("drive" in overdrive.misses(result)) is missed


def test_rest_is_read_just_before_the_drive():
    print("case: the ports settle from 1.0 V to 0.98 V before the drive")
    t, v_inp, v_inn = record()
    early = t < overdrive.DRIVE_START / 2
    v_inp, v_inn = np.where(early, 1.0, v_inp), np.where(early, 1.0, v_inn)
    result = overdrive.figures(t, v_inp, v_inn, DRIVE_END)
    assert result["rest_inp_v"] == pytest.approx(REST_V)
    assert result["back_mv"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("case, says", [
    ("nan", "not finite"),
    ("short", "before twice the drive's end"),
    ("late", "no sample before the drive"),
    ("lengths", "one length"),
])
def test_a_bad_record_fails(case, says):
    print(f"case: a record that is {case}")
    t, v_inp, v_inn = record()
    drive_end = DRIVE_END
    if case == "nan":
        v_inn = v_inn.copy()
        v_inn[len(t) // 2] = math.nan
    elif case == "short":
        keep = t < 1.5 * DRIVE_END
        t, v_inp, v_inn = t[keep], v_inp[keep], v_inn[keep]
    elif case == "late":
        keep = t >= overdrive.DRIVE_START
        t, v_inp, v_inn = t[keep], v_inp[keep], v_inn[keep]
    else:
        v_inn = v_inn[:-1]
    with pytest.raises(TransientError, match=says):
        overdrive.figures(t, v_inp, v_inn, drive_end)


@pytest.mark.parametrize("name, says", [
    ("garbled.txt", "line 3"),
    ("missing.txt", "missing.txt"),
])
def test_a_bad_wave_file_fails(name, says):
    print(f"case: the wave file {name}")
    with pytest.raises(TransientError, match=says):
        transient.read_wave(CASES / name)


# Rows

def test_the_committed_rows_are_read():
    rows = overdrive.read_rows()
    print(f"case: benches/overdrive.toml holds {len(rows)} rows")
    assert rows[0] == GOOD_ROW


@pytest.mark.parametrize("change, says", [
    ({"corner": "nokit"}, "corner 'nokit' is not one of"),
    ({"vg": "high"}, "vg = 'high' is not a number"),
    ({"record_us": True}, "record_us = True is not a number"),
    ({"current_ma": 0.0}, "a current other than 0"),
    ({"width_us": -1.0}, "a positive width"),
    ({"record_us": 20}, "ends before twice the drive's end"),
    ({"seed": 1}, "unknown key seed"),
])
def test_a_bad_row_fails_and_names_it(tmp_path, change, says):
    print(f"case: a row with {change}")
    row = dict(GOOD_ROW, **change)
    path = write_rows(tmp_path / "rows.toml", GOOD_ROW, row)
    with pytest.raises(OverdriveError, match=f"overdrive 2.*{says}"):
        overdrive.read_rows(path)


def test_a_row_without_a_key_fails(tmp_path):
    print("case: a row without width_us")
    row = {key: value for key, value in GOOD_ROW.items() if key != "width_us"}
    with pytest.raises(OverdriveError, match="overdrive 1 has no width_us"):
        overdrive.read_rows(write_rows(tmp_path / "rows.toml", row))


@pytest.mark.parametrize("text, says", [("", "no \\[\\[overdrive\\]\\] row"), ("[[overdrive]\n", "cannot read"),
                                        ("overdrive = 3\n", "overdrive is not a list")])
def test_an_empty_or_garbled_rows_file_fails(tmp_path, text, says):
    print(f"case: a rows file holding {text!r}")
    path = tmp_path / "rows.toml"
    path.write_text(text)
    with pytest.raises(OverdriveError, match=says):
        overdrive.read_rows(path)


def test_a_missing_rows_file_fails(tmp_path):
    print("case: no rows file")
    with pytest.raises(OverdriveError, match="nothing.toml: cannot read"):
        overdrive.read_rows(tmp_path / "nothing.toml")


# Deck

def test_the_deck_drives_inp_from_inn_and_records_both_ports():
    print("case: the deck of the first row")
    text = overdrive.deck("cells/active_inductor.spice", ("ss", 1.08, 125.0), GOOD_ROW)
    lines = text.splitlines()
    assert "idrive inn inp pulse(0 0.5m 1e-06 1e-08 1e-08 1e-05 1)" in lines
    assert "set num_threads=1" in lines
    assert "tran 1e-08 0.001 0 1e-07" in lines
    assert "wrdata overdrive.txt v(inp) v(inn)" in lines
    assert not any(line.startswith("option method") for line in lines)
    assert "option method=gear" in overdrive.deck("x.spice", ("ss", 1.08, 125.0), GOOD_ROW, method="gear")
