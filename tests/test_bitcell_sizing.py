import shutil

import numpy as np
import pytest

from oshen_tile.studies import bitcell_sizing, common
from oshen_tile.studies.bitcell_sizing import VDD, StudyError

FORCED = np.linspace(0.0, VDD, 401)


def inverter(low, high):
    """Read voltage of a piecewise-linear inverter that falls from VDD to 0 between low and high."""
    return np.interp(FORCED, [0.0, low, high, VDD], [VDD, VDD, 0.0, 0.0])


def write_sweep(path, forced, read):
    np.savetxt(path, np.column_stack([forced, read]))


def write_modes(folder):
    for mode in bitcell_sizing.MODES:
        write_sweep(folder / f"{mode}_q.txt", FORCED, inverter(0.3, 0.5))
        write_sweep(folder / f"{mode}_qb.txt", FORCED, inverter(0.3, 0.5))


WRITTEN = "\n".join(f"RESULT {name} = 0.5" for name in ("wm1_qpulse", "wm1_level", "wm0_qpulse", "wm0_level"))


# EVALUATION

def test_evaluate_without_sweep_files_raises(tmp_path):
    with pytest.raises(StudyError, match="missing"):
        bitcell_sizing.evaluate(tmp_path, WRITTEN)


def test_evaluate_with_a_garbled_sweep_names_the_mode(tmp_path):
    write_modes(tmp_path)
    (tmp_path / "row_q.txt").write_text("0.0 0.8\n0.002 0.79x\n0.004 0.7\n")
    with pytest.raises(StudyError, match="row butterfly"):
        bitcell_sizing.evaluate(tmp_path, WRITTEN)


def test_evaluate_without_write_result_raises(tmp_path):
    write_modes(tmp_path)
    with pytest.raises(StudyError, match="wm0_level"):
        bitcell_sizing.evaluate(tmp_path, "RESULT wm1_qpulse = 0.6\nRESULT wm1_level = 0.5\nRESULT wm0_qpulse = 0.1\n")


def test_unwritten_cell_counts_its_shortfall(tmp_path):
    write_modes(tmp_path)
    log = "RESULT wm1_qpulse = 0.2\nRESULT wm1_level = none\nRESULT wm0_qpulse = 0.1\nRESULT wm0_level = 0.5\n"
    results = bitcell_sizing.evaluate(tmp_path, log)
    # the hold curve switches at 0.4 V, so Q at 0.2 V falls 0.2 V short
    assert results["wm1"] == pytest.approx(1e3 * (VDD - 1.5 - (results["trip"] - 0.2)))
    assert results["trip"] == pytest.approx(0.4, abs=2e-3)


# DECK AND SIZES

def test_mismatch_only_above_sample_zero(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    nominal = bitcell_sizing.deck(bitcell_sizing.SIZES, "ss_cold", 0, 10.0)
    assert "mismatch" not in nominal
    assert ".option seed" not in nominal
    assert "cornerMOSlv.lib mos_ss\n" in nominal
    sampled = bitcell_sizing.deck(bitcell_sizing.SIZES, "ss_cold", 7, 10.0)
    assert "cornerMOSlv.lib mos_ss_mismatch\n" in sampled
    assert ".option seed=7\n" in sampled


def test_every_size_set_keeps_one_length_on_the_qb_column():
    bitcell_sizing.check_columns(bitcell_sizing.SIZES)
    for _, sizes in common.ALTERNATIVES.values():
        bitcell_sizing.check_columns(sizes)
    broken = dict(bitcell_sizing.SIZES, MN2=(0.15, 0.26))
    with pytest.raises(StudyError, match="qb column"):
        bitcell_sizing.check_columns(broken)


def test_bridged_and_separate_gates_may_differ():
    sizes = dict(bitcell_sizing.SIZES, MP1=(0.15, 0.13), MN1=(0.60, 0.50), MDR=(0.15, 0.26))
    bitcell_sizing.check_columns(sizes)


def test_alternatives_change_only_what_they_name():
    alternatives = common.ALTERNATIVES
    assert set(alternatives) == {
        "long_pull_ups", "short_access", "short_pull_down", "narrow_access", "all_short", "wide_write_access"
    }
    for _, sizes in alternatives.values():
        assert set(sizes) == set(bitcell_sizing.SIZES)
    changed = {
        name for name, size in alternatives["wide_write_access"][1].items() if size != bitcell_sizing.SIZES[name]
    }
    assert changed == {"MAW"}
    assert {length for _, length in alternatives["all_short"][1].values()} == {0.13}
    with pytest.raises(StudyError, match="no device MX1"):
        common.resized(MX1=(0.15, 0.13))


# NOMINAL RUN

def test_nominal_run(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    _, _, results = bitcell_sizing.run_one(bitcell_sizing.SIZES, "tt", 0, 10.0, tmp_path)
    assert 0 < results["hsnm"] < 1e3 * VDD / 2
    assert 0 < results["wm1"] < 1e3 * VDD
    assert 0 < results["wm0"] < 1e3 * VDD
