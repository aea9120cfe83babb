import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from oshen_tile.benches import BenchError
from oshen_tile.benches.butterfly import read_sweep, snm
from oshen_tile.benches.write_sweep import TOP as WWL_MAX, margin
from oshen_tile.cells.bitcell import DEVICES, SHARED_GATES, SIZES, subckt
from oshen_tile.studies import thresholds
from oshen_tile.studies.common import ALTERNATIVES, CORNERS, VDD, StudyError, header, read_results, simulate


def check_columns(sizes):
    for column, names in SHARED_GATES.items():
        lengths = {sizes[name][1] for name in names}
        if len(lengths) != 1:
            raise StudyError(f"{column} column mixes lengths {sorted(lengths)} over {', '.join(names)}")


PULSE_NS = {corner: 10.0 for corner in CORNERS}
EDGE_NS = 0.1
SETTLE_NS = 50.0
BISECTIONS = 12
SWEEP_STEP = 0.002
WORKERS = 4

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "studies" / "bitcell_sizing"
DOC = ROOT / "doc" / "bitcell_sizing.md"

# hold, row half-select, column half-select with BL low and high
MODES = {
    "hold": {"wl": 0, "wwlb": VDD, "vvss": VDD, "wwl": 0, "bl": VDD},
    "row": {"wl": VDD, "wwlb": 0, "vvss": VDD, "wwl": 0, "bl": VDD},
    "column_bl0": {"wl": 0, "wwlb": VDD, "vvss": VDD, "wwl": VDD, "bl": 0},
    "column_bl1": {"wl": 0, "wwlb": VDD, "vvss": VDD, "wwl": VDD, "bl": VDD},
}
SIGNALS = ["wl", "wwlb", "vvss", "wwl", "bl"]


def pulse_timing(pulse_ns):
    start = 1.0
    flat = pulse_ns - EDGE_NS
    end = start + EDGE_NS + flat
    stop = end + EDGE_NS + SETTLE_NS
    return start, flat, end, stop


def control_butterfly(mode, levels):
    lines = [f"* {mode.upper()}"]
    for signal in SIGNALS:
        lines.append(f"alter v{signal}_lo dc={levels[signal]}")
        lines.append(f"alter v{signal}_hi dc={levels[signal]}")
    lines += [
        "alter vq_on dc=1",
        "alter vqb_on dc=0",
        f"dc vforce_q 0 {VDD} {SWEEP_STEP}",
        f"wrdata {mode}_q.txt v(qb)",
        "destroy all",
        "alter vq_on dc=0",
        "alter vqb_on dc=1",
        f"dc vforce_qb 0 {VDD} {SWEEP_STEP}",
        f"wrdata {mode}_qb.txt v(q)",
        "destroy all",
        "alter vqb_on dc=0",
    ]
    return lines


def control_write(name, data, pulse_ns):
    start, flat, end, stop = pulse_timing(pulse_ns)
    held = 0.0 if data else VDD
    flipped = "qend > qbend" if data else "qend < qbend"
    tran = f"tran 20p {stop:.3f}n 0 50p"
    measures = [
        f"meas tran qend find v(q) at={stop - 0.05:.3f}n",
        f"meas tran qbend find v(qb) at={stop - 0.05:.3f}n",
        f"meas tran qpulse find v(q) at={end:.3f}n",
    ]
    levels = {
        "wl": (0, VDD),
        "wwlb": (VDD, 0),
        "vvss": (VDD, VDD),
        "bl": (VDD, VDD if data else 0),
    }
    lines = [f"* WRITE {data}"]
    for signal, (low, high) in levels.items():
        lines.append(f"alter v{signal}_lo dc={low}")
        lines.append(f"alter v{signal}_hi dc={high}")
    lines += [
        "alter vwwl_lo dc=0",
        f"alter vforce_q dc={held}",
        "alter vq_on dc=1",
        "alter vqb_on dc=0",
        "setplot const",
        "let lo = 0",
        f"let hi = {WWL_MAX}",
        f"alter vwwl_hi dc={WWL_MAX}",
        tran,
        *measures,
        f"echo RESULT {name}_qpulse = $&qpulse",
        f"if {flipped}",
        "  destroy all",
        f"  repeat {BISECTIONS}",
        "    setplot const",
        "    let mid = (lo + hi) / 2",
        "    alter vwwl_hi dc=$&mid",
        f"    {tran}",
        *["    " + measure for measure in measures],
        f"    if {flipped}",
        "      setplot const",
        "      let hi = mid",
        "    else",
        "      setplot const",
        "      let lo = mid",
        "    end",
        "    destroy all",
        "  end",
        "  setplot const",
        f"  echo RESULT {name}_level = $&hi",
        "else",
        f"  echo RESULT {name}_level = none",
        "  destroy all",
        "end",
    ]
    return lines


def deck(sizes, corner, sample, pulse_ns, netlist=None):
    """The testbench of one sample; netlist replaces the schematic subcircuit, for the extracted cell."""
    start, flat, _, _ = pulse_timing(pulse_ns)
    lines = header(f"bitcell_9t sizing, {corner}, sample {sample}", corner, sample)
    lines += [
        ".option gmin=1e-15",
        "",
        netlist or subckt(sizes),
        "",
        "xcell bl wl wwl wwlb vvss q qb vdd 0 bitcell_9t",
        "vvdd vdd 0 {vdd}",
        "",
        "* ROW AND COLUMN SIGNALS",
        f"vshape shape 0 PULSE(0 1 {start}n {EDGE_NS}n {EDGE_NS}n {flat:.3f}n 1)",
    ]
    for signal in SIGNALS:
        lines += [
            f"v{signal}_lo {signal}_lo 0 dc 0",
            f"v{signal}_hi {signal}_hi 0 dc 0",
            f"b{signal} {signal} 0 v = v({signal}_lo) + (v({signal}_hi) - v({signal}_lo)) * v(shape)",
        ]
    lines += [
        "",
        "* NODE FORCING",
        "* The switches stay closed through the first 0.5 ns of a transient to set the held state.",
        "vrelease release 0 PULSE(1 0 0.5n 10p 10p 1 2)",
        "vforce_q force_q 0 dc 0",
        "vforce_qb force_qb 0 dc 0",
        "vq_on q_on 0 dc 0",
        "vqb_on qb_on 0 dc 0",
        "bq_gate q_gate 0 v = v(q_on) * v(release)",
        "bqb_gate qb_gate 0 v = v(qb_on) * v(release)",
        "sq q force_q q_gate 0 force",
        "sqb qb force_qb qb_gate 0 force",
        ".model force sw vt=0.5 vh=0 ron=0.01 roff=1e15",
        "",
        ".control",
        "set wr_singlescale",
    ]
    for mode, levels in MODES.items():
        lines += control_butterfly(mode, levels)
    lines += control_write("wm1", 1, pulse_ns)
    lines += control_write("wm0", 0, pulse_ns)
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# MEASUREMENT
def switching_point(forced_q, read_qb):
    forced_q, read_qb = np.asarray(forced_q), np.asarray(read_qb)
    gap = read_qb - forced_q
    crossings = np.nonzero(np.diff(np.sign(gap)))[0]
    if len(crossings) == 0:
        raise StudyError("inverter 1 curve never crosses QB = Q")
    index = crossings[0]
    fraction = gap[index] / (gap[index] - gap[index + 1])
    return forced_q[index] + fraction * (forced_q[index + 1] - forced_q[index])


def parse_results(log):
    names = [f"{name}_{part}" for name in ("wm1", "wm0") for part in ("qpulse", "level")]
    return read_results(log, names, optional=("wm1_level", "wm0_level"))


def evaluate(folder, log):
    folder = Path(folder)
    results = parse_results(log)

    curves = {}
    for mode in MODES:
        try:
            forced_q, read_qb = read_sweep(folder / f"{mode}_q.txt", VDD)
            forced_qb, read_q = read_sweep(folder / f"{mode}_qb.txt", VDD)
            results[f"snm_{mode}"] = 1e3 * snm(forced_q, read_qb, forced_qb, read_q)
        except BenchError as error:
            raise StudyError(f"{mode} butterfly in {folder}: {error}") from None
        curves[mode] = (forced_q, read_qb)
    results["snm_column"] = min(results["snm_column_bl0"], results["snm_column_bl1"])
    results["hsnm"] = min(results["snm_hold"], results["snm_row"], results["snm_column"])

    # A cell that is not written at the highest level keeps a figure that moves with mismatch.
    trip = switching_point(*curves["hold"])
    results["trip"] = trip
    for name, data in (("wm1", 1), ("wm0", 0)):
        try:
            results[name] = 1e3 * margin(VDD, results[f"{name}_level"], results[f"{name}_qpulse"], trip, data)
        except BenchError as error:
            raise StudyError(f"{name} in {folder}: {error}") from None
    return results


# RUNS
def run_one(sizes, corner, sample, pulse_ns, folder, netlist=None):
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.txt"):
        old.unlink()
    text, cpu = simulate(folder, "bitcell.sp", deck(sizes, corner, sample, pulse_ns, netlist))
    try:
        results = evaluate(folder, text)
    except StudyError as error:
        raise StudyError(f"{folder}: {error}") from None
    results["cpu"] = cpu
    return corner, sample, results


def run_all(sizes, corners, samples, pulses, build=BUILD / "chosen", netlist=None):
    check_columns(sizes)
    jobs = [(corner, sample) for corner in corners for sample in samples]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [
            pool.submit(run_one, sizes, corner, sample, pulses[corner], build / corner / f"s{sample:02d}", netlist)
            for corner, sample in jobs
        ]
        outcomes = [future.result() for future in futures]
    table = {}
    for corner, sample, results in outcomes:
        table.setdefault(corner, {})[sample] = results
    return table


def statistics(values):
    values = np.asarray(values, dtype=float)
    if len(values) == 1:
        return values[0], 0.0, values[0]
    mean = values.mean()
    sigma = values.std(ddof=1)
    return mean, sigma, mean - 3 * sigma


def bound(table, corner, key):
    return statistics([results[key] for results in table[corner].values()])[2]


# REPORT
SNM_MODES = {
    "snm_hold": "hold",
    "snm_row": "row half-select",
    "snm_column_bl0": "column half-select, BL at 0",
    "snm_column_bl1": "column half-select, BL at VDD",
}


def device_figures():
    corner = thresholds.Corner("tt", 27)
    return thresholds.run_corner(corner, BUILD / "thresholds" / corner.name)


def threshold_mapping(kind, length):
    if kind == "n":
        if length <= 0.13:
            return "high Vt, minimum length"
        return "regular Vt" if length < 0.5 else "low Vt, long n, strong"
    return "minimum length" if length <= 0.13 else "longer p, less leakage"


def sizes_table(sizes, figures):
    rows = [
        "| Device | Type | W (um) | L (um) | Role | Vt at tt 27 C (V) | Ioff at tt 27 C (pA/um) | Mapping |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for name, kind, _, _, _, role in DEVICES:
        width, length = sizes[name]
        vt, off = figures[("nmos" if kind == "n" else "pmos", round(length * 1000))]
        rows.append(
            f"| {name} | {kind} | {width:.2f} | {length:.2f} | {role} | {vt:.3f} | {off:.3g} | "
            f"{threshold_mapping(kind, length)} |"
        )
    return "\n".join(rows)


def summary_table(table, pulses):
    rows = [
        "| Corner | Pulse (ns) | hsnm (mV) | Least mode | wm1 (mV) | wm0 (mV) |",
        "|---|---|---|---|---|---|",
    ]
    for corner in table:
        least = min(SNM_MODES, key=lambda key: bound(table, corner, key))
        rows.append(
            f"| {corner} | {pulses[corner]:.0f} | {bound(table, corner, 'hsnm'):.1f} | {SNM_MODES[least]} | "
            f"{bound(table, corner, 'wm1'):.1f} | {bound(table, corner, 'wm0'):.1f} |"
        )
    return "\n".join(rows)


def results_tables(table, pulses):
    figures = [(key, f"SNM, {mode}") for key, mode in SNM_MODES.items()] + [
        ("hsnm", "hsnm, least of the four"),
        ("wm1", "wm1"),
        ("wm0", "wm0"),
    ]
    header = "| Corner | Pulse (ns) | Mean (mV) | Sigma (mV) | Mean - 3 sigma (mV) | Least sample (mV) |"
    out = [summary_table(table, pulses), ""]
    for key, title in figures:
        out += [f"### {title}", "", header, "|---|---|---|---|---|---|"]
        for corner in table:
            values = [results[key] for results in table[corner].values()]
            mean, sigma, lower = statistics(values)
            out.append(
                f"| {corner} | {pulses[corner]:.0f} | {mean:.1f} | {sigma:.1f} | {lower:.1f} | {min(values):.1f} |"
            )
        out.append("")
    cpu = [results["cpu"] for corner in table for results in table[corner].values()]
    out.append(
        f"Each run took {np.mean(cpu):.2f} CPU-seconds on average and {max(cpu):.2f} at most, "
        "for four butterfly modes and two write bisections together."
    )
    return "\n".join(out)


def alternatives_table(sets, tables):
    rows = [
        "| Set | Change from the chosen sizes | hsnm (mV) | Corner | wm1 (mV) | Corner | wm0 (mV) | Corner |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for name, (change, _) in sets.items():
        table = tables[name]
        cells = []
        for key in ("hsnm", "wm1", "wm0"):
            worst = min(table, key=lambda corner: bound(table, corner, key))
            cells += [f"{bound(table, worst, key):.1f}", worst]
        rows.append(f"| {name} | {change} | " + " | ".join(cells) + " |")
    return "\n".join(rows)


def write_doc(sections):
    text = DOC.read_text() if DOC.exists() else "# Bit cell sizing\n"
    for heading, body in sections.items():
        text = replace_section(text, heading, body)
    DOC.write_text(text)


def replace_section(text, heading, body):
    """Replace a section's tables and what follows them, keeping the prose above the first table."""
    pattern = re.compile(rf"(^## {heading}\n)(.*?)(?=^## |\Z)", re.S | re.M)
    lead = re.search(pattern, text)
    if not lead:
        return text.rstrip("\n") + f"\n\n## {heading}\n\n{body}\n"
    note = lead.group(2).split("\n| ")[0].split("\n### ")[0]
    keep = note.strip() + "\n\n" if note.strip() else ""
    return re.sub(pattern, lambda match: match.group(1) + "\n" + keep + body + "\n", text)


def report(table):
    for corner in table:
        row = [corner]
        for key in ("hsnm", *SNM_MODES, "wm1", "wm0"):
            mean, sigma, lower = statistics([r[key] for r in table[corner].values()])
            row.append(f"{key} {mean:.1f}/{sigma:.1f}/{lower:.1f}")
        print("  ".join(row))


def main():
    parser = argparse.ArgumentParser(prog="python -m oshen_tile.studies.bitcell_sizing")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--samples", type=int, default=16, help="0 runs the nominal models")
    parser.add_argument("--pulse", type=float, help="write pulse width in ns at every corner")
    parser.add_argument(
        "--alternatives",
        nargs="*",
        metavar="NAME",
        help="run the chosen sizes and these alternative sets, all of them if none is named: "
        + ", ".join(ALTERNATIVES),
    )
    parser.add_argument("--no-doc", action="store_true")
    args = parser.parse_args()

    pulses = {corner: args.pulse for corner in CORNERS} if args.pulse else PULSE_NS
    samples = list(range(1, args.samples + 1)) if args.samples else [0]
    command = " ".join(["python -m oshen_tile.studies.bitcell_sizing", *sys.argv[1:]])
    document = not args.no_doc and args.samples

    started = time.time()
    if args.alternatives is None:
        table = run_all(SIZES, args.corners, samples, pulses)
        report(table)
        cpu = [r["cpu"] for c in table for r in table[c].values()]
        print(f"runs {len(cpu)}, cpu mean {np.mean(cpu):.2f} s, max {max(cpu):.2f} s, wall {time.time() - started:.1f} s")
        if document:
            write_doc({
                "Sizes": sizes_table(SIZES, device_figures())
                + f"\n\nThe table was made with `{command}`, which runs the threshold bench at tt, 27 C for the Vt and Ioff columns.\n",
                "Results": results_tables(table, pulses) + f"\nThe tables were made with `{command}`.\n",
            })
        return

    unknown = [name for name in args.alternatives if name not in ALTERNATIVES]
    if unknown:
        parser.error(f"unknown alternative {', '.join(unknown)}")
    names = args.alternatives or list(ALTERNATIVES)
    sets = {"chosen": ("none", SIZES), **{name: ALTERNATIVES[name] for name in names}}
    tables = {}
    for name, (_, sizes) in sets.items():
        print(name)
        tables[name] = run_all(sizes, args.corners, samples, pulses, BUILD / name)
        report(tables[name])
    print(f"wall {time.time() - started:.1f} s")
    if document:
        write_doc({"Alternatives": alternatives_table(sets, tables) + f"\n\nThe table was made with `{command}`.\n"})


if __name__ == "__main__":
    try:
        main()
    except StudyError as error:
        sys.exit(f"bit cell sizing failed: {error}")
