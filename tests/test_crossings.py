# Crossings tests

import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "crossings"
sys.path.insert(0, str(ROOT / "analysis"))

import crossings  # noqa: E402
from crossings import CrossingsError  # noqa: E402

# Fake scan that writes the tt case as the summary of its corner
FAKE_SCAN = """
import json, sys
from pathlib import Path
case, corner, folder = sys.argv[1:4]
if corner == "fs_hot" and "fail_fs_hot" in sys.argv:
    print("scan fs_hot: no convergence")
    sys.exit(3)
summary = json.loads(Path(case).read_text())
summary["corner"] = corner
Path(folder).mkdir(parents=True)
(Path(folder) / "summary.json").write_text(json.dumps(summary))
print(f"scan {corner}: fake")
"""


def case(name):
    return json.loads((CASES / name).read_text())


def make_scans(folder, changes=None):
    """A summary.json for every corner, from the cases or the tt case moved to the corner, with changes."""
    changes = changes or {}
    for corner in crossings.CORNERS:
        if (CASES / f"{corner}.json").exists():
            summary = case(f"{corner}.json")
        else:
            summary = case("tt.json")
            process, vdd, temp = crossings.scan.read_corner(corner)
            summary.update(corner=corner, process=process, vdd_v=vdd, temp_c=temp)
        summary.update(changes.get(corner, {}))
        (folder / corner).mkdir(parents=True, exist_ok=True)
        (folder / corner / "summary.json").write_text(json.dumps(summary))
    return folder


class Place:
    """The netlist, scans, record and report of one test."""

    def __init__(self, tmp_path):
        self.netlist = tmp_path / "cells" / "active_inductor.spice"
        self.netlist.parent.mkdir()
        self.netlist.write_text("* active inductor\n.subckt active_inductor inp inn\n.ends\n")
        self.scans = tmp_path / "scans"
        self.out = tmp_path / "run"
        self.record = tmp_path / "docs" / "crossings.json"
        self.report = tmp_path / "docs" / "crossings.md"

    def run(self, label="one", note="", source="scans", **options):
        source = self.scans if source == "scans" else source
        return crossings.run(label, self.netlist, record=self.record, report=self.report, source=source,
                             note=note, **options)

    def files(self):
        return [path.read_bytes() if path.exists() else None for path in (self.record, self.report)]


@pytest.fixture
def place(tmp_path):
    return Place(tmp_path)


class FakeKick:
    """Stands in for kick.run_kick: the figures of settled kicks, or of those that a test sets."""

    def __init__(self):
        self.calls = []
        self.figures = {}

    def __call__(self, netlist, corner, setting, folder, *args):
        self.calls.append((corner, setting))
        figures = self.figures.get(corner, {"first_peak_v": 0.042, "settle_ns": 3.2, "settled": True,
                                            "length_ns": 100.0})
        if isinstance(figures, Exception):
            raise figures
        return figures


@pytest.fixture(autouse=True)
def fake_kick(monkeypatch):
    fake = FakeKick()
    monkeypatch.setattr(crossings.kick, "run_kick", fake)
    return fake


def table_rows(text, label):
    """The cells of a label's table, by corner and column."""
    section = text.split(f"\n## {label}\n", 1)[1].split("\n## ", 1)[0]
    rows = {}
    for line in section.splitlines():
        if not line.startswith("| ") or line.startswith("| corner "):
            continue
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        # Skip the rows of the kick table, which has fewer columns
        if len(cells) == len(crossings.COLUMNS):
            rows[cells[0]] = dict(zip(crossings.COLUMNS, cells))
    return rows


def row(**changes):
    values = {"process": "tt", "vdd_v": 1.2, "temp_c": 25.0, "settings": 325, "bad_settings": 0,
              "f0_min_ghz": 0.9, "f0_max_ghz": 4.0, "idd_max_ma": 1.0, "edges_mv": {}}
    values.update(changes)
    return values


# Limits

@pytest.mark.parametrize("changes, tt_idd, expected", [
    ({"f0_min_ghz": 1.0}, None, []),
    ({"f0_min_ghz": 1.001}, None, ["f0_low"]),
    ({"f0_min_ghz": None}, None, ["f0_low"]),
    ({"f0_max_ghz": 3.0}, None, []),
    ({"f0_max_ghz": 2.999}, None, ["f0_high"]),
    ({"f0_max_ghz": None}, None, ["f0_high"]),
    ({"idd_max_ma": 3.0}, None, []),
    ({"idd_max_ma": 3.001}, None, ["idd"]),
    ({"idd_max_ma": 0.5}, 1.0, []),
    ({"idd_max_ma": 0.499}, 1.0, ["idd/tt"]),
    ({"idd_max_ma": 2.0}, 1.0, []),
    ({"idd_max_ma": 2.001}, 1.0, ["idd/tt"]),
    ({"bad_settings": 0}, None, []),
    ({"bad_settings": 1}, None, ["bad"]),
    ({"bad_settings": 2, "f0_min_ghz": None, "f0_max_ghz": None, "idd_max_ma": 3.5}, 1.0,
     ["bad", "f0_low", "f0_high", "idd", "idd/tt"]),
])
def test_limit_met_at_its_bound_and_missed_past_it(changes, tt_idd, expected):
    print(f"case: {changes} against tt idd {tt_idd} misses {expected or 'nothing'}")
    assert crossings.misses(row(**changes), tt_idd) == expected


@pytest.mark.parametrize("tt, other, expected", [
    ({}, {"f0_min_hz": 1.0e9}, "-"),
    ({}, {"f0_min_hz": 1.001e9}, "f0_low"),
    ({}, {"f0_max_hz": 3.0e9}, "-"),
    ({}, {"f0_max_hz": 2.999e9}, "f0_high"),
    ({"idd_max_ma": 1.5}, {"idd_max_ma": 3.0}, "-"),
    ({"idd_max_ma": 1.5}, {"idd_max_ma": 3.001}, "idd, idd/tt"),
    ({}, {"idd_max_ma": 0.5}, "-"),
    ({}, {"idd_max_ma": 0.499}, "idd/tt"),
    ({}, {"idd_max_ma": 2.0}, "-"),
    ({}, {"idd_max_ma": 2.001}, "idd/tt"),
    ({}, {"bad_settings": 1}, "bad"),
    ({}, {"f0_min_hz": 0.99e9, "f0_min_f0_refined_hz": 1.01e9}, "f0_low"),
    ({}, {"f0_min_hz": 1.01e9, "f0_min_f0_refined_hz": 0.99e9}, "-"),
    ({}, {"f0_max_hz": 3.1e9, "f0_max_f0_refined_hz": 2.9e9}, "f0_high"),
    ({}, {"f0_min_hz": 1.01e9, "f0_min_f0_refined_hz": None}, "f0_low"),
])
def test_limits_from_the_summaries(place, tt, other, expected):
    print(f"case: tt {tt}, tt_hot {other} gives misses {expected}")
    make_scans(place.scans, {"tt": tt, "tt_hot": other})
    place.run()
    assert table_rows(place.report.read_text(), "one")["tt_hot"]["misses"] == expected


def test_misses_take_min_and_max_each_from_its_own_key(place):
    print("case: sf_cold spans 0.9 to 2.5 GHz and fs_hot 1.5 to 3.5 GHz, so each misses the other limit")
    make_scans(place.scans, {"sf_cold": {"f0_min_hz": 0.9e9, "f0_max_hz": 2.5e9},
                             "fs_hot": {"f0_min_hz": 1.5e9, "f0_max_hz": 3.5e9},
                             "tt_hot": {"idd_max_ma": 1.5}, "tt_cold": {"idd_max_ma": 0.8}})
    place.run()
    rows = table_rows(place.report.read_text(), "one")
    assert rows["sf_cold"]["f0 range (GHz)"] == "0.90 to 2.50" and rows["sf_cold"]["misses"] == "f0_high"
    assert rows["fs_hot"]["f0 range (GHz)"] == "1.50 to 3.50" and rows["fs_hot"]["misses"] == "f0_low"
    assert rows["tt_hot"]["idd / tt"] == "1.50" and rows["tt_cold"]["idd / tt"] == "0.80"


def test_table_of_the_cases(place):
    print("case: the tt, ff_hot and ss_cold cases read into the record and the table")
    make_scans(place.scans)
    book = place.run()
    ff_hot = book["one"]["corners"]["ff_hot"]
    assert ff_hot["f0_min_ghz"] == 2.778492 and ff_hot["f0_max_ghz"] == 5.689953
    assert ff_hot["edges_mv"] == {"vg=0.8 vctrl=0.0": 95.0, "vg=0.8 vctrl=1.08": 95.0,
                                  "vg=1.08 vctrl=0.0": None, "vg=1.08 vctrl=1.08": None}
    rows = table_rows(place.report.read_text(), "one")
    assert list(rows) == list(crossings.CORNERS)
    assert rows["tt"] == {"corner": "tt", "process": "tt", "VDD (V)": "1.20", "T (°C)": "25",
                          "bad settings": "0 of 325", "f0 range (GHz)": "0.90 to 4.00", "idd max (mA)": "1.00",
                          "idd / tt": "1.00", "edges at V_G max (mV)": "90, 85", "g3 sag (mV)": "1.5",
                          "band top (MHz)": "none", "misses": "-"}
    assert rows["ff_hot"]["misses"] == "bad, f0_low, idd, idd/tt"
    assert rows["ff_hot"]["f0 range (GHz)"] == "2.78 to 5.69" and rows["ff_hot"]["idd / tt"] == "4.80"
    assert rows["ss_cold"]["f0 range (GHz)"] == "none" and rows["ss_cold"]["T (°C)"] == "-40"
    assert rows["ss_cold"]["misses"] == "bad, f0_low, f0_high, idd/tt"
    assert rows["ff_hot"]["g3 sag (mV)"] == "0.2" and rows["ff_hot"]["band top (MHz)"] == "45.0"
    assert rows["ss_cold"]["g3 sag (mV)"] == "not run" and rows["ss_cold"]["band top (MHz)"] == "not run"


def test_garbled_rb_figure_fails(place):
    print("case: a g3 sag that is a word fails and leaves the record as it was")
    make_scans(place.scans, {"ff_hot": {"g3_sag_max_mv": "high"}})
    with pytest.raises(CrossingsError, match="g3_sag_max_mv"):
        place.run()
    assert not place.record.exists()


def test_reference_row_has_no_ratio_miss(place):
    print("case: tt at 3.0 mA misses nothing although every other corner is at a third of it")
    make_scans(place.scans, {"tt": {"idd_max_ma": 3.0}})
    place.run()
    rows = table_rows(place.report.read_text(), "one")
    assert rows["tt"]["misses"] == "-" and rows["tt_hot"]["misses"] == "idd/tt"


# Edges

@pytest.mark.parametrize("order", [1, -1])
def test_edges_at_the_largest_vg(order):
    print(f"case: edges at V_G max with the keys in {'rising' if order > 0 else 'falling'} order")
    edges = [("vg=0.8 vctrl=0.0", 100.0), ("vg=0.8 vctrl=1.08", 90.0), ("vg=1.08 vctrl=0.0", 95.0),
             ("vg=1.08 vctrl=1.08", None)]
    assert crossings.edges_at_vg_max(dict(edges[::order])) == "95, none"


def test_edges_at_the_largest_vg_from_a_summary(place):
    print("case: a summary with the vg=1.08 keys first still shows its vg=1.08 edges")
    edges = {"vg=1.08 vctrl=1.08": 0.0625, "vg=1.08 vctrl=0.0": 0.07, "vg=0.8 vctrl=1.08": 0.2,
             "vg=0.8 vctrl=0.0": None}
    make_scans(place.scans, {"sf_hot": {"edges_vl_drop_v": edges}})
    place.run()
    assert table_rows(place.report.read_text(), "one")["sf_hot"]["edges at V_G max (mV)"] == "70, 62.5"


# Record

def test_from_records_two_labels_and_replaces_the_first_in_place(place):
    print("case: --from records one and two, then one again, which stays first")
    make_scans(place.scans)
    place.run("one", note="First scan.")
    place.run("two", note="Second scan.")
    place.run("one", note="First scan again.")
    book = json.loads(place.record.read_text())["labels"]
    assert list(book) == ["one", "two"]
    assert book["one"]["note"] == "First scan again." and book["two"]["note"] == "Second scan."
    assert book["one"]["netlist"] == "active_inductor.spice" and len(book["one"]["netlist_sha256"]) == 12
    assert list(book["one"]["corners"]) == list(crossings.CORNERS)
    text = place.report.read_text()
    assert text.index("\n## one\n") < text.index("\n## two\n")
    assert "First scan again." in text and "First scan.\n" not in text


def test_report_first_line(place):
    print("case: the report begins with the generated line and the title")
    make_scans(place.scans)
    place.run()
    lines = place.report.read_text().splitlines()
    assert lines[0] == "<!-- generated by analysis/crossings.py from docs/crossings.json; do not edit -->"
    assert lines[2] == "# Crossings of the active inductor"


def test_report_from_the_record_alone(place, tmp_path):
    print("case: report rewrites the same page from the record")
    make_scans(place.scans)
    place.run()
    crossings.report(place.record, tmp_path / "again.md")
    assert (tmp_path / "again.md").read_text() == place.report.read_text()


def test_report_without_tt_fails(place, tmp_path):
    print("case: an entry without its tt row fails, naming the label")
    make_scans(place.scans)
    place.run("one")
    book = json.loads(place.record.read_text())["labels"]
    del book["one"]["corners"]["tt"]
    place.record.write_text(json.dumps({"labels": book}))
    with pytest.raises(CrossingsError, match="one has no tt row"):
        crossings.report(place.record, tmp_path / "again.md")
    assert not (tmp_path / "again.md").exists()


# Failures leave the record and the report as they were

def drop_summary(folder):
    (folder / "sf_hot" / "summary.json").unlink()


def garble_summary(folder):
    shutil.copy(CASES / "garbled.json", folder / "tt_cold" / "summary.json")


def drop_key(folder):
    path = folder / "fs_cold" / "summary.json"
    summary = json.loads(path.read_text())
    del summary["idd_max_ma"]
    path.write_text(json.dumps(summary))


def swap_corner(folder):
    path = folder / "tt_hot" / "summary.json"
    summary = json.loads(path.read_text())
    summary["corner"] = "tt_cold"
    path.write_text(json.dumps(summary))


def garble_record(place):
    place.record.write_text('{"one": {"note": "cut short"')


@pytest.mark.parametrize("damage, says", [
    (drop_summary, r"sf_hot[/\\]summary.json: cannot read the summary"),
    (garble_summary, r"tt_cold[/\\]summary.json: the summary is not JSON"),
    (drop_key, r"fs_cold[/\\]summary.json: the summary lacks idd_max_ma"),
    (swap_corner, r"tt_hot[/\\]summary.json: the summary is of corner tt_cold, not tt_hot"),
])
def test_bad_summary_fails_and_keeps_the_record(place, damage, says):
    print(f"case: {damage.__name__} fails with '{says}'")
    make_scans(place.scans)
    place.run("one")
    before = place.files()
    damage(place.scans)
    with pytest.raises(CrossingsError, match=says):
        place.run("two")
    assert place.files() == before


def test_unknown_corner_fails_before_any_scan(place, monkeypatch):
    print("case: the made-up corner nokit fails before a scan starts")
    make_scans(place.scans)
    place.run("one")
    before = place.files()
    monkeypatch.setattr(crossings, "CORNERS", crossings.CORNERS + ("nokit",))
    monkeypatch.setattr(crossings, "scan_command", lambda *args: pytest.fail("a scan started"))
    with pytest.raises(CrossingsError, match="corner nokit cannot be scanned"):
        place.run("two", source=None, out=place.out)
    with pytest.raises(CrossingsError, match="corner nokit cannot be scanned"):
        place.run("two")
    assert place.files() == before and not place.out.exists()


def test_crossing_corner_left_out_fails_before_any_scan(place, monkeypatch):
    print("case: fs_hot of benches/crossings.toml left out of the scanned corners fails before a scan starts")
    monkeypatch.setattr(crossings, "CORNERS", tuple(name for name in crossings.CORNERS if name != "fs_hot"))
    monkeypatch.setattr(crossings, "scan_command", lambda *args: pytest.fail("a scan started"))
    with pytest.raises(CrossingsError, match="corners that the crossings do not scan: fs_hot"):
        place.run("one", source=None, out=place.out)
    assert not place.record.exists() and not place.out.exists()


def test_limits_come_from_the_specification():
    print("case: the misses columns take f0_low, f0_high, supply_current and kick_settle from the specification")
    assert crossings.limits() == {"f0_low": 1.0, "f0_high": 3.0, "idd": 3.0, "kick": 20.0}


def test_unknown_limit_row_fails_and_writes_nothing(place, monkeypatch):
    print("case: a limit row nokit that the specification lacks fails, and no record or report is written")
    make_scans(place.scans)
    monkeypatch.setattr(crossings, "LIMIT_ROWS", dict(crossings.LIMIT_ROWS, idd=("nokit", "max")))
    with pytest.raises(CrossingsError, match="cannot read the limits: .*named nokit"):
        place.run("one")
    assert not place.record.exists() and not place.report.exists()


def test_garbled_record_fails_and_stays(place, monkeypatch):
    print("case: a garbled record fails before a scan starts and is not overwritten")
    make_scans(place.scans)
    place.run("one")
    garble_record(place)
    before = place.files()
    monkeypatch.setattr(crossings, "scan_command", lambda *args: pytest.fail("a scan started"))
    for source in (place.scans, None):
        with pytest.raises(CrossingsError, match="the record is garbled"):
            place.run("two", source=source, out=place.out)
    with pytest.raises(CrossingsError, match="the record is garbled"):
        crossings.report(place.record, place.report)
    assert place.files() == before


def test_main_reports_errors_with_exit_1(place, capsys):
    print("case: a missing netlist exits 1 with a crossings.py message")
    code = crossings.main(["run", "--label", "one", "--netlist", str(place.netlist) + ".gone",
                           "--from", str(place.scans), "--record", str(place.record)])
    assert code == 1
    assert capsys.readouterr().err.startswith("crossings.py: ")
    assert not place.record.exists()


# Scans in subprocesses

def fake_scan(*flags):
    def command(netlist, corner, folder):
        return [sys.executable, "-c", FAKE_SCAN, str(CASES / "tt.json"), corner, str(folder), *flags]
    return command


def test_scans_run_in_a_pool(place, monkeypatch, capsys):
    print("case: twelve fake scans, three at a time, write their summaries and outputs")
    monkeypatch.setattr(crossings, "scan_command", fake_scan())
    book = place.run("one", source=None, out=place.out, jobs=3)
    assert list(book["one"]["corners"]) == list(crossings.CORNERS)
    assert (place.out / "tt_hot.out").read_text() == "scan tt_hot: fake\n"
    output = capsys.readouterr().out
    assert "crossings: tt done (" in output and "(12 of 12)" in output
    assert "corners = 12" in output


def test_failing_scan_names_its_corner_and_output(place, monkeypatch):
    print("case: fs_hot exits 3, which fails the run and leaves the record as it was")
    make_scans(place.scans)
    place.run("one")
    before = place.files()
    monkeypatch.setattr(crossings, "scan_command", fake_scan("fail_fs_hot"))
    with pytest.raises(CrossingsError, match=r"fs_hot exited with 3 \(see .*fs_hot.out\)") as caught:
        place.run("two", source=None, out=place.out, jobs=4)
    assert "tt_hot" not in str(caught.value)
    assert (place.out / "fs_hot.out").read_text() == "scan fs_hot: no convergence\n"
    assert place.files() == before


def test_every_scan_failing(place, monkeypatch):
    print("case: a scan command that is false fails the run, naming tt and its output")
    monkeypatch.setattr(crossings, "scan_command", lambda netlist, corner, folder: ["false"])
    with pytest.raises(CrossingsError, match=r"tt exited with 1 \(see .*tt.out\)"):
        place.run("one", source=None, out=place.out, jobs=2)
    assert place.files() == [None, None]


def test_missing_scan_command_fails(place, monkeypatch):
    print("case: a scan command that does not exist fails as a CrossingsError")
    monkeypatch.setattr(crossings, "scan_command", lambda netlist, corner, folder: [str(place.out / "noscan")])
    with pytest.raises(CrossingsError, match="tt did not start"):
        place.run("one", source=None, out=place.out, jobs=2)
    assert place.files() == [None, None]


def test_scan_command_runs_the_scan_of_the_corner(place):
    print("case: the scan command is scan.py in this Python, with the netlist, corner and folder")
    command = crossings.scan_command(place.netlist, "tt_hot", place.out / "tt_hot")
    assert command[:2] == [sys.executable, str(ROOT / "analysis" / "scan.py")]
    assert command[2:] == ["--netlist", str(place.netlist), "--corner", "tt_hot", "--out", str(place.out / "tt_hot")]


def test_record_first_line_says_generated(place):
    print("case: the record's first line names its generator")
    make_scans(place.scans)
    place.run()
    first = place.record.read_text().splitlines()[0]
    assert "generated by analysis/crossings.py" in first


def test_record_without_labels_fails(place, tmp_path):
    print("case: a record of labels at the top level, without the labels key, fails and is left as it was")
    place.record.parent.mkdir(parents=True, exist_ok=True)
    place.record.write_text('{"one": {"note": "old layout"}}\n')
    make_scans(place.scans)
    with pytest.raises(CrossingsError, match="under 'labels'"):
        place.run()
    assert place.record.read_text() == '{"one": {"note": "old layout"}}\n'


# Kicks

def kick_file(tmp_path, text):
    path = tmp_path / "crossings.toml"
    path.write_text(text)
    return path


GOOD_KICK = 'corner = "ff_hot_hv"\nvg = 0.55\nvctrl = 1.08\nvl_drop = 0.08\n'


def test_kick_rows_of_the_crossings_file():
    print("case: benches/crossings.toml kicks the box top at V_G 0.55 V and V_ctrl 1.08 V at ff_hot_hv")
    assert crossings.read_kicks() == [{"corner": "ff_hot_hv", "vg": 0.55, "vctrl": 1.08, "vl_drop": 0.08}]


@pytest.mark.parametrize("text, says", [
    ("[[kick]]\n" + GOOD_KICK.replace("ff_hot_hv", "nokit"), "kick 1: corner 'nokit' is not one of the crossings"),
    ("[[kick]]\n" + GOOD_KICK.replace("vl_drop = 0.08\n", ""), "kick 1 has no vl_drop"),
    ("[[kick]]\n" + GOOD_KICK.replace("vg = 0.55", 'vg = "low"'), "kick 1: vg = 'low' is not a number"),
    ("[[kick]]\n" + GOOD_KICK.replace("vg = 0.55", "vg = true"), "kick 1: vg = True is not a number"),
    ("[[kick]]\n" + GOOD_KICK + "[[kick]]\n" + GOOD_KICK + "pulse = 60\n", "kick 2 has the unknown key pulse"),
    ("kick = 3\n", "kick is not a list"),
    ("[[kick]\n", "cannot read the kicks"),
])
def test_bad_kick_rows_fail(tmp_path, text, says):
    print(f"case: a kick row that fails with '{says}'")
    with pytest.raises(CrossingsError, match=says):
        crossings.read_kicks(kick_file(tmp_path, text))


def test_missing_crossings_file_fails(tmp_path):
    print("case: a crossings file that is not there fails, naming it")
    with pytest.raises(CrossingsError, match="nokit.toml: cannot read the kicks"):
        crossings.read_kicks(tmp_path / "nokit.toml")


@pytest.mark.parametrize("settle_ns, settled, expected", [
    (20.0, True, []),
    (20.001, True, ["kick"]),
    (19.0, False, ["kick"]),
    (100.0, False, ["kick"]),
])
def test_kick_met_at_its_bound_and_missed_past_it(settle_ns, settled, expected):
    print(f"case: a kick settled {settled} at {settle_ns} ns misses {expected or 'nothing'}")
    row = {"settle_ns": settle_ns, "settled": settled}
    assert crossings.kick_misses(row) == expected


def kick_rows(text, label):
    """The cells of a label's kick table, by corner."""
    section = text.split(f"\n## {label}\n", 1)[1].split("\n## ", 1)[0]
    rows = {}
    for line in section.splitlines():
        if line.startswith("| ") and len(line.strip("|").split("|")) == len(crossings.KICK_COLUMNS):
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            if cells[0] != "kick at":
                rows[cells[0]] = dict(zip(crossings.KICK_COLUMNS, cells))
    return rows


def test_kicks_in_the_record_and_the_table(place, fake_kick):
    print("case: a settled kick at ff_hot and one that never settles at ff_hot_hv, in the record and the table")
    make_scans(place.scans)
    kicks = [{"corner": "ff_hot", "vg": 1.08, "vctrl": 0.0, "vl_drop": 0.08},
             {"corner": "ff_hot_hv", "vg": 0.55, "vctrl": 1.08, "vl_drop": 0.08}]
    fake_kick.figures["ff_hot_hv"] = {"first_peak_v": 0.0524, "settle_ns": 100.0, "settled": False,
                                      "length_ns": 100.0}
    book = place.run(kicks=kicks)
    assert fake_kick.calls == [("ff_hot", (1.08, 0.0, 0.08)), ("ff_hot_hv", (0.55, 1.08, 0.08))]
    assert book["one"]["kicks"][1] == {"corner": "ff_hot_hv", "vg_v": 0.55, "vctrl_v": 1.08, "vl_drop_mv": 80.0,
                                       "first_peak_mv": 52.4, "settle_ns": 100.0, "settled": False,
                                       "length_ns": 100.0}
    rows = kick_rows(place.report.read_text(), "one")
    assert rows["ff_hot"] == {"kick at": "ff_hot", "V_G, V_ctrl, drop": "1.08 V, 0 V, 80 mV",
                              "first peak (mV)": "42.0", "settle (ns)": "3.20", "record (ns)": "100", "misses": "-"}
    assert rows["ff_hot_hv"]["settle (ns)"] == "100.00, not settled" and rows["ff_hot_hv"]["misses"] == "kick"


def test_kicks_come_from_the_crossings_file(place, fake_kick):
    print("case: without kicks given, the run kicks at the rows of benches/crossings.toml")
    make_scans(place.scans)
    place.run()
    assert fake_kick.calls == [("ff_hot_hv", (0.55, 1.08, 0.08))]


def test_failing_kick_fails_and_keeps_the_record(place, fake_kick):
    print("case: a kick whose run fails names its corner and leaves the record and the report as they were")
    make_scans(place.scans)
    place.run("one")
    before = place.files()
    fake_kick.figures["ff_hot_hv"] = crossings.KickError("ngspice exited with 1")
    with pytest.raises(CrossingsError, match="kick at ff_hot_hv, .*ngspice exited with 1"):
        place.run("two")
    assert place.files() == before


def test_label_without_kicks_has_no_kick_table(place):
    print("case: a label recorded before the kick rows has its corner table and no kick table")
    make_scans(place.scans)
    place.run("one")
    book = json.loads(place.record.read_text())["labels"]
    del book["one"]["kicks"]
    place.record.write_text(json.dumps({"labels": book}))
    crossings.report(place.record, place.report)
    text = place.report.read_text()
    assert table_rows(text, "one") and not kick_rows(text, "one")


@pytest.mark.parametrize("damage, says", [
    (lambda kick: kick.pop("settle_ns"), "kick 1 lacks settle_ns"),
    (lambda kick: kick.update(settled="no"), "kick 1 holds a value of the wrong kind"),
    (lambda kick: kick.update(first_peak_mv=None), "kick 1 holds a value of the wrong kind"),
])
def test_garbled_kick_in_the_record_fails(place, tmp_path, damage, says):
    print(f"case: a recorded kick that fails the report with '{says}'")
    make_scans(place.scans)
    place.run("one")
    book = json.loads(place.record.read_text())["labels"]
    damage(book["one"]["kicks"][0])
    place.record.write_text(json.dumps({"labels": book}))
    with pytest.raises(CrossingsError, match=says):
        crossings.report(place.record, tmp_path / "again.md")
    assert not (tmp_path / "again.md").exists()


# Rows that do not hold at a locked corner

def test_locked_corner_skips_the_rows_that_do_not_hold_there(place):
    print("case: f0 from 1.09 GHz and 3.1 mA miss nothing at ff_hot_hv, but f0_low and idd at ff_hot and tt_hot")
    figures = {"f0_min_hz": 1.09e9, "idd_max_ma": 3.1, "bad_settings": 0}
    make_scans(place.scans, {"tt": {"idd_max_ma": 2.0}, "ff_hot_hv": figures, "ff_hot": figures,
                             "tt_hot": figures})
    place.run()
    rows = table_rows(place.report.read_text(), "one")
    assert rows["ff_hot_hv"]["misses"] == "-"
    assert rows["ff_hot"]["misses"] == "f0_low, idd" and rows["tt_hot"]["misses"] == "f0_low, idd"
    assert "(f0_high, f0_low, idd at ff_hot_hv)" in place.report.read_text().replace("\n", " ")


def test_bad_settings_are_missed_at_every_corner(place):
    print("case: one bad setting at ff_hot_hv is a miss, because settings_valid holds at every corner")
    make_scans(place.scans, {"ff_hot_hv": {"bad_settings": 1}})
    place.run()
    assert table_rows(place.report.read_text(), "one")["ff_hot_hv"]["misses"] == "bad"


def test_skipped_rows_of_the_specification():
    print("case: the specification holds f0_low, f0_high and supply_current at neither ff_hot_hv nor sf nor fs")
    skipped = crossings.skipped_rows()
    assert skipped["ff_hot_hv"] == {"f0_low", "f0_high", "idd"}
    assert "ff_hot" not in skipped and "tt" not in skipped


LIMITS_CORNER = '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n'
LIMITS_ROWS = "".join(f'[[spec]]\nname = "{name}"\n' for name in ("f0_low", "f0_high", "supply_current",
                                                                     "kick_settle"))


@pytest.mark.parametrize("text, says", [
    (LIMITS_CORNER + LIMITS_ROWS.replace('"f0_low"', '"nokit"'),
     "0 \\[\\[spec\\]\\] rows are named f0_low, not one"),
    (LIMITS_CORNER + LIMITS_ROWS + '[[spec]]\nname = "kick_settle"\n',
     "2 \\[\\[spec\\]\\] rows are named kick_settle, not one"),
    (LIMITS_CORNER + LIMITS_ROWS.replace('name = "f0_high"\n', 'name = "f0_high"\ncorners = "tt"\n'),
     "the corners of f0_high are not a list of names"),
    ('[[corner]]\nname = "tt"\n' + LIMITS_ROWS, "a corner has no process"),
    ('[[spec]\n', "cannot read the limits"),
])
def test_bad_limits_for_the_skipped_rows_fail(tmp_path, text, says):
    print(f"case: a limits file that fails with '{says}'")
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(CrossingsError, match=says):
        crossings.skipped_rows(path)


def test_missing_limits_for_the_skipped_rows_fail(tmp_path):
    print("case: a limits file that is not there fails, naming it")
    with pytest.raises(CrossingsError, match="nokit.toml"):
        crossings.skipped_rows(tmp_path / "nokit.toml")
