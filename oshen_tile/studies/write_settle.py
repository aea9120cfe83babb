import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from oshen_tile.studies.bitcell_sizing import statistics
from oshen_tile.studies.common import BENCHES, CORNERS, StudyError, run_bench
from oshen_tile.studies.extracted_write import ExtractedError, extracted_subckt

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "studies" / "write_settle"
SETTLES_NS = (3.0, 50.0, 300.0)
BENCH_SETTLE_NS = 50.0
SAMPLES = 16
WORKERS = 6
SETTLE_LINE = re.compile(r"^let settle = ([0-9.]+)n$", re.MULTILINE)


class SettleError(ValueError):
    pass


# DECK
def settle_of(deck):
    """The judge's delay after the pulse in ns, which the write_sweep deck must set exactly once."""
    found = SETTLE_LINE.findall(deck)
    if len(found) != 1:
        raise SettleError(f"the write_sweep deck sets its settle time {len(found)} times, not once")
    return float(found[0])


def with_settle(settle_ns):
    def edit(deck):
        settle_of(deck)
        return SETTLE_LINE.sub(f"let settle = {settle_ns:g}n", deck)
    return edit


# RUNS
def run_one(cell, corner, sample, settle_ns, folder):
    try:
        figures, cpu = run_bench("write_sweep", corner, sample, cell, folder, with_settle(settle_ns))
    except StudyError as error:
        raise SettleError(str(error)) from None
    return figures, cpu


def run(cell, corners, samples, settles=SETTLES_NS):
    """write_sweep figures and CPU-seconds per (corner, settle, sample), on the extracted cell."""
    bench = settle_of((BENCHES / "write_sweep.sp").read_text())
    if bench != BENCH_SETTLE_NS:
        raise SettleError(f"the write_sweep deck judges {bench:g} ns after the pulse, not the {BENCH_SETTLE_NS:g} ns this study compares")
    jobs = [(corner, settle, sample) for corner in corners for settle in settles for sample in samples]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {
            job: pool.submit(run_one, cell, job[0], job[2], job[1], BUILD / job[0] / f"settle_{job[1]:g}ns" / f"s{job[2]:02d}")
            for job in jobs
        }
        return {job: future.result() for job, future in futures.items()}


# TABLE
def summary(results, corner, settle, figure):
    values = [found[figure] for (c, s, _), (found, _) in results.items() if (c, s) == (corner, settle)]
    if not values:
        raise SettleError(f"no runs at {corner} with a settle time of {settle:g} ns")
    return statistics(values)[2], min(values)


def largest_change(results, corner, settle, reference, figure):
    """The largest change of one sample's figure between two settle times, in mV."""
    pairs = {}
    for (c, s, sample), (found, _) in results.items():
        if c == corner and s in (settle, reference):
            pairs.setdefault(sample, {})[s] = found[figure]
    if not pairs or any(len(both) != 2 for both in pairs.values()):
        raise SettleError(f"{corner}: not every sample ran at both {settle:g} and {reference:g} ns")
    return max(abs(both[settle] - both[reference]) for both in pairs.values())


def report(results, corners, settles=SETTLES_NS):
    reference = max(settles)
    header = "| Corner | Pulse (ns) |"
    rule = "|---|---|"
    for settle in settles:
        header += f" wm1 mean - 3 sigma, {settle:g} ns (mV) |"
        rule += "---|"
    header += f" largest sample change, {BENCH_SETTLE_NS:g} to {reference:g} ns (mV) | wm0 mean - 3 sigma, {BENCH_SETTLE_NS:g} ns (mV) |"
    rule += "---|---|"
    rows = [header, rule]
    for corner in corners:
        pulse = next(found["pulse_ns"] for (c, _, _), (found, _) in results.items() if c == corner)
        row = f"| {corner} | {pulse:g} |"
        for settle in settles:
            row += f" {summary(results, corner, settle, 'wm1_mv')[0]:.1f} |"
        change = max(largest_change(results, corner, BENCH_SETTLE_NS, reference, name) for name in ("wm1_mv", "wm0_mv"))
        row += f" {change:.2f} | {summary(results, corner, BENCH_SETTLE_NS, 'wm0_mv')[0]:.1f} |"
        rows.append(row)
    bench_cpu = max(cpu for (_, settle, _), (_, cpu) in results.items() if settle == BENCH_SETTLE_NS)
    rows += ["", f"{len(results)} ngspice runs; the longest at {BENCH_SETTLE_NS:g} ns took {bench_cpu:.2f} CPU-seconds"]
    return "\n".join(rows)


def main():
    parser = argparse.ArgumentParser(prog="python -m oshen_tile.studies.write_settle")
    parser.add_argument("--corners", nargs="+", choices=list(CORNERS), default=list(CORNERS))
    parser.add_argument("--samples", type=int, default=SAMPLES)
    args = parser.parse_args()
    samples = list(range(1, args.samples + 1))
    results = run(extracted_subckt(), args.corners, samples)
    print(report(results, args.corners))


if __name__ == "__main__":
    try:
        main()
    except (SettleError, ExtractedError) as error:
        sys.exit(f"write_settle: {error}")
