import pytest

from oshen_tile.studies import trim_residual
from oshen_tile.studies.common import StudyError
from oshen_tile.studies.trim_residual import CORNERS, check, figure, misses, read, summary, worst, write

NETLIST = ".subckt sense_amp INP INN\n.ends sense_amp\n"
DECK = "* sense amplifier trim search\nvinn inn 0 {vref}\n"


def rows(samples, residual=lambda corner, sample: 0.1 * (-1) ** sample, code=lambda sample: 7):
    return [{"corner": corner, "sample": sample, "offset_mv": residual(corner, sample), "offset_untrimmed_mv": 1.0,
             "trim_code": code(sample), "trim_step_mv": 2.0, "cpu_s": 12.0}
            for corner in CORNERS for sample in range(1, samples + 1)]


def results(tmp_path, found=None, netlist=NETLIST):
    path = tmp_path / "trim_residual.csv"
    write(path, netlist, DECK, rows(4) if found is None else found)
    return path


# FIGURE
def test_figure_is_the_rows_statistic():
    assert figure([1.0, 3.0]) == pytest.approx(2.0 + 3 * 2 ** 0.5)
    assert figure([-1.0, -3.0]) == pytest.approx(2.0 + 3 * 2 ** 0.5)


def test_figure_needs_two_finite_samples():
    with pytest.raises(StudyError, match="two samples"):
        figure([1.0])
    with pytest.raises(StudyError, match="finite"):
        figure([1.0, float("nan")])


def test_limit_just_past_either_side():
    # residuals 0 and x give |mean| + 3 sigma of 2.6213 x, which reaches 10 mV at x = 3.8148 mV
    assert misses({"tt": {"figure": figure([0.0, 3.815])}}) == ["tt"]
    assert misses({"tt": {"figure": figure([0.0, 3.814])}}) == []
    assert misses({"tt": {"figure": 10.0}}) == []
    assert misses({"tt": {"figure": float("nan")}}) == ["tt"]


def test_worst_corner_in_either_order():
    assert worst({"tt": 4.0, "ff_hot": 9.0}) == "ff_hot"
    assert worst({"ff_hot": 9.0, "tt": 4.0}) == "ff_hot"
    assert worst({"tt": 9.0, "ff_hot": 4.0}) == "tt"
    with pytest.raises(StudyError):
        worst({})


# RESULTS FILE
def test_results_round_trip(tmp_path):
    prints, found = read(results(tmp_path))
    check(prints, found, NETLIST, DECK, samples=4)
    assert found["ss_cold"][3]["offset_mv"] == pytest.approx(-0.1)
    assert found["ff_hot"][2]["trim_code"] == 7


def test_results_of_another_netlist_or_deck_are_refused(tmp_path):
    prints, found = read(results(tmp_path))
    with pytest.raises(StudyError, match="another netlist"):
        check(prints, found, NETLIST + "C1 INP 0 1f\n", DECK, samples=4)
    with pytest.raises(StudyError, match="another deck"):
        check(prints, found, NETLIST, DECK.replace("{vref}", "{vref + 0.01}"), samples=4)


def test_comments_and_blank_lines_leave_the_results_current(tmp_path):
    prints, found = read(results(tmp_path))
    check(prints, found, "* extracted by Magic\n" + NETLIST + "\n", DECK + "* a new comment\n\n", samples=4)
    with pytest.raises(StudyError, match="another netlist"):
        check(prints, found, NETLIST.replace("INP INN", "INP  INN"), DECK, samples=4)


def test_missing_sample_is_refused(tmp_path):
    found_rows = [row for row in rows(4) if not (row["corner"] == "tt" and row["sample"] == 3)]
    prints, found = read(results(tmp_path, found_rows))
    with pytest.raises(StudyError, match="tt lacks 1 of samples 1 to 4, from sample 3"):
        check(prints, found, NETLIST, DECK, samples=4)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(StudyError, match="missing"):
        read(tmp_path / "none.csv")


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[1:], "does not begin"),
    (lambda lines: lines[:1] + ["# netlist sha256 1234"] + lines[2:], "fingerprint"),
    (lambda lines: lines[:3] + ["corner,sample,offset_mv"] + lines[4:], "header"),
    (lambda lines: lines + ["tt,9,0.1,1.0,7,2.0"], "fields"),
    (lambda lines: lines + ["tt,9,0.1x,1.0,7,2.0,12.0"], "unreadable"),
    (lambda lines: lines + ["tt,9,nan,1.0,7,2.0,12.0"], "not finite"),
    (lambda lines: lines + ["nokit,9,0.1,1.0,7,2.0,12.0"], "names corner"),
    (lambda lines: lines + [lines[4]], "twice"),
])
def test_garbled_results_are_refused(tmp_path, change, message):
    path = results(tmp_path)
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    with pytest.raises(StudyError, match=message):
        read(path)


# TABLE
def test_summary_counts_end_codes_and_blocks():
    found = {}
    for row in rows(80, code=lambda sample: 15 if sample == 5 else 0 if sample == 70 else 8):
        found.setdefault(row["corner"], {})[row["sample"]] = row
    table = summary(found, samples=80)
    assert table["tt"]["ends"] == 2
    assert len(table["tt"]["blocks"]) == 2
    assert table["tt"]["least"] == pytest.approx(-0.1)
    assert table["tt"]["greatest"] == pytest.approx(0.1)


def test_summary_takes_each_corner_apart():
    found = {}
    for row in rows(4, residual=lambda corner, sample: 4.0 * sample if corner == "ff_hot" else 0.1 * sample):
        found.setdefault(row["corner"], {})[row["sample"]] = row
    table = summary(found, samples=4)
    assert misses(table) == ["ff_hot"]
    assert table["tt"]["figure"] < trim_residual.LIMIT
