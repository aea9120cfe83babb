from pathlib import Path

import pytest

from oshen_tile.benches import BenchError
from oshen_tile.benches.sense_trim import figures, hold_current, output_errors

CASE = Path(__file__).parent / "cases" / "sense_trim" / "tt_sample5.txt"
VDD = 0.8


def written(tmp_path, changes=None, drop=()):
    lines = []
    for line in CASE.read_text().splitlines():
        name = line.split()[1]
        if name in drop:
            continue
        if changes and name in changes:
            line = f"sense {name} = {changes[name]}"
        lines.append(line)
    path = tmp_path / "run.log"
    path.write_text("\n".join(lines) + "\n")
    return path


# FIGURES
def test_case_figures():
    found = figures(CASE, VDD)
    assert found["trim_code"] == 8
    assert found["offset_mv"] == pytest.approx(2.30713)
    assert found["offset_untrimmed_mv"] == pytest.approx((-7.2876 + 2.30713) / 2)
    assert found["trim_reach_half_mv"] == pytest.approx((-7.2876 + 64.2188) / 2)
    assert found["trim_reach_mv"] == pytest.approx((86.201 + 64.2188) / 2)
    assert found["trim_step_mv"] == pytest.approx(2.30713 + 7.2876)
    assert found["resolve_ns"] == pytest.approx(2.37558)
    assert found["output_errors"] == 0


def test_nearer_code_is_kept(tmp_path):
    path = written(tmp_path, {"trim_code": 7, "offset": -0.0072876})
    assert figures(path, VDD)["offset_mv"] == pytest.approx(-7.2876)


# HOLD CURRENT
def test_current_through_vdd_and_vss_counts_once():
    raw = {f"hold_{pin}": 0.0 for pin in ("vdd", "vss", "inp", "inn", "sae", "trim0", "trim1", "trim2", "trim3")}
    raw["hold_vdd"] = -1e-9
    raw["hold_vss"] = 1e-9
    assert hold_current(raw) == pytest.approx(1e-9)


def test_missing_edge_leaves_the_resolve_time_out(tmp_path):
    assert "resolve_ns" not in figures(written(tmp_path, {"fall_delay": -1}), VDD)
    assert "resolve_ns" not in figures(written(tmp_path, {"rise_delay": -1}), VDD)


def test_slower_edge_is_taken_in_both_orders(tmp_path):
    assert figures(written(tmp_path, {"rise_delay": 3e-9, "fall_delay": 2e-9}), VDD)["resolve_ns"] == pytest.approx(3)
    assert figures(written(tmp_path, {"rise_delay": 2e-9, "fall_delay": 3e-9}), VDD)["resolve_ns"] == pytest.approx(3)


# OUTPUT LATCH
@pytest.mark.parametrize("name, level", [("held_low", 0.41), ("held_high", 0.39), ("held_last", 0.41)])
def test_each_wrong_read_counts(name, level):
    raw = {"held_low": 0.0, "held_high": VDD, "held_last": 0.0, name: level}
    assert output_errors(raw, VDD) == 1


def test_reads_just_inside_the_middle_pass():
    assert output_errors({"held_low": 0.39, "held_high": 0.41, "held_last": 0.39}, VDD) == 0


# REFUSED RUNS
def test_failed_bracket_is_refused(tmp_path):
    with pytest.raises(BenchError, match="same decision at both ends"):
        figures(written(tmp_path, {"failed": 1}), VDD)


def test_code_outside_the_bracket_is_refused(tmp_path):
    with pytest.raises(BenchError, match="does not bracket"):
        figures(written(tmp_path, {"trim_code": 9}), VDD)


def test_unsettled_hold_leaves_the_current_out(tmp_path):
    assert "i_hold_na" not in figures(written(tmp_path, {"hold_level": 0.3}), VDD)
    assert "i_hold_na" in figures(written(tmp_path, {"hold_level": 0.07}), VDD)
    assert "i_hold_na" in figures(written(tmp_path, {"hold_level": 0.73}), VDD)
    assert "i_hold_na" not in figures(written(tmp_path, {"hold_level": 0.09}), VDD)


@pytest.mark.parametrize("name", ["offset_4", "offset_5"])
def test_missing_line_is_refused(tmp_path, name):
    with pytest.raises(BenchError, match=f"printed no {name}"):
        figures(written(tmp_path, drop=(name,)), VDD)


def test_garbled_line_is_refused(tmp_path):
    with pytest.raises(BenchError, match="unreadable"):
        figures(written(tmp_path, {"offset": "0.0o2"}), VDD)


def test_missing_log_is_refused(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        figures(tmp_path / "run.log", VDD)
