from pathlib import Path

import pytest

from oshen_tile.report import ReportError, load_report, load_values, stale

ROOT = Path(__file__).resolve().parents[1]
REPORT = ROOT / "build" / "signoff" / "tile" / "report.json"
# The spec check writes its values beside the report on every run that has spec rows, benches or none
VALUES = REPORT.parent / "spec" / "values.csv"
BUILD = (ROOT / "build" / "gds", ROOT / "build" / "spice")
CELLS = ("bitcell_9t", "bitcell_9t_2x2")
CHECKS = ("drc", "lvs", "pex")

pytestmark = pytest.mark.report


# Load inside each test, never in a fixture, so that a missing or stale file fails the test instead of erroring it.
def current(loader, path):
    try:
        table = loader(path)
        old = stale(table, BUILD)
    except ReportError as error:
        pytest.fail(str(error))
    if old:
        pytest.fail(f"{path} is older than the build in {', '.join(str(folder) for folder in BUILD)}; run signoff again")
    return table


# FILES

def test_report_is_current():
    assert current(load_report, REPORT).checks


def test_values_are_current():
    left_out = current(load_report, REPORT).not_run
    assert "spec" not in left_out, f"the last run left out {', '.join(left_out)}, so it wrote no {VALUES}; run signoff in full"
    assert current(load_values, VALUES).header


# VERDICT

def test_verdict_is_not_a_failure():
    verdict = current(load_report, REPORT).verdict
    assert verdict not in ("FAIL", "ERROR"), f"{REPORT} says SIGNOFF {verdict}"


# BIT CELL CHECKS

@pytest.mark.parametrize("check", CHECKS)
@pytest.mark.parametrize("cell", CELLS)
def test_bit_cell_check_passes(cell, check):
    report = current(load_report, REPORT)
    try:
        statuses = report.statuses(check, cell)
    except ReportError as error:
        pytest.fail(str(error))
    assert statuses, f"{REPORT} has no {check} item for {cell}"
    failing = {item: status for item, status in statuses.items() if status != "pass"}
    assert not failing, f"{check} of {cell} does not pass: {failing}"
