from pathlib import Path

import pytest

from oshen_tile.cells import sense_amp
from oshen_tile.studies import common
from oshen_tile.studies.common import StudyError

STEP = "vstep inp base pulse(0 0 7.9n 10p 10p 8n 16n)"


def floating_input(deck):
    """INP on 25 fF, fed through 1 GOhm, so that it floats during a decision as a precharged bitline does."""
    assert STEP in deck
    return deck.replace(STEP, STEP.replace("vstep inp base", "vstep line base") + "\nrline line inp 1g\ncline inp 0 25f")


# KICKBACK
@pytest.mark.xfail(strict=True, reason="plan:miss:sense_kickback, the input gates' channel charge pulls a floating INP "
                                       "down by about 0.2 V during a decision")
def test_floating_input_keeps_the_trip_point(tmp_path):
    netlist = sense_amp.netlist()
    stiff, _ = common.run_bench("sense_trim", "tt", 5, netlist, tmp_path / "stiff")
    floating, _ = common.run_bench("sense_trim", "tt", 5, netlist, tmp_path / "floating", edit=floating_input)
    assert abs(floating["offset_untrimmed_mv"] - stiff["offset_untrimmed_mv"]) < 10.0


# STUCK AMPLIFIER
def test_stuck_amplifier_is_refused(tmp_path):
    stuck = sense_amp.netlist().replace(" DRAIN_P INP TAIL ", " DRAIN_P VDD TAIL ")
    assert stuck != sense_amp.netlist()
    with pytest.raises(StudyError, match="same decision at both ends"):
        common.run_bench("sense_trim", "tt", 0, stuck, tmp_path)
