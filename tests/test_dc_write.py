import pytest

from oshen_tile.cells import bitcell
from oshen_tile.studies.common import VDD
from oshen_tile.studies.dc_write import DcWriteError, Result, deck, parse, report, run_one

LOG = """Circuit: * dc write flip point of bitcell_9t, tt, sample 0
No. of Data Rows : 1501
RESULT start_q = 0.0295579
RESULT start_qb = 0.799996
RESULT end_q = 0.758667
RESULT end_qb = 6.07159E-08
flip                =  3.411965e-01
RESULT flip = 0.341197
"""
UNFLIPPED = LOG.replace("RESULT end_q = 0.758667", "RESULT end_q = 0.2").replace(
    "RESULT end_qb = 6.07159E-08", "RESULT end_qb = 0.7"
).replace("RESULT flip = 0.341197", "RESULT flip = none")


# DC RESULT

def test_flip_level_reads_back():
    assert parse(LOG) == pytest.approx(0.341197)


def test_sweep_that_never_flips_reads_as_no_level():
    assert parse(UNFLIPPED) is None


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("RESULT flip = 0.341197\n", "", "printed no flip"),
        ("RESULT start_q = 0.0295579\n", "", "printed no start_q"),
        ("RESULT flip = 0.341197", "RESULT flip =", "unreadable"),
        ("RESULT flip = 0.341197", "RESULT flip = 0.34x", "unreadable"),
        ("RESULT end_q = 0.758667", "RESULT end_q = nan", "not finite"),
        ("RESULT flip = 0.341197", "RESULT flip = 0.341197\nRESULT flip = 0.35", "printed twice"),
        ("RESULT flip = 0.341197", "RESULT flip = 0", "outside"),
        ("RESULT flip = 0.341197", "RESULT flip = 1.6", "outside"),
    ],
)
def test_garbled_result_raises(old, new, message):
    with pytest.raises(DcWriteError, match=message):
        parse(LOG.replace(old, new))


def test_empty_log_raises():
    with pytest.raises(DcWriteError, match="printed no"):
        parse("")


def test_sweep_that_starts_from_a_one_raises():
    text = LOG.replace("start_q = 0.0295579", "start_q = 0.79").replace("start_qb = 0.799996", "start_qb = 0.01")
    with pytest.raises(DcWriteError, match="did not start from a held 0"):
        parse(text)


def test_crossing_without_a_written_end_raises():
    with pytest.raises(DcWriteError, match="ends holding 0"):
        parse(UNFLIPPED.replace("RESULT flip = none", "RESULT flip = 0.5"))


def test_written_end_without_a_crossing_raises():
    with pytest.raises(DcWriteError, match="no flip level"):
        parse(LOG.replace("RESULT flip = 0.341197", "RESULT flip = none"))


def test_report_names_a_sweep_that_never_flips():
    results = {("tt", 0): Result(None, 270.0, 10.0, 300.0, 0.4, 1.0)}
    for sample in (1, 2):
        results[("tt", sample)] = Result(0.34 if sample == 1 else None, 270.0 + sample, 10.0, 300.0, 0.4, 1.0)
    text = report(results, ["tt"], [1, 2])
    assert "no flip up to 1.5 V" in text and "1 of 2 never flip" in text
    assert "| 0.0 |" not in text


def test_report_names_a_timed_write_that_never_flips():
    results = {("tt", sample): Result(0.34, -750.0, 10.0, 300.0, 0.4, 1.0) for sample in (0, 1, 2)}
    assert "| tt | 0.300 | 0.340 | none up to 1.5 V |" in report(results, ["tt"], [1, 2])


# DC DECK

def test_deck_holds_the_write_levels_and_the_seed():
    text = deck(bitcell.netlist(), "ss_cold", 3)
    assert "mos_ss_mismatch" in text and ".option seed=3" in text and ".temp -40" in text
    assert "vwl wl 0 {vdd}" in text and "vwwlb wwlb 0 0" in text and "vbl bl 0 {vdd}" in text
    assert f".nodeset v(q)=0 v(qb)={VDD}" in text
    assert "dc vwwl 0 1.5 0.001" in text


def test_nominal_deck_has_no_seed():
    text = deck(bitcell.netlist(), "tt", 0)
    assert "mos_tt\n" in text and "seed" not in text


# NOMINAL RUN

def test_dc_flip_lies_below_the_timed_level(tmp_path):
    result = run_one(bitcell.netlist(), "tt", 0, tmp_path)
    assert result.flip is not None
    assert result.pulse_ns == pytest.approx(10.0)
    assert result.flip < VDD - result.wm1_mv / 1e3
