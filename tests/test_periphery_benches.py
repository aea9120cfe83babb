import re
from pathlib import Path

import pytest

from oshen_tile.benches import BenchError, bl_precharge, bl_write, cal_path
from oshen_tile.benches.bitline import SETTLED_V, edges, edges_of, entry

ROOT = Path(__file__).resolve().parents[1]
VDD = 0.8
NS = 1e-9


def write_table(path, names, columns):
    """A wrdata file as ngspice writes it with wr_singlescale and wr_vecnames."""
    header = "".join(f" {name:<15}" for name in ("time", *names))
    rows = ["".join(f" {value:.10e} " for value in row) for row in zip(*columns)]
    path.write_text("\n".join([header, *rows]) + "\n")


def trace(corners, times):
    """A waveform straight between its (ns, value) corners, sampled at times in seconds."""
    values = []
    for moment in times:
        ns = moment / NS
        for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
            if t0 <= ns <= t1:
                values.append(v0 + (v1 - v0) * (ns - t0) / (t1 - t0))
                break
        else:
            values.append(corners[-1][1])
    return values


def grid(stop_ns, step_ns=0.01):
    return [index * step_ns * NS for index in range(round(stop_ns / step_ns) + 1)]


# EDGES
def test_edges_find_each_crossing_of_half_the_supply():
    times = grid(10)
    values = trace([(0, 0), (1, 0), (1.1, VDD), (5, VDD), (5.1, 0), (10, 0)], times)
    assert edges(times, values, VDD, True) == [pytest.approx(1.05 * NS)]
    assert edges(times, values, VDD, False) == [pytest.approx(5.05 * NS)]


def test_edges_of_refuses_another_count():
    times = grid(10)
    values = trace([(0, 0), (1, 0), (1.1, VDD), (10, VDD)], times)
    with pytest.raises(BenchError, match="WE rises 1 times, not 2"):
        edges_of("WE", times, values, VDD, True, 2)


# ENTRY INTO A BAND
@pytest.mark.parametrize("low, high, expected", [
    (-0.08, 0.08, 1.9),         # falling line, band at 0
    (0.72, 0.88, 1.9),          # rising line, band at VDD
])
def test_entry_is_the_crossing_of_the_near_bound(low, high, expected):
    times = grid(5)
    rising = high > VDD / 2
    corners = [(0, 0), (1, 0), (2, VDD), (5, VDD)] if rising else [(0, VDD), (1, VDD), (2, 0), (5, 0)]
    found = entry(times, trace(corners, times), 0.5 * NS, 5 * NS, low, high)
    assert found == pytest.approx((expected - 0.5) * NS)


def test_entry_takes_the_last_entry_after_a_ringing_edge():
    times = grid(6)
    corners = [(0, VDD), (1, VDD), (2, 0.05), (2.5, 0.09), (3, 0.07), (6, 0.07)]
    found = entry(times, trace(corners, times), 0, 6 * NS, -0.08, 0.08)
    # out again from 2.375 ns, back in at 2.75 ns
    assert found == pytest.approx(2.75 * NS, abs=1e-3 * NS)


@pytest.mark.parametrize("last, passes", [(0.0799, True), (0.0801, False)])
def test_entry_just_past_the_band_at_the_end(last, passes):
    times = grid(5)
    values = trace([(0, VDD), (1, VDD), (2, last), (5, last)], times)
    if passes:
        entry(times, values, 0, 5 * NS, -0.08, 0.08)
    else:
        with pytest.raises(BenchError, match="outside"):
            entry(times, values, 0, 5 * NS, -0.08, 0.08)


def test_entry_refuses_a_line_already_in_the_band():
    times = grid(5)
    values = trace([(0, 0.01), (5, 0.01)], times)
    with pytest.raises(BenchError, match="already"):
        entry(times, values, 0, 5 * NS, -0.08, 0.08)


# BL_WRITE
def write_run(folder, settle_0=1.0, settle_1=1.5, gap=0.0):
    """WE rises at 4 and 12 ns and falls at 9 and 17 ns; BL reaches its band settle ns after each rise."""
    times = grid(18)
    we = trace([(0, 0), (4, 0), (4.1, VDD), (9, VDD), (9.1, 0), (12, 0), (12.1, VDD), (17, VDD), (17.1, 0),
                (18, 0)], times)
    # a straight edge of 0.1 s ns from the WE edge reaches 10% of the swing from its end at 0.9 s
    line = trace([(0, VDD), (4.05, VDD), (4.05 + settle_0 / 0.9, gap), (12.05, gap),
                  (12.05 + settle_1 / 0.9, VDD - gap), (18, VDD - gap)], times)
    write_table(folder / "write.txt", bl_write.COLUMNS, [times, we, line, line])
    return folder


@pytest.mark.parametrize("settle_0, settle_1", [(1.0, 1.5), (1.5, 1.0)])
def test_write_settle_is_the_slower_write(tmp_path, settle_0, settle_1):
    figures = bl_write.figures(write_run(tmp_path, settle_0, settle_1), VDD)
    assert figures["write_settle_ns"] == pytest.approx(1.5, abs=0.02)


def test_write_that_stops_short_of_the_rail_fails(tmp_path):
    with pytest.raises(BenchError, match="write of 0"):
        bl_write.figures(write_run(tmp_path, gap=0.1), VDD)


def test_write_with_a_missing_column_fails(tmp_path):
    times = grid(2)
    write_table(tmp_path / "write.txt", ["v(we)", "v(bl15_15)"], [times, times, times])
    with pytest.raises(BenchError):
        bl_write.figures(tmp_path, VDD)


def test_write_with_no_table_fails(tmp_path):
    with pytest.raises(BenchError):
        bl_write.figures(tmp_path, VDD)


# BL_PRECHARGE
def precharge_run(folder, reach_ns=2.0, final=VDD, loss=0.0):
    """PRE_B falls at 1 ns; BL climbs straight to VDD - 10 mV reach_ns after the edge, then on to final."""
    times = grid(12)
    pre_b = trace([(0, VDD), (1, VDD), (1.1, 0), (12, 0)], times)
    target = VDD - bl_precharge.PRECHARGED_V
    line = trace([(0, 0), (1.05, 0), (1.05 + reach_ns, target), (1.05 + reach_ns + 1, final), (12, final)], times)
    muxed = [value - loss for value in line]
    write_table(folder / "precharge.txt", bl_precharge.COLUMNS, [times, pre_b, line, muxed])
    return folder


def test_precharge_time_and_loss(tmp_path):
    figures = bl_precharge.figures(precharge_run(tmp_path, loss=0.003), VDD)
    assert figures["precharge_ns"] == pytest.approx(2.0, abs=0.01)
    assert figures["mux_loss_mv"] == pytest.approx(3.0, abs=1e-6)


@pytest.mark.parametrize("final, passes", [(VDD - 0.0099, True), (VDD - 0.0101, False)])
def test_precharge_just_past_10_mv(tmp_path, final, passes):
    folder = precharge_run(tmp_path, final=final)
    if passes:
        bl_precharge.figures(folder, VDD)
    else:
        with pytest.raises(BenchError, match="precharge"):
            bl_precharge.figures(folder, VDD)


def test_precharge_with_a_moving_muxed_line_fails(tmp_path):
    times = grid(12)
    pre_b = trace([(0, VDD), (1, VDD), (1.1, 0), (12, 0)], times)
    line = trace([(0, 0), (1.05, 0), (3, VDD), (12, VDD)], times)
    muxed = trace([(0, 0), (1.05, 0), (3, VDD - 0.01), (12, VDD - 0.001)], times)
    write_table(tmp_path / "precharge.txt", bl_precharge.COLUMNS, [times, pre_b, line, muxed])
    with pytest.raises(BenchError, match="MBL3 precharged"):
        bl_precharge.figures(tmp_path, VDD)


# CAL_PATH
def cal_run(folder, errors=(0.0, 0.0, 0.0), drifts=(0.0, 0.0), log_lines=None):
    """The deck's schedule: CAL high from 3 to 33 ns with VCAL stepped, then precharges ending at 38 and 54 ns.

    errors gives VCAL less every MBL at each step, and drifts the fall of MBL3 in each read window.
    """
    times = grid(67, 0.05)
    vref = VDD - 0.1
    cal = trace([(0, 0), (3, 0), (3.1, VDD), (33, VDD), (33.1, 0), (67, 0)], times)
    pre_b = trace([(0, 0), (38, 0), (38.1, VDD), (50.5, VDD), (50.6, 0), (54, 0), (54.1, VDD), (67, VDD)], times)
    vcal = trace([(0, vref), (13, vref), (13.1, vref + 0.02), (23, vref + 0.02), (23.1, vref - 0.02),
                  (33, vref - 0.02), (33.1, vref), (50.5, vref), (50.6, VDD), (67, VDD)], times)
    muxed = []
    for moment, level in zip(times, vcal):
        ns = moment / NS
        if ns < 34:
            step = min(max(int((ns - 3.05) // 10), 0), 2)
            muxed.append(level - errors[step])
        elif 40.05 <= ns < 56.05:
            muxed.append(VDD - drifts[0] * min(ns - 40.05, 10) / 10)
        elif 56.05 <= ns:
            muxed.append(VDD - drifts[1] * min(ns - 56.05, 10) / 10)
        else:
            muxed.append(VDD)
    write_table(folder / "cal.txt", cal_path.COLUMNS, [times, cal, pre_b, vcal, muxed, muxed, muxed, muxed])
    names = [pin for pins in cal_path.PINS.values() for pin in pins]
    lines = log_lines if log_lines is not None else [f"RESULT {name} = 1e-9" for name in names]
    (folder / "ngspice.log").write_text("\n".join(lines) + "\n")
    return folder


@pytest.mark.parametrize("errors, expected", [
    ((30e-6, -50e-6, 10e-6), 0.05),
    ((-50e-6, 30e-6, 10e-6), 0.05),
    ((10e-6, 20e-6, 80e-6), 0.08),
])
def test_cal_error_is_the_largest_gap_of_either_sign(tmp_path, errors, expected):
    figures = cal_path.figures(cal_run(tmp_path, errors=errors), VDD, tmp_path / "ngspice.log")
    assert figures["cal_error_mv"] == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("drifts, expected", [((0.5e-3, 0.2e-3), 0.3), ((0.2e-3, 0.5e-3), 0.3)])
def test_cal_leak_is_the_drift_that_vcal_adds(tmp_path, drifts, expected):
    figures = cal_path.figures(cal_run(tmp_path, drifts=drifts), VDD, tmp_path / "ngspice.log")
    assert figures["cal_leak_mv"] == pytest.approx(expected, abs=1e-4)


def test_hold_current_is_what_leaves_at_vss_and_vcal(tmp_path):
    lines = ["RESULT vss_precharge = 2e-9", "RESULT vss_mux = 0.5e-9", "RESULT vvcal = -0.25e-9", "RESULT vss_write = 4e-9"]
    figures = cal_path.figures(cal_run(tmp_path, log_lines=lines), VDD, tmp_path / "ngspice.log")
    assert figures["precharge_hold_na"] == pytest.approx(2.0)
    assert figures["mux_hold_na"] == pytest.approx(0.75)
    assert figures["write_hold_na"] == pytest.approx(4.0)


@pytest.mark.parametrize("lines, match", [
    (["RESULT vss_precharge = 3e-9"], "printed no"),
    (["RESULT vss_precharge = nan"], "finite|unreadable"),
    ([], "printed no"),
])
def test_hold_current_with_a_missing_or_garbled_pin_fails(tmp_path, lines, match):
    with pytest.raises(BenchError, match=match):
        cal_path.figures(cal_run(tmp_path, log_lines=lines), VDD, tmp_path / "ngspice.log")


def test_precharge_ending_inside_calibration_fails(tmp_path):
    folder = cal_run(tmp_path)
    text = (folder / "cal.txt").read_text().splitlines()
    rows = [row.split() for row in text[1:]]
    for row in rows:
        if 30 <= float(row[0]) / NS <= 38.2:
            row[2] = f"{VDD:.10e}"
    (folder / "cal.txt").write_text("\n".join([text[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(BenchError, match="before CAL falls"):
        cal_path.figures(folder, VDD, folder / "ngspice.log")


def test_vcal_off_its_step_fails(tmp_path):
    folder = cal_run(tmp_path)
    text = (folder / "cal.txt").read_text().splitlines()
    header, rows = text[0], [row.split() for row in text[1:]]
    for row in rows:
        if 13.5 <= float(row[0]) / NS <= 23.0:
            row[3] = f"{float(row[3]) + 0.002:.10e}"
    (folder / "cal.txt").write_text("\n".join([header] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(BenchError, match="VCAL is at"):
        cal_path.figures(folder, VDD, folder / "ngspice.log")


def test_muxed_line_that_has_not_settled_fails(tmp_path):
    folder = cal_run(tmp_path)
    text = (folder / "cal.txt").read_text().splitlines()
    header, rows = text[0], [row.split() for row in text[1:]]
    for row in rows:
        ns = float(row[0]) / NS
        if 11 <= ns <= 13:
            row[7] = f"{float(row[7]) + 2 * SETTLED_V * (ns - 11):.10e}"
    (folder / "cal.txt").write_text("\n".join([header] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(BenchError, match="in calibration"):
        cal_path.figures(folder, VDD, folder / "ngspice.log")


# DECKS AGAINST POST SCRIPTS
@pytest.mark.parametrize("deck, table, columns", [
    ("bl_write", "write.txt", bl_write.COLUMNS),
    ("bl_precharge", "precharge.txt", bl_precharge.COLUMNS),
    ("cal_path", "cal.txt", cal_path.COLUMNS),
])
def test_deck_writes_what_the_post_script_reads(deck, table, columns):
    text = (ROOT / "benches" / f"{deck}.sp").read_text().replace("\n+", " ")
    (written,) = re.findall(rf"^wrdata {re.escape(table)} (.*)$", text, re.M)
    assert tuple(written.split()) == columns


def test_cal_deck_prints_every_pin_current():
    text = (ROOT / "benches" / "cal_path.sp").read_text()
    printed = re.findall(r'^echo "RESULT (\w+) = \$&i\((\w+)\)"$', text, re.M)
    names = [pin for pins in cal_path.PINS.values() for pin in pins]
    assert [name for name, _ in printed] == names
    assert all(name == source for name, source in printed)
