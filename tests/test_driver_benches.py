import re
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from oshen_tile.benches import BenchError, column_drive, row_drive
from oshen_tile.benches.drive import HIGH, LOW, SETTLED_V, decode, fall_time, hold_current, read_table, rise_time, settled

ROOT = Path(__file__).resolve().parents[1]
VDD = 0.8
NS = 1e-9
STEP = 10 * NS
BENCHES = {"row_drive": row_drive, "column_drive": column_drive}


def write_table(path, names, columns):
    """A wrdata file as ngspice writes it with wr_singlescale and wr_vecnames."""
    header = "".join(f" {name:<15}" for name in ("time", *names))
    rows = ["".join(f" {value:.8e} " for value in row) for row in zip(*columns)]
    path.write_text("\n".join([header, *rows]) + "\n")


# DECODE RUN
# The deck counts the address down from the loaded line and (WE, WLEN) up within each address, one step
# each. The first row is the operating point, which holds the first state.

def run_order(bench):
    words = 2 ** len(bench.ADDRESS)
    return [(address, we, wlen) for address in reversed(range(words)) for we in (0, 1) for wlen in (0, 1)]


def decode_columns(bench):
    columns = {name: [] for name in ("time", *bench.INPUTS, *bench.OUTPUTS)}
    order = run_order(bench)
    for index, (address, we, wlen) in enumerate([order[0], *order]):
        levels = {name: address >> bit & 1 for bit, name in enumerate(bench.ADDRESS)}
        levels.update({"v(we)": we, "v(wlen)": wlen})
        levels.update(bench.expected(address, we, wlen))
        columns["time"].append(index * STEP)
        for name, level in levels.items():
            columns[name].append(VDD * level)
    return columns


def run_decode(bench, columns):
    return decode(columns, VDD, bench.INPUTS, bench.OUTPUTS, bench.state, bench.expected, bench.STATES)


def table_index(bench, state):
    return run_order(bench).index(state) + 1


# EDGE RUN
# Steps 0 to 4 of the loaded line, each 10 ns, with the inputs moving 0.1 ns into each step. Every line
# is straight between its (ns, value) corners, so a 10% to 90% edge from rail to rail is 0.8 of its
# ramp. An edge that starts or ends off the rail is set by its slope instead, and 0.64 V at 2 V/ns or
# 1 V/ns takes 0.32 or 0.64 ns. The vdd_driver current is negative, as ngspice gives it for a source
# that supplies the cell.

def row_corners(read_rise=0.5, write_rise=0.5, read_fall=0.375, write_fall=0.375):
    return {
        "v(wl15_15)": [(10.1, 0), (10.1 + read_rise, VDD), (20.1, VDD), (20.1 + read_fall, 0),
                       (30.1, 0), (30.1 + write_rise, VDD), (40.1, VDD), (40.1 + write_fall, 0)],
        "v(wwlb15_15)": [(30.1, VDD), (30.35, 0), (40.1, 0), (41.1, VDD)],
        "v(vvss15_15)": [(10.1, VDD), (10.485, 0.03), (20.1, 0.03), (20.87, VDD)],
        "i(vss_driver)": [(10.1, 2e-9), (10.2, 50e-6), (10.6, 5e-6), (20.1, 5e-6), (20.3, 2e-9)],
        "i(vdd_driver)": [(10.1, -5e-9), (10.2, -60e-6), (10.6, -5e-6), (20.1, -5e-6), (20.3, -5e-9)],
    }


def column_corners():
    # the far end overshoots to VDD and settles 2 mV below it before the fall
    return {
        "v(wwl15_15)": [(30.1, 0), (30.6, VDD), (31.0, VDD - 0.002), (40.1, VDD - 0.002), (40.898, 0)],
        "i(vss_driver)": [(30.1, 3e-9), (30.2, 20e-6), (30.8, 4e-9)],
        "i(vdd_driver)": [(30.1, -6e-9), (30.2, -25e-6), (30.8, -7e-9)],
    }


def corners_of(bench, **ramps):
    return row_corners(**ramps) if bench is row_drive else column_corners()


def write_edges(folder, corners, stop=50.0):
    times = [index * 0.01 * NS for index in range(round(100 * stop) + 1)]
    lines = [numpy.interp(times, [moment * NS for moment, _ in line], [level for _, level in line]) for line in corners.values()]
    write_table(folder / "edges.txt", list(corners), [times, *lines])


def write_run(folder, bench, columns=None, corners=None, **ramps):
    columns = columns or decode_columns(bench)
    names = (*bench.INPUTS, *bench.OUTPUTS)
    write_table(folder / "decode.txt", names, [columns["time"], *(columns[name] for name in names)])
    write_edges(folder, corners or corners_of(bench, **ramps))


ROW_FIGURES = {"wl_rise_ns": 0.4, "wl_fall_ns": 0.3, "vvss_drop_mv": 30.0, "vvss_fall_ns": 0.32,
               "vvss_rise_ns": 0.64, "wwlb_fall_ns": 0.2, "wwlb_rise_ns": 0.8, "decode_errors": 0,
               "i_hold_na": 2.0, "i_supply_na": 5.0}
COLUMN_FIGURES = {"wwl_rise_ns": 0.4, "wwl_fall_ns": 0.64, "wwl_high_mv": 2.0, "decode_errors": 0,
                  "i_hold_na": 3.0, "i_supply_na": 6.0}


# TABLES

def test_table_reads_back(tmp_path):
    path = tmp_path / "edges.txt"
    write_table(path, ["v(a)", "i(b)"], [[0, NS, 2 * NS], [0, 0.4, VDD], [2e-9, -1e-6, 2e-9]])
    assert read_table(path, ["v(a)", "i(b)"]) == {
        "time": [0, NS, 2 * NS], "v(a)": [0, 0.4, VDD], "i(b)": [2e-9, -1e-6, 2e-9]}


def test_missing_table_raises(tmp_path):
    with pytest.raises(BenchError, match="edges.txt is missing"):
        read_table(tmp_path / "edges.txt", ["v(a)", "i(b)"])


HEAD = "time v(a) i(b)\n0 0 2e-9\n"


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "headed 'nothing'"),
        ("time v(a)\n0 0\n1e-9 0.8\n", "headed 'time v\\(a\\)'"),
        ("time i(b) v(a)\n0 2e-9 0\n1e-9 2e-9 0.8\n", "headed 'time i\\(b\\) v\\(a\\)'"),
        (HEAD + "1e-9 0.8\n", "line 3 is not 3 numbers"),
        (HEAD + "1e-9 0.8 2e-9 0\n", "line 3 is not 3 numbers"),
        (HEAD + "1e-9 0.8x 2e-9\n", "line 3 is not 3 numbers"),
        (HEAD + "1e-9 nan 2e-9\n", "line 3 holds a value that is not finite"),
        (HEAD + "1e-9 0.8 -inf\n", "line 3 holds a value that is not finite"),
        ("time v(a) i(b)\n", "0 rows, too few"),
        (HEAD, "1 rows, too few"),
        (HEAD + "1e-9 0.8 2e-9\n1e-9 0.8 2e-9\n", "does not rise"),
        (HEAD + "2e-9 0.8 2e-9\n1e-9 0.8 2e-9\n", "does not rise"),
    ],
)
def test_garbled_table_raises(tmp_path, text, message):
    path = tmp_path / "edges.txt"
    path.write_text(text)
    with pytest.raises(BenchError, match=message):
        read_table(path, ["v(a)", "i(b)"])


# EDGES

def edge(first, last):
    """Flat to 1 ns, straight to last at 2 ns, flat to 3 ns."""
    return [0, NS, 2 * NS, 3 * NS], [first, first, last, last]


@pytest.mark.parametrize(
    "first, last, passes",
    [
        (LOW * VDD - 1e-6, HIGH * VDD + 1e-6, True),
        (LOW * VDD, HIGH * VDD + 1e-6, False),
        (LOW * VDD + 1e-6, HIGH * VDD + 1e-6, False),
        (LOW * VDD - 1e-6, HIGH * VDD, False),
        (LOW * VDD - 1e-6, HIGH * VDD - 1e-6, False),
    ],
)
def test_rise_just_past_the_thresholds(first, last, passes):
    times, values = edge(first, last)
    if passes:
        expected = (HIGH - LOW) * VDD / (last - first) * NS
        assert rise_time(times, values, VDD, 0, 3 * NS) == pytest.approx(expected, rel=1e-9)
    else:
        with pytest.raises(BenchError, match="not from below"):
            rise_time(times, values, VDD, 0, 3 * NS)


@pytest.mark.parametrize(
    "first, last, passes",
    [
        (HIGH * VDD + 1e-6, LOW * VDD - 1e-6, True),
        (HIGH * VDD - 1e-6, LOW * VDD - 1e-6, False),
        (HIGH * VDD + 1e-6, LOW * VDD + 1e-6, False),
    ],
)
def test_fall_just_past_the_thresholds(first, last, passes):
    times, values = edge(first, last)
    if passes:
        expected = (HIGH - LOW) * VDD / (first - last) * NS
        assert fall_time(times, values, VDD, 0, 3 * NS) == pytest.approx(expected, rel=1e-9)
    else:
        with pytest.raises(BenchError, match="not from above"):
            fall_time(times, values, VDD, 0, 3 * NS)


def test_rise_starts_at_the_last_low_crossing_before_the_high_one():
    # A glitch through 10% at 1.04 ns and a dip after the edge are left out of the 2.0 to 2.5 ns ramp.
    times = [moment * NS for moment in (0, 1.0, 1.1, 1.2, 2.0, 2.5, 2.6, 2.7, 3.0)]
    values = [0, 0, 0.2, 0, 0, VDD, 0, VDD, VDD]
    assert rise_time(times, values, VDD, 0, 3 * NS) == pytest.approx(0.4 * NS, rel=1e-9)


@pytest.mark.parametrize("move, passes", [(0.99 * SETTLED_V, True), (SETTLED_V, True), (1.01 * SETTLED_V, False)])
def test_level_that_moves_over_the_last_ns(move, passes):
    # the fall to 0 V ends at 8.9 ns, before the last nanosecond of the step
    times = [0, 8.9 * NS, 9 * NS, 10 * NS]
    values = [VDD, 0, 0, move]
    if passes:
        assert settled(times, values, 10 * NS, SETTLED_V) == move
    else:
        with pytest.raises(BenchError, match="has not settled"):
            settled(times, values, 10 * NS, SETTLED_V)


@pytest.mark.parametrize("move, passes", [(0.0099, True), (0.0101, False), (-0.0099, True), (-0.0101, False)])
def test_hold_current_that_moves(move, passes):
    times = [0, 9 * NS, 10 * NS]
    current = [2e-9, 2e-9, 2e-9 * (1 + move)]
    if passes:
        assert hold_current(times, current, 10 * NS) == pytest.approx(2e-9 * (1 + move))
    else:
        with pytest.raises(BenchError, match="has not settled"):
            hold_current(times, current, 10 * NS)


# FUNCTION TABLES

@pytest.mark.parametrize(
    "state, wl_high, wwlb_low, vvss_low",
    [
        ((15, 0, 0), [], [], []),
        ((15, 0, 1), [15], [], [15]),
        ((15, 1, 0), [], [], []),
        ((15, 1, 1), [15], [15], []),
        ((0, 0, 1), [0], [], [0]),
        ((9, 1, 1), [9], [9], []),
        ((6, 1, 0), [], [], []),
    ],
)
def test_row_function_table(state, wl_high, wwlb_low, vvss_low):
    levels = {}
    for row in range(16):
        levels[f"v(wl{row})"] = int(row in wl_high)
        levels[f"v(wwlb{row})"] = int(row not in wwlb_low)
        levels[f"v(vvss{row})"] = int(row not in vvss_low)
    assert row_drive.expected(*state) == levels


@pytest.mark.parametrize(
    "state, wwl_high",
    [
        ((3, 1, 1), [3, 7, 11, 15]),
        ((0, 1, 1), [0, 4, 8, 12]),
        ((2, 1, 1), [2, 6, 10, 14]),
        ((1, 1, 0), []),
        ((1, 0, 1), []),
        ((3, 0, 0), []),
    ],
)
def test_column_function_table(state, wwl_high):
    assert column_drive.expected(*state) == {f"v(wwl{column})": int(column in wwl_high) for column in range(16)}


# DECODE

@pytest.mark.parametrize("bench", BENCHES.values(), ids=list(BENCHES))
def test_clean_decode(bench):
    length, ends, errors = run_decode(bench, decode_columns(bench))
    assert errors == [] and length == STEP
    assert len(ends) == len(bench.STATES)
    assert ends[bench.HOLD] == pytest.approx(STEP) and ends[bench.WRITE] == pytest.approx(4 * STEP)


@pytest.mark.parametrize(
    "name, level, wrong",
    [
        ("v(wl3)", LOW * VDD - 1e-6, False),
        ("v(wl3)", LOW * VDD, True),
        ("v(wl3)", LOW * VDD + 1e-6, True),
        ("v(wl15)", HIGH * VDD + 1e-6, False),
        ("v(wl15)", HIGH * VDD, True),
        ("v(wl15)", HIGH * VDD - 1e-6, True),
    ],
)
def test_output_just_past_a_threshold(name, level, wrong):
    columns = decode_columns(row_drive)
    columns[name][table_index(row_drive, row_drive.READ)] = level
    errors = run_decode(row_drive, columns)[2]
    assert len(errors) == wrong
    assert all(line.startswith(f"{name} is at") and "between the thresholds" in line for line in errors)


def test_wrong_output_gives_one_line():
    # (7, 0, 1) is step 33, which ends at 340 ns
    columns = decode_columns(row_drive)
    columns["v(vvss7)"][table_index(row_drive, (7, 0, 1))] = VDD
    errors = run_decode(row_drive, columns)[2]
    assert errors == ["v(vvss7) is at 0.8 V at 340 ns in state (7, 0, 1), reads 1 where 0 is expected"]


@pytest.mark.parametrize(
    "name, index, level, message",
    [
        ("v(we)", 27, 0.0, "visits state \\(9, 0, 0\\) twice"),
        ("v(wlen)", 27, VDD / 2, "input v\\(wlen\\) .* on an edge"),
        ("v(addr3)", 27, LOW * VDD + 1e-6, "input v\\(addr3\\) .* on an edge"),
        ("v(addr5)", 27, HIGH * VDD - 1e-6, "input v\\(addr5\\) .* on an edge"),
        ("time", 27, 27 * STEP + 0.1 * NS, "row 27 .* off the step grid"),
        ("time", 0, -NS, "not at the operating point"),
    ],
)
def test_broken_decode_raises(name, index, level, message):
    # row 27 ends step 26, the hold with WE of address 9
    columns = decode_columns(row_drive)
    columns[name][index] = level
    with pytest.raises(BenchError, match=message):
        run_decode(row_drive, columns)


def test_decode_short_of_a_step_raises():
    columns = {name: values[:-1] for name, values in decode_columns(row_drive).items()}
    with pytest.raises(BenchError, match="holds 63 steps, not 64"):
        run_decode(row_drive, columns)


# FIGURES BY HAND

@pytest.mark.parametrize(
    "ramps",
    [dict(read_rise=0.75, read_fall=0.625), dict(write_rise=0.75, write_fall=0.625)],
    ids=["read slower", "write slower"],
)
def test_row_figures(tmp_path, ramps):
    # the slower 0.75 ns rise gives 0.6 ns and the slower 0.625 ns fall 0.5 ns
    write_run(tmp_path, row_drive, **ramps)
    found = row_drive.figures(tmp_path, VDD)
    assert found == pytest.approx({**ROW_FIGURES, "wl_rise_ns": 0.6, "wl_fall_ns": 0.5})
    assert type(found["decode_errors"]) is int


def test_column_figures(tmp_path):
    write_run(tmp_path, column_drive)
    found = column_drive.figures(tmp_path, VDD)
    assert found == pytest.approx(COLUMN_FIGURES)
    assert type(found["decode_errors"]) is int


@pytest.mark.parametrize(
    "bench, line, level, edge",
    [
        (row_drive, "v(vvss15_15)", HIGH * VDD - 0.02, "VVSS rise"),
        (row_drive, "v(wwlb15_15)", HIGH * VDD - 0.02, "WWLb rise"),
        (column_drive, "v(wwl15_15)", LOW * VDD + 0.02, "WWL fall"),
    ],
    ids=["vvss rise", "wwlb rise", "wwl fall"],
)
def test_edge_short_of_a_full_swing(tmp_path, bench, line, level, edge):
    # the last corner of each line ends the edge, and it is moved to stop short of the far threshold
    corners = corners_of(bench)
    moment, _ = corners[line][-1]
    corners[line][-1] = (moment, level)
    write_run(tmp_path, bench, corners=corners)
    with pytest.raises(BenchError, match=f"^{edge}: the line goes from .* to {level:.4g} V in the step"):
        bench.figures(tmp_path, VDD)


@pytest.mark.parametrize("move, passes", [(0.0099, True), (0.0101, False)])
@pytest.mark.parametrize("bench", BENCHES.values(), ids=list(BENCHES))
def test_supply_current_that_moves_at_the_end_of_the_hold(tmp_path, bench, move, passes):
    corners = corners_of(bench)
    level = corners["i(vdd_driver)"][0][1]
    corners["i(vdd_driver)"][:0] = [(9.0, level), (10.0, level * (1 + move))]
    write_run(tmp_path, bench, corners=corners)
    if passes:
        assert bench.figures(tmp_path, VDD)["i_supply_na"] == pytest.approx(-1e9 * level * (1 + move))
    else:
        with pytest.raises(BenchError, match="^supply current: the level moves by .* has not settled"):
            bench.figures(tmp_path, VDD)


@pytest.mark.parametrize("name, bench", BENCHES.items())
def test_decode_error_is_counted_and_named(tmp_path, capsys, name, bench):
    columns = decode_columns(bench)
    columns["v(wwl5)" if bench is column_drive else "v(wwlb5)"][table_index(bench, (1, 1, 1))] = VDD / 2
    write_run(tmp_path, bench, columns)
    assert bench.figures(tmp_path, VDD)["decode_errors"] == 1
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1 and re.match(rf"{name}: v\(wwlb?5\) is at 0.4 V .* between the thresholds", lines[0])


def test_edges_cut_short_name_the_measurement(tmp_path):
    write_run(tmp_path, row_drive)
    write_edges(tmp_path, row_corners(), stop=45.0)
    with pytest.raises(BenchError, match="WL fall in state \\(14, 0, 0\\): 50 ns lies outside the run"):
        row_drive.figures(tmp_path, VDD)


# POST SCRIPTS

def post(bench, **environment):
    return subprocess.run(
        [sys.executable, "-m", f"oshen_tile.benches.{bench}"], cwd=ROOT, capture_output=True, text=True,
        env={"PATH": "/usr/bin:/bin", **{name: str(value) for name, value in environment.items()}},
    )


@pytest.mark.parametrize("bench, expected", [("row_drive", ROW_FIGURES), ("column_drive", COLUMN_FIGURES)])
def test_post_prints_every_figure(tmp_path, bench, expected):
    write_run(tmp_path, BENCHES[bench])
    result = post(bench, SIGNOFF_DIR=tmp_path, SIGNOFF_VDD=VDD)
    assert result.returncode == 0, result.stderr
    printed = {name: f"{value:.3f}" if type(value) is float else str(value) for name, value in expected.items()}
    assert dict(line.split(" = ") for line in result.stdout.splitlines()) == printed


@pytest.mark.parametrize("bench", BENCHES)
def test_post_fails_with_the_bench_name(tmp_path, bench):
    result = post(bench, SIGNOFF_DIR=tmp_path, SIGNOFF_VDD=VDD)
    assert result.returncode != 0 and "=" not in result.stdout
    assert result.stderr.startswith(f"{bench}: ") and "decode.txt is missing" in result.stderr
