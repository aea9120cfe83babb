import math
from bisect import bisect_right
from pathlib import Path

from oshen_tile.benches import BenchError, post

MODES = ("hold", "row", "column_bl0", "column_bl1")


# SWEEPS
def read_sweep(path, supply):
    """Forced and read voltages of one DC sweep that wrdata wrote, checked to run from 0 to the supply."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"sweep file {path} is missing")
    forced, read = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            x, y = float(fields[0]), float(fields[1])
        except ValueError:
            raise BenchError(f"sweep file {path}, line {number} is not two numbers: {line.strip()!r}") from None
        if not (math.isfinite(x) and math.isfinite(y)):
            raise BenchError(f"sweep file {path}, line {number} holds a value that is not finite")
        forced.append(x)
        read.append(y)
    if len(forced) < 3:
        raise BenchError(f"sweep file {path} holds {len(forced)} points, too few for a sweep")
    steps = [b - a for a, b in zip(forced, forced[1:])]
    if min(steps) <= 0:
        raise BenchError(f"sweep file {path} has a forced voltage that does not rise")
    half = min(steps) / 2
    if abs(forced[0]) > half or abs(forced[-1] - supply) > half:
        raise BenchError(f"sweep file {path} runs from {forced[0]:g} to {forced[-1]:g} V, not 0 to {supply:g} V")
    return forced, read


# LARGEST SQUARE
def interpolate(xs, ys, x):
    index = min(max(bisect_right(xs, x) - 1, 0), len(xs) - 2)
    x0, x1 = xs[index], xs[index + 1]
    return ys[index] + (ys[index + 1] - ys[index]) * (x - x0) / (x1 - x0)


def diagonal(xs, ys, name):
    """Each point's offset x - y along the diagonal, which must rise along a falling inverter curve."""
    offsets = [x - y for x, y in zip(xs, ys)]
    if any(b <= a for a, b in zip(offsets, offsets[1:])):
        raise BenchError(f"{name} rises faster than its forced node, so it is no inverter curve")
    return offsets


def lobes(forced_q, read_qb, forced_qb, read_q):
    """Sides in volts of the largest squares in the lobe that holds Q at 0 and in the lobe that holds Q at 1.

    Inverter 1 gives QB against Q (curve A) and inverter 2 gives Q against QB (curve B). On every line
    Q - QB = c the side of the square between the curves is the distance in Q between them there.
    """
    if len(forced_q) != len(read_qb) or len(forced_qb) != len(read_q):
        raise BenchError("a butterfly curve has unequal forced and read lengths")
    offsets_a = diagonal(forced_q, read_qb, "the curve of QB against forced Q")
    # curve B is walked from high to low Q so that its offsets rise too
    q_b = list(reversed(read_q))
    qb_b = list(reversed(forced_qb))
    offsets_b = diagonal(q_b, qb_b, "the curve of Q against forced QB")

    low = max(offsets_a[0], offsets_b[0])
    high = min(offsets_a[-1], offsets_b[-1])
    if low >= high:
        raise BenchError("the butterfly curves share no diagonal range")
    points = sorted({low, high, *(c for c in offsets_a + offsets_b if low < c < high)})
    gaps = [interpolate(offsets_a, forced_q, c) - interpolate(offsets_b, q_b, c) for c in points]
    hold_0, hold_1 = max(gaps), -min(gaps)
    if hold_0 <= 0 or hold_1 <= 0:
        raise BenchError("the butterfly curves do not cross")

    # Two stable states need a crossing that is unstable, where the loop gain exceeds 1.
    gains = []
    for index in range(len(points) - 1):
        first, second = gaps[index], gaps[index + 1]
        if first * second > 0 or first == second:
            continue
        crossing = points[index] + (points[index + 1] - points[index]) * first / (first - second)
        q = interpolate(offsets_a, forced_q, crossing)
        gains.append(slope(forced_q, read_qb, q) * slope(forced_qb, read_q, q - crossing))
    if max(gains) <= 1:
        raise BenchError(f"the butterfly curves cross with a loop gain of at most {max(gains):.3g}, so the cell has one stable state")
    return hold_0, hold_1


def slope(xs, ys, x):
    index = min(max(bisect_right(xs, x) - 1, 0), len(xs) - 2)
    return (ys[index + 1] - ys[index]) / (xs[index + 1] - xs[index])


def snm(forced_q, read_qb, forced_qb, read_q):
    return min(lobes(forced_q, read_qb, forced_qb, read_q))


# FIGURES
def figures(folder, supply):
    """The SNM in mV of each mode and their least, from the sweeps of one run."""
    folder = Path(folder)
    found = {}
    for mode in MODES:
        forced_q, read_qb = read_sweep(folder / f"{mode}_q.txt", supply)
        forced_qb, read_q = read_sweep(folder / f"{mode}_qb.txt", supply)
        try:
            found[mode] = 1e3 * snm(forced_q, read_qb, forced_qb, read_q)
        except BenchError as error:
            raise BenchError(f"{mode} butterfly in {folder}: {error}") from None
    column = min(found["column_bl0"], found["column_bl1"])
    return {
        "snm_hold_mv": found["hold"],
        "snm_row_mv": found["row"],
        "snm_col_bl0_mv": found["column_bl0"],
        "snm_col_bl1_mv": found["column_bl1"],
        "snm_col_mv": column,
        "hsnm_mv": min(found["hold"], found["row"], column),
    }


def main():
    post("butterfly", figures)


if __name__ == "__main__":
    main()
