import subprocess
import sys
from pathlib import Path

import pytest

from oshen_tile.benches import BenchError
from oshen_tile.benches import write_sweep
from oshen_tile.benches.write_sweep import TOP, check_supply_run, margin, read_log

ROOT = Path(__file__).resolve().parents[1]
VDD = 0.8
LOG = """Circuit: * timed write margin of bitcell_9t
write pulse = 1E-08
trip                =  3.017180e-01
write trip = 0.301718
qpulse              =  4.793100e-01
write wm1_qpulse = 0.47931
write wm1_level = 0.704224
write wm1_at_supply = 1
write wm0_qpulse = 0.0327298
write wm0_level = 0.364746
write wm0_at_supply = 1
"""


def log(tmp_path, text=LOG):
    path = tmp_path / "run.log"
    path.write_text(text)
    return path


# RUN LOG

def test_log_reads_back(tmp_path):
    raw = read_log(log(tmp_path))
    assert raw == {
        "pulse": 1e-8, "trip": 0.301718, "wm1_qpulse": 0.47931, "wm1_level": 0.704224, "wm1_at_supply": 1.0,
        "wm0_qpulse": 0.0327298, "wm0_level": 0.364746, "wm0_at_supply": 1.0,
    }


def test_unwritten_cell_reads_as_no_level(tmp_path):
    raw = read_log(log(tmp_path, LOG.replace("wm1_level = 0.704224", "wm1_level = none")))
    assert raw["wm1_level"] is None


def test_missing_log_raises(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        read_log(tmp_path / "run.log")


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("write wm0_level = 0.364746\n", "", "no wm0_level"),
        ("write trip = 0.301718\n", "", "no trip"),
        ("write wm1_level = 0.704224", "write wm1_level = 0.70x", "unreadable"),
        ("write wm1_qpulse = 0.47931", "write wm1_qpulse = none", "unreadable"),
        ("write wm1_qpulse = 0.47931", "write wm1_qpulse = ", "unreadable"),
        ("write wm1_level = 0.704224", "write wm1_level = nan", "not finite"),
        ("write pulse = 1E-08", "write pulse = 1E-08\nwrite pulse = 2E-08", "printed twice"),
        ("write trip = 0.301718", "write trip = 0.301718 V", "unreadable"),
        ("write trip = 0.301718", "write trip 0.301718", "unreadable"),
    ],
)
def test_garbled_log_raises(tmp_path, old, new, message):
    with pytest.raises(BenchError, match=message):
        read_log(log(tmp_path, LOG.replace(old, new)))


# MARGIN

def test_written_cell_gives_supply_less_level():
    assert margin(VDD, 0.55, 0.6, 0.3, 1) == pytest.approx(0.25)


@pytest.mark.parametrize("level, fails", [(TOP, False), (TOP + 1e-6, True), (1e-6, False), (0.0, True)])
def test_level_just_past_its_range(level, fails):
    if fails:
        with pytest.raises(BenchError, match="outside"):
            margin(VDD, level, 0.6, 0.3, 1)
    else:
        assert margin(VDD, level, 0.6, 0.3, 1) == pytest.approx(VDD - level)


@pytest.mark.parametrize("qpulse, expected", [(0.10, VDD - TOP - 0.20), (0.25, VDD - TOP - 0.05)])
def test_unwritten_one_falls_with_its_shortfall(qpulse, expected):
    # Q short of the 0.3 V switching point by 0.2 and 0.05 V
    assert margin(VDD, None, qpulse, 0.3, 1) == pytest.approx(expected)


@pytest.mark.parametrize("qpulse, expected", [(0.50, VDD - TOP - 0.20), (0.35, VDD - TOP - 0.05)])
def test_unwritten_zero_counts_q_above_the_switching_point(qpulse, expected):
    assert margin(VDD, None, qpulse, 0.3, 0) == pytest.approx(expected)


def test_unwritten_cell_past_the_switching_point_gives_the_top_level():
    assert margin(VDD, None, 0.35, 0.3, 1) == pytest.approx(VDD - TOP)
    assert margin(VDD, None, 0.25, 0.3, 0) == pytest.approx(VDD - TOP)


# RUN AT VDD

@pytest.mark.parametrize(
    "level, written",
    [(0.5, 1.0), (VDD, 1.0), (VDD + 1e-6, 0.0), (1.2, 0.0), (None, 0.0)],
)
def test_supply_run_that_agrees_passes(level, written):
    check_supply_run(VDD, level, written)


@pytest.mark.parametrize(
    "level, written, message",
    [
        (0.5, 0.0, "does not write"),
        (VDD, 0.0, "does not write"),
        (VDD + 1e-6, 1.0, "writes at WWL"),
        (None, 1.0, "no flip level"),
        (0.5, 0.5, "not 0 or 1"),
    ],
)
def test_supply_run_that_disagrees_raises(level, written, message):
    # a cell written at VDD whose bisection ended above it lies in a window of WWL levels
    with pytest.raises(BenchError, match=message):
        check_supply_run(VDD, level, written)


def test_window_in_the_log_fails_the_run(tmp_path):
    text = LOG.replace("write wm1_level = 0.704224", "write wm1_level = 1.07")
    with pytest.raises(BenchError, match="wm1: the cell writes"):
        write_sweep.figures(log(tmp_path, text), VDD)


def test_figures_in_mv_and_ns(tmp_path):
    found = write_sweep.figures(log(tmp_path), VDD)
    assert found == pytest.approx({"wm1_mv": 95.776, "wm0_mv": 435.254, "pulse_ns": 10.0, "trip_mv": 301.718})


@pytest.mark.parametrize(
    "name, qpulse, shortfall",
    [("wm1", 0.2017180, 0.1), ("wm0", 0.3517180, 0.05)],
    ids=["held 0 left below the switching point", "held 1 left above the switching point"],
)
def test_unwritten_cell_in_the_log_counts_its_shortfall(tmp_path, name, qpulse, shortfall):
    # Q at the pulse's end lies on the unwritten side of the 0.301718 V switching point in both cases.
    text = LOG
    for field, value in (("level", "none"), ("at_supply", "0"), ("qpulse", f"{qpulse}")):
        old = next(line for line in LOG.splitlines() if line.startswith(f"write {name}_{field} = "))
        text = text.replace(old, f"write {name}_{field} = {value}")
    found = write_sweep.figures(log(tmp_path, text), VDD)
    assert found[f"{name}_mv"] == pytest.approx(1e3 * (VDD - TOP - shortfall))


# POST SCRIPT

def post(**environment):
    return subprocess.run(
        [sys.executable, "-m", "oshen_tile.benches.write_sweep"], cwd=ROOT, capture_output=True, text=True,
        env={"PATH": "/usr/bin:/bin", **{name: str(value) for name, value in environment.items()}},
    )


def test_post_prints_every_figure(tmp_path):
    log(tmp_path)
    result = post(SIGNOFF_DIR=tmp_path, SIGNOFF_VDD=VDD)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(printed) == {"wm1_mv", "wm0_mv", "pulse_ns", "trip_mv"}
    assert float(printed["wm1_mv"]) == pytest.approx(95.776)


def test_post_fails_without_a_supply(tmp_path):
    log(tmp_path)
    result = post(SIGNOFF_DIR=tmp_path)
    assert result.returncode != 0 and "SIGNOFF_VDD" in result.stderr


def test_post_fails_without_a_log(tmp_path):
    result = post(SIGNOFF_DIR=tmp_path, SIGNOFF_VDD=VDD)
    assert result.returncode != 0 and "missing" in result.stderr
    assert "=" not in result.stdout
