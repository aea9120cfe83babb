from pathlib import Path

import pytest

from oshen_tile.report import stale
from oshen_tile.studies.trim_seeds import LIMIT, beyond, predicted, read, smallest_reach

ROOT = Path(__file__).resolve().parents[2]
REPORT = ROOT / "build" / "signoff" / "tile" / "report.json"
VALUES = REPORT.parent / "spec" / "values.csv"
BUILT = [ROOT / "build" / "gds", ROOT / "build" / "spice"]


def test_report_is_newer_than_the_build():
    assert not stale(REPORT, BUILT), "the signoff report is older than the build; run signoff again"
    assert not stale(VALUES, BUILT), "the tile's values.csv is older than the build; run signoff again"


def test_seeds_reach_beyond_the_halved_range():
    corners = read(VALUES)
    target = smallest_reach(corners)
    outside = beyond(corners[target])
    assert outside, f"no sample at {target} lies beyond the trim's reach without its MSB"


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="plan:miss:trim_seeds_msb_prediction, one sample of seeds 1 to 20 at ss_cold lies beyond the "
                          "halved reach, so the prediction stays under 10 mV")
def test_msb_fault_is_predicted_to_fail_its_row():
    corners = read(VALUES)
    target = smallest_reach(corners)
    figure = predicted(corners[target])
    assert figure > LIMIT, f"with the MSB removed the residual at {target} is predicted at {figure:.2f} mV"
