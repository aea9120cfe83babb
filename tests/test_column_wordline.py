import re
import shutil
import tomllib
from pathlib import Path

import pytest

from oshen_tile.cells import bitcell
from oshen_tile.studies.column_wordline import (
    ARRANGEMENTS,
    HOLD,
    STORED,
    Outcome,
    WordLineError,
    deck,
    parse,
    pulse_ns,
    report,
    run_one,
)
from oshen_tile.studies.common import VDD

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "column_wordline" / "half_selected_one.toml"
CELL = ".subckt bitcell_9t BL WL WWL WWLb VVSS Q QB VDD VSS\n.ends bitcell_9t"

# one run in which only the column-WL cell holding 1 loses it
FIGURES = {
    "column_1": (0.8, 0.0, 0.034, 1e-6, 0.8),
    "column_0": (1e-6, 0.8, 0.034, 1e-6, 0.8),
    "row_1": (0.8, 0.0, 0.845, 0.8, 0.0),
    "row_0": (1e-6, 0.8, 0.098, 1e-6, 0.8),
}
PARTS = ("qstart", "qbstart", "qpulse", "qend", "qbend")


def log(figures=FIGURES):
    lines = ["Circuit: bitcell_9t half-selected in the written column, tt, sample 0"]
    for name, values in figures.items():
        lines += [f"RESULT {name}_{part} = {value:g}" for part, value in zip(PARTS, values)]
    return "\n".join(lines) + "\n"


def changed(name, part, value):
    values = list(FIGURES[name])
    values[PARTS.index(part)] = value
    return {**FIGURES, name: tuple(values)}


# THE CASE

@pytest.fixture(scope="module")
def case():
    return tomllib.loads(CASE.read_text())


def test_case_levels_are_the_study_levels(case):
    assert case["vdd"] == VDD
    assert case["hold"] == HOLD
    assert {name: entry["levels"] for name, entry in case["arrangements"].items()} == ARRANGEMENTS


def test_column_wordline_loses_a_held_one(case, tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    arrangements = {name: entry["levels"] for name, entry in case["arrangements"].items()}
    outcomes, _ = run_one(
        bitcell.netlist(), case["corner"], case["sample"], tmp_path, arrangements, (case["stored"],), case["hold"]
    )
    found = {name: "kept" if outcomes[(name, case["stored"])].kept else "lost" for name in arrangements}
    assert found == {name: entry["expected"] for name, entry in case["arrangements"].items()}


# PULSE WIDTH

def test_pulse_follows_the_write_sweep_bench():
    text = (ROOT / "benches" / "write_sweep.sp").read_text()
    rule = re.search(r"if \$celsius < (-?\d+)\n\s*let width = (\d+)n\nelse\n\s*let width = (\d+)n", text)
    assert rule, "write_sweep.sp no longer sets its pulse by temperature"
    limit, cold, warm = (int(group) for group in rule.groups())
    assert pulse_ns(limit - 1) == cold and pulse_ns(limit) == warm
    assert pulse_ns(-40) == 20.0 and pulse_ns(27) == 10.0 and pulse_ns(125) == 10.0


# DECK

def test_deck_starts_in_hold_and_forces_q():
    text = deck(CELL, "tt", 0)
    assert "xcell bl wl wwl wwlb vvss q qb vdd 0 bitcell_9t" in text
    assert "vwl wl 0 PULSE(0 0 1n 0.1n 0.1n 9.9n 1)" in text
    assert "vwwlb wwlb 0 PULSE(0.8 0.8 1n 0.1n 0.1n 9.9n 1)" in text
    assert "sforce q force release 0 force" in text


def test_deck_drives_each_case():
    text = deck(CELL, "tt", 0)
    column_one = text.split("* COLUMN_1\n")[1].split("* COLUMN_0\n")[0]
    assert "alter vforce dc=0.8" in column_one
    assert "alter @vwl[pulse] = [ 0 0.8 1n 0.1n 0.1n 9.9n 1 ]" in column_one
    assert "alter @vbl[pulse] = [ 0.8 0 1n 0.1n 0.1n 9.9n 1 ]" in column_one
    row_zero = text.split("* ROW_0\n")[1]
    assert "alter vforce dc=0" in row_zero
    assert "alter @vwl[pulse] = [ 0 0 1n 0.1n 0.1n 9.9n 1 ]" in row_zero


def test_deck_takes_models_seed_and_pulse_by_corner():
    nominal = deck(CELL, "tt", 0)
    assert "mos_tt\n" in nominal and ".option seed" not in nominal and ".temp 27" in nominal
    sample = deck(CELL, "ss_cold", 7)
    assert "mos_ss_mismatch" in sample and ".option seed=7" in sample and ".temp -40" in sample
    assert "PULSE(0 0 1n 0.1n 0.1n 19.9n 1)" in sample and "at=21n" in sample


@pytest.mark.parametrize(
    "levels, message",
    [
        ({"WL": 0.8, "WWL": 0.8, "WWLb": 0.8, "VVSS": 0.8}, "not WL"),
        ({"WL": 0.8, "WWL": 0.8, "WWLb": 0.8, "VVSS": 0.8, "BL": -0.1}, "outside"),
    ],
)
def test_incomplete_or_wrong_levels_are_refused(levels, message):
    with pytest.raises(WordLineError, match=message):
        deck(CELL, "tt", 0, {"column": levels})


# RESULTS

def test_log_reads_back():
    outcomes = parse(log())
    assert {case: outcome.kept for case, outcome in outcomes.items()} == {
        ("column", 1): False, ("column", 0): True, ("row", 1): True, ("row", 0): True,
    }
    assert outcomes[("row", 1)].qpulse == pytest.approx(0.845)


@pytest.mark.parametrize("q, qb, kept", [(0.4001, 0.3999, True), (0.3999, 0.4001, False)])
def test_judged_just_past_half_the_supply(q, qb, kept):
    values = list(FIGURES["row_1"])
    values[3:5] = [q, qb]
    assert parse(log({**FIGURES, "row_1": tuple(values)}))[("row", 1)].kept is kept


def test_missing_line_raises():
    text = log().replace("RESULT column_1_qend = 1e-06\n", "")
    with pytest.raises(WordLineError, match="printed no column_1_qend"):
        parse(text)


@pytest.mark.parametrize(
    "old, new",
    [
        ("RESULT row_1_qend = 0.8", "RESULT row_1_qend = 0.8x"),
        ("RESULT row_1_qend = 0.8", "RESULT row_1_qend = "),
        ("RESULT row_1_qend = 0.8", "RESULT row_1_qend = 0.8 V"),
    ],
)
def test_garbled_line_raises(old, new):
    with pytest.raises(WordLineError, match="unreadable"):
        parse(log().replace(old, new))


@pytest.mark.parametrize(
    "name, part, value, message",
    [
        ("column_1", "qend", float("nan"), "column_1_qend is not finite"),
        ("column_1", "qpulse", float("nan"), "column_1_qpulse is not finite"),
        ("row_1", "qbend", 0.8, "row_1: the latch has not settled"),
        ("row_1", "qstart", 0.0, "row_1: the latch has not settled"),
    ],
)
def test_undecided_figures_raise(name, part, value, message):
    with pytest.raises(WordLineError, match=message):
        parse(log(changed(name, part, value)))


def test_failed_force_raises():
    figures = {**FIGURES, "column_1": (0.0, 0.8, 0.034, 1e-6, 0.8)}
    with pytest.raises(WordLineError, match="column_1: the cell did not hold 1 before the pulse"):
        parse(log(figures))


# TABLE

def test_table_counts_lost_samples():
    kept = {case: Outcome(case[1], 0.5, case[1]) for case in ((a, v) for a in ARRANGEMENTS for v in STORED)}
    lost = {**kept, ("column", 1): Outcome(1, 0.03, 0)}
    table = report({"tt": {0: lost, 1: lost, 2: kept}}, [1, 2])
    assert "| tt | 10 | column | lost | 1 of 2 | 30 | kept | 0 of 2 | 500 |" in table
    assert "| tt | 10 | row | kept | 0 of 2 | 500 | kept | 0 of 2 | 500 |" in table
