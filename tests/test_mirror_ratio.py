import re
import subprocess
import sys
from pathlib import Path

import pytest

from oshen_tile.benches import BenchError, mirror_ratio
from oshen_tile.benches.mirror_ratio import HELD, OFFSET, check_held, output_slope, ratio_error, read_log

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
        "ratio": 4.0, "sense": 1.0,
        "v_in": 0.424085, "i_in": 1e-5, "i_out": 3.99999e-5, "v_out": 0.424085,
        "v_in_more": 0.424085, "i_in_more": 1e-5, "i_out_more": 4.14088e-5, "v_out_more": 0.524085,
        "v_in_less": 0.424085, "i_in_less": 1e-5, "i_out_less": 3.84446e-5, "v_out_less": 0.324085,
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
        ("mirror i_out_more = 4.14088E-05\n", "", "no i_out_more"),
        ("mirror v_out_less = 0.324085\n", "", "no v_out_less"),
        ("mirror i_out_less = 3.84446E-05", "mirror i_out_less = 3.84446E-05 A", "unreadable"),
        ("mirror i_out_more = 4.14088E-05", "mirror i_out_more = inf", "not finite"),
        ("mirror v_in_more = 0.424085", "mirror v_in_more = 0.424085\nmirror v_in_more = 0.424085",
         "printed twice"),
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
    assert ratio_error(1e-5, i_out, 4) == pytest.approx(expected)


@pytest.mark.parametrize("i_in", [0.0, -1e-5])
def test_reference_without_current_raises(i_in):
    with pytest.raises(BenchError, match="no ratio"):
        ratio_error(i_in, 4e-5, 4)


def test_least_reference_current_gives_a_ratio():
    assert ratio_error(1e-15, 4e-15, 4) == pytest.approx(0.0)


@pytest.mark.parametrize("ratio, expected", [(2, 0.0), (1, 100.0)])
def test_ratio_error_follows_the_deck_ratio(ratio, expected):
    assert ratio_error(1e-5, 2e-5, ratio) == pytest.approx(expected)


@pytest.mark.parametrize("old, new, message", [
    ("mirror ratio = 4", "mirror ratio = 0", "no whole number"),
    ("mirror ratio = 4", "mirror ratio = 4.5", "no whole number"),
    ("mirror ratio = 4\n", "", "no ratio"),
    ("mirror sense = 1", "mirror sense = 0", "not 1 or -1"),
    ("mirror sense = 1", "mirror sense = 2", "not 1 or -1"),
    ("mirror sense = 1\n", "", "no sense"),
])
def test_bad_ratio_or_sense_fails(tmp_path, old, new, message):
    with pytest.raises(BenchError, match=message):
        read_log(log(tmp_path, old, new))


# PMOS MIRROR
PMOS = ROOT / "tests" / "cases" / "mirror_ratio" / "tt_run_pmos.txt"


def test_pmos_run_holds_out_on_its_own_sense():
    found = mirror_ratio.figures(PMOS, VDD)
    assert found["ratio_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert found["output_slope_pct_v"] == pytest.approx(100 * (2.01937e-5 - 1.97628e-5) / (0.2 * 2e-5))
    assert found["vgs_mv"] == pytest.approx(1e3 * (VDD - 0.204207))


def test_pmos_run_read_with_the_wrong_sense_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(PMOS.read_text().replace("mirror sense = -1", "mirror sense = 1"))
    with pytest.raises(BenchError, match="OUT sat at"):
        mirror_ratio.figures(path, VDD)


# OUTPUT SLOPE

def test_output_slope_in_percent_per_volt():
    # 0.4 uA over 0.2 V on 40 uA
    assert output_slope(40.2e-6, 39.8e-6, 40e-6) == pytest.approx(5.0)


def test_falling_output_gives_a_negative_slope():
    assert output_slope(39.8e-6, 40.2e-6, 40e-6) == pytest.approx(-5.0)


def test_flat_output_gives_no_slope():
    assert output_slope(40e-6, 40e-6, 40e-6) == 0.0


@pytest.mark.parametrize("i_out", [0.0, -4e-5])
def test_output_without_current_raises(i_out):
    with pytest.raises(BenchError, match="no slope"):
        output_slope(4.1e-5, 3.9e-5, i_out)


def test_least_output_current_gives_a_slope():
    assert output_slope(1.1e-15, 0.9e-15, 1e-15) == pytest.approx(100.0)


def test_slope_moves_while_the_ratio_holds(tmp_path):
    path = log(tmp_path, "mirror i_out_more = 4.14088E-05", "mirror i_out_more = 4.4E-05")
    found = mirror_ratio.figures(path, VDD)
    assert found["output_slope_pct_v"] == pytest.approx(100 * (4.4e-5 - 3.84446e-5) / (0.2 * 3.99999e-5))
    assert found["ratio_error_pct"] == pytest.approx(-0.00025)


def test_output_without_current_at_the_reference_level_fails_the_run(tmp_path):
    with pytest.raises(BenchError, match="no slope"):
        mirror_ratio.figures(log(tmp_path, "mirror i_out = 3.99999E-05", "mirror i_out = 0"), VDD)


# HELD OUTPUT

@pytest.mark.parametrize("v_out", [0.4 + HELD * 0.99, 0.4 - HELD * 0.99])
def test_output_within_its_tolerance_passes(v_out):
    check_held("_half", v_out, 0.4)


@pytest.mark.parametrize("v_out", [0.4 + HELD * 1.01, 0.4 - HELD * 1.01])
def test_output_just_off_its_level_raises(v_out):
    with pytest.raises(BenchError, match="VDD / 2"):
        check_held("_half", v_out, 0.4)


@pytest.mark.parametrize("point, target", [("_more", 0.5), ("_less", 0.3)])
@pytest.mark.parametrize("margin", [0.99, -0.99])
def test_output_within_its_tolerance_of_an_offset_passes(point, target, margin):
    check_held(point, target + margin * HELD, target)


@pytest.mark.parametrize("point, label", [("_more", "0.1 V more drain-source voltage"), ("_less", "0.1 V less drain-source voltage")])
@pytest.mark.parametrize("margin", [1.01, -1.01])
def test_output_just_off_an_offset_raises(point, label, margin):
    with pytest.raises(BenchError, match=label):
        check_held(point, 0.4 + margin * HELD, 0.4)


@pytest.mark.parametrize("old, new, label", [
    ("mirror v_out_more = 0.524085", "mirror v_out_more = 0.424085", "0.1 V more drain-source voltage"),
    ("mirror v_out_less = 0.324085", "mirror v_out_less = 0.424085", "0.1 V less drain-source voltage"),
    ("mirror v_out_more = 0.524085", "mirror v_out_more = 0.324085", "0.1 V more drain-source voltage"),
    ("mirror v_out_less = 0.324085", "mirror v_out_less = 0.524085", "0.1 V less drain-source voltage"),
    # the target follows V(IN) of its own point
    ("mirror v_in_more = 0.424085", "mirror v_in_more = 0.4", "0.1 V more drain-source voltage"),
    ("mirror v_in_less = 0.424085", "mirror v_in_less = 0.45", "0.1 V less drain-source voltage"),
])
def test_output_off_an_offset_fails_the_run(tmp_path, old, new, label):
    with pytest.raises(BenchError, match=label):
        mirror_ratio.figures(log(tmp_path, old, new), VDD)


def test_deck_takes_the_offsets_of_the_post_script():
    deck = (ROOT / "benches" / "mirror_ratio.sp").read_text()
    levels = [float(level) for level in re.findall(r"^alter vfixed dc=([-+.\d]+)$", deck, re.M)]
    assert levels == [OFFSET, -OFFSET]


def test_output_that_did_not_follow_the_reference_fails_the_run(tmp_path):
    with pytest.raises(BenchError, match="not at V\\(IN\\)"):
        mirror_ratio.figures(log(tmp_path, "mirror v_out = 0.424085", "mirror v_out = 0.4"), VDD)


def test_output_off_half_supply_fails_the_run(tmp_path):
    with pytest.raises(BenchError, match="VDD / 2"):
        mirror_ratio.figures(log(tmp_path, "mirror v_out_half = 0.4", "mirror v_out_half = 0.424085"), VDD)


def test_figures_from_a_run():
    found = mirror_ratio.figures(CASE, VDD)
    assert found == pytest.approx({
        "ratio_error_pct": -0.00025, "ratio_error_half_pct": -0.8995, "output_slope_pct_v": 37.0526,
        "vgs_mv": 424.085, "i_out_ua": 39.9999,
    }, rel=1e-5)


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
    assert set(printed) == {"ratio_error_pct", "ratio_error_half_pct", "output_slope_pct_v", "vgs_mv", "i_out_ua"}
    assert float(printed["ratio_error_half_pct"]) == pytest.approx(-0.8995)
    assert float(printed["output_slope_pct_v"]) == pytest.approx(37.0526)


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


@pytest.mark.parametrize("old, new", [
    ("mirror v_out = 0.424085", "mirror v_out = 0.4"),
    ("mirror v_out_more = 0.524085", "mirror v_out_more = 0.5"),
    ("mirror v_out_less = 0.324085", "mirror v_out_less = 0.35"),
    ("mirror v_out_half = 0.4", "mirror v_out_half = 0.41"),
])
def test_post_fails_when_out_was_not_held(tmp_path, old, new):
    log(tmp_path, old, new)
    result = post(SIGNOFF_DIR=tmp_path, SIGNOFF_VDD=VDD)
    assert result.returncode != 0 and "OUT sat at" in result.stderr
    assert "=" not in result.stdout


def test_post_fails_on_a_missing_offset_point(tmp_path):
    log(tmp_path, "mirror i_out_less = 3.84446E-05\n", "")
    result = post(SIGNOFF_DIR=tmp_path, SIGNOFF_VDD=VDD)
    assert result.returncode != 0 and "no i_out_less" in result.stderr
    assert "=" not in result.stdout
