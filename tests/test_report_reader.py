import json
import os

import pytest

from oshen_tile.report import ReportError, load_report, load_values, stale

REPORT = {
    "verdict": "OPEN",
    "figures": {"bitcell_9t.area_um2": 11.4},
    "checks": {
        "drc": {"items": {"bitcell_9t": {"status": "pass"}, "bitcell_9t_2x2": {"status": "fail"}}},
        "lvs": {"items": [{"name": "bitcell_9t", "status": "pass"}, {"name": "sense_amp/schematic", "status": "open"}]},
    },
}
VALUES = "row,corner,sample,value\nhsnm,tt,1,61.2\nhsnm,tt,2,58.9\n"


def written(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def aged(path, seconds):
    os.utime(path, ns=(seconds * 10**9, seconds * 10**9))
    return path


# REPORT

def test_report_reads_both_layouts(tmp_path):
    report = load_report(written(tmp_path, "report.json", json.dumps(REPORT)))
    assert report.verdict == "OPEN"
    assert report.statuses("drc", "bitcell_9t") == {"bitcell_9t": "pass"}
    assert report.statuses("drc", "bitcell_9t_2x2") == {"bitcell_9t_2x2": "fail"}
    assert report.statuses("lvs", "sense_amp") == {"sense_amp/schematic": "open"}
    assert report.statuses("lvs", "bitcell_9t_2x2") == {}


def test_missing_check_is_refused(tmp_path):
    report = load_report(written(tmp_path, "report.json", json.dumps(REPORT)))
    with pytest.raises(ReportError, match="no pex check"):
        report.statuses("pex", "bitcell_9t")


def test_verdict_line_is_accepted(tmp_path):
    path = written(tmp_path, "report.json", json.dumps(REPORT | {"verdict": "SIGNOFF PASS"}))
    assert load_report(path).verdict == "PASS"


def test_missing_report_is_refused(tmp_path):
    with pytest.raises(ReportError, match="no signoff report"):
        load_report(tmp_path / "report.json")


def test_garbled_report_is_refused(tmp_path):
    path = written(tmp_path, "report.json", json.dumps(REPORT)[:-7])
    with pytest.raises(ReportError, match="not valid JSON"):
        load_report(path)


@pytest.mark.parametrize("change, message", [
    ({"checks": None}, "must be an object or a list"),
    ({"checks": {"drc": {"status": "pass"}}}, "has no items"),
    ({"checks": {"drc": {"items": [{"status": "pass"}]}}}, "needs a name"),
    ({"checks": {"drc": {"items": {"bitcell_9t": {"status": "passed"}}}}}, "none of"),
    ({"checks": {"drc": {"items": {"bitcell_9t": {"result": "pass"}}}}}, "none of"),
    ({"verdict": "GREEN"}, "verdict"),
    ({"figures": []}, "figures must be an object"),
])
def test_unknown_structure_is_refused(tmp_path, change, message):
    path = written(tmp_path, "report.json", json.dumps(REPORT | change))
    with pytest.raises(ReportError, match=message):
        load_report(path)


def test_report_without_checks_is_refused(tmp_path):
    path = written(tmp_path, "report.json", json.dumps({"verdict": "PASS", "figures": {}}))
    with pytest.raises(ReportError, match="has no checks"):
        load_report(path)


# VALUES

def test_values_are_read(tmp_path):
    values = load_values(written(tmp_path, "values.csv", VALUES))
    assert values.header == ("row", "corner", "sample", "value")
    assert [row["value"] for row in values.rows] == ["61.2", "58.9"]


def test_missing_values_are_refused(tmp_path):
    with pytest.raises(ReportError, match="no signoff values"):
        load_values(tmp_path / "values.csv")


@pytest.mark.parametrize("text, message", [
    (VALUES + "hsnm,tt,3\n", "line 4 has 3 fields"),
    (VALUES + "hsnm,tt,3,57.0,1\n", "line 4 has 5 fields"),
    (VALUES + '"hsnm,tt,3,57.0\n', "not valid CSV"),
    ("row,,value\nhsnm,tt,1\n", "blank or repeated"),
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
    path = aged(written(tmp_path, "report.json", json.dumps(REPORT)), 1_000_099)
    assert stale(load_report(path), build)


def test_report_newer_than_the_build_is_current(tmp_path, build):
    path = aged(written(tmp_path, "report.json", json.dumps(REPORT)), 1_000_101)
    assert not stale(load_report(path), build)


def test_values_older_than_the_build_are_stale(tmp_path, build):
    path = aged(written(tmp_path, "values.csv", VALUES), 1_000_099)
    assert stale(load_values(path), build)


def test_empty_build_is_refused(tmp_path):
    path = written(tmp_path, "report.json", json.dumps(REPORT))
    (tmp_path / "gds").mkdir()
    with pytest.raises(ReportError, match="nothing is built"):
        stale(path, [tmp_path / "gds", tmp_path / "spice"])
