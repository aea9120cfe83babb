import re
import subprocess
import sys
from pathlib import Path

import pytest

from oshen_tile.benches import BenchError, cap_bank
from oshen_tile.benches.cap_bank import CODES, TONES, centre, imbalance, linearity, read_log, steps

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "cap_bank" / "tt_run.txt"
MEAN = 2.3811066666666674e-15
MEAN_FAST = 2.282588e-15


def log(tmp_path, old="", new=""):
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "run.log"
    path.write_text(text.replace(old, new))
    return path


def written(tmp_path, slow, fast):
    """A log of the bank lines alone, from (na, nb) in farads at each tone."""
    lines = [f"bank tone{point} = {tone:g}" for point, tone in TONES.items()]
    for point, (na, nb) in (("", slow), ("_fast", fast)):
        lines += [f"bank {side}{point}_{code} = {values[code]:.6e}" for side, values in (("na", na), ("nb", nb))
                  for code in range(CODES)]
    path = tmp_path / "run.log"
    path.write_text("\n".join(lines) + "\n")
    return path


def split_bank(unit, fixed=10e-15):
    """NA holds code units and NB the other 15, over a fixed load on each."""
    return ([fixed + code * unit for code in range(CODES)], [fixed + (CODES - 1 - code) * unit for code in range(CODES)])


def femto(values):
    """Farads as fF, because pytest.approx passes anything within 1e-12 of its value."""
    return [1e15 * value for value in values]


# RUN LOG

def test_log_reads_back():
    bank = read_log(CASE)
    assert set(bank) == set(TONES)
    (na, nb), (na_fast, nb_fast) = bank[""], bank["_fast"]
    assert len(na) == len(nb) == len(na_fast) == len(nb_fast) == CODES
    assert femto([na[0], nb[0], na[1], nb[1], na[15], nb[15]]) == pytest.approx(
        [8.7011, 26.5594, 9.89166, 25.3689, 26.5594, 8.7011])
    assert femto([na_fast[0], nb_fast[0], na_fast[15], nb_fast[15]]) == pytest.approx(
        [8.70109, 25.8205, 25.8205, 8.70109])


def test_missing_log_raises(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        read_log(tmp_path / "run.log")


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("bank nb_15 = 8.7011E-15\n", "", "no nb_15"),
        ("bank na_0 = 8.7011E-15\n", "", "no na_0"),
        ("bank na_fast_3 = 1.2125E-14\n", "", "no na_fast_3"),
        ("bank nb_fast_15 = 8.70109E-15\n", "", "no nb_fast_15"),
        ("bank tone_fast = 2E+09\n", "", "no tone_fast"),
        ("bank tone = 1E+08\n", "", "no tone$"),
        ("bank na_1 = 9.89166E-15", "bank na_1 = 9.8916GE-15", "unreadable"),
        ("bank na_1 = 9.89166E-15", "bank na_1 = ", "unreadable"),
        ("bank na_1 = 9.89166E-15", "bank na_1 = none", "unreadable"),
        ("bank na_1 = 9.89166E-15", "bank na_1 = nan", "not finite"),
        ("bank na_1 = 9.89166E-15", "bank na_1 = -inf", "not finite"),
        ("bank na_fast_1 = 9.84239E-15", "bank na_fast_1 = inf", "not finite"),
        ("bank na_1 = 9.89166E-15", "bank na_1 = 9.89166E-15\nbank na_1 = 9.9E-15", "printed twice"),
        ("bank tone = 1E+08", "bank tone = 1E+08\nbank tone = 1E+08", "printed twice"),
        ("bank na_1 = 9.89166E-15", "bank na_1 = 9.89166E-15 F", "unreadable"),
        ("bank nb_fast_9 = 1.55489E-14", "bank nb_fast_9 = 1.55489E-14 F", "unreadable"),
        ("bank na_1 = 9.89166E-15", "bank na_1 = 0", "no positive capacitance at na_1$"),
        ("bank nb_7 = 1.82255E-14", "bank nb_7 = -1E-21", "no positive capacitance at nb_7$"),
        ("bank na_fast_4 = 1.32663E-14", "bank na_fast_4 = 0", "no positive capacitance at na_fast_4$"),
        ("bank nb_fast_12 = 1.2125E-14", "bank nb_fast_12 = -1E-21", "no positive capacitance at nb_fast_12$"),
    ],
)
def test_garbled_log_raises(tmp_path, old, new, message):
    with pytest.raises(BenchError, match=message):
        read_log(log(tmp_path, old, new))


def test_least_positive_capacitance_reads(tmp_path):
    bank = read_log(log(tmp_path, "bank na_fast_1 = 9.84239E-15", "bank na_fast_1 = 1E-21"))
    assert bank["_fast"][0][1] == 1e-21


# TONES

@pytest.mark.parametrize("old, new, message", [
    # the middle point of the sweep
    ("bank tone_fast = 2E+09", "bank tone_fast = 1.05E+09", "tone_fast at 1.05e\\+09 Hz, not 2e\\+09 Hz"),
    ("bank tone_fast = 2E+09", "bank tone_fast = 1E+08", "tone_fast at 1e\\+08 Hz"),
    ("bank tone = 1E+08", "bank tone = 2E+09", "tone at 2e\\+09 Hz, not 1e\\+08 Hz"),
    ("bank tone = 1E+08", "bank tone = 1.00001E+08", "tone at 1.00001e\\+08 Hz"),
    ("bank tone = 1E+08", "bank tone = 0", "tone at 0 Hz"),
])
def test_run_at_other_tones_raises(tmp_path, old, new, message):
    with pytest.raises(BenchError, match=message):
        read_log(log(tmp_path, old, new))


def test_tone_as_echo_rounds_it_reads(tmp_path):
    read_log(log(tmp_path, "bank tone_fast = 2E+09", "bank tone_fast = 2.000001E+09"))


def test_deck_sweeps_from_one_tone_to_the_other():
    deck = (ROOT / "benches" / "cap_bank.sp").read_text()
    sweeps = re.findall(r"^\s*ac lin 3 (\S+) (\S+)$", deck, re.M)
    assert [tuple(float(tone) for tone in sweep) for sweep in sweeps] == [tuple(TONES.values())]


# STEPS

def test_steps_follow_the_imbalance():
    na = [10e-15 + k * 1e-15 for k in range(CODES)]
    nb = [25e-15 - k * 1e-15 for k in range(CODES)]
    assert femto(steps(na, nb)) == pytest.approx([2.0] * (CODES - 1))


@pytest.mark.parametrize("count", [CODES - 1, CODES + 1])
def test_wrong_number_of_codes_raises(count):
    with pytest.raises(BenchError, match="16 codes"):
        steps([1e-15] * count, [1e-15] * count)


def test_sides_of_unequal_length_raise():
    with pytest.raises(BenchError, match="not 16 and 15"):
        imbalance([1e-15] * CODES, [1e-15] * (CODES - 1))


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


def test_step_of_zero_is_a_least_step_of_zero():
    _, least, _ = linearity([2e-15] * 14 + [0.0])
    assert least == 0.0


def test_falling_bank_prints_negative_steps():
    mean, least, dnl = linearity([-2e-15] * 15)
    assert 1e15 * mean == pytest.approx(-2.0)
    assert least == pytest.approx(-1.0)
    assert dnl == pytest.approx(2.0)


def test_flat_bank_raises():
    with pytest.raises(BenchError, match="no LSB"):
        linearity([1e-15, -1e-15] * 7 + [0.0])


# CENTRE

def test_split_bank_is_centred():
    na, nb = split_bank(1e-15)
    assert centre(na, nb, 2e-15) == 0.0


def test_one_sided_bank_is_off_centre():
    # NA switches all 15 units and NB keeps its fixed load alone
    na = [10e-15 + code * 1e-15 for code in range(CODES)]
    nb = [10e-15] * CODES
    mean, _, _ = linearity(steps(na, nb))
    assert centre(na, nb, mean) == pytest.approx(7.5)


def test_extra_unit_on_na_is_half_a_step_off_centre():
    na, nb = split_bank(1e-15)
    na = [value + 1e-15 for value in na]
    mean, least, dnl = linearity(steps(na, nb))
    assert (least, dnl) == pytest.approx((1.0, 0.0))
    assert centre(na, nb, mean) == pytest.approx(0.5)


@pytest.mark.parametrize("offset, sign", [(1e-18, 1), (-1e-18, -1)])
def test_centre_just_off_zero_keeps_its_sign(offset, sign):
    na, nb = split_bank(1e-15)
    na[8] += offset
    assert centre(na, nb, 2e-15) * sign > 0


@pytest.mark.parametrize("mean", [2e-15, -2e-15])
def test_centre_is_over_the_step_size(mean):
    # a falling bank keeps the sign of its imbalance
    na, nb = split_bank(1e-15)
    na[7] += 1e-15
    assert centre(na, nb, mean) == pytest.approx(0.25)


def test_centre_without_a_step_raises():
    na, nb = split_bank(1e-15)
    with pytest.raises(BenchError, match="no LSB"):
        centre(na, nb, 0.0)


@pytest.mark.parametrize("count", [CODES - 1, CODES + 1])
def test_centre_with_the_wrong_number_of_codes_raises(count):
    with pytest.raises(BenchError, match="16 codes"):
        centre([1e-15] * count, [1e-15] * count, 1e-15)


# FIGURES

def test_figures_from_a_run():
    found = cap_bank.figures(CASE)
    assert found == pytest.approx({
        "cap_step_ff": 2.381107, "cap_step_min_lsb": 0.999955, "cap_dnl_max_lsb": 4.4797e-05,
        "cap_centre_lsb": 0.0, "cap_range_ff": 35.7166, "cap_unit_ff": 1.19053, "cap_load_max_ff": 26.5594,
        "cap_step_min_fast_lsb": 0.999961, "cap_step_fast_ratio": 0.958625,
    }, rel=1e-5)


def test_unit_is_the_mean_of_both_bit_0_units(tmp_path):
    path = log(tmp_path, "bank na_1 = 9.89166E-15", "bank na_1 = 1.009166E-14")
    assert cap_bank.figures(path)["cap_unit_ff"] == pytest.approx(1.19053 + 0.1, rel=1e-6)


@pytest.mark.parametrize("old, new", [
    ("bank na_15 = 2.65594E-14", "bank na_15 = 2.75594E-14"),
    ("bank nb_0 = 2.65594E-14", "bank nb_0 = 2.75594E-14"),
])
def test_greatest_load_is_found_on_either_node(tmp_path, old, new):
    assert cap_bank.figures(log(tmp_path, old, new))["cap_load_max_ff"] == pytest.approx(27.5594)


def test_greatest_load_is_taken_at_100_mhz(tmp_path):
    path = log(tmp_path, "bank na_fast_15 = 2.58205E-14", "bank na_fast_15 = 2.75594E-14")
    assert cap_bank.figures(path)["cap_load_max_ff"] == pytest.approx(26.5594)


def test_range_runs_from_code_0_to_code_15(tmp_path):
    found = cap_bank.figures(log(tmp_path, "bank nb_15 = 8.7011E-15", "bank nb_15 = 9.7011E-15"))
    assert found["cap_range_ff"] == pytest.approx(35.7166 - 1.0)


@pytest.mark.parametrize("old, new, sign", [
    ("bank na_8 = 1.82255E-14", "bank na_8 = 1.92255E-14", 1),
    ("bank na_7 = 1.7035E-14", "bank na_7 = 1.8035E-14", 1),
    ("bank nb_7 = 1.82255E-14", "bank nb_7 = 1.92255E-14", -1),
    ("bank nb_8 = 1.7035E-14", "bank nb_8 = 1.8035E-14", -1),
])
def test_centre_from_a_run_takes_either_sign(tmp_path, old, new, sign):
    # 1 fF at one of the two codes is 0.5 fF midway
    found = cap_bank.figures(log(tmp_path, old, new))
    assert found["cap_centre_lsb"] == pytest.approx(sign * 0.5e-15 / MEAN, rel=1e-4)


def test_centre_is_taken_at_100_mhz(tmp_path):
    path = log(tmp_path, "bank na_fast_8 = 1.78315E-14", "bank na_fast_8 = 1.88315E-14")
    assert cap_bank.figures(path)["cap_centre_lsb"] == 0.0


def test_one_sided_bank_fails_only_its_centre(tmp_path):
    na = [10e-15 + code * 1e-15 for code in range(CODES)]
    nb = [10e-15] * CODES
    found = cap_bank.figures(written(tmp_path, (na, nb), (na, nb)))
    assert (found["cap_step_min_lsb"], found["cap_dnl_max_lsb"]) == pytest.approx((1.0, 0.0), abs=1e-5)
    assert found["cap_centre_lsb"] == pytest.approx(7.5, rel=1e-5)


@pytest.mark.parametrize("least_at, next_at", [(2, 12), (12, 2)])
def test_least_fast_step_is_found_in_either_order(tmp_path, least_at, next_at):
    slow = split_bank(1e-15)
    na, nb = split_bank(0.9e-15)
    # lowering C(NA) from a code on lowers the step into that code
    for code in range(least_at, CODES):
        na[code] -= 0.6e-15
    for code in range(next_at, CODES):
        na[code] -= 0.3e-15
    found = cap_bank.figures(written(tmp_path, slow, (na, nb)))
    mean = (1.8e-15 * 15 - 0.9e-15) / 15
    assert found["cap_step_min_fast_lsb"] == pytest.approx(1.2e-15 / mean, rel=1e-5)
    assert found["cap_step_fast_ratio"] == pytest.approx(mean / 2e-15, rel=1e-5)
    assert found["cap_step_min_lsb"] == pytest.approx(1.0, rel=1e-5)


def test_fast_step_of_zero_gives_a_least_fast_step_of_zero(tmp_path):
    na, nb = split_bank(1e-15)
    na_fast = [value - (1e-15 if code >= 5 else 0.0) for code, value in enumerate(na)]
    nb_fast = [value + (1e-15 if code >= 5 else 0.0) for code, value in enumerate(nb)]
    found = cap_bank.figures(written(tmp_path, (na, nb), (na_fast, nb_fast)))
    assert found["cap_step_min_fast_lsb"] == pytest.approx(0.0, abs=1e-5)
    assert found["cap_step_min_lsb"] == pytest.approx(1.0, rel=1e-5)


def test_fast_step_from_a_run_is_the_least_one(tmp_path):
    # the step into code 5 falls by 1 fF and the one into code 6 rises by as much
    found = cap_bank.figures(log(tmp_path, "bank na_fast_5 = 1.44076E-14", "bank na_fast_5 = 1.34076E-14"))
    assert found["cap_step_min_fast_lsb"] == pytest.approx((2.2826e-15 - 1e-15) / MEAN_FAST, rel=1e-5)
    assert found["cap_step_fast_ratio"] == pytest.approx(0.958625, rel=1e-5)


def test_falling_fast_bank_gives_a_negative_ratio(tmp_path):
    slow = split_bank(1e-15)
    found = cap_bank.figures(written(tmp_path, slow, split_bank(-1e-15, fixed=20e-15)))
    assert found["cap_step_fast_ratio"] == pytest.approx(-1.0)
    assert found["cap_step_min_fast_lsb"] == pytest.approx(-1.0)


def test_flat_fast_bank_raises(tmp_path):
    slow = split_bank(1e-15)
    with pytest.raises(BenchError, match="no LSB"):
        cap_bank.figures(written(tmp_path, slow, ([10e-15] * CODES, [10e-15] * CODES)))


def test_flat_slow_bank_raises(tmp_path):
    fast = split_bank(1e-15)
    with pytest.raises(BenchError, match="no LSB"):
        cap_bank.figures(written(tmp_path, ([10e-15] * CODES, [10e-15] * CODES), fast))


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
    assert set(printed) == {"cap_step_ff", "cap_step_min_lsb", "cap_dnl_max_lsb", "cap_centre_lsb", "cap_range_ff",
                            "cap_unit_ff", "cap_load_max_ff", "cap_step_min_fast_lsb", "cap_step_fast_ratio"}
    assert float(printed["cap_step_ff"]) == pytest.approx(2.3811)
    assert float(printed["cap_step_fast_ratio"]) == pytest.approx(0.9586)


def test_post_fails_without_a_folder():
    result = post()
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr


def test_post_fails_without_a_log(tmp_path):
    result = post(SIGNOFF_DIR=tmp_path)
    assert result.returncode != 0 and "missing" in result.stderr
    assert "=" not in result.stdout


@pytest.mark.parametrize("old, new, message", [
    ("bank nb_9 = 1.58444E-14", "bank nb_9 = 1.58444E-1A", "unreadable"),
    ("bank nb_fast_9 = 1.55489E-14", "bank nb_fast_9 = 1.55489E-1A", "unreadable"),
    ("bank na_fast_2 = 1.09837E-14\n", "", "no na_fast_2"),
    ("bank tone_fast = 2E+09", "bank tone_fast = 1.05E+09", "not 2e\\+09 Hz"),
])
def test_post_fails_on_a_garbled_log(tmp_path, old, new, message):
    log(tmp_path, old, new)
    result = post(SIGNOFF_DIR=tmp_path)
    assert result.returncode != 0
    assert re.search(message, result.stderr)
    assert "=" not in result.stdout
