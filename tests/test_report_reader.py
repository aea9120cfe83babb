import json
import os
from pathlib import Path

import pytest

from oshen_tile.report import ReportError, figure, load_values, stale

FIXTURES = Path(__file__).parent / "fixtures"
REPORT = FIXTURES / "signoff_tile_report.json"
VALUES = FIXTURES / "signoff_tile_values.csv"
SYNTHETIC_VALUES = "row,where,value,unit,netlist\ncell_area,the bounding box of bitcell_9t,15.7178,um2,layout\n"


def written(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def aged(path, seconds, nanoseconds=0):
    stamp = seconds * 10**9 + nanoseconds
    os.utime(path, ns=(stamp, stamp))
    return path


def with_figures(figures):
    data = json.loads(REPORT.read_text())
    data["figures"] = figures
    return json.dumps(data)


# FIGURES

def test_fixture_figure_is_read():
    assert figure(REPORT, "bitcell_9t.area_um2") == pytest.approx(15.7178)


def test_missing_report_is_refused(tmp_path):
    with pytest.raises(ReportError, match="no signoff report"):
        figure(tmp_path / "report.json", "bitcell_9t.area_um2")


def test_garbled_report_is_refused(tmp_path):
    path = written(tmp_path, "report.json", REPORT.read_text()[:-7])
    with pytest.raises(ReportError, match="not valid JSON"):
        figure(path, "bitcell_9t.area_um2")


@pytest.mark.parametrize("text", [
    json.dumps({key: value for key, value in json.loads(REPORT.read_text()).items() if key != "figures"}),
    with_figures([["bitcell_9t.area_um2", 15.7178]]),
    with_figures(None),
    "[]",
])
def test_report_without_figures_is_refused(tmp_path, text):
    with pytest.raises(ReportError, match="has no figures object"):
        figure(written(tmp_path, "report.json", text), "bitcell_9t.area_um2")


def test_missing_figure_is_refused():
    with pytest.raises(ReportError, match="no figure sense_amp.area_um2"):
        figure(REPORT, "sense_amp.area_um2")


@pytest.mark.parametrize("value", [True, False, None, "15.7178", {"value": 15.7178}, [15.7178]])
def test_figure_that_is_no_number_is_refused(tmp_path, value):
    path = written(tmp_path, "report.json", with_figures({"bitcell_9t.area_um2": value}))
    with pytest.raises(ReportError, match="figure bitcell_9t.area_um2 must be a number"):
        figure(path, "bitcell_9t.area_um2")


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

# The newest build file is stamped 1_000_100 s, and either folder can hold it.
@pytest.fixture(params=["spice newer", "gds newer"])
def build(tmp_path, request):
    gds, spice = tmp_path / "build" / "gds", tmp_path / "build" / "spice"
    gds.mkdir(parents=True)
    spice.mkdir(parents=True)
    gds_time, spice_time = (1_000_000, 1_000_100) if request.param == "spice newer" else (1_000_100, 1_000_000)
    aged(written(gds, "bitcell_9t.gds", "layout"), gds_time)
    aged(written(spice, "bitcell_9t.spice", "netlist"), spice_time)
    return gds, spice


def test_report_older_than_the_build_is_stale(tmp_path, build):
    path = aged(written(tmp_path, "report.json", REPORT.read_text()), 1_000_099)
    assert stale(path, build)


def test_report_just_older_than_the_build_is_stale(tmp_path, build):
    path = aged(written(tmp_path, "report.json", REPORT.read_text()), 1_000_099, 999_999_999)
    assert stale(path, build)


def test_report_just_newer_than_the_build_is_current(tmp_path, build):
    path = aged(written(tmp_path, "report.json", REPORT.read_text()), 1_000_100, 1)
    assert not stale(path, build)


def test_values_older_than_the_build_are_stale(tmp_path, build):
    path = aged(written(tmp_path, "values.csv", SYNTHETIC_VALUES), 1_000_099)
    assert stale(path, build)


def test_missing_file_cannot_be_aged(tmp_path, build):
    with pytest.raises(ReportError, match="no file"):
        stale(tmp_path / "report.json", build)


def test_empty_build_is_refused(tmp_path):
    path = written(tmp_path, "report.json", REPORT.read_text())
    (tmp_path / "gds").mkdir()
    with pytest.raises(ReportError, match="nothing is built"):
        stale(path, [tmp_path / "gds", tmp_path / "spice"])
