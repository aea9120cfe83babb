import pytest

from oshen_tile.studies.hold_leakage import LeakageError, deck, parse


def test_reads_a_held_state():
    assert parse("RESULT q = 0.0001\nRESULT pa = 2.2e-10\n", "q0") == pytest.approx(220.0)


def test_missing_figure_fails():
    with pytest.raises(LeakageError, match="printed no pa"):
        parse("RESULT q = 0.0001\n", "q0")


def test_garbled_figure_fails():
    with pytest.raises(LeakageError, match="unreadable"):
        parse("RESULT q = 0.0001\nRESULT pa = nan(x)\n", "q0")


def test_latch_on_the_wrong_side_fails():
    with pytest.raises(LeakageError, match="did not hold"):
        parse("RESULT q = 0.79\nRESULT pa = 2.2e-11\n", "q0")
    with pytest.raises(LeakageError, match="did not hold"):
        parse("RESULT q = 0.01\nRESULT pa = 2.2e-10\n", "q1")


def test_deck_holds_the_cell_in_hold():
    text = deck(".subckt bitcell_9t BL WL WWL WWLb VVSS Q QB VDD VSS\n.ends bitcell_9t", "tt", "q1")
    assert "xcell bl 0 0 wwlb vvss q qb vdd 0 bitcell_9t" in text
    assert ".nodeset v(q)=0.8 v(qb)=0.0" in text
    assert "mos_tt" in text and ".temp 27" in text


def test_undecided_figure_fails():
    with pytest.raises(LeakageError, match="pa is not finite"):
        parse("RESULT q = 0.0001\nRESULT pa = nan\n", "q0")
    with pytest.raises(LeakageError, match="no leakage figure"):
        parse("RESULT q = 0.0001\nRESULT pa = -1e-12\n", "q0")
