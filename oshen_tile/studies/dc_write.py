import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from oshen_tile.benches.write_sweep import TOP
from oshen_tile.studies.bitcell_sizing import statistics
from oshen_tile.studies.common import CORNERS, VDD, StudyError, header, read_results, run_bench, simulate
from oshen_tile.studies.extracted_write import ExtractedError, extracted_subckt

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "studies" / "dc_write"
STEP = 0.001
SAMPLES = 16
WORKERS = 4
NAMES = ("start_q", "start_qb", "end_q", "end_qb", "flip")


class DcWriteError(ValueError):
    pass


@dataclass(frozen=True)
class Result:
    flip: float | None
    wm1_mv: float
    pulse_ns: float
    trip_mv: float
    dc_cpu: float
    timed_cpu: float

    @property
    def dc_mv(self):
        return None if self.flip is None else 1e3 * (VDD - self.flip)


# DC DECK
def deck(cell, corner, sample):
    lines = header(f"* dc write flip point of bitcell_9t, {corner}, sample {sample}", corner, sample)
    lines += [
        cell.rstrip("\n"),
        "",
        "* WRITE LEVELS",
        "xcell bl wl wwl wwlb vvss q qb vdd 0 bitcell_9t",
        "vvdd vdd 0 {vdd}",
        "vwl wl 0 {vdd}",
        "vwwlb wwlb 0 0",
        "vvvss vvss 0 {vdd}",
        "vbl bl 0 {vdd}",
        "vwwl wwl 0 0",
        "",
        "* HELD 0",
        "* The nodeset only guides the first operating point and is then released, so the first point",
        "* is a true solution; the parser refuses a sweep whose first point does not hold Q below QB.",
        f".nodeset v(q)=0 v(qb)={VDD}",
        "",
        "* Q is held by off devices alone, so the default gmin of 1 pS would hold it as well as they do.",
        ".option gmin=1e-15",
        "",
        ".control",
        f"dc vwwl 0 {TOP} {STEP}",
        "let q = v(q)",
        "let qb = v(qb)",
        "let last = length(q) - 1",
        "let start_q = q[0]",
        "let start_qb = qb[0]",
        "let end_q = q[last]",
        "let end_qb = qb[last]",
        "let highest = vecmax(q - qb)",
        "echo RESULT start_q = $&start_q",
        "echo RESULT start_qb = $&start_qb",
        "echo RESULT end_q = $&end_q",
        "echo RESULT end_qb = $&end_qb",
        "if highest > 0",
        "  meas dc flip when v(q)=v(qb) cross=1",
        "  echo RESULT flip = $&flip",
        "else",
        "  echo RESULT flip = none",
        "end",
        "wrdata sweep.txt v(q) v(qb)",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def parse(log):
    """The WWL level in volts at which Q first crosses QB, or None for a sweep that never flips."""
    try:
        found = read_results(log, NAMES, optional=("flip",))
    except StudyError as error:
        raise DcWriteError(str(error)) from None
    if not found["start_q"] < found["start_qb"]:
        raise DcWriteError(
            f"the sweep did not start from a held 0 (Q {found['start_q']:.3f} V, QB {found['start_qb']:.3f} V at WWL = 0)"
        )
    written = found["end_q"] > found["end_qb"]
    flip = found["flip"]
    if flip is None:
        if written:
            raise DcWriteError("the cell ends written but no flip level was printed")
        return None
    if not written:
        raise DcWriteError(f"Q crossed QB at {flip:g} V but the cell ends holding 0")
    if not 0 < flip <= TOP:
        raise DcWriteError(f"flip level {flip:g} V lies outside 0 to {TOP:g} V")
    return flip


# RUNS
def run_one(cell, corner, sample, folder):
    folder = Path(folder)
    log, dc_cpu = simulate(folder / "dc", "dc.sp", deck(cell, corner, sample))
    try:
        flip = parse(log)
    except DcWriteError as error:
        raise DcWriteError(f"{folder / 'dc'}: {error}") from None
    timed, timed_cpu = run_bench("write_sweep", corner, sample, cell, folder / "timed")
    return Result(flip, timed["wm1_mv"], timed["pulse_ns"], timed["trip_mv"], dc_cpu, timed_cpu)


def run_all(cell, corners, samples, build=BUILD / "extracted"):
    jobs = [(corner, sample) for corner in corners for sample in [0, *samples]]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {
            job: pool.submit(run_one, cell, job[0], job[1], build / job[0] / f"sample_{job[1]}") for job in jobs
        }
        return {job: future.result() for job, future in futures.items()}


# REPORT
def bound(values):
    return statistics(values)[2]


def row(corner, results, samples):
    nominal = results[(corner, 0)]
    spread = [results[(corner, sample)] for sample in samples]
    unflipped = sum(result.flip is None for result in spread)
    if nominal.flip is None:
        level, margin = f"no flip up to {TOP:g} V", "none"
    else:
        level, margin = f"{nominal.flip:.3f}", f"{nominal.dc_mv:.1f}"
    if unflipped:
        dc_bound = f"{unflipped} of {len(spread)} never flip"
    else:
        dc_bound = f"{bound([result.dc_mv for result in spread]):.1f}"
    timed_bound = bound([result.wm1_mv for result in spread])
    return f"| {corner} | {nominal.pulse_ns:g} | {level} | {margin} | {nominal.wm1_mv:.1f} | {dc_bound} | {timed_bound:.1f} |"


def verdict(corner, results, samples):
    nominal = results[(corner, 0)]
    spread = [results[(corner, sample)] for sample in samples]
    if nominal.flip is None:
        first = f"nominal, the DC sweep never flips up to {TOP:g} V, so there is no DC margin to set against {nominal.wm1_mv:.1f} mV"
    else:
        exceeds = "exceeds" if nominal.dc_mv > nominal.wm1_mv else "does not exceed"
        first = f"nominal, the DC margin {exceeds} the timed one ({nominal.dc_mv:.1f} against {nominal.wm1_mv:.1f} mV)"
    timed_bound = bound([result.wm1_mv for result in spread])
    if any(result.flip is None for result in spread):
        second = "at mean - 3 sigma there is no DC figure, because some samples never flip"
    else:
        dc_bound = bound([result.dc_mv for result in spread])
        exceeds = "exceeds" if dc_bound > timed_bound else "does not exceed"
        second = f"at mean - 3 sigma it {exceeds} it ({dc_bound:.1f} against {timed_bound:.1f} mV)"
    return f"{corner}: {first}; {second}."


def report(results, corners, samples):
    lines = [
        "| Corner | Pulse (ns) | DC flip level (V) | DC margin (mV) | Timed wm1 (mV) | DC margin mean - 3 sigma (mV) | Timed wm1 mean - 3 sigma (mV) |",
        "|---|---|---|---|---|---|---|",
    ]
    lines += [row(corner, results, samples) for corner in corners]
    lines.append("")
    lines += [verdict(corner, results, samples) for corner in corners]
    lines += [
        "",
        "| Corner | Inverter 1 switching point (V) | DC flip level (V) | Timed flip level (V) |",
        "|---|---|---|---|",
    ]
    for corner in corners:
        nominal = results[(corner, 0)]
        level = "none" if nominal.flip is None else f"{nominal.flip:.3f}"
        timed = VDD - nominal.wm1_mv / 1e3
        # A cell the bench never wrote scores VDD - TOP less a shortfall, which is no level
        timed = f"none up to {TOP:g} V" if timed > TOP + 1e-9 else f"{timed:.3f}"
        lines.append(f"| {corner} | {nominal.trip_mv / 1e3:.3f} | {level} | {timed} |")
    lines += ["", "| Corner | DC CPU per run (s) | Timed CPU per run (s) |", "|---|---|---|"]
    for corner in corners:
        runs = [results[(corner, sample)] for sample in [0, *samples]]
        dc_cpu = sum(result.dc_cpu for result in runs) / len(runs)
        timed_cpu = sum(result.timed_cpu for result in runs) / len(runs)
        lines.append(f"| {corner} | {dc_cpu:.2f} | {timed_cpu:.1f} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(prog="python -m oshen_tile.studies.dc_write")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--samples", type=int, default=SAMPLES)
    args = parser.parse_args()
    unknown = sorted(set(args.corners) - set(CORNERS))
    if unknown:
        raise StudyError(f"no short-form corner {', '.join(unknown)}")
    if args.samples < 2:
        raise StudyError("a mean - 3 sigma needs at least two samples")
    samples = list(range(1, args.samples + 1))
    results = run_all(extracted_subckt(), args.corners, samples)
    print(report(results, args.corners, samples))


if __name__ == "__main__":
    try:
        main()
    except (DcWriteError, ExtractedError, StudyError) as error:
        sys.exit(f"dc_write: {error}")
