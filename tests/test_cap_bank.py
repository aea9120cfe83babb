import subprocess
import sys
from pathlib import Path

import pytest

from oshen_tile.benches import BenchError, cap_bank
from oshen_tile.benches.cap_bank import CODES, linearity, read_log, steps

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "cap_bank" / "tt_run.txt"


def log(tmp_path, old="", new=""):
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "run.log"
    path.write_text(text.replace(old, new))
    return path


def femto(values):
    """Farads as fF, because pytest.approx passes anything within 1e-12 of its value."""
    return [1e15 * value for value in values]


# RUN LOG

def test_log_reads_back():
    na, nb = read_log(CASE)
    assert len(na) == len(nb) == CODES
    assert femto([na[0], nb[0], na[1], nb[1], na[15], nb[15]]) == pytest.approx(
        [11.4807, 26.559, 12.0975, 25.9422, 26.559, 11.4807])


def test_missing_log_raises(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        read_log(tmp_path / "run.log")


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("bank nb_15 = 1.14807E-14\n", "", "no nb_15"),
        ("bank na_0 = 1.14807E-14\n", "", "no na_0"),
        ("bank na_1 = 1.20975E-14", "bank na_1 = 1.2O975E-14", "unreadable"),
        ("bank na_1 = 1.20975E-14", "bank na_1 = ", "unreadable"),
        ("bank na_1 = 1.20975E-14", "bank na_1 = none", "unreadable"),
        ("bank na_1 = 1.20975E-14", "bank na_1 = nan", "not finite"),
        ("bank na_1 = 1.20975E-14", "bank na_1 = -inf", "not finite"),
        ("bank na_1 = 1.20975E-14", "bank na_1 = 1.20975E-14\nbank na_1 = 1.2E-14", "printed twice"),
        ("bank na_1 = 1.20975E-14", "bank na_1 = 1.20975E-14 F", "unreadable"),
        ("bank na_1 = 1.20975E-14", "bank na_1 = 0", "no positive capacitance at na_1"),
        ("bank nb_7 = 2.01886E-14", "bank nb_7 = -1E-21", "no positive capacitance at nb_7"),
    ],
)
def test_garbled_log_raises(tmp_path, old, new, message):
    with pytest.raises(BenchError, match=message):
        read_log(log(tmp_path, old, new))


def test_least_positive_capacitance_reads(tmp_path):
    na, _ = read_log(log(tmp_path, "bank na_1 = 1.20975E-14", "bank na_1 = 1E-21"))
    assert na[1] == 1e-21


# STEPS

def test_steps_follow_the_imbalance():
    na = [10e-15 + k * 1e-15 for k in range(CODES)]
    nb = [25e-15 - k * 1e-15 for k in range(CODES)]
    assert femto(steps(na, nb)) == pytest.approx([2.0] * (CODES - 1))


@pytest.mark.parametrize("count", [CODES - 1, CODES + 1])
def test_wrong_number_of_codes_raises(count):
    with pytest.raises(BenchError, match="16 codes"):
        steps([1e-15] * count, [1e-15] * count)


# LINEARITY

def test_even_bank_has_no_dnl():
    mean, least, dnl = linearity([2e-15] * 15)
    assert (1e15 * mean, least, dnl) == pytest.approx((2.0, 1.0, 0.0))


@pytest.mark.parametrize("least_at, next_at", [(0, 14), (14, 0), (7, 3)])
def test_least_step_is_found_wherever_it_lies(least_at, next_at):
    step_list = [2e-15] * 15
    step_list[least_at] = 1e-15
    step_list[next_at] = 1.5e-15
    mean, least, _ = linearity(step_list)
    assert least == pytest.approx(1e-15 / mean)


@pytest.mark.parametrize("order", [(0.8e-15, 3.0e-15), (3.0e-15, 0.8e-15)])
def test_largest_dnl_below_the_mean_is_found_in_either_order(order):
    # 1.2 fF short beats 1.0 fF over
    step_list = [2e-15] * 15
    step_list[3], step_list[11] = order
    mean, least, dnl = linearity(step_list)
    assert 1e15 * mean == pytest.approx(29.8 / 15)
    assert least == pytest.approx(0.8e-15 / mean)
    assert dnl == pytest.approx(1 - 0.8e-15 / mean)


@pytest.mark.parametrize("order", [(1.2e-15, 3.4e-15), (3.4e-15, 1.2e-15)])
def test_largest_dnl_above_the_mean_is_found_in_either_order(order):
    # 1.4 fF over beats 0.8 fF short
    step_list = [2e-15] * 15
    step_list[2], step_list[9] = order
    mean, _, dnl = linearity(step_list)
    assert 1e15 * mean == pytest.approx(30.6 / 15)
    assert dnl == pytest.approx(3.4e-15 / mean - 1)


@pytest.mark.parametrize("last, sign", [(-1e-18, -1), (1e-18, 1)])
def test_step_just_past_zero_sets_the_sign(last, sign):
    step_list = [2e-15] * 14 + [last]
    _, least, _ = linearity(step_list)
    assert least * sign > 0


def test_falling_bank_prints_negative_steps():
    mean, least, dnl = linearity([-2e-15] * 15)
    assert 1e15 * mean == pytest.approx(-2.0)
    assert least == pytest.approx(-1.0)
    assert dnl == pytest.approx(2.0)


def test_flat_bank_raises():
    with pytest.raises(BenchError, match="no LSB"):
        linearity([1e-15, -1e-15] * 7 + [0.0])


# FIGURES

def test_figures_from_a_run():
    found = cap_bank.figures(CASE)
    assert found == pytest.approx({
        "cap_step_ff": 2.01044, "cap_step_min_lsb": 0.613597, "cap_dnl_max_lsb": 1.325362,
        "cap_range_ff": 30.1566, "cap_unit_ff": 0.6168, "cap_load_max_ff": 26.559,
    }, rel=1e-5)


def test_unit_is_the_mean_of_both_bit_0_units(tmp_path):
    path = log(tmp_path, "bank na_1 = 1.20975E-14", "bank na_1 = 1.22975E-14")
    assert cap_bank.figures(path)["cap_unit_ff"] == pytest.approx(0.6168 + 0.1, rel=1e-6)


@pytest.mark.parametrize("old, new", [
    ("bank na_15 = 2.6559E-14", "bank na_15 = 2.7559E-14"),
    ("bank nb_0 = 2.6559E-14", "bank nb_0 = 2.7559E-14"),
])
def test_greatest_load_is_found_on_either_node(tmp_path, old, new):
    assert cap_bank.figures(log(tmp_path, old, new))["cap_load_max_ff"] == pytest.approx(27.559)


def test_range_runs_from_code_0_to_code_15(tmp_path):
    found = cap_bank.figures(log(tmp_path, "bank nb_15 = 1.14807E-14", "bank nb_15 = 1.24807E-14"))
    assert found["cap_range_ff"] == pytest.approx(30.1566 - 1.0)


# POST SCRIPT

def post(**environment):
    return subprocess.run(
        [sys.executable, "-m", "oshen_tile.benches.cap_bank"], cwd=ROOT, capture_output=True, text=True,
        env={"PATH": "/usr/bin:/bin", **{name: str(value) for name, value in environment.items()}},
    )


def test_post_prints_every_figure(tmp_path):
    log(tmp_path)
    result = post(SIGNOFF_DIR=tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(printed) == {"cap_step_ff", "cap_step_min_lsb", "cap_dnl_max_lsb", "cap_range_ff", "cap_unit_ff",
                            "cap_load_max_ff"}
    assert float(printed["cap_step_ff"]) == pytest.approx(2.0104)


def test_post_fails_without_a_folder():
    result = post()
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr


def test_post_fails_without_a_log(tmp_path):
    result = post(SIGNOFF_DIR=tmp_path)
    assert result.returncode != 0 and "missing" in result.stderr
    assert "=" not in result.stdout


def test_post_fails_on_a_garbled_log(tmp_path):
    log(tmp_path, "bank nb_9 = 1.72342E-14", "bank nb_9 = 1.72342E-1A")
    result = post(SIGNOFF_DIR=tmp_path)
    assert result.returncode != 0 and "unreadable" in result.stderr
    assert "=" not in result.stdout
