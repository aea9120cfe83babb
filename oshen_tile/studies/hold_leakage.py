import argparse
import sys
from pathlib import Path

from oshen_tile.cells.bitcell import SIZES, subckt
from oshen_tile.studies.common import CORNERS, VDD, StudyError, models, read_results, simulate
from oshen_tile.studies.extracted_write import ExtractedError, extracted_subckt

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "studies" / "hold_leakage"
STATES = {"q0": (0.0, VDD), "q1": (VDD, 0.0)}
SUPPLIES = ["vdd", "vbl", "vvvss", "vwwlb"]


class LeakageError(ValueError):
    pass


def deck(cell, corner, state):
    process, temp = CORNERS[corner]
    q, qb = STATES[state]
    total = " + ".join(f"i({source})" for source in SUPPLIES)
    return "\n".join([
        f"bitcell_9t hold leakage, {corner}, {state}",
        f".lib {models()} mos_{process}",
        f".temp {temp}",
        f".param vdd={VDD}",
        "",
        cell,
        "",
        "* HOLD BIASES",
        "xcell bl 0 0 wwlb vvss q qb vdd 0 bitcell_9t",
        "vdd vdd 0 {vdd}",
        "vbl bl 0 {vdd}",
        "vvvss vvss 0 {vdd}",
        "vwwlb wwlb 0 {vdd}",
        "",
        "* The nodeset starts the operating point on the wanted side of the latch",
        f".nodeset v(q)={q} v(qb)={qb}",
        "",
        ".control",
        "op",
        f"let total = -({total})",
        "echo RESULT q = $&v(q)",
        "echo RESULT pa = $&total",
        "quit",
        ".endc",
        ".end",
        "",
    ])


def parse(log, state):
    try:
        results = read_results(log, ("q", "pa"))
    except StudyError as error:
        raise LeakageError(str(error)) from None
    if not results["pa"] >= 0:
        raise LeakageError(f"a hold current of {results['pa']} A is no leakage figure")
    # A latch that settled on the other side would report the other state's leakage
    held = results["q"] > VDD / 2
    if held != (STATES[state][0] > VDD / 2):
        raise LeakageError(f"the latch did not hold state {state} (Q at {results['q']:.3f} V)")
    return results["pa"] * 1e12


def run(view, corner):
    cell = extracted_subckt() if view == "extracted" else subckt(SIZES)
    figures = {}
    for state in STATES:
        try:
            log, _ = simulate(BUILD / view / corner / state, "leakage.sp", deck(cell, corner, state))
        except StudyError as error:
            raise LeakageError(str(error)) from None
        figures[state] = parse(log, state)
    return figures


def main():
    parser = argparse.ArgumentParser(prog="python -m oshen_tile.studies.hold_leakage")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    args = parser.parse_args()
    print("| Corner | Schematic, Q = 0 (pA) | Schematic, Q = 1 (pA) | Extracted, Q = 0 (pA) | Extracted, Q = 1 (pA) |")
    print("|---|---|---|---|---|")
    for corner in args.corners:
        schematic = run("schematic", corner)
        extracted = run("extracted", corner)
        print(f"| {corner} | {schematic['q0']:.1f} | {schematic['q1']:.1f} | {extracted['q0']:.1f} | {extracted['q1']:.1f} |")


if __name__ == "__main__":
    try:
        main()
    except (LeakageError, ExtractedError) as error:
        sys.exit(f"hold_leakage: {error}")
