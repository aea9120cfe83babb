import math
import sys
from pathlib import Path

from oshen_tile.cells import sense_amp
from oshen_tile.studies.common import StudyError, VDD, header, read_results, run_bench, simulate

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "studies" / "trim_reach"
VIEWS = {"schematic": ROOT / "build" / "spice" / "sense_amp.spice",
         "extracted": ROOT / "build" / "extracted" / "sense_amp.spice"}
COMMAND = "python -m oshen_tile.studies.trim_reach"

VREF = VDD - 0.1
STEP = 0.02                 # V, the first fall of the latch nodes from their reset level
RAMP = 1e-9
DELTA = 1e-3                # V on each input for the pair's transconductance
UNITS_HALF = 7              # codes 0 and 7 leave 15 and 1 units of imbalance, so half the span is 7 units
FACTOR = 1.5                # measured over hand, either way
CODE_MID = (1, 1, 1, 0)     # code 7, TRIM0 to TRIM3


# DECKS
def ramp_source(name, node, ramp):
    return f"v{name} {node} 0 pwl(0 {VDD} {ramp} {VDD - STEP})"


def charge_lines(names, ramp):
    """The charge that each node gives up into its source over the fall, printed as RESULT lines."""
    lines = [".control", f"tran {ramp / 200} {ramp}"]
    for name in names:
        lines += [f"let q_{name} = integ(i(v{name}))", f"let last_{name} = q_{name}[length(q_{name}) - 1]",
                  f"echo RESULT {name} = $&last_{name}"]
    return lines + [".endc", ".end", ""]


def unit_deck(corner, plate, ramp):
    """One trim unit, its gate falling from VDD by STEP with its plate held at plate."""
    width, length = sense_amp.UNIT
    return "\n".join(header("* trim unit", corner, 0) + [
        ramp_source("gate", "gate", ramp), f"vplate plate 0 {plate}",
        f"xunit plate gate plate 0 sg13_lv_nmos w={width}u l={length}u",
    ] + charge_lines(["gate"], ramp))


def node_deck(corner, netlist, ramp):
    """Both latch nodes falling together by STEP at code 7, SAE high and both inputs at VSS, so no path conducts."""
    trims = " ".join("vdd" if bit else "0" for bit in CODE_MID)
    return "\n".join(header("* latch nodes", corner, 0) + [
        netlist.rstrip("\n"), f"vdd vdd 0 {VDD}",
        f"xamp 0 0 vdd {trims} dout latch_p latch_n vdd 0 sense_amp",
        ramp_source("latch_p", "latch_p", ramp), ramp_source("latch_n", "latch_n", ramp),
    ] + charge_lines(["latch_p", "latch_n"], ramp))


def pair_deck(corner):
    """The input pair and its tail at the start of a decision: SAE high, both drains at VDD, inputs DELTA apart."""
    lines = header("* input pair", corner, 0) + [
        f"vdd vdd 0 {VDD}", f"vdrain_p drain_p 0 {VDD}", f"vdrain_n drain_n 0 {VDD}",
        f"vinp inp 0 {VREF + DELTA}", f"vinn inn 0 {VREF - DELTA}"]
    nets = {"VDD": "vdd", "VSS": "0", "SAE": "vdd", "INP": "inp", "INN": "inn", "DRAIN_P": "drain_p",
            "DRAIN_N": "drain_n", "TAIL": "tail"}
    for part in sense_amp.latch():
        if part.name not in ("TAIL", "INPUT_P", "INPUT_N", "INPUT_DUMMY"):
            continue
        for name, drain, gate, source, bulk, model, width, length in part.devices():
            lines.append(f"x{name} {nets[drain]} {nets[gate]} {nets[source]} {nets[bulk]} {model} "
                         f"w={width}u l={length}u")
    return "\n".join(lines + [".control", "op", "echo RESULT drain_p = $&i(vdrain_p)",
                              "echo RESULT drain_n = $&i(vdrain_n)", ".endc", ".end", ""])


# FIGURES
def stored(first, second):
    """Stored charge from ramps of RAMP and 2 RAMP: conduction doubles with the time and stored charge does not."""
    return 2 * first - second


def transconductance(current_p, current_n):
    """Id over gm of one input device, from the drain currents with INP DELTA above VREF and INN DELTA below."""
    gm = (current_p - current_n) / (2 * DELTA)
    current = (current_p + current_n) / 2
    if not (math.isfinite(gm) and math.isfinite(current)) or gm <= 0 or current <= 0:
        raise StudyError(f"input pair gives Id {current!r} A and gm {gm!r} S; INP above INN must draw more")
    return current / gm


def hand_reach(unit_c, node_c, id_over_gm):
    """Half the offset span of codes 0 to 7 in mV: 7 units of imbalance over the node, times Id over gm."""
    for name, value in (("unit capacitance", unit_c), ("node capacitance", node_c), ("Id over gm", id_over_gm)):
        if not math.isfinite(value) or value <= 0:
            raise StudyError(f"{name} is {value!r}, not a positive number")
    return UNITS_HALF * unit_c / node_c * id_over_gm * 1e3


def agreement(measured, hand):
    """Measured over hand; a ratio beyond FACTOR either way, or of the wrong sign, fails."""
    if not (math.isfinite(measured) and math.isfinite(hand)) or hand == 0:
        raise StudyError(f"cannot compare measured {measured!r} mV with hand {hand!r} mV")
    ratio = measured / hand
    if not 1 / FACTOR <= ratio <= FACTOR:
        raise StudyError(f"trim reach {measured:.2f} mV against the hand figure {hand:.2f} mV, ratio {ratio:.2f}")
    return ratio


# RUNS
def charges(folder, deck_of, names):
    found = []
    for index, ramp in enumerate((RAMP, 2 * RAMP)):
        log, _ = simulate(Path(folder) / f"ramp{index}", "run.sp", deck_of(ramp))
        found.append(read_results(log, names))
    return {name: stored(found[0][name], found[1][name]) for name in names}


def hand_figures(folder, netlist, corner="tt"):
    """Unit and node capacitance in fF, Id over gm in V, and the hand reach in mV."""
    folder = Path(folder)
    on = charges(folder / "unit_on", lambda ramp: unit_deck(corner, 0, ramp), ["gate"])["gate"]
    off = charges(folder / "unit_off", lambda ramp: unit_deck(corner, VDD, ramp), ["gate"])["gate"]
    nodes = charges(folder / "nodes", lambda ramp: node_deck(corner, netlist, ramp), ["latch_p", "latch_n"])
    log, _ = simulate(folder / "pair", "run.sp", pair_deck(corner))
    currents = read_results(log, ["drain_p", "drain_n"])
    # the sources carry the drain currents out of their positive node, so they read negative
    id_over_gm = transconductance(-currents["drain_p"], -currents["drain_n"])
    unit_c = (on - off) / STEP
    node_c = (nodes["latch_p"] + nodes["latch_n"]) / 2 / STEP
    return {"unit_ff": unit_c * 1e15, "node_ff": node_c * 1e15, "id_over_gm_v": id_over_gm,
            "hand_mv": hand_reach(unit_c, node_c, id_over_gm)}


def compare(folder, netlist, corner="tt"):
    figures = hand_figures(Path(folder) / "hand", netlist, corner)
    measured, _ = run_bench("sense_trim", corner, 0, netlist, Path(folder) / "bench")
    figures["measured_mv"] = measured["trim_reach_half_mv"]
    figures["ratio"] = figures["measured_mv"] / figures["hand_mv"]
    return figures


def main():
    failed = False
    print("| View | Unit (fF) | Node (fF) | Id/gm (V) | Hand (mV) | Measured (mV) | Ratio |")
    print("|---|---|---|---|---|---|---|")
    for view, path in VIEWS.items():
        if not path.is_file():
            raise StudyError(f"{path} is missing; make and signoff extract signoff/tile.toml sense_amp write it")
        figures = compare(BUILD / view, path.read_text())
        try:
            agreement(figures["measured_mv"], figures["hand_mv"])
        except StudyError as error:
            print(f"{view}: {error}", file=sys.stderr)
            failed = True
        print(f"| {view} | {figures['unit_ff']:.4f} | {figures['node_ff']:.2f} | {figures['id_over_gm_v']:.4f} "
              f"| {figures['hand_mv']:.2f} | {figures['measured_mv']:.2f} | {figures['ratio']:.2f} |")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
