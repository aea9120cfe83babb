import subprocess
import sys
from pathlib import Path

import pytest

from oshen_tile.benches import BenchError, mirror_ratio
from oshen_tile.benches.mirror_ratio import HELD, check_held, ratio_error, read_log

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "mirror_ratio" / "tt_run.txt"
VDD = 0.8


def log(tmp_path, old="", new=""):
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "run.log"
    path.write_text(text.replace(old, new))
    return path


# RUN LOG

def test_log_reads_back():
    raw = read_log(CASE)
    assert raw == pytest.approx({
        "v_in": 0.424085, "i_in": 1e-5, "i_out": 3.99999e-5, "v_out": 0.424085,
        "v_in_half": 0.424085, "i_in_half": 1e-5, "i_out_half": 3.96402e-5, "v_out_half": 0.4,
    })


def test_missing_log_raises(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        read_log(tmp_path / "run.log")


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("mirror i_out_half = 3.96402E-05\n", "", "no i_out_half"),
        ("mirror v_in = 0.424085\n", "", "no v_in"),
        ("mirror i_out = 3.99999E-05", "mirror i_out = 3.99999E-O5", "unreadable"),
        ("mirror i_out = 3.99999E-05", "mirror i_out = ", "unreadable"),
        ("mirror i_out = 3.99999E-05", "mirror i_out = none", "unreadable"),
        ("mirror i_out = 3.99999E-05", "mirror i_out = nan", "not finite"),
        ("mirror i_in = 1E-05", "mirror i_in = 1E-05\nmirror i_in = 2E-05", "printed twice"),
        ("mirror v_out_half = 0.4", "mirror v_out_half = 0.4 V", "unreadable"),
    ],
)
def test_garbled_log_raises(tmp_path, old, new, message):
    with pytest.raises(BenchError, match=message):
        read_log(log(tmp_path, old, new))


# RATIO

@pytest.mark.parametrize("i_out, expected", [(4e-5, 0.0), (4.1e-5, 2.5), (3.9e-5, -2.5)])
def test_ratio_error_in_percent(i_out, expected):
    assert ratio_error(1e-5, i_out) == pytest.approx(expected)


@pytest.mark.parametrize("i_in", [0.0, -1e-5])
def test_reference_without_current_raises(i_in):
    with pytest.raises(BenchError, match="no ratio"):
        ratio_error(i_in, 4e-5)


def test_least_reference_current_gives_a_ratio():
    assert ratio_error(1e-15, 4e-15) == pytest.approx(0.0)


# HELD OUTPUT

@pytest.mark.parametrize("v_out", [0.4 + HELD * 0.99, 0.4 - HELD * 0.99])
def test_output_within_its_tolerance_passes(v_out):
    check_held("_half", v_out, 0.4)


@pytest.mark.parametrize("v_out", [0.4 + HELD * 1.01, 0.4 - HELD * 1.01])
def test_output_just_off_its_level_raises(v_out):
    with pytest.raises(BenchError, match="VDD / 2"):
        check_held("_half", v_out, 0.4)


def test_output_that_did_not_follow_the_reference_fails_the_run(tmp_path):
    with pytest.raises(BenchError, match="not at V\\(IN\\)"):
        mirror_ratio.figures(log(tmp_path, "mirror v_out = 0.424085", "mirror v_out = 0.4"), VDD)


def test_output_off_half_supply_fails_the_run(tmp_path):
    with pytest.raises(BenchError, match="VDD / 2"):
        mirror_ratio.figures(log(tmp_path, "mirror v_out_half = 0.4", "mirror v_out_half = 0.424085"), VDD)


def test_figures_from_a_run():
    found = mirror_ratio.figures(CASE, VDD)
    assert found == pytest.approx({
        "ratio_error_pct": -0.00025, "ratio_error_half_pct": -0.8995, "vgs_mv": 424.085, "i_out_ua": 39.9999,
    })


# POST SCRIPT

def post(**environment):
    return subprocess.run(
        [sys.executable, "-m", "oshen_tile.benches.mirror_ratio"], cwd=ROOT, capture_output=True, text=True,
        env={"PATH": "/usr/bin:/bin", **{name: str(value) for name, value in environment.items()}},
    )


def test_post_prints_every_figure(tmp_path):
    log(tmp_path)
    result = post(SIGNOFF_DIR=tmp_path, SIGNOFF_VDD=VDD)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(printed) == {"ratio_error_pct", "ratio_error_half_pct", "vgs_mv", "i_out_ua"}
    assert float(printed["ratio_error_half_pct"]) == pytest.approx(-0.8995)


def test_post_fails_without_a_supply(tmp_path):
    log(tmp_path)
    result = post(SIGNOFF_DIR=tmp_path)
    assert result.returncode != 0 and "SIGNOFF_VDD" in result.stderr


def test_post_fails_without_a_log(tmp_path):
    result = post(SIGNOFF_DIR=tmp_path, SIGNOFF_VDD=VDD)
    assert result.returncode != 0 and "missing" in result.stderr
    assert "=" not in result.stdout


def test_post_fails_on_a_garbled_log(tmp_path):
    log(tmp_path, "mirror i_out_half = 3.96402E-05", "mirror i_out_half = 3.96402E-O5")
    result = post(SIGNOFF_DIR=tmp_path, SIGNOFF_VDD=VDD)
    assert result.returncode != 0 and "unreadable" in result.stderr
    assert "=" not in result.stdout
