import concurrent.futures
import math
import re
import sys
import time
from pathlib import Path

import numpy as np

from oshen_tile.cells.bitcell import DEVICES as CELL_DEVICES, SHARED_GATES, SIZES
from oshen_tile.studies.common import ALTERNATIVES, PROCESSES, TEMPERATURES, Corner, StudyError, all_corners, models, simulate

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "thresholds.sp"
BUILD = ROOT / "build" / "studies" / "thresholds"
DOC = ROOT / "doc" / "thresholds.md"
COMMAND = "python -m oshen_tile.studies.thresholds"

DEVICES = ("nmos", "pmos")
LENGTHS_NM = (130, 180, 260, 500, 1000, 2000)
WIDTH_UM = 1.0
CURRENT_PER_SQUARE = 100e-9
WORKERS = 3
PAPER_VT_RATIO = 1.3
PAPER_HIGH_VT = ("MP1", "MN1", "MP2", "MN2", "MDR")

NOISE = (
    re.compile(r"Note: No compatibility mode selected!"),
    re.compile(r"Note: Simulation executed from \.control section"),
    re.compile(r"Circuit: .*"),
    re.compile(r"Doing analysis at TEMP = \S+ and TNOM = \S+"),
    re.compile(r"Using \w+( [\d.]+)? as Direct Linear Solver"),
    re.compile(r"Reference value : .*"),
    re.compile(r"No\. of Data Rows : \d+"),
)
TROUBLE = re.compile(r"error|fail|fatal|abort|warning|no such|not found|singular", re.IGNORECASE)
ASSIGNMENT = re.compile(r"([a-z][a-z0-9_]*) = (\S.*)")
ANALYSIS_TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+)")


def target_current(length_nm):
    return CURRENT_PER_SQUARE * WIDTH_UM / (length_nm / 1000)


def supply():
    match = re.search(r"^\.param vdd = (\S+)$", BENCH.read_text(), re.MULTILINE)
    if not match:
        raise StudyError(f"no .param vdd line in {BENCH}")
    return float(match.group(1))


# DECK

def deck(corner):
    title, body = BENCH.read_text().split("\n", 1)
    header = [f".lib {models()} mos_{corner.process}", f".temp {corner.temperature}"]
    return "\n".join([title, *header, body])


# PARSER

def parse_output(text):
    values = {}
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if TROUBLE.search(line):
            raise StudyError(f"ngspice reported: {line}")
        if any(pattern.fullmatch(line) for pattern in NOISE):
            continue

        match = ASSIGNMENT.fullmatch(line)
        if not match:
            raise StudyError(f"unparsed line: {line!r}")
        name, tokens = match.group(1), match.group(2).split()
        try:
            numbers = np.array([float(token) for token in tokens])
        except ValueError:
            raise StudyError(f"garbled value in line: {line!r}") from None
        if not np.all(np.isfinite(numbers)):
            raise StudyError(f"non-finite value in line: {line!r}")
        if name in values:
            raise StudyError(f"{name} printed twice")
        values[name] = numbers
    return values


def threshold(vgs, current, target):
    if len(vgs) != len(current) or len(vgs) < 2:
        raise StudyError(f"sweep has {len(vgs)} gate points and {len(current)} currents")
    if np.any(current <= 0):
        raise StudyError("sweep has a current at or below zero")
    if current[0] >= target:
        raise StudyError(f"current {current[0]:.3e} A already exceeds {target:.3e} A at the sweep start")

    above = np.nonzero(current >= target)[0]
    if len(above) == 0:
        raise StudyError(f"current never reaches {target:.3e} A, highest is {current.max():.3e} A")

    # Interpolate log current, which is close to linear in VGS near the target.
    index = above[0]
    low, high = np.log(current[index - 1]), np.log(current[index])
    fraction = (math.log(target) - low) / (high - low)
    return float(vgs[index - 1] + fraction * (vgs[index] - vgs[index - 1]))


def expected_names():
    names = set()
    for device in DEVICES:
        names.add(f"vgs_{device}")
        for length in LENGTHS_NM:
            names.update({f"id_{device}_l{length}", f"ioff_{device}_l{length}"})
    return names


def corner_figures(values):
    missing = expected_names() - set(values)
    extra = set(values) - expected_names()
    if missing:
        raise StudyError(f"missing values: {', '.join(sorted(missing))}")
    if extra:
        raise StudyError(f"values the runner does not know: {', '.join(sorted(extra))}")

    figures = {}
    for device in DEVICES:
        vgs = values[f"vgs_{device}"]
        for length in LENGTHS_NM:
            name = f"{device} l{length}"
            off = values[f"ioff_{device}_l{length}"]
            if len(off) != 1:
                raise StudyError(f"ioff of {name} has {len(off)} values")
            if off[0] <= 0:
                raise StudyError(f"ioff of {name} is {off[0]:.3e} A")
            try:
                vt = threshold(vgs, values[f"id_{device}_l{length}"], target_current(length))
            except StudyError as error:
                raise StudyError(f"{name}: {error}") from None
            figures[device, length] = (vt, off[0] * 1e12 / WIDTH_UM)
    return figures


# STUDY

def run_corner(corner, folder):
    text, _ = simulate(folder, "thresholds.sp", deck(corner))
    figures = corner_figures(parse_output(text))

    temperatures = {float(value) for value in ANALYSIS_TEMPERATURE.findall(text)}
    if temperatures != {float(corner.temperature)}:
        raise StudyError(f"{corner.name} ran at {sorted(temperatures)} C")
    return figures


def run_study(build=BUILD):
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {corner: pool.submit(run_corner, corner, build / corner.name) for corner in all_corners()}
        return {corner: future.result() for corner, future in futures.items()}


# MAPPING

def cell_length(name):
    return round(SIZES[name][1] * 1000)


def cell_names(kind, length_nm):
    return [name for name, device_kind, *_ in CELL_DEVICES if device_kind == kind and cell_length(name) == length_nm]


def listed(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def mapping(results):
    nominal = results[Corner("tt", 27)]

    def vt(device, length, figures=nominal):
        return figures[device, length][0]

    def ioff(device, length, figures=nominal):
        return figures[device, length][1]

    def spread(function):
        numbers = {corner: function(figures) for corner, figures in results.items()}
        low = min(numbers, key=numbers.get)
        high = max(numbers, key=numbers.get)
        return (low, numbers[low]), (high, numbers[high])

    short_n, access_n, long_n = cell_length("MN2"), cell_length("MAR"), cell_length("MAW")
    short_p, feedback_p = cell_length("MP1"), cell_length("MNP")
    long_p = round(ALTERNATIVES["long_pull_ups"][1]["MP1"][1] * 1000)
    goal = vt("nmos", short_n) / PAPER_VT_RATIO
    paper_n = min(LENGTHS_NM, key=lambda length: abs(vt("nmos", length) - goal))

    return {
        "short_n": short_n,
        "access_n": access_n,
        "long_n": long_n,
        "short_p": short_p,
        "feedback_p": feedback_p,
        "long_p": long_p,
        "goal": goal,
        "paper_n": paper_n,
        "vt_paper_n": vt("nmos", paper_n),
        "vt_short_n": vt("nmos", short_n),
        "vt_access_n": vt("nmos", access_n),
        "vt_long_n": vt("nmos", long_n),
        "access_ratio": vt("nmos", short_n) / vt("nmos", access_n),
        "access_ratio_spread": spread(lambda figures: vt("nmos", short_n, figures) / vt("nmos", access_n, figures)),
        "long_ratio": vt("nmos", short_n) / vt("nmos", long_n),
        "long_ratio_spread": spread(lambda figures: vt("nmos", short_n, figures) / vt("nmos", long_n, figures)),
        "n_leak_access": ioff("nmos", access_n) / ioff("nmos", short_n),
        "n_leak_long": ioff("nmos", long_n) / ioff("nmos", short_n),
        "n_leak_spread": spread(lambda figures: ioff("nmos", long_n, figures) / ioff("nmos", short_n, figures)),
        "vt_short_p": vt("pmos", short_p),
        "vt_feedback_p": vt("pmos", feedback_p),
        "vt_long_p": vt("pmos", long_p),
        "ioff_short_p": ioff("pmos", short_p),
        "ioff_feedback_p": ioff("pmos", feedback_p),
        "ioff_long_p": ioff("pmos", long_p),
        "p_saving": ioff("pmos", short_p) / ioff("pmos", long_p),
        "p_saving_spread": spread(lambda figures: ioff("pmos", short_p, figures) / ioff("pmos", long_p, figures)),
    }


def cell_table(results):
    nominal = results[Corner("tt", 27)]
    partners = {name: [other for other in names if other != name] for names in SHARED_GATES.values() for name in names}
    lines = [
        "| Device | Paper's class | Shares its length with | L (µm) | Vt at tt 27 °C (V) | Ioff at tt 27 °C (pA/µm) |",
        "| --- | --- | --- | ---: | ---: | ---: |",
    ]
    for name, kind, *_ in CELL_DEVICES:
        length = cell_length(name)
        vt, off = nominal["nmos" if kind == "n" else "pmos", length]
        paper = "high Vt" if name in PAPER_HIGH_VT else "regular Vt"
        shared = listed(partners[name]) if partners.get(name) else "none"
        lines.append(f"| {name} | {paper} | {shared} | {microns(length)} | {vt:.3f} | {picoamps(off)} |")
    return "\n".join(lines)


# DOCUMENT

def microns(length_nm):
    return f"{length_nm / 1000:g}"


def picoamps(value):
    if value >= 100:
        return f"{value:.0f}"
    if value >= 10:
        return f"{value:.1f}"
    if value >= 1:
        return f"{value:.2f}"
    return f"{value:.3f}"


def table(results, column, formatter):
    order = all_corners()
    lines = [
        "| Device | L (µm) | " + " | ".join(corner.label for corner in order) + " |",
        "| --- | ---: | " + " | ".join("---:" for _ in order) + " |",
    ]
    for device in DEVICES:
        for length in LENGTHS_NM:
            cells = [formatter(results[corner][device, length][column]) for corner in order]
            lines.append(f"| {device[0]}MOS | {microns(length)} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def render(results):
    choice = mapping(results)
    vds = supply()
    nominal = results[Corner("tt", 27)]
    summary = ["| L (µm) | nMOS Vt (V) | nMOS Ioff (pA/µm) | pMOS Vt (V) | pMOS Ioff (pA/µm) |",
               "| ---: | ---: | ---: | ---: | ---: |"]
    for length in LENGTHS_NM:
        n_vt, n_off = nominal["nmos", length]
        p_vt, p_off = nominal["pmos", length]
        summary.append(
            f"| {microns(length)} | {n_vt:.3f} | {picoamps(n_off)} | {p_vt:.3f} | {picoamps(p_off)} |"
        )

    def spread(key, digits):
        (low, low_value), (high, high_value) = choice[key]
        return f"{low_value:.{digits}f} ({low.process}, {low.temperature} °C) to {high_value:.{digits}f} ({high.process}, {high.temperature} °C)"

    if choice["p_saving_spread"][0][0].temperature == min(TEMPERATURES):
        cold = "\nThe saving is smallest in the cold, where the pMOS off current settles on a floor that length hardly changes."
    else:
        cold = ""
    access_names = listed(cell_names("n", choice["access_n"]))
    if choice["access_n"] == choice["paper_n"]:
        access = f"{access_names} takes that length and so keeps the paper's regular threshold."
    else:
        access = f"{access_names} is at {microns(choice['access_n'])} µm ({choice['vt_access_n']:.3f} V)."
    n_vt = [nominal["nmos", length][0] for length in LENGTHS_NM]
    n_off = [nominal["nmos", length][1] for length in LENGTHS_NM]
    p_off = [nominal["pmos", length][1] for length in LENGTHS_NM]
    peak = LENGTHS_NM[int(np.argmax(n_off))]
    trends = (
        f"The nMOS threshold falls from {n_vt[0]:.3f} V at {microns(LENGTHS_NM[0])} µm "
        f"to {n_vt[-1]:.3f} V at {microns(LENGTHS_NM[-1])} µm, and its off current rises "
        f"from {picoamps(n_off[0])} to {picoamps(max(n_off))} pA/µm at {microns(peak)} µm. "
        "This is the reverse short-channel effect of this kit, so a longer nMOS is leakier.\n"
        f"The pMOS off current falls from {picoamps(p_off[0])} pA/µm at {microns(LENGTHS_NM[0])} µm "
        f"to {picoamps(p_off[-1])} pA/µm at {microns(LENGTHS_NM[-1])} µm, while its threshold "
        "changes little."
    )
    return f"""# Thresholds of the sg13_lv devices

We measured the threshold voltage and the off current of sg13_lv_nmos and sg13_lv_pmos in IHP SG13G2 at six channel lengths, five process corners (mos_tt, mos_ss, mos_ff, mos_sf, mos_fs) and three temperatures (-40, 27 and 125 °C).
Every device has W = {WIDTH_UM:g} µm and ng = 1, with source and bulk tied together.

- Vt is the |VGS| at which |ID| = 100 nA × W/L, at |VDS| = {vds:g} V, the supply. The gate is swept from 0 to {vds:g} V and the crossing is interpolated in log |ID| between sweep points.
- Ioff is |ID| at VGS = 0 and |VDS| = {vds:g} V, divided by W. It is the whole drain-terminal current, junction leakage included.

The bench is benches/thresholds.sp, one ngspice run per corner covering all lengths and both device types.
This note and its tables are written by oshen_tile/studies/thresholds.py with

```
{COMMAND}
```

which leaves the decks and ngspice output under build/studies/thresholds/.

## Results at tt, 27 °C

{chr(10).join(summary)}

{trends}

## Threshold voltage over corners

Vt in V, columns are process and temperature in °C.

{table(results, 0, lambda value: f"{value:.3f}")}

## Off current over corners

Ioff in pA/µm, columns are process and temperature in °C.

{table(results, 1, picoamps)}

## Mapping of the paper's devices

The 9T cell of "Design and Iso-Area Vmin Analysis of 9T Subthreshold SRAM With Bit-Interleaving Scheme in 65-nm CMOS" (section II) uses high-Vt devices for MP1, MN1, MP2, MN2 and MDR to cut leakage, and regular-Vt devices for the access devices MAR and MAW and for the feedback pass gate MNP and MNN to keep write margin and HSNM.
Its high-Vt devices have 1.3 times the threshold of the regular ones.
SG13G2 offers one threshold flavour, so we map by channel length.
In the cell only MP2 and MN2 share one straight poly gate, and so one length.
The gate of MP1 joins the wider gate of MN1 through a poly bridge, so those two may differ, and the other devices have gates of their own.
The lengths below are those of Bit cell sizing, which sets them from write margin and hold margin at all corners.

{cell_table(results)}

{listed(cell_names("n", choice["short_n"]))} are at {microns(choice["short_n"])} µm, where the nMOS threshold is highest ({choice["vt_short_n"]:.3f} V) and the leakage least, so they keep the paper's high threshold.
The paper's ratio of 1.3 would place the regular-Vt nMOS near {choice["goal"]:.3f} V, which is L = {microns(choice["paper_n"])} µm ({choice["vt_paper_n"]:.3f} V).
{access}
{listed(cell_names("n", choice["long_n"]))} are at {microns(choice["long_n"])} µm, where the threshold is {choice["vt_long_n"]:.3f} V, so they are low-threshold, strong devices.
MAW takes the longer channel because a 1 is written through MAR and MAW in series, and a longer MAW passes a higher level.
MN1 is a high-Vt device in the paper. Its bridged gate lets it take a length of its own, and the long, wide channel makes it a strong pull-down, which lowers the switching point of inverter 1 and helps writing 1.
The ratio of the {microns(choice["short_n"])} µm nMOS threshold to the {microns(choice["access_n"])} µm one is {choice["access_ratio"]:.2f} at tt, 27 °C and ranges from {spread("access_ratio_spread", 2)} over the 15 corners.
Against the {microns(choice["long_n"])} µm nMOS it is {choice["long_ratio"]:.2f}, and from {spread("long_ratio_spread", 2)}.
The {microns(choice["access_n"])} µm and {microns(choice["long_n"])} µm nMOS leak {choice["n_leak_access"]:.1f} and {choice["n_leak_long"]:.1f} times as much per µm as the {microns(choice["short_n"])} µm one at tt, 27 °C, and the {microns(choice["long_n"])} µm one from {spread("n_leak_spread", 1)} over corners.

{listed(cell_names("p", choice["short_p"]))} are at {microns(choice["short_p"])} µm and {listed(cell_names("p", choice["feedback_p"]))} at {microns(choice["feedback_p"])} µm.
The pMOS threshold changes little with length ({choice["vt_short_p"]:.3f} V at {microns(choice["short_p"])} µm, {choice["vt_feedback_p"]:.3f} V at {microns(choice["feedback_p"])} µm, {choice["vt_long_p"]:.3f} V at {microns(choice["long_p"])} µm), but the off current falls with the longer channel, from {picoamps(choice["ioff_short_p"])} pA/µm at {microns(choice["short_p"])} µm to {picoamps(choice["ioff_feedback_p"])} pA/µm at {microns(choice["feedback_p"])} µm and {picoamps(choice["ioff_long_p"])} pA/µm at {microns(choice["long_p"])} µm, all at tt, 27 °C.
A {microns(choice["long_p"])} µm pull-up would leak {choice["p_saving"]:.1f} times less than a {microns(choice["short_p"])} µm one at tt, 27 °C, and from {spread("p_saving_spread", 1)} times less over corners.{cold}
MP1 and MNP are nevertheless short, because the pMOS row must leave room for MDR beside the n-well within the cell area of 16 µm².
MP2 is a high-Vt device in the paper but stays at {microns(cell_length("MP2"))} µm, because it shares its straight poly gate with MN2.
"""


def main():
    start = time.monotonic()
    results = run_study()
    DOC.parent.mkdir(parents=True, exist_ok=True)
    DOC.write_text(render(results))
    print(f"wrote {DOC.relative_to(ROOT)} from {len(results)} corners in {time.monotonic() - start:.1f} s")


if __name__ == "__main__":
    try:
        main()
    except StudyError as error:
        sys.exit(f"threshold study failed: {error}")
