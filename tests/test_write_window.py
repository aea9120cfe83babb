import pytest

from oshen_tile.studies.common import StudyError
from oshen_tile.studies.write_window import (
    BENCH_DECK, STEP_MV, WindowError, agreement, deck_widths, default_pulse, has_window, intervals, read_scan,
    report, result_name, scan_deck, with_pulse,
)

LEVELS = [700, 710, 720, 730]


def scan(*written):
    return dict(zip(LEVELS, written))


def log(wm1, wm0):
    lines = [f"RESULT {result_name(mode, level)} = {int(value)}" for mode, values in (("wm1", wm1), ("wm0", wm0)) for level, value in zip(LEVELS, values)]
    return "\n".join(lines) + "\n"


# DECK
def test_pulse_rule_is_read_from_the_bench():
    deck = BENCH_DECK.read_text()
    assert deck_widths(deck) == (20.0, 10.0)
    assert default_pulse(deck, "ss_cold") == 20.0
    assert default_pulse(deck, "sf_hot") == 10.0


def test_fixed_pulse_replaces_the_rule():
    deck = with_pulse(BENCH_DECK.read_text(), 15)
    assert deck.count("let width = 15n\n") == 1
    assert "celsius < -20" not in deck
    with pytest.raises(WindowError, match="0 times"):
        deck_widths(deck)


def test_scan_keeps_the_bench_head_and_runs_every_level_once():
    deck = scan_deck(BENCH_DECK.read_text(), 10, LEVELS)
    assert "let settle = 50n" in deck and "alter vwwlb_hi dc=0" in deck
    assert "let count" not in deck and "at_supply" not in deck
    for mode in ("wm1", "wm0"):
        for level in LEVELS:
            assert deck.count(f"RESULT {result_name(mode, level)} = 1") == 1
    write_1, write_0 = deck.split("* WRITE 1 INTO A HELD 0\n")[1].split("* WRITE 0 INTO A HELD 1\n")
    assert write_1.count("if qend > qbend") == len(LEVELS) and "qend <" not in write_1
    assert write_0.count("if qend < qbend") == len(LEVELS) and "qend >" not in write_0
    assert write_1.startswith("alter vbl_hi dc=$&supply\nalter vforce dc=0\n")
    assert write_0.startswith("alter vbl_hi dc=0\nalter vforce dc=$&supply\n")
    assert deck.rstrip().endswith(".endc\n.end")


def test_deck_without_its_sections_fails():
    with pytest.raises(WindowError, match="WRITE 1 INTO A HELD 0"):
        scan_deck(BENCH_DECK.read_text().replace("* WRITE 1 INTO A HELD 0\n", ""), 10, LEVELS)
    with pytest.raises(WindowError, match="pulse rule 0 times"):
        scan_deck(BENCH_DECK.read_text().replace("let width = 20n", "let width = 25n\n"), 10, LEVELS)


# LOG
def test_scan_is_read():
    found = read_scan(log((0, 1, 1, 1), (1, 1, 1, 1)), LEVELS)
    assert found["wm1"] == scan(False, True, True, True)
    assert all(found["wm0"].values())


def test_missing_level_fails():
    with pytest.raises(StudyError, match="the run printed no wm0_0730"):
        read_scan(log((0, 1, 1, 1), (1, 1, 1, 1)).replace("RESULT wm0_0730 = 1\n", ""), LEVELS)


@pytest.mark.parametrize("value, error", [("2", WindowError), ("O", StudyError), ("0.5", WindowError)])
def test_garbled_level_fails(value, error):
    with pytest.raises(error):
        read_scan(log((0, 1, 1, 1), (1, 1, 1, 1)).replace("wm1_0710 = 1", f"wm1_0710 = {value}"), LEVELS)


# WINDOWS
@pytest.mark.parametrize("written, runs, window", [
    ((False, True, True, True), [(710, 730)], False),
    ((False, False, False, False), [], False),
    ((True, True, True, True), [(700, 730)], False),
    ((True, False, True, True), [(700, 700), (720, 730)], True),
    ((False, True, True, False), [(710, 720)], True),
    ((True, True, True, False), [(700, 720)], True),
])
def test_windows(written, runs, window):
    assert intervals(scan(*written)) == runs
    assert has_window(scan(*written)) is window


def test_agreement_is_the_least_writing_level_less_the_bench_level():
    assert agreement(scan(False, True, True, True), 0.7032) == pytest.approx(710 - 703.2)
    assert agreement(scan(False, False, False, False), None) is None


@pytest.mark.parametrize("written, level", [((False, True, True, True), None), ((False, False, False, False), 0.71)])
def test_scan_and_bench_that_disagree_on_writing_fail(written, level):
    with pytest.raises(WindowError, match="the bench found level"):
        agreement(scan(*written), level)


def results(*levels):
    bench = {"wm1_level": None, "wm0_level": None}
    found = {}
    for sample, level in enumerate(levels, 1):
        found[("tt", sample)] = ({"wm1": scan(False, True, True, True), "wm0": scan(False, False, False, False)}, {**bench, "wm1_level": level}, 10.0 + sample)
    return found


@pytest.mark.parametrize("level", [0.7106, 0.6994])
def test_report_fails_just_past_the_agreement(level):
    with pytest.raises(WindowError, match="from the bench's"):
        report({"tt": 10.0}, results(0.7095, level))


@pytest.mark.parametrize("levels", [(0.7096, 0.7004), (0.7004, 0.7096)])
def test_report_gives_the_range_of_agreement(levels):
    table = report({"tt": 10.0}, results(*levels))
    assert "no window" in table
    assert f"lay {710 - 709.6:.2f} to {710 - 700.4:.2f} mV above" in table
    assert "The longest scan took 12.0 CPU-seconds" in table
    assert f"in {STEP_MV} mV, 0 with a window" in table


def test_report_lists_each_sample_with_a_window():
    found = results(0.705)
    found[("ss_cold", 11)] = ({"wm1": scan(True, False, True, True), "wm0": scan(True, True, True, True)}, {"wm1_level": 0.7295, "wm0_level": 0.6995}, 1.0)
    table = report({"tt": 10.0, "ss_cold": 10.0}, found)
    assert "| ss_cold | 10 | 11 | 0.70 to 0.70, 0.72 to 0.73 | 0.70 to 0.73 |" in table
    assert "1 with a window" in table
