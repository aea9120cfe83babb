import concurrent.futures
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "thresholds.sp"
BUILD = ROOT / "build" / "studies" / "thresholds"
DOC = ROOT / "docs" / "thresholds.md"
COMMAND = "python -m oshen_tile.studies.thresholds"

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 125)
DEVICES = ("nmos", "pmos")
LENGTHS_NM = (130, 180, 260, 500, 1000, 2000)
WIDTH_UM = 1.0
CURRENT_PER_SQUARE = 100e-9
WORKERS = 3
OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
PAPER_VT_RATIO = 1.3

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


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    process: str
    temperature: int

    @property
    def name(self):
        sign = "m" if self.temperature < 0 else ""
        return f"{self.process}_{sign}{abs(self.temperature)}"

    @property
    def label(self):
        return f"{self.process} {self.temperature}"


def corners():
    return [Corner(process, temperature) for process in PROCESSES for temperature in TEMPERATURES]


def target_current(length_nm):
    return CURRENT_PER_SQUARE * WIDTH_UM / (length_nm / 1000)


def supply():
    match = re.search(r"^\.param vdd = (\S+)$", BENCH.read_text(), re.MULTILINE)
    if not match:
        raise StudyError(f"no .param vdd line in {BENCH}")
    return float(match.group(1))


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StudyError("PDK_ROOT is not set")
    return Path(root)


# DECK AND RUN FOLDER

def write_run(corner, folder):
    ngspice = pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice"
    folder.mkdir(parents=True, exist_ok=True)

    title, body = BENCH.read_text().split("\n", 1)
    header = [
        f".lib {ngspice / 'models' / 'cornerMOSlv.lib'} mos_{corner.process}",
        f".temp {corner.temperature}",
    ]
    deck = folder / "thresholds.sp"
    deck.write_text("\n".join([title, *header, body]))

    spiceinit = ["set num_threads=1"] + [f"osdi {ngspice / 'osdi' / model}" for model in OSDI_MODELS]
    (folder / ".spiceinit").write_text("\n".join(spiceinit) + "\n")
    return deck


def run_ngspice(deck):
    result = subprocess.run(
        ["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True, timeout=600
    )
    text = result.stdout + "\n" + result.stderr
    deck.with_suffix(".out").write_text(text)
    if result.returncode != 0:
        raise StudyError(f"ngspice exited with {result.returncode} on {deck}")
    return text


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
    text = run_ngspice(write_run(corner, folder))
    figures = corner_figures(parse_output(text))

    temperatures = {float(value) for value in ANALYSIS_TEMPERATURE.findall(text)}
    if temperatures != {float(corner.temperature)}:
        raise StudyError(f"{corner.name} ran at {sorted(temperatures)} C")
    return figures


def run_study(build=BUILD):
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {corner: pool.submit(run_corner, corner, build / corner.name) for corner in corners()}
        return {corner: future.result() for corner, future in futures.items()}


# MAPPING

def mapping(results):
    nominal = results[Corner("tt", 27)]

    def vt(device, length, figures=nominal):
        return figures[device, length][0]

    def ioff(device, length, figures=nominal):
        return figures[device, length][1]

    high_n = max(LENGTHS_NM, key=lambda length: vt("nmos", length))
    goal = vt("nmos", high_n) / PAPER_VT_RATIO
    regular_n = min(LENGTHS_NM, key=lambda length: abs(vt("nmos", length) - goal))
    n_leak_ratio = ioff("nmos", regular_n) / ioff("nmos", high_n)

    # The pull-ups take the shortest length that cuts leakage at least as much as
    # the nMOS pair differs, since a longer pMOS does not raise its threshold.
    regular_p = min(LENGTHS_NM)
    candidates = [
        length for length in LENGTHS_NM
        if ioff("pmos", regular_p) / ioff("pmos", length) >= n_leak_ratio
    ]
    if not candidates:
        raise StudyError("no pMOS length cuts leakage as much as the nMOS mapping")
    high_p = candidates[0]

    def spread(function):
        numbers = {corner: function(figures) for corner, figures in results.items()}
        low = min(numbers, key=numbers.get)
        high = max(numbers, key=numbers.get)
        return (low, numbers[low]), (high, numbers[high])

    shorter = [length for length in LENGTHS_NM if length < regular_n]
    neighbour = shorter[-1] if shorter else None

    return {
        "high_n": high_n,
        "regular_n": regular_n,
        "goal": goal,
        "vt_high_n": vt("nmos", high_n),
        "vt_regular_n": vt("nmos", regular_n),
        "vt_ratio": vt("nmos", high_n) / vt("nmos", regular_n),
        "neighbour_n": neighbour,
        "neighbour_ratio": vt("nmos", high_n) / vt("nmos", neighbour) if neighbour else None,
        "vt_ratio_spread": spread(lambda figures: vt("nmos", high_n, figures) / vt("nmos", regular_n, figures)),
        "n_leak_ratio": n_leak_ratio,
        "n_leak_spread": spread(lambda figures: ioff("nmos", regular_n, figures) / ioff("nmos", high_n, figures)),
        "n_longest_leaks_more": all(
            ioff("nmos", max(LENGTHS_NM), figures) > ioff("nmos", high_n, figures) for figures in results.values()
        ),
        "high_p": high_p,
        "regular_p": regular_p,
        "ioff_regular_p": ioff("pmos", regular_p),
        "ioff_high_p": ioff("pmos", high_p),
        "vt_regular_p": vt("pmos", regular_p),
        "vt_high_p": vt("pmos", high_p),
        "p_saving": ioff("pmos", regular_p) / ioff("pmos", high_p),
        "p_saving_spread": spread(lambda figures: ioff("pmos", regular_p, figures) / ioff("pmos", high_p, figures)),
    }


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
    order = corners()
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

    if choice["n_longest_leaks_more"]:
        longest = (f"The {microns(LENGTHS_NM[-1])} µm nMOS leaks more than the {microns(choice['high_n'])} µm one "
                   "at every corner, so no longer nMOS can stand in for a high-Vt device.")
    else:
        longest = (f"The {microns(LENGTHS_NM[-1])} µm nMOS leaks less than the {microns(choice['high_n'])} µm one "
                   "at some corners.")
    def spread(key, digits):
        (low, low_value), (high, high_value) = choice[key]
        return f"{low_value:.{digits}f} ({low.process}, {low.temperature} °C) to {high_value:.{digits}f} ({high.process}, {high.temperature} °C)"

    if choice["p_saving_spread"][0][0].temperature == min(TEMPERATURES):
        cold = "\nIt is smallest in the cold, where the pMOS off current settles on a floor that length hardly changes."
    else:
        cold = ""
    if choice["neighbour_n"] and choice["neighbour_n"] != choice["high_n"]:
        bracket = (f"\nThe next shorter length, {microns(choice['neighbour_n'])} µm, "
                   f"gives a ratio of {choice['neighbour_ratio']:.2f}.")
    else:
        bracket = ""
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

| Paper's class | nMOS | L (µm) | pMOS | L (µm) |
| --- | --- | ---: | --- | ---: |
| High Vt | MN1, MN2, MDR | {microns(choice["high_n"])} | MP1, MP2 | {microns(choice["high_p"])} |
| Regular Vt | MAR, MAW, MNN | {microns(choice["regular_n"])} | MNP | {microns(choice["regular_p"])} |

For the nMOS, L = {microns(choice["high_n"])} µm has the highest threshold ({choice["vt_high_n"]:.3f} V) and the least leakage, so the high-Vt nMOS map to it.
A regular-Vt nMOS should sit near {choice["goal"]:.3f} V, 1/1.3 of that threshold, and L = {microns(choice["regular_n"])} µm comes closest with {choice["vt_regular_n"]:.3f} V.
The ratio of the two thresholds is {choice["vt_ratio"]:.2f} at tt, 27 °C and ranges from {spread("vt_ratio_spread", 2)} over the 15 corners.{bracket}
The regular-Vt nMOS leaks {choice["n_leak_ratio"]:.1f} times as much per µm as the high-Vt one at tt, 27 °C, and from {spread("n_leak_spread", 1)} over corners.
{longest}

For the pMOS, the threshold changes little with length ({choice["vt_regular_p"]:.3f} V at {microns(choice["regular_p"])} µm, {choice["vt_high_p"]:.3f} V at {microns(choice["high_p"])} µm), but the off current falls with the longer channel.
We give the high-Vt pull-ups the shortest length that cuts their leakage at least as much as the nMOS mapping separates its two classes.
That is L = {microns(choice["high_p"])} µm, which leaks {picoamps(choice["ioff_high_p"])} pA/µm against {picoamps(choice["ioff_regular_p"])} pA/µm at {microns(choice["regular_p"])} µm, a saving of {choice["p_saving"]:.1f} times at tt, 27 °C.
Over corners the saving ranges from {spread("p_saving_spread", 1)}.{cold}
The pMOS of the feedback pass gate, MNP, is regular-Vt and stays at the minimum length of {microns(choice["regular_p"])} µm.

This is the threshold-based recommendation. The bit cell's final lengths are set in the bit-cell sizing note, which also weighs area and drive strength.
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
