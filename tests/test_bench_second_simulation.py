import shutil

import pytest

from oshen_tile.cells import bitcell
from oshen_tile.studies import bitcell_sizing
from oshen_tile.studies.common import run_bench

# The sizing study's deck forces its nodes with switches and writes its bisection from Python, apart
# from the benches, so the two agree at one point only if neither has a swapped edge, sense or unit.


@pytest.fixture(scope="module")
def study(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    _, _, results = bitcell_sizing.run_one(bitcell.SIZES, "tt", 0, 10.0, tmp_path_factory.mktemp("study"))
    return results


def test_butterfly_agrees_with_the_sizing_deck(study, tmp_path):
    figures, _ = run_bench("butterfly", "tt", 0, bitcell.netlist(), tmp_path)
    assert figures["hsnm_mv"] == pytest.approx(study["hsnm"], abs=0.5)
    assert figures["snm_hold_mv"] == pytest.approx(study["snm_hold"], abs=0.5)
    assert figures["snm_col_bl0_mv"] == pytest.approx(study["snm_column_bl0"], abs=0.5)


def test_write_sweep_agrees_with_the_sizing_deck(study, tmp_path):
    figures, _ = run_bench("write_sweep", "tt", 0, bitcell.netlist(), tmp_path)
    assert figures["pulse_ns"] == 10.0
    assert figures["wm1_mv"] == pytest.approx(study["wm1"], abs=2.0)
    assert figures["wm0_mv"] == pytest.approx(study["wm0"], abs=2.0)
    assert figures["trip_mv"] == pytest.approx(1e3 * study["trip"], abs=1.0)
