from oshen_tile.benches import BenchError
from oshen_tile.benches.drive import crossings, measured, settled, value_at, window

# a control edge is taken where it crosses half the supply
MIDDLE = 0.5
# a settled level moves by at most this much over the last nanosecond before it is read
SETTLED_V = 20e-6
# and a settled pin current by at most this fraction of itself
SETTLED_CURRENT = 0.01


# EDGES
def edges(times, values, supply, rising):
    """Times at which a control input crosses half the supply, rising or falling."""
    points = list(zip(times, values if rising else [supply - value for value in values]))
    return crossings(points, MIDDLE * supply)


def edges_of(name, times, values, supply, rising, count):
    found = edges(times, values, supply, rising)
    if len(found) != count:
        sense = "rises" if rising else "falls"
        raise BenchError(f"{name} {sense} {len(found)} times, not {count}")
    return found


# SETTLING
def entry(times, values, start, stop, low, high):
    """The time from start at which the waveform enters [low, high] for the last time, staying there until stop.

    It must lie outside the band at start and inside it at stop, so an edge that never came or never ended fails.
    """
    points = window(times, values, start, stop)
    inside = [low <= value <= high for _, value in points]
    if inside[0]:
        raise BenchError(f"the line is already at {points[0][1]:.4g} V at the start, inside {low:.4g} to {high:.4g} V")
    if not inside[-1]:
        raise BenchError(f"the line ends at {points[-1][1]:.4g} V, outside {low:.4g} to {high:.4g} V")
    last = max(index for index, flag in enumerate(inside) if not flag)
    (t0, v0), (t1, v1) = points[last], points[last + 1]
    bound = low if v0 < low else high
    return t0 + (t1 - t0) * (bound - v0) / (v1 - v0) - start


def level(name, times, values, stop):
    return measured(name, settled, times, values, stop, SETTLED_V)


def pin_current(name, times, values, stop):
    """A pin's current at stop, settled to a fraction of itself over the last nanosecond."""
    current = value_at(times, values, stop)
    return measured(name, settled, times, values, stop, SETTLED_CURRENT * abs(current))


def hold_current(table, pins, stop):
    """Half the sum of the magnitudes of the block's pin currents: what enters at one pin leaves at another."""
    times = table["time"]
    return sum(abs(pin_current(f"current of {pin}", times, table[pin], stop)) for pin in pins) / 2
