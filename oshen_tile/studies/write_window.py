import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from oshen_tile.benches import BenchError, write_sweep
from oshen_tile.studies.common import CORNERS, StudyError, bench_deck, read_results, simulate
from oshen_tile.studies.extracted_write import ExtractedError, extracted_subckt

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "studies" / "write_window"
BENCH_DECK = ROOT / "benches" / "write_sweep.sp"
TOP_MV = 1500
STEP_MV = 10
SAMPLES = 16
WORKERS = 6
MODES = ("wm1", "wm0")
SCAN_MARK = "* WRITE 1 INTO A HELD 0\n"
WIDTH_RULE = re.compile(r"^if \$celsius < -20\n  let width = (\d+)n\nelse\n  let width = (\d+)n\nend\n", re.MULTILINE)
# the bench's bisection ends within 0.37 mV above the boundary, and the scan at the next step at or above it
AGREEMENT_MV = (-0.5, STEP_MV + 0.5)


class WindowError(ValueError):
    pass


# DECK
def deck_widths(deck):
    """The bench's pulse widths in ns below and above -20 C, from its one temperature rule."""
    found = WIDTH_RULE.findall(deck)
    if len(found) != 1:
        raise WindowError(f"the write_sweep deck holds its pulse rule {len(found)} times, not once")
    cold, warm = found[0]
    return float(cold), float(warm)


def default_pulse(deck, corner):
    cold, warm = deck_widths(deck)
    return cold if CORNERS[corner][1] < -20 else warm


def with_pulse(deck, pulse_ns):
    """The deck with its temperature rule replaced by one fixed pulse width."""
    deck_widths(deck)
    return WIDTH_RULE.sub(f"let width = {pulse_ns:g}n\n", deck)


def levels_mv():
    return list(range(0, TOP_MV + 1, STEP_MV))


def result_name(mode, level_mv):
    return f"{mode}_{level_mv:04d}"


def scan_block(mode, level_mv):
    sense = ">" if mode == "wm1" else "<"
    name = result_name(mode, level_mv)
    return [
        f"alter vwwl_hi dc={level_mv / 1000:.3f}",
        "tran 20p $&stop 0 200p",
        "meas tran qend find v(q) at=$&judged",
        "meas tran qbend find v(qb) at=$&judged",
        f"if qend {sense} qbend",
        f"  echo \"RESULT {name} = 1\"",
        "else",
        f"  echo \"RESULT {name} = 0\"",
        "end",
        "destroy all",
        "setplot const",
    ]


def scan_deck(deck, pulse_ns, levels):
    """The bench with its two bisections replaced by a run at every WWL level, on the bench's own pulse, levels and judge."""
    if deck.count(SCAN_MARK) != 1:
        raise WindowError("the write_sweep deck has no single section 'WRITE 1 INTO A HELD 0'")
    head = with_pulse(deck, pulse_ns).split(SCAN_MARK)[0]
    lines = ["* WRITE 1 INTO A HELD 0", "alter vbl_hi dc=$&supply", "alter vforce dc=0"]
    lines += [line for level in levels for line in scan_block("wm1", level)]
    lines += ["* WRITE 0 INTO A HELD 1", "alter vbl_hi dc=0", "alter vforce dc=$&supply"]
    lines += [line for level in levels for line in scan_block("wm0", level)]
    return head + "\n".join(lines + [".endc", ".end", ""])


# SCAN
def read_scan(log, levels):
    """Written (True) or not at each level, per mode, from a scan's log."""
    names = [result_name(mode, level) for mode in MODES for level in levels]
    found = read_results(log, names)
    scan = {}
    for mode in MODES:
        for level in levels:
            value = found[result_name(mode, level)]
            if value not in (0.0, 1.0):
                raise WindowError(f"{result_name(mode, level)} printed {value:g}, not 0 or 1")
        scan[mode] = {level: found[result_name(mode, level)] == 1.0 for level in levels}
    return scan


def intervals(written):
    """The runs of consecutive written levels, as (first, last) in mV."""
    runs = []
    for level in sorted(written):
        if not written[level]:
            continue
        if runs and runs[-1][1] == level - STEP_MV:
            runs[-1][1] = level
        else:
            runs.append([level, level])
    return [tuple(run) for run in runs]


def has_window(written):
    """True when some level fails above a level that writes, so that a higher level does not always write as well."""
    runs = intervals(written)
    return len(runs) > 1 or (len(runs) == 1 and runs[0][1] != max(written))


def agreement(written, bench_level):
    """The scan's least writing level less the bench's bisection level in mV, for a scan with no window."""
    least = next((level for level in sorted(written) if written[level]), None)
    if least is None or bench_level is None:
        if (least is None) != (bench_level is None):
            raise WindowError(f"the bench found level {bench_level} V but the scan's least writing level is {least} mV")
        return None
    return least - 1e3 * bench_level


# RUNS
def run_one(cell, corner, sample, pulse_ns, levels, folder):
    template = bench_deck("write_sweep", corner, sample, cell)
    scan_log, cpu = simulate(folder / "scan", "run.sp", scan_deck(template, pulse_ns, levels))
    bench_log, _ = simulate(folder / "bench", "run.sp", with_pulse(template, pulse_ns))
    try:
        bench = write_sweep.read_log(folder / "bench" / "ngspice.log")
    except BenchError as error:
        raise WindowError(str(error)) from None
    if abs(bench["pulse"] - pulse_ns * 1e-9) > 1e-12:
        raise WindowError(f"{folder}: the bench ran a {bench['pulse'] * 1e9:g} ns pulse, not {pulse_ns:g} ns")
    return read_scan(scan_log, levels), bench, cpu


def run(cell, corners, samples, pulse_ns=None):
    """Scan and bench per (corner, sample), at the bench's own pulse unless one is given."""
    deck = BENCH_DECK.read_text()
    levels = levels_mv()
    pulses = {corner: pulse_ns or default_pulse(deck, corner) for corner in corners}
    jobs = [(corner, sample) for corner in corners for sample in samples]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {
            job: pool.submit(run_one, cell, job[0], job[1], pulses[job[0]], levels, BUILD / f"{job[0]}_{pulses[job[0]]:g}ns" / f"s{job[1]:02d}")
            for job in jobs
        }
        try:
            return pulses, {job: future.result() for job, future in futures.items()}
        except StudyError as error:
            raise WindowError(str(error)) from None


# TABLE
def describe(written):
    runs = intervals(written)
    if not runs:
        return "none"
    return ", ".join(f"{first / 1000:.2f} to {last / 1000:.2f}" for first, last in runs)


def report(pulses, results):
    rows = [
        "| Corner | Pulse (ns) | Sample | wm1 writes at WWL (V) | wm0 writes at WWL (V) |",
        "|---|---|---|---|---|",
    ]
    windows = 0
    differences = []
    for (corner, sample), (scan, bench, _) in results.items():
        found = [mode for mode in MODES if has_window(scan[mode])]
        windows += bool(found)
        for mode in MODES:
            if mode not in found:
                difference = agreement(scan[mode], bench[f"{mode}_level"])
                if difference is not None:
                    if not AGREEMENT_MV[0] <= difference <= AGREEMENT_MV[1]:
                        raise WindowError(f"{corner} sample {sample} {mode}: the scan's least writing level lies {difference:.2f} mV from the bench's")
                    differences.append(difference)
        if found:
            rows.append(f"| {corner} | {pulses[corner]:g} | {sample} | {describe(scan['wm1'])} | {describe(scan['wm0'])} |")
    if len(rows) == 2:
        rows.append("| every corner | | every sample | no window | no window |")
    cpu = max(run[2] for run in results.values())
    levels = next(iter(results.values()))[0]["wm1"]
    rows += [
        "",
        f"{len(results)} samples scanned from {min(levels) / 1000:g} to {max(levels) / 1000:g} V in {STEP_MV} mV, {windows} with a window.",
        f"Where no window was found the scan's least writing level lay {min(differences):.2f} to {max(differences):.2f} mV above the bench's bisection level." if differences else "No sample without a window wrote at any level.",
        f"The longest scan took {cpu:.1f} CPU-seconds.",
    ]
    return "\n".join(rows)


def main():
    parser = argparse.ArgumentParser(prog="python -m oshen_tile.studies.write_window")
    parser.add_argument("--corners", nargs="+", choices=list(CORNERS), default=list(CORNERS))
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--pulse", type=float, help="pulse width in ns; the bench's own width by temperature if not given")
    args = parser.parse_args()
    pulses, results = run(extracted_subckt(), args.corners, list(range(1, args.samples + 1)), args.pulse)
    print(report(pulses, results))


if __name__ == "__main__":
    try:
        main()
    except (WindowError, ExtractedError) as error:
        sys.exit(f"write_window: {error}")
