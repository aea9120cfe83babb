import math
import sys
from bisect import bisect_left
from pathlib import Path

from oshen_tile.benches import BenchError

# logic thresholds as fractions of the supply
LOW = 0.1
HIGH = 0.9
# a settled level moves by at most this much over the last nanosecond of its step
SETTLED_V = 0.5e-3
SETTLED_WINDOW = 1e-9
# and a settled hold current by at most this fraction of its value at the operating point
SETTLED_HOLD = 0.01


# TABLES
def read_table(path, names):
    """The columns of a wrdata file written with wr_singlescale and wr_vecnames: time, then names in order."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"table {path} is missing")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    expected = ["time", *names]
    if not rows or rows[0] != expected:
        found = " ".join(rows[0]) if rows else "nothing"
        raise BenchError(f"table {path} is headed {found!r}, not {' '.join(expected)!r}")
    columns = [[] for _ in expected]
    for number, fields in enumerate(rows[1:], 2):
        try:
            if len(fields) != len(expected):
                raise ValueError
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"table {path}, line {number} is not {len(expected)} numbers") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"table {path}, line {number} holds a value that is not finite")
        for column, value in zip(columns, values):
            column.append(value)
    times = columns[0]
    if len(times) < 2:
        raise BenchError(f"table {path} holds {len(times)} rows, too few for a run")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise BenchError(f"table {path} has a time that does not rise")
    return dict(zip(expected, columns))


# WAVEFORMS
def value_at(times, values, moment):
    """The waveform at one moment, straight between its points."""
    if not times[0] <= moment <= times[-1]:
        raise BenchError(f"{moment * 1e9:g} ns lies outside the run, {times[0] * 1e9:g} to {times[-1] * 1e9:g} ns")
    index = min(max(bisect_left(times, moment), 1), len(times) - 1)
    t0, t1 = times[index - 1], times[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (moment - t0) / (t1 - t0)


def window(times, values, start, stop):
    """The points between start and stop, with the waveform at both ends."""
    inside = [(t, v) for t, v in zip(times, values) if start < t < stop]
    return [(start, value_at(times, values, start)), *inside, (stop, value_at(times, values, stop))]


def crossings(points, level):
    """Times at which the waveform rises through level, straight between points."""
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 < level <= v1:
            found.append(t0 + (t1 - t0) * (level - v0) / (v1 - v0))
    return found


def rise_time(times, values, supply, start, stop):
    """10% to 90% of the supply within one step: the first rise through 90%, from the last rise through 10% before it.

    The waveform must start the step below 10% and end it above 90%.
    """
    points = window(times, values, start, stop)
    first, last = points[0][1], points[-1][1]
    if not (first < LOW * supply and last > HIGH * supply):
        raise BenchError(f"the line goes from {first:.4g} V to {last:.4g} V in the step, "
                         f"not from below {LOW * supply:.4g} V to above {HIGH * supply:.4g} V")
    top = crossings(points, HIGH * supply)[0]
    bottom = [moment for moment in crossings(points, LOW * supply) if moment <= top][-1]
    return top - bottom


def fall_time(times, values, supply, start, stop):
    """90% to 10% of the supply within one step, as the rise of the supply less the waveform."""
    try:
        return rise_time(times, [supply - value for value in values], supply, start, stop)
    except BenchError:
        first, last = value_at(times, values, start), value_at(times, values, stop)
        raise BenchError(f"the line goes from {first:.4g} V to {last:.4g} V in the step, "
                         f"not from above {HIGH * supply:.4g} V to below {LOW * supply:.4g} V") from None


def settled(times, values, stop, tolerance, span=SETTLED_WINDOW):
    """The waveform at stop, which must stay within tolerance over the span before it."""
    levels = [value for _, value in window(times, values, stop - span, stop)]
    if max(levels) - min(levels) > tolerance:
        raise BenchError(f"the level moves by {max(levels) - min(levels):.4g} over the last {span * 1e9:g} ns "
                         f"of its step, more than {tolerance:.4g}, so it has not settled")
    return levels[-1]


def hold_current(times, current, stop):
    """The supply current at the end of the hold step, settled to a fraction of its operating point."""
    return settled(times, current, stop, SETTLED_HOLD * abs(current[0]))


def measured(name, function, *arguments):
    """function(*arguments), with name put ahead of the reason when it fails."""
    try:
        return function(*arguments)
    except BenchError as error:
        raise BenchError(f"{name}: {error}") from None


# DECODE
def logic(level, supply):
    """1 above 90% of the supply, 0 below 10%, None between."""
    if level > HIGH * supply:
        return 1
    if level < LOW * supply:
        return 0
    return None


def decode(table, supply, inputs, outputs, state, expected, states):
    """The step time, the end time of each state, and one line for each output that is wrong at a step's end.

    The table's first row is the operating point at 0 and every other row the end of one step, one step
    time apart. state turns the input bits of a row into its state, and each state must be visited exactly
    once. expected gives every output's level in a state, and a level between 10% and 90% of the supply
    is wrong.
    """
    times = table["time"]
    if times[0] != 0:
        raise BenchError(f"the decode table starts at {times[0]:g} s, not at the operating point")
    if len(times) != len(states) + 1:
        raise BenchError(f"the decode table holds {len(times) - 1} steps, not {len(states)}")
    length = times[1]
    for index, moment in enumerate(times):
        if not math.isclose(moment, index * length, rel_tol=1e-6):
            raise BenchError(f"row {index} of the decode table lies at {moment:g} s, off the step grid of {length:g} s")

    ends, errors = {}, []
    for index in range(1, len(times)):
        moment = times[index]
        bits = {}
        for name in inputs:
            bits[name] = logic(table[name][index], supply)
            if bits[name] is None:
                raise BenchError(f"input {name} is at {table[name][index]:.4g} V at {moment * 1e9:g} ns, on an edge")
        key = state(bits)
        if key not in states:
            raise BenchError(f"the run visits state {key} at {moment * 1e9:g} ns, which the bench does not step through")
        if key in ends:
            raise BenchError(f"the run visits state {key} twice, at {ends[key] * 1e9:g} and {moment * 1e9:g} ns")
        ends[key] = moment
        levels = expected(*key)
        for name in outputs:
            level = table[name][index]
            bit = logic(level, supply)
            if bit != levels[name]:
                reading = "between the thresholds" if bit is None else f"reads {bit}"
                errors.append(f"{name} is at {level:.4g} V at {moment * 1e9:g} ns in state {key}, "
                              f"{reading} where {levels[name]} is expected")
    missing = sorted(set(states) - set(ends))
    if missing:
        raise BenchError(f"the run visits no state {missing[0]}, and {len(missing)} states in all are missing")
    return length, ends, errors


# BOTH BENCHES
def read_runs(bench, folder, supply, columns, edges, keys):
    """The edge table and each state's step, from the tables of both transients, and the decode error count.

    columns gives inputs, outputs, state, expected and states as decode takes them, and keys the states whose
    steps the figures use. Each wrong output is printed to stderr with the bench's name.
    """
    inputs, outputs, state, expected, states = columns
    table = read_table(Path(folder) / "decode.txt", inputs + outputs)
    length, ends, errors = decode(table, supply, inputs, outputs, state, expected, states)
    for line in errors:
        print(f"{bench}: {line}", file=sys.stderr)
    steps = {key: (ends[key] - length, ends[key]) for key in keys}
    return read_table(Path(folder) / "edges.txt", edges), steps, len(errors)


def hold_figures(edges, stop):
    """The current out of the driver's VSS pin and into its VDD pin at the end of the hold step."""
    times = edges["time"]
    return {
        "i_hold_na": 1e9 * measured("hold current", hold_current, times, edges["i(vss_driver)"], stop),
        "i_supply_na": -1e9 * measured("supply current", hold_current, times, edges["i(vdd_driver)"], stop),
    }
