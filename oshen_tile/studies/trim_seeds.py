import statistics
from dataclasses import dataclass

from oshen_tile.report import ReportError, load_values

LIMIT = 10.0                   # mV, the offset rows' bound on |mean| + 3 sigma

# per corner, the rows of per-sample values in spec/values.csv
ROWS = {
    "tt": ("offset_untrimmed", "trim_reach_half", "offset_each"),
    "ss_cold": ("offset_untrimmed_cold", "trim_reach_half_cold", "offset_each_cold"),
    "ff_hot": ("offset_untrimmed_hot", "trim_reach_half_hot", "offset_each_hot"),
}


@dataclass(frozen=True)
class Sample:
    untrimmed: float
    reach_half: float
    residual: float


def samples(values, corner):
    """Each sample's untrimmed offset, reach without the MSB and residual offset, in mV, by sample number."""
    found = {}
    for kind, row in zip(("untrimmed", "reach_half", "residual"), ROWS[corner]):
        for line in values.rows:
            if line.get("row") != row:
                continue
            where = line.get("where", "")
            prefix = f"{corner} sample "
            if not where.startswith(prefix):
                raise ReportError(f"{values.path}: row {row} has a value at {where!r}, not at a sample of {corner}")
            try:
                number = int(where[len(prefix):])
                value = float(line["value"])
            except (KeyError, ValueError):
                raise ReportError(f"{values.path}: unreadable value of row {row} at {where!r}") from None
            found.setdefault(number, {})[kind] = value
    if not found:
        raise ReportError(f"{values.path} holds no per-sample values for {corner}")
    incomplete = sorted(number for number, kinds in found.items() if len(kinds) != 3)
    if incomplete:
        raise ReportError(f"{values.path}: samples {incomplete} of {corner} lack one of {', '.join(ROWS[corner])}")
    return [Sample(**found[number]) for number in sorted(found)]


def beyond(sample_list):
    """Samples whose untrimmed offset the trim cannot correct without its MSB."""
    return [one for one in sample_list if abs(one.untrimmed) > one.reach_half]


def predicted(sample_list):
    """|mean| + 3 sigma of the residual with the MSB removed.

    A sample within the halved reach keeps its residual, and one beyond it keeps the part of its untrimmed
    offset that the halved reach leaves.
    """
    if len(sample_list) < 2:
        raise ReportError("a prediction needs two samples or more")
    left = []
    for one in sample_list:
        excess = abs(one.untrimmed) - one.reach_half
        left.append(one.residual if excess <= 0 else excess if one.untrimmed > 0 else -excess)
    return abs(statistics.fmean(left)) + 3 * statistics.stdev(left)


def smallest_reach(corners):
    """The corner whose median reach without the MSB is least, from {corner: samples}."""
    if not corners:
        raise ReportError("no corner to compare")
    return min(corners, key=lambda corner: statistics.median(one.reach_half for one in corners[corner]))


def read(path):
    values = load_values(path)
    return {corner: samples(values, corner) for corner in ROWS}
