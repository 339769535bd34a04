# Control-box scan tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "scan"
sys.path.insert(0, str(ROOT / "analysis"))

import scan  # noqa: E402
from scan import ScanError  # noqa: E402


def item(setting, valid=True, f0=2e9, q=None, idd=1.0, gate=0.1, vs_diff=0.0, vds1=0.5, sag=0.5, band=None):
    return {"setting": list(setting), "valid": valid, "f0_hz": f0, "q_2ghz": q, "idd_ma": idd,
            "vgate_err_mv": gate, "vs_diff_mv": vs_diff, "vds1_v": vds1, "g3_sag_mv": sag, "band_top_hz": band,
            "reasons": []}


# Control ranges

def test_controls_of_the_project():
    print("case: benches/controls.inc reads and every range rises")
    controls = scan.read_controls()
    assert controls["vg_min"] < controls["vg_max"]
    assert controls["vl_drop_min"] >= 0


@pytest.mark.parametrize("name, says", [
    ("missing_vg_max.inc", "missing vg_max"),
    ("falling_range.inc", "vctrl_min = 1.0 is not below vctrl_max = 0.5"),
    ("garbled_value.inc", "vg_min = 0.8x is not a number"),
    ("garbled_line.inc", "cannot read"),
    ("vl_above_vdd.inc", "puts V_L above vdd"),
])
def test_bad_controls_fail(name, says):
    print(f"case: {name} must fail with '{says}'")
    with pytest.raises(ScanError, match=says):
        scan.read_controls(CASES / name)


def test_missing_controls_file_fails():
    print("case: a missing controls file fails")
    with pytest.raises(ScanError, match="cannot read"):
        scan.read_controls(CASES / "no_such_file.inc")


def test_unknown_corner_fails():
    print("case: a corner that the specification does not name fails")
    with pytest.raises(ScanError, match="corner nokit is not in"):
        scan.read_corner("nokit")


def test_corner_from_the_specification():
    print("case: ss reads as the kit's ss models at 1.08 V and 125 C")
    assert scan.read_corner("ss") == ("ss", 1.08, 125.0)



def test_spec_limit_of_the_specification():
    print("case: f0_low reads its max of 1.0 GHz and f0_high its min of 3.0 GHz from the specification")
    assert scan.read_spec_limit("f0_low", "max") == 1.0
    assert scan.read_spec_limit("f0_high", "min") == 3.0


@pytest.mark.parametrize("text, name, bound, says", [
    ('[[spec]]\nname = "f0_low"\nmax = 1.0\n', "nokit", "max", "0 \\[\\[spec\\]\\] rows are named nokit"),
    ('[[spec]]\nname = "a"\nmax = 1\n[[spec]]\nname = "a"\nmax = 2\n', "a", "max", "2 \\[\\[spec\\]\\] rows"),
    ('[[spec]]\nname = "a"\nmax = 1.0\n', "a", "min", "the min of spec row a is None"),
    ('[[spec]]\nname = "a"\nmax = "1.0"\n', "a", "max", "is '1.0', not a number"),
    ('[[spec]]\nname = "a"\nmax = true\n', "a", "max", "is True, not a number"),
    ('[[spec]\nname = "a"\n', "a", "max", "cannot read the limits"),
    ('[[spec]]\nname = "a"\nmax = 1.0\n', "a", "typ", "neither min nor max"),
])
def test_bad_spec_limit_fails(tmp_path, text, name, bound, says):
    print(f"case: spec limit {name} {bound} of a bad limits file fails with {says!r}")
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(ScanError, match=says):
        scan.read_spec_limit(name, bound, path)


def test_missing_limits_file_fails(tmp_path):
    print("case: a missing limits file fails")
    with pytest.raises(ScanError, match="cannot read the limits"):
        scan.read_spec_limit("f0_low", "max", tmp_path / "no_such_file.toml")


# Grid

def test_vl_axis_steps_at_most_5_mv_with_both_ends():
    print("case: a 30 mV range gives 7 points, a 32 mV range 8, both ends included")
    assert scan.vl_axis(0.010, 0.040) == [0.01, 0.015, 0.02, 0.025, 0.03, 0.035, 0.04]
    drops = scan.vl_axis(0.010, 0.042)
    assert drops[0] == 0.01 and drops[-1] == 0.042 and len(drops) == 8
    assert max(b - a for a, b in zip(drops, drops[1:])) <= 0.005 + 1e-12


def test_grid_holds_the_range_ends():
    print("case: the 5 x 5 grid holds the four range corners")
    controls = {"vg_min": 0.8, "vg_max": 1.08, "vctrl_min": 0.0, "vctrl_max": 1.08,
                "vl_drop_min": 0.01, "vl_drop_max": 0.03}
    settings = scan.grid(controls)
    assert len(settings) == 5 * 5 * 5
    for vg in (0.8, 1.08):
        for vctrl in (0.0, 1.08):
            assert (vg, vctrl, 0.01) in settings and (vg, vctrl, 0.03) in settings


def test_grid_of_four_points_fails():
    print("case: an axis of 4 points, one short of 5, fails")
    with pytest.raises(ScanError, match="at least 5 points"):
        scan.axis(0.8, 1.08, 4)


# Edges and extremes

@pytest.mark.parametrize("order", [1, -1])
def test_edge_is_the_last_valid_drop_before_the_first_invalid(order):
    print(f"case: edge along V_L, records in {'rising' if order > 0 else 'falling'} order")
    records = [item((1.0, 0.5, 0.00)), item((1.0, 0.5, 0.05)), item((1.0, 0.5, 0.10), valid=False),
               item((1.0, 0.5, 0.15))]
    assert scan.edges(records[::order]) == {(1.0, 0.5): 0.05}


def test_edge_none_when_the_first_drop_is_invalid():
    print("case: no valid setting at the top of V_L gives no edge")
    assert scan.edges([item((1.0, 0.5, 0.0), valid=False), item((1.0, 0.5, 0.05))]) == {(1.0, 0.5): None}


@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_extremes_over_valid_settings_only(order):
    print(f"case: extremes skip an invalid setting, records in order {order}")
    records = [item((0.8, 0.0, 0.01), f0=1.0e9, q=2.0, idd=0.2),
               item((1.08, 0.0, 0.01), f0=3.0e9, q=4.0, idd=1.3, gate=0.4, vs_diff=1.0),
               item((1.08, 1.08, 0.01), valid=False, f0=5.0e9, q=9.0, idd=1.2, vds1=0.3)]
    total = scan.summary(records[::order])
    assert total["bad_settings"] == 1
    assert total["f0_min_hz"] == 1.0e9 and total["f0_max_hz"] == 3.0e9
    assert total["q_2ghz_best"] == 4.0 and total["q_2ghz_best_setting"] == [1.08, 0.0, 0.01]
    assert total["idd_max_ma"] == 1.3 and total["vgate_err_max_mv"] == 0.4 and total["vs_diff_max_mv"] == 1.0
    assert total["vds1_min_v"] == 0.3


@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_the_largest_sag_and_band_over_every_setting(order):
    print(f"case: g3 sag and band top are the largest of all settings, invalid ones too, order {order}")
    records = [item((0.8, 0.0, 0.01), sag=2.0, band=5e6),
               item((1.08, 0.0, 0.01), sag=-1.0, band=None),
               item((1.08, 1.08, 0.01), valid=False, sag=30.0, band=1.2e8)]
    total = scan.summary(records[::order])
    assert total["g3_sag_max_mv"] == 30.0 and total["band_top_max_hz"] == 1.2e8


def test_summary_band_none_when_no_setting_has_a_band():
    print("case: no capacitive band at any setting gives none")
    total = scan.summary([item((0.8, 0.0, 0.01)), item((1.0, 0.0, 0.01))])
    assert total["band_top_max_hz"] is None
    assert "band_top_max_mhz = none" in scan.show(dict(total, corner="tt", f0_min_f0_refined_hz=None,
                                                        f0_max_f0_refined_hz=None))


def test_record_sag_is_the_larger_of_g3_and_g4():
    print("case: the sag of a setting is vb3 less the lower of g3 and g4")
    f = sorted(set([10 ** (k / 20) for k in range(140, 201)] + [2e9]))
    z = [complex(10.0, 50.0 * (1 - (x / 3e9) ** 2)) for x in f]
    state = dict.fromkeys(scan.DC_FIELDS, 0.0)
    state.update(vinp_v=1.1, vinn_v=1.1, vs1_v=0.4, vs2_v=0.4, vg1_v=0.8, vg2_v=0.8, vvb3_v=0.50, vg3_v=0.49,
                 vg4_v=0.47)
    states = {"symmetric": 0.0, "up": 0.0, "down": 0.0, "up_forced": 1.0, "down_forced": -1.0}
    figures = scan.record((0.8, 0.0, 0.05), f, z, state, states)
    assert figures["g3_sag_mv"] == pytest.approx(30.0)


# ngspice output

def dc_line(index):
    return f"dc {index} " + " ".join(["0.001"] * len(scan.DC_FIELDS))


def test_dc_lines_read():
    print("case: one DC line and a done line per setting")
    text = "\n".join([dc_line(0), "done 0", dc_line(1), "done 1"])
    states = scan.parse_dc(text, 2)
    assert sorted(states) == [0, 1] and states[1]["idd_a"] == 0.001


def test_dc_line_garbled_fails():
    print("case: a DC line with a word for a number fails")
    text = "\n".join([dc_line(0).replace("0.001", "nope", 1), "done 0"])
    with pytest.raises(ScanError, match="cannot read DC line"):
        scan.parse_dc(text, 1)


def test_dc_line_short_fails():
    print("case: a DC line one field short fails")
    text = "\n".join([dc_line(0).rsplit(" ", 1)[0], "done 0"])
    with pytest.raises(ScanError, match="cannot read DC line"):
        scan.parse_dc(text, 1)


def test_dc_line_missing_fails():
    print("case: a finished setting without its DC line fails")
    with pytest.raises(ScanError, match="setting 1: the symmetric op printed no DC line"):
        scan.parse_dc("\n".join([dc_line(0), "done 0", "done 1"]), 2)


def test_dc_line_twice_fails():
    print("case: two DC lines for one setting fail")
    with pytest.raises(ScanError, match="setting 0: two DC lines"):
        scan.parse_dc("\n".join([dc_line(0), dc_line(0), "done 0"]), 1)


def test_run_cut_short_fails():
    print("case: ngspice output that stops before the last setting fails")
    text = "\n".join([dc_line(0), "done 0"])
    with pytest.raises(ScanError, match="before setting 1 of 2"):
        scan.parse_dc(text, 2)


def test_deck_loops_in_one_run_with_one_thread():
    print("case: the deck holds every setting, the DC-state search each, and one thread")
    settings = [(0.8, 0.0, 0.01), (1.08, 1.08, 0.04)]
    text = scan.deck(ROOT / "cells" / "active_inductor.spice", ("tt", 1.2, 25.0), settings)
    elements, commands = scan.dc_search()
    assert "set num_threads=1" in text
    assert text.count("\nop\n") == len(settings)
    assert text.count("dc Idc_force 2m 0 -200u") == len(settings) and text.count("dc Idc_force -2m 0 200u") == 2
    assert "set dc_file = dc_00001.txt" in text and elements[0] in text.splitlines()
    assert text.count("ac lin 1 2e9 2e9") == len(settings)


def test_search_file_read():
    print("case: benches/dc_states.inc gives one forcing element and the commands of its control block")
    elements, commands = scan.dc_search()
    assert elements == ["Idc_force xdut.s2 xdut.s1 dc 0"]
    assert commands[0].startswith("echo") and commands[-2] == "let dc_diff = v(xdut.s1) - v(xdut.s2)"


@pytest.mark.parametrize("text, says", [
    ("* search\nIdc_force a b dc 0\n.control\nop\n", "one closed .control block"),
    ("* search\n.control\nop\n.endc\n", "one closed .control block"),
    ("* search\nIdc_force a b dc 0\n", "one closed .control block"),
])
def test_bad_search_file_fails(tmp_path, text, says):
    path = tmp_path / "search.inc"
    path.write_text(text)
    print(f"case: search file {text!r}")
    with pytest.raises(ScanError, match=says):
        scan.dc_search(path)


def test_search_file_without_title_keeps_its_first_element(tmp_path):
    print("case: an include that begins with its element, as .include allows, keeps that element")
    path = tmp_path / "search.inc"
    path.write_text("Idc_force a b dc 0\n.control\nop\n.endc\n")
    assert scan.dc_search(path) == (["Idc_force a b dc 0"], ["op"])


def test_missing_search_file_fails(tmp_path):
    print("case: a missing search file fails")
    with pytest.raises(ScanError, match="nosearch.inc: cannot read"):
        scan.dc_search(tmp_path / "nosearch.inc")



@pytest.mark.parametrize("text, says", [
    ("row = [1, 2]\n", "row 1 is not a table"),
    ('[[row]]\ncorner = "tt"\nvg = 1.0\n[[row]]\ncorner = "nokit"\nvg = 1.0\n',
     "row 2: corner 'nokit' is not one of tt"),
    ('[[row]]\ncorner = "tt"\nvg = nan\n', "row 1: vg = nan is not a number"),
])
def test_tables_of_a_rows_file_are_checked(tmp_path, text, says):
    print(f"case: a rows file that fails with '{says}'")
    path = tmp_path / "rows.toml"
    path.write_text(text)
    with pytest.raises(ScanError, match=says):
        scan.read_tables(path, "row", ("corner", "vg"), ("tt",), ScanError, "rows", "tt")


def test_tables_of_a_rows_file_are_returned_with_their_keys(tmp_path):
    print("case: two good rows come back in order")
    path = tmp_path / "rows.toml"
    path.write_text('[[row]]\ncorner = "tt"\nvg = 1.0\n[[row]]\ncorner = "tt"\nvg = 0.5\n')
    rows = scan.read_tables(path, "row", ("corner", "vg"), ("tt",), ScanError, "rows", "tt")
    assert rows == [{"corner": "tt", "vg": 1.0}, {"corner": "tt", "vg": 0.5}]
