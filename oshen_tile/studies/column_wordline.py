import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from oshen_tile.cells import bitcell
from oshen_tile.studies.common import CORNERS, VDD, StudyError, header, read_results, simulate
from oshen_tile.studies.extracted_write import ExtractedError, extracted_subckt

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "studies" / "column_wordline"
WORKERS = 4
SAMPLES = 16

# TIMING
START_NS = 1.0
EDGE_NS = 0.1
RELEASE_NS = 0.5
SETTLE_NS = 20.0

# LINE LEVELS
LINES = ("WL", "WWL", "WWLb", "VVSS", "BL")
HOLD = {"WL": 0.0, "WWL": 0.0, "WWLb": VDD, "VVSS": VDD, "BL": VDD}

# a half-selected cell of the written column while 0 is written to another row
ARRANGEMENTS = {
    "column": {"WL": VDD, "WWL": VDD, "WWLb": VDD, "VVSS": VDD, "BL": 0.0},
    "row": {"WL": 0.0, "WWL": VDD, "WWLb": VDD, "VVSS": VDD, "BL": 0.0},
}
STORED = (1, 0)


class WordLineError(ValueError):
    pass


def pulse_ns(temperature):
    """The write pulse of the write_sweep bench at this temperature."""
    return 20.0 if temperature < -20 else 10.0


@dataclass(frozen=True)
class Timing:
    width: float

    @property
    def released(self):
        return START_NS + self.width

    @property
    def stop(self):
        return START_NS + self.width + EDGE_NS + SETTLE_NS

    @property
    def judged(self):
        return self.stop - 0.05


@dataclass(frozen=True)
class Outcome:
    stored: int
    qpulse: float
    held: int

    @property
    def kept(self):
        return self.held == self.stored


def judge(q, qb):
    """The value that the latch holds, from Q against half the supply; Q and QB on one side is no value."""
    for name, value in (("Q", q), ("QB", qb)):
        if not math.isfinite(value):
            raise WordLineError(f"{name} is {value}")
    high = q > VDD / 2
    if high == (qb > VDD / 2):
        raise WordLineError(f"the latch has not settled (Q {q:.4f} V, QB {qb:.4f} V)")
    return 1 if high else 0


def case_name(arrangement, stored):
    return f"{arrangement}_{stored}"


# DECK
def shape(hold, level, width):
    return f"{hold:g} {level:g} {START_NS:g}n {EDGE_NS:g}n {EDGE_NS:g}n {width - EDGE_NS:g}n 1"


def check_levels(levels, what):
    if set(levels) != set(LINES):
        raise WordLineError(f"{what} sets {', '.join(sorted(levels))}, not {', '.join(LINES)}")
    for line, level in levels.items():
        if not 0.0 <= level <= VDD:
            raise WordLineError(f"{what} puts {line} at {level:g} V, outside 0 to {VDD:g} V")


def deck(cell, corner, sample, arrangements=ARRANGEMENTS, stored=STORED, hold=HOLD):
    """One run of every arrangement and stored value on one cell, so each sample is the same cell throughout."""
    _, temperature = CORNERS[corner]
    timing = Timing(pulse_ns(temperature))
    check_levels(hold, "hold")
    lines = header(f"bitcell_9t half-selected in the written column, {corner}, sample {sample}", corner, sample)
    lines += ["", cell.rstrip("\n"), ""]
    lines += ["xcell bl wl wwl wwlb vvss q qb vdd 0 bitcell_9t", "vvdd vdd 0 {vdd}", ""]
    lines.append("* ROW AND COLUMN LINES")
    for line in LINES:
        lines.append(f"v{line.lower()} {line.lower()} 0 PULSE({shape(hold[line], hold[line], timing.width)})")
    lines += [
        "",
        "* HELD STATE",
        f"* The switch forces Q for the first {RELEASE_NS:g} ns, so the operating point and the transient start from it.",
        f"vrelease release 0 PULSE(1 0 {RELEASE_NS:g}n 10p 10p 1 2)",
        "vforce force 0 0",
        "sforce q force release 0 force",
        ".model force sw vt=0.5 vh=0 ron=0.01 roff=1e15",
        "",
        ".option gmin=1e-15",
        "",
        ".control",
    ]
    for arrangement, levels in arrangements.items():
        check_levels(levels, arrangement)
        for value in stored:
            name = case_name(arrangement, value)
            lines.append(f"* {name.upper()}")
            lines.append(f"alter vforce dc={VDD if value else 0.0:g}")
            for line in LINES:
                lines.append(f"alter @v{line.lower()}[pulse] = [ {shape(hold[line], levels[line], timing.width)} ]")
            lines += [
                f"tran 20p {timing.stop:g}n 0 200p",
                f"meas tran qstart find v(q) at={START_NS - 0.05:g}n",
                f"meas tran qbstart find v(qb) at={START_NS - 0.05:g}n",
                f"meas tran qpulse find v(q) at={timing.released:g}n",
                f"meas tran qend find v(q) at={timing.judged:g}n",
                f"meas tran qbend find v(qb) at={timing.judged:g}n",
                f"echo RESULT {name}_qstart = $&qstart",
                f"echo RESULT {name}_qbstart = $&qbstart",
                f"echo RESULT {name}_qpulse = $&qpulse",
                f"echo RESULT {name}_qend = $&qend",
                f"echo RESULT {name}_qbend = $&qbend",
                "destroy all",
            ]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# RESULTS
PARTS = ("qstart", "qbstart", "qpulse", "qend", "qbend")


def parse(log, arrangements=ARRANGEMENTS, stored=STORED):
    cases = [(arrangement, value) for arrangement in arrangements for value in stored]
    try:
        results = read_results(log, [f"{case_name(*case)}_{part}" for case in cases for part in PARTS])
    except StudyError as error:
        raise WordLineError(str(error)) from None
    outcomes = {}
    for arrangement, value in cases:
        name = case_name(arrangement, value)
        found = {part: results[f"{name}_{part}"] for part in PARTS}
        try:
            # A force that failed would read as lost data, so the value before the pulse is checked too
            if judge(found["qstart"], found["qbstart"]) != value:
                raise WordLineError(f"the cell did not hold {value} before the pulse")
            held = judge(found["qend"], found["qbend"])
        except WordLineError as error:
            raise WordLineError(f"{name}: {error}") from None
        outcomes[(arrangement, value)] = Outcome(value, found["qpulse"], held)
    return outcomes


def run_one(cell, corner, sample, folder, arrangements=ARRANGEMENTS, stored=STORED, hold=HOLD):
    try:
        log, cpu = simulate(folder, "column_wordline.sp", deck(cell, corner, sample, arrangements, stored, hold))
        return parse(log, arrangements, stored), cpu
    except (StudyError, WordLineError) as error:
        raise WordLineError(f"{folder}: {error}") from None


def run_folder(sample):
    return f"s{sample:02d}" if sample else "nominal"


def run(view, corners, samples):
    """Outcomes per corner and sample (0 is the nominal run), and the ngspice CPU-seconds."""
    cell = extracted_subckt() if view == "extracted" else bitcell.netlist()
    jobs = [(corner, sample) for corner in corners for sample in [0, *samples]]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {
            (corner, sample): pool.submit(run_one, cell, corner, sample, BUILD / view / corner / run_folder(sample))
            for corner, sample in jobs
        }
        done = {job: future.result() for job, future in futures.items()}
    outcomes = {}
    for (corner, sample), (found, _) in done.items():
        outcomes.setdefault(corner, {})[sample] = found
    return outcomes, sum(cpu for _, cpu in done.values())


# TABLE
def report(outcomes, samples):
    header = "| Corner | Pulse (ns) | WL along |"
    rule = "|---|---|---|"
    for value in STORED:
        header += f" Q = {value}: nominal | Q = {value}: samples lost | Q = {value}: nominal Q at pulse end (mV) |"
        rule += "---|---|---|"
    rows = [header, rule]
    for corner, runs in outcomes.items():
        width = pulse_ns(CORNERS[corner][1])
        for arrangement in ARRANGEMENTS:
            row = f"| {corner} | {width:g} | {arrangement} |"
            for value in STORED:
                nominal = runs[0][(arrangement, value)]
                lost = sum(not runs[sample][(arrangement, value)].kept for sample in samples)
                row += f" {'kept' if nominal.kept else 'lost'} | {lost} of {len(samples)} | {1e3 * nominal.qpulse:.0f} |"
            rows.append(row)
    return "\n".join(rows)


def main():
    parser = argparse.ArgumentParser(prog="python -m oshen_tile.studies.column_wordline")
    parser.add_argument("--view", choices=["extracted", "schematic"], default="extracted")
    parser.add_argument("--corners", nargs="+", choices=list(CORNERS), default=list(CORNERS))
    parser.add_argument("--samples", type=int, default=SAMPLES)
    args = parser.parse_args()
    samples = list(range(1, args.samples + 1))
    outcomes, cpu = run(args.view, args.corners, samples)
    print(report(outcomes, samples))
    print()
    print(f"{len(args.corners) * (len(samples) + 1)} ngspice runs, {cpu:.0f} CPU-seconds")


if __name__ == "__main__":
    try:
        main()
    except (WordLineError, ExtractedError) as error:
        sys.exit(f"column_wordline: {error}")
