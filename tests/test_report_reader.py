import copy
import json
import os
from pathlib import Path

import pytest

from oshen_tile.report import ReportError, load_report, load_values, stale

FIXTURES = Path(__file__).parent / "fixtures"
REPORT = FIXTURES / "signoff_tile_report.json"
FAILED_REPORT = FIXTURES / "signoff_tile_report_drc_fail.json"
VALUES = FIXTURES / "signoff_tile_values.csv"
SYNTHETIC_VALUES = "row,where,value,unit,netlist\ncell_area,the bounding box of bitcell_9t,15.7178,um2,layout\n"
REMOVE = object()


def written(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def aged(path, seconds, nanoseconds=0):
    stamp = seconds * 10**9 + nanoseconds
    os.utime(path, ns=(stamp, stamp))
    return path


def edited(keys, value):
    """The fixture's report with one entry, reached through keys, replaced or removed."""
    data = copy.deepcopy(json.loads(REPORT.read_text()))
    entry = data
    for key in keys[:-1]:
        entry = entry[key]
    if value is REMOVE:
        del entry[keys[-1]]
    else:
        entry[keys[-1]] = value
    return json.dumps(data)


# REAL REPORT

@pytest.fixture(scope="module")
def report():
    return load_report(REPORT)


def test_fixture_reads(report):
    assert (report.version, report.name, report.verdict, report.release) == ("1.6c", "tile", "OPEN", False)
    assert set(report.checks) == {"lock", "drc", "lvs", "pex", "lef", "spec", "rebuilt", "goals", "faults"}
    assert report.figure("bitcell_9t.area_um2") == pytest.approx(15.7178)
    assert report.figure("spec.cell_area") == pytest.approx(15.7178)


def test_items_are_taken_by_cell(report):
    assert report.statuses("drc", "bitcell_9t") == {"bitcell_9t": "pass"}
    assert report.statuses("lvs", "bitcell_9t") == {"bitcell_9t": "pass", "bitcell_9t/port_order": "pass"}
    assert report.statuses("lvs", "bitcell_9t_2x2") == {"bitcell_9t_2x2": "pass"}
    assert report.statuses("pex", "sense_amp") == {}


def test_check_status_and_pending_are_kept(report):
    assert report.check("spec").status == "open"
    assert report.check("lef").status == "n/a" and not report.check("lef").items
    assert report.check("spec").items["hsnm"].pending == "the butterfly bench is not built yet"
    assert report.check("spec").items["cell_area"].pending is None


def test_failed_partial_run_reads():
    report = load_report(FAILED_REPORT)
    assert report.verdict == "FAIL"
    assert report.not_run == ("lock", "lef", "spec", "rebuilt", "goals", "faults")
    assert set(report.checks) == {"drc", "lvs", "pex"}
    assert report.check("drc").status == "fail"
    assert report.statuses("drc", "bitcell_9t") == {"bitcell_9t/M4.c1": "fail"}
    assert report.statuses("drc", "bitcell_9t_2x2") == {"bitcell_9t_2x2/M4.c1": "fail"}


def test_missing_check_is_refused(report):
    with pytest.raises(ReportError, match="no abutment check"):
        report.statuses("abutment", "bitcell_9t")


def test_missing_figure_is_refused(report):
    with pytest.raises(ReportError, match="no figure sense_amp.area_um2"):
        report.figure("sense_amp.area_um2")


# OTHER SHAPES

@pytest.mark.parametrize("keys, value, message", [
    (("verdict",), REMOVE, "has no verdict"),
    (("inputs",), REMOVE, "has no inputs"),
    (("early",), True, "unknown keys early"),
    (("verdict",), "GREEN", "verdict 'GREEN' is none of"),
    (("verdict",), "SIGNOFF PASS", "verdict 'SIGNOFF PASS' is none of"),
    (("verdict",), "open", "verdict 'open' is none of"),
    (("release",), "no", "release must be true or false"),
    (("not_run",), "spec", "not_run must be a list"),
    (("figures",), [], "figures must be an object"),
    (("figures", "bitcell_9t.area_um2"), {"value": 15.7178}, "figure bitcell_9t.area_um2 must be a number"),
    (("figures", "bitcell_9t.area_um2"), True, "figure bitcell_9t.area_um2 must be a number"),
    (("checks",), [{"name": "drc", "status": "pass"}], "checks must be an object"),
    (("checks", "drc", "status"), "passed", "the check drc: the status 'passed' is none of"),
    (("checks", "drc", "status"), "PASS", "the check drc: the status 'PASS' is none of"),
    (("checks", "drc", "items"), REMOVE, "the check drc has no items"),
    (("checks", "drc", "items"), {"bitcell_9t": {"status": "pass"}}, "the check drc: items must be a list"),
    (("checks", "drc", "verdict"), "pass", "the check drc holds the unknown keys verdict"),
    (("checks", "drc", "items", 0, "status"), "open", "item bitcell_9t: the status 'open' is none of"),
    (("checks", "drc", "items", 0, "status"), None, "item bitcell_9t: the status None is none of"),
    (("checks", "drc", "items", 0, "text"), REMOVE, "item bitcell_9t has no text"),
    (("checks", "drc", "items", 0, "name"), 9, "item: name must be a string"),
    (("checks", "drc", "items", 0, "result"), "pass", "item bitcell_9t holds the unknown keys result"),
    (("checks", "drc", "items", 1, "name"), "bitcell_9t", "holds the item bitcell_9t twice"),
    (("checks", "spec", "items", 0, "pending"), True, "item hsnm: pending must be a string"),
])
def test_other_shapes_are_refused(tmp_path, keys, value, message):
    path = written(tmp_path, "report.json", edited(keys, value))
    with pytest.raises(ReportError, match=message):
        load_report(path)


def test_report_that_is_no_object_is_refused(tmp_path):
    with pytest.raises(ReportError, match="the report must be an object, not list"):
        load_report(written(tmp_path, "report.json", "[]"))


def test_missing_report_is_refused(tmp_path):
    with pytest.raises(ReportError, match="no signoff report"):
        load_report(tmp_path / "report.json")


def test_garbled_report_is_refused(tmp_path):
    path = written(tmp_path, "report.json", REPORT.read_text()[:-7])
    with pytest.raises(ReportError, match="not valid JSON"):
        load_report(path)


# VALUES

def test_fixture_values_are_read():
    values = load_values(VALUES)
    assert values.header == ("row", "where", "value", "unit", "netlist")
    assert [(row["row"], row["value"], row["netlist"]) for row in values.rows] == [("cell_area", "15.7178", "layout")]


def test_missing_values_are_refused(tmp_path):
    with pytest.raises(ReportError, match="no signoff values"):
        load_values(tmp_path / "values.csv")


@pytest.mark.parametrize("text, message", [
    (SYNTHETIC_VALUES + "cell_area,bitcell_9t,15.7\n", "line 3 has 3 fields"),
    (SYNTHETIC_VALUES + "cell_area,bitcell_9t,15.7,um2,layout,1\n", "line 3 has 6 fields"),
    (SYNTHETIC_VALUES + '"cell_area,bitcell_9t,15.7,um2,layout\n', "not valid CSV"),
    ("row,,value\ncell_area,bitcell_9t,15.7\n", "blank or repeated"),
    ("", "no header"),
])
def test_garbled_values_are_refused(tmp_path, text, message):
    with pytest.raises(ReportError, match=message):
        load_values(written(tmp_path, "values.csv", text))


# AGE

@pytest.fixture
def build(tmp_path):
    gds, spice = tmp_path / "build" / "gds", tmp_path / "build" / "spice"
    gds.mkdir(parents=True)
    spice.mkdir(parents=True)
    aged(written(gds, "bitcell_9t.gds", "layout"), 1_000_000)
    aged(written(spice, "bitcell_9t.spice", "netlist"), 1_000_100)
    return gds, spice


def test_report_older_than_the_build_is_stale(tmp_path, build):
    path = aged(written(tmp_path, "report.json", REPORT.read_text()), 1_000_099)
    assert stale(load_report(path), build)


def test_report_just_older_than_the_build_is_stale(tmp_path, build):
    path = aged(written(tmp_path, "report.json", REPORT.read_text()), 1_000_099, 999_999_999)
    assert stale(load_report(path), build)


def test_report_just_newer_than_the_build_is_current(tmp_path, build):
    path = aged(written(tmp_path, "report.json", REPORT.read_text()), 1_000_100, 1)
    assert not stale(load_report(path), build)


def test_values_older_than_the_build_are_stale(tmp_path, build):
    path = aged(written(tmp_path, "values.csv", SYNTHETIC_VALUES), 1_000_099)
    assert stale(load_values(path), build)


def test_empty_build_is_refused(tmp_path):
    path = written(tmp_path, "report.json", REPORT.read_text())
    (tmp_path / "gds").mkdir()
    with pytest.raises(ReportError, match="nothing is built"):
        stale(path, [tmp_path / "gds", tmp_path / "spice"])
