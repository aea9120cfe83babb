import pytest

from oshen_tile.studies.common import BENCHES
from oshen_tile.studies.write_settle import BENCH_SETTLE_NS, SettleError, largest_change, report, settle_of, summary, with_settle

DECK = "let edge = 0.1n\nlet settle = 50n\nlet stop = 1n + width + edge + settle\n"


def figures(wm1, wm0=100.0):
    return {"wm1_mv": wm1, "wm0_mv": wm0, "pulse_ns": 20.0, "trip_mv": 400.0}


# DECK
def test_bench_judges_at_the_compared_settle_time():
    assert settle_of((BENCHES / "write_sweep.sp").read_text()) == BENCH_SETTLE_NS


def test_settle_time_is_replaced_once():
    changed = with_settle(300)(DECK)
    assert settle_of(changed) == 300
    assert changed.replace("300n", "50n") == DECK


@pytest.mark.parametrize("deck", ["let edge = 0.1n\n", DECK + "let settle = 3n\n", DECK.replace("50n", "50 n")])
def test_deck_without_one_settle_line_fails(deck):
    with pytest.raises(SettleError, match="not once"):
        with_settle(300)(deck)


# TABLE
def test_least_and_bound_come_from_one_corner_and_settle():
    results = {
        ("ss_cold", 50.0, 1): (figures(70.0), 1.0),
        ("ss_cold", 50.0, 2): (figures(80.0), 1.0),
        ("ss_cold", 300.0, 1): (figures(10.0), 1.0),
        ("tt", 50.0, 1): (figures(20.0), 1.0),
    }
    bound, least = summary(results, "ss_cold", 50.0, "wm1_mv")
    assert least == 70.0
    assert bound == pytest.approx(75.0 - 3 * 50**0.5)


def test_summary_of_a_missing_run_fails():
    with pytest.raises(SettleError, match="no runs at ff_hot"):
        summary({("tt", 50.0, 1): (figures(20.0), 1.0)}, "ff_hot", 50.0, "wm1_mv")


@pytest.mark.parametrize("first, second", [((70.0, 72.0), (80.0, 75.0)), ((80.0, 75.0), (70.0, 72.0))])
def test_largest_change_takes_the_sample_that_moves_most(first, second):
    results = {
        ("ss_cold", 50.0, 1): (figures(first[0]), 1.0),
        ("ss_cold", 300.0, 1): (figures(first[1]), 1.0),
        ("ss_cold", 50.0, 2): (figures(second[0]), 1.0),
        ("ss_cold", 300.0, 2): (figures(second[1]), 1.0),
    }
    assert largest_change(results, "ss_cold", 50.0, 300.0, "wm1_mv") == 5.0


def test_sample_missing_at_one_settle_time_fails():
    results = {
        ("ss_cold", 50.0, 1): (figures(70.0), 1.0),
        ("ss_cold", 300.0, 1): (figures(72.0), 1.0),
        ("ss_cold", 50.0, 2): (figures(80.0), 1.0),
    }
    with pytest.raises(SettleError, match="not every sample"):
        largest_change(results, "ss_cold", 50.0, 300.0, "wm1_mv")


def test_report_takes_the_larger_change_of_wm1_and_wm0():
    results = {
        ("tt", 3.0, 1): (figures(60.0, 100.0), 0.5),
        ("tt", 50.0, 1): (figures(70.0, 100.0), 1.5),
        ("tt", 300.0, 1): (figures(70.5, 102.0), 9.0),
    }
    table = report(results, ["tt"])
    assert "| tt | 20 | 60.0 | 70.0 | 70.5 | 2.00 | 100.0 |" in table
    assert "the longest at 50 ns took 1.50 CPU-seconds" in table
