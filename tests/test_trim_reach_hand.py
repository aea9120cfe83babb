import math

import pytest

from oshen_tile.cells import sense_amp
from oshen_tile.studies import trim_reach
from oshen_tile.studies.common import StudyError
from oshen_tile.studies.trim_reach import FACTOR, agreement, hand_reach, stored, transconductance


# HAND FIGURE
def test_hand_reach_is_seven_units_over_the_node_times_id_over_gm():
    assert hand_reach(0.1e-15, 10e-15, 0.15) == pytest.approx(7 * 0.01 * 0.15 * 1e3)


@pytest.mark.parametrize("unit_c, node_c, id_over_gm", [
    (0.0, 10e-15, 0.15), (0.1e-15, -10e-15, 0.15), (0.1e-15, 10e-15, math.nan), (0.1e-15, 10e-15, 0.0)])
def test_hand_reach_refuses_a_figure_that_is_not_positive(unit_c, node_c, id_over_gm):
    with pytest.raises(StudyError, match="not a positive number"):
        hand_reach(unit_c, node_c, id_over_gm)


def test_stored_charge_drops_the_conducted_part():
    kept, conducted = 3e-17, 1e-18
    assert stored(kept + conducted, kept + 2 * conducted) == pytest.approx(kept)


# INPUT PAIR
def test_id_over_gm_from_the_two_drain_currents():
    assert transconductance(105e-6, 104e-6) == pytest.approx(104.5e-6 / (1e-6 / 2e-3))


def test_swapped_drain_currents_are_refused():
    with pytest.raises(StudyError, match="INP above INN must draw more"):
        transconductance(104e-6, 105e-6)


def test_a_dead_pair_is_refused():
    with pytest.raises(StudyError):
        transconductance(0.0, 0.0)


# AGREEMENT
@pytest.mark.parametrize("ratio", [FACTOR * 0.99, 1 / FACTOR * 1.01, 1.0])
def test_ratio_inside_the_band_passes(ratio):
    assert agreement(10.0 * ratio, 10.0) == pytest.approx(ratio)


@pytest.mark.parametrize("ratio", [FACTOR * 1.01, 1 / FACTOR * 0.99, 2.0, 0.5, -1.0])
def test_ratio_just_past_either_end_or_of_the_wrong_sense_fails(ratio):
    with pytest.raises(StudyError, match="ratio"):
        agreement(10.0 * ratio, 10.0)


@pytest.mark.parametrize("measured, hand", [(10.0, 0.0), (math.nan, 10.0), (10.0, math.inf)])
def test_an_undecided_comparison_fails(measured, hand):
    with pytest.raises(StudyError, match="cannot compare"):
        agreement(measured, hand)


# LOGS
@pytest.mark.parametrize("log", ["", "RESULT gate = 1e-17x\n", "RESULT gate = 1e-17\nRESULT gate = 1e-17\n"])
def test_missing_or_garbled_log_fails(monkeypatch, tmp_path, log):
    monkeypatch.setattr(trim_reach, "simulate", lambda folder, name, text: (log, 0.0))
    with pytest.raises(StudyError):
        trim_reach.hand_figures(tmp_path, sense_amp.netlist())


# COMPARISON ON THE SCHEMATIC
def test_schematic_reach_matches_the_hand_figure(tmp_path):
    figures = trim_reach.compare(tmp_path, sense_amp.netlist())
    print(f"\nhand {figures['hand_mv']:.2f} mV, measured {figures['measured_mv']:.2f} mV, "
          f"unit {figures['unit_ff']:.4f} fF, node {figures['node_ff']:.2f} fF, Id/gm {figures['id_over_gm_v']:.4f} V")
    agreement(figures["measured_mv"], figures["hand_mv"])
