import subprocess
import sys
from pathlib import Path

import pytest

from oshen_tile.benches import BenchError
from oshen_tile.benches import butterfly
from oshen_tile.benches.butterfly import lobes, read_sweep, snm

ROOT = Path(__file__).resolve().parents[1]
VDD = 0.8
FORCED = [step * 0.002 for step in range(401)]


def knee(low, top, high, bottom):
    """Read voltage of a straight-line inverter that holds top up to low and falls to bottom at high."""
    return [top if x <= low else bottom if x >= high else bottom + (top - bottom) * (high - x) / (high - low) for x in FORCED]


def inverter(low, high):
    return knee(low, VDD, high, 0.0)


def pair(first, second):
    return FORCED, inverter(*first), FORCED, inverter(*second)


def write(path, forced, read):
    path.write_text("".join(f" {x:.10e}  {y:.10e} \n" for x, y in zip(forced, read)))


def write_modes(folder, curves):
    for mode, (first, second) in curves.items():
        write(folder / f"{mode}_q.txt", FORCED, inverter(*first))
        write(folder / f"{mode}_qb.txt", FORCED, inverter(*second))


# LARGEST SQUARE BY HAND
# Inverter 1 holds VDD up to a1 and falls to 0 at b1, inverter 2 likewise with a2 and b2, both with gain
# k = VDD / (b - a). The lobe that holds Q at 0 has the side a1 + (VDD - a1 - b2) / (k + 1): one corner
# runs down inverter 1's slope until the other reaches inverter 2's knee. The other lobe swaps the two.

def test_symmetric_lobes():
    # a1 + b2 = VDD, so both corners sit on knees and each side is 0.3 V
    assert lobes(*pair((0.3, 0.5), (0.3, 0.5))) == pytest.approx((0.3, 0.3), abs=1e-9)


@pytest.mark.parametrize(
    "first, second, expected",
    [
        ((0.3, 0.55), (0.25, 0.5), (0.30, 0.25)),
        ((0.25, 0.5), (0.3, 0.55), (0.25, 0.30)),
        ((0.2, 0.4), (0.3, 0.5), (0.22, 0.32)),
        ((0.3, 0.5), (0.2, 0.4), (0.32, 0.22)),
    ],
)
def test_unequal_lobes_by_hand(first, second, expected):
    # (0.2, 0.4) against (0.3, 0.5): k = 4, so 0.2 + 0.1 / 5 = 0.22 and 0.3 + 0.1 / 5 = 0.32
    assert lobes(*pair(first, second)) == pytest.approx(expected, abs=1e-9)
    assert snm(*pair(first, second)) == pytest.approx(min(expected), abs=1e-9)


@pytest.mark.parametrize("stuck", ["inverter 1", "inverter 2"])
def test_curves_that_touch_without_crossing_raise(stuck):
    # An inverter whose output stays at 0 meets the other curve only at one end, with a gap of exactly 0
    # on that side, so there is one stable state.
    curves = [FORCED, inverter(0.3, 0.5), FORCED, inverter(0.3, 0.5)]
    curves[1 if stuck == "inverter 1" else 3] = [0.0] * len(FORCED)
    with pytest.raises(BenchError, match="do not cross"):
        snm(*curves)


# LOBES CUT AT THE SWEEP'S END
# Inverter 1 tops out at 0.6 V, so its diagonal range starts at Q - QB = -0.6 V, and inverter 2 bottoms
# out at 0.15 V, so its range starts at -0.65 V. The lobe that holds Q at 1 is open towards Q = 0 and is cut
# where inverter 1's curve starts, at Q = 0 and QB = 0.6 V, with inverter 2's floor 0.15 V to the right.
# The other lobe closes where inverter 2's floor meets the diagonal at 0.15 V, with inverter 1 crossing it
# at 0.225 V (0.9 - 3 Q = Q), so its side is 0.075 V. Reflecting both curves through the centre of the
# plane swaps which curve starts later, and swapping the curves moves the cut to the high end.
CUT = (knee(0.1, 0.6, 0.3, 0.0), knee(0.05, VDD, 0.15, 0.15))
CUT_REFLECTED = (knee(0.65, 0.65, 0.75, 0.0), knee(0.5, VDD, 0.7, 0.2))


@pytest.mark.parametrize("first, second", [CUT, CUT_REFLECTED], ids=["inverter 1 starts later", "inverter 2 starts later"])
def test_lobe_cut_at_the_low_end(first, second):
    assert lobes(FORCED, first, FORCED, second) == pytest.approx((0.075, 0.15), abs=1e-9)


@pytest.mark.parametrize("first, second", [CUT, CUT_REFLECTED], ids=["inverter 1 ends earlier", "inverter 2 ends earlier"])
def test_lobe_cut_at_the_high_end(first, second):
    assert lobes(FORCED, second, FORCED, first) == pytest.approx((0.15, 0.075), abs=1e-9)


def line(gain):
    """A straight inverter through (0.4, 0.4) V with the given gain, held within the rails."""
    return [min(max(0.4 - gain * (x - 0.4), 0.0), VDD) for x in FORCED]


def test_single_crossing_raises():
    # Two inverters of gain 0.5 cross once with a loop gain of 0.25, yet both open lobes measure 133 mV.
    with pytest.raises(BenchError, match="one stable state"):
        snm(FORCED, line(0.5), FORCED, line(0.5))


@pytest.mark.parametrize("steep", ["inverter 1", "inverter 2"])
def test_steep_segment_away_from_the_crossing_raises(steep):
    # One curve falls from VDD at a slope of 20.5 over its first 10 mV, far from the one crossing, whose
    # loop gain stays 0.25.
    curves = [FORCED, line(0.5), FORCED, line(0.5)]
    curves[1 if steep == "inverter 1" else 3][:5] = [VDD - 20.5 * x for x in FORCED[:5]]
    with pytest.raises(BenchError, match="loop gain of at most 0.25"):
        snm(*curves)


@pytest.mark.parametrize("loop, fails", [(0.98, True), (1.02, False)])
def test_loop_gain_just_past_one(loop, fails):
    curves = (FORCED, line(loop ** 0.5), FORCED, line(loop ** 0.5))
    if fails:
        with pytest.raises(BenchError, match="loop gain of at most 0.98"):
            snm(*curves)
    else:
        assert min(lobes(*curves)) > 0


def test_curves_of_unequal_length_raise():
    forced_q, read_qb, forced_qb, read_q = pair((0.3, 0.5), (0.3, 0.5))
    with pytest.raises(BenchError, match="unequal"):
        snm(forced_q, read_qb[:-1], forced_qb, read_q)


def test_curve_that_rises_raises():
    read_qb = inverter(0.3, 0.5)
    read_qb[300] = 0.5
    with pytest.raises(BenchError, match="no inverter curve"):
        snm(FORCED, read_qb, FORCED, inverter(0.3, 0.5))


# SWEEP FILES

def test_sweep_reads_back(tmp_path):
    path = tmp_path / "hold_q.txt"
    write(path, FORCED, inverter(0.3, 0.5))
    forced, read = read_sweep(path, VDD)
    assert forced == pytest.approx(FORCED) and read == pytest.approx(inverter(0.3, 0.5))


def test_missing_sweep_raises(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        read_sweep(tmp_path / "hold_q.txt", VDD)


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "too few"),
        ("0.0 0.8\n0.002 0.79x\n0.004 0.7\n", "not two numbers"),
        ("0.0\n0.002\n0.004\n", "not two numbers"),
        ("0.0 0.8 0.1\n0.002 0.8 0.1\n0.004 0.8 0.1\n", "not two numbers"),
        ("0.0 0.8\n0.002 nan\n0.004 0.79\n", "not finite"),
        ("0.0 0.8\n0.004 0.8\n0.002 0.8\n", "does not rise"),
    ],
)
def test_garbled_sweep_raises(tmp_path, text, message):
    path = tmp_path / "hold_q.txt"
    path.write_text(text)
    with pytest.raises(BenchError, match=message):
        read_sweep(path, VDD)


@pytest.mark.parametrize("end, fails", [(VDD + 0.00099, False), (VDD + 0.00101, True), (VDD - 0.00101, True)])
def test_sweep_end_just_past_half_a_step(tmp_path, end, fails):
    forced = FORCED[:-1] + [end]
    path = tmp_path / "hold_q.txt"
    write(path, forced, inverter(0.3, 0.5))
    if fails:
        with pytest.raises(BenchError, match="not 0 to"):
            read_sweep(path, VDD)
    else:
        read_sweep(path, VDD)


@pytest.mark.parametrize(
    "forced",
    [[0.125, 0.375, 0.625, 0.875], [-0.125, 0.125, 0.375, 0.625, 0.875], [0.0, 0.25, 0.5, 0.75], [0.0, 0.25, 0.5, 0.75, 1.0]],
    ids=["start half a step above 0", "start half a step below 0", "end half a step short", "end half a step over"],
)
def test_sweep_exactly_half_a_step_off_passes(tmp_path, forced):
    # quarter-volt steps and a supply of 0.875 V keep every difference exact in binary
    path = tmp_path / "hold_q.txt"
    write(path, forced, [0.875 - x for x in forced])
    assert read_sweep(path, 0.875)[0] == forced


# FIGURES OF ONE RUN

HOLD = ((0.3, 0.5), (0.3, 0.5))
NARROW = ((0.2, 0.4), (0.3, 0.5))
WIDE = ((0.3, 0.55), (0.25, 0.5))


@pytest.mark.parametrize("bl0, bl1", [(NARROW, WIDE), (WIDE, NARROW)])
def test_column_figure_is_the_lesser_bitline_case(tmp_path, bl0, bl1):
    write_modes(tmp_path, {"hold": HOLD, "row": HOLD, "column_bl0": bl0, "column_bl1": bl1})
    found = butterfly.figures(tmp_path, VDD)
    assert found["snm_col_mv"] == pytest.approx(220.0, abs=1e-6)
    assert found["hsnm_mv"] == pytest.approx(220.0, abs=1e-6)
    assert found["snm_hold_mv"] == pytest.approx(300.0, abs=1e-6)


@pytest.mark.parametrize("least", ["hold", "row", "column_bl0"])
def test_hsnm_is_the_least_mode(tmp_path, least):
    curves = {mode: HOLD for mode in butterfly.MODES}
    curves[least] = NARROW
    write_modes(tmp_path, curves)
    found = butterfly.figures(tmp_path, VDD)
    assert found["hsnm_mv"] == pytest.approx(220.0, abs=1e-6)
    assert sorted(found.values())[0] == found["hsnm_mv"]


def test_missing_mode_raises(tmp_path):
    write_modes(tmp_path, {mode: HOLD for mode in butterfly.MODES})
    (tmp_path / "row_qb.txt").unlink()
    with pytest.raises(BenchError, match="row_qb.txt is missing"):
        butterfly.figures(tmp_path, VDD)


# POST SCRIPT

def post(folder, **environment):
    return subprocess.run(
        [sys.executable, "-m", "oshen_tile.benches.butterfly"], cwd=ROOT, capture_output=True, text=True,
        env={"PATH": "/usr/bin:/bin", **{name: str(value) for name, value in environment.items()}},
    )


def test_post_prints_every_figure(tmp_path):
    write_modes(tmp_path, {mode: HOLD for mode in butterfly.MODES})
    result = post(tmp_path, SIGNOFF_DIR=tmp_path, SIGNOFF_VDD=VDD)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(printed) == {"hsnm_mv", "snm_hold_mv", "snm_row_mv", "snm_col_mv", "snm_col_bl0_mv", "snm_col_bl1_mv"}
    assert float(printed["hsnm_mv"]) == pytest.approx(300.0)


def test_post_fails_without_its_folder(tmp_path):
    result = post(tmp_path, SIGNOFF_VDD=VDD)
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr


def test_post_fails_on_an_empty_folder(tmp_path):
    result = post(tmp_path, SIGNOFF_DIR=tmp_path, SIGNOFF_VDD=VDD)
    assert result.returncode != 0 and "missing" in result.stderr
    assert "=" not in result.stdout
