import math
import re
import shutil
import sys
from pathlib import Path

import numpy
import pytest

from oshen_tile.cells import drivers
from oshen_tile.studies.common import BENCHES, VDD, header, read_results, run_bench, simulate

SPICE = Path(__file__).resolve().parents[1] / "build" / "spice"
CELLS = 16
RAMP = 100e-12
START = 50e-12
DRAIN_V = 0.01


def netlist(name):
    path = SPICE / f"{name}.spice"
    assert path.is_file(), f"{path} is missing; make builds it"
    return path.read_text()


def deck(title, body):
    return "\n".join(header(f"* {title}", "tt", 0) + [netlist("bitcell_9t"), body, ".end", ""])


def fingers(model, size, drain, gate, source, bulk, prefix):
    width, count = size
    return [f"x{prefix}{index} {drain} {gate} {source} {bulk} sg13_lv_{model} w={width}u l={drivers.LENGTH}u"
            for index in range(count)]


def bench_run(bench, cell, folder):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    figures, cpu = run_bench(bench, "tt", 0, netlist(cell) + netlist("bitcell_9t"), folder)
    print(f"\n{bench}: ngspice {cpu:.1f} CPU-seconds")
    return figures


@pytest.fixture(scope="module")
def row_figures(tmp_path_factory):
    return bench_run("row_drive", "row_driver", tmp_path_factory.mktemp("row_drive"))


@pytest.fixture(scope="module")
def column_figures(tmp_path_factory):
    return bench_run("column_drive", "column_driver", tmp_path_factory.mktemp("column_drive"))


# WIRE OF THE BENCH
def wire(bench, line, resistor):
    """The bench's .param lines, checked to give the line exactly CELLS segments of the named resistor."""
    text = (BENCHES / f"{bench}.sp").read_text()
    segments = re.findall(rf"^r{line}\d+ \S+ \S+ \{{{resistor}\}}$", text, re.M)
    assert len(segments) == CELLS, f"{bench} draws {len(segments)} segments of {line}, not {CELLS}"
    return [row for row in text.splitlines() if row.startswith(".param")] + [f".csparam {resistor}={{{resistor}}}"]


# EDGE OF ONE STAGE
def stage_lines(one, output, levels, suffix):
    """A gate's devices with its output on output, its inputs on the nets of levels and its stack nets renamed."""
    rails = {"VDD": "vdd", "VSS": "0"}
    lines = []
    for device, drain, gate_net, source, bulk, model, width in one.devices():
        nets = [output if net == one.output else levels.get(net) or rails.get(net) or f"{net}_{suffix}"
                for net in (drain, gate_net, source, bulk)]
        lines.append(f"x{device}_{suffix} {' '.join(nets)} {model} w={width}u l={drivers.LENGTH}u")
    return lines


def edge_deck(one, levels, rising, load, prefix, resistor):
    """The stage's output current against its level, and the charge that the load and the stage's own output
    take from 10% to 90% of the swing.

    Each is charged by a voltage ramp twice, in RAMP and in 2 RAMP. Current conducted through it scales with the
    ramp time and stored charge does not, so twice the first charge less the second is the stored charge.
    """
    start, stop = ("0", "{vdd}") if rising else ("{vdd}", "0")
    lines = list(prefix) + ["vvdd vdd 0 {vdd}"]
    for copy, ramp in ((1, RAMP), (2, 2 * RAMP)):
        source = f"PWL(0 {start} {START} {start} {START + ramp} {stop})"
        lines += [f"vline{copy} line{copy} 0 {source}", f"vdrain{copy} drain{copy} 0 {source}"]
        lines += stage_lines(one, f"drain{copy}", levels, f"c{copy}")
        lines += load(f"line{copy}", f"c{copy}")
    lines += stage_lines(one, "out", levels, "sweep")
    lines += ["vout out 0 0", ".control", "set wr_singlescale", "set wr_vecnames",
              f"dc vout {0.1 * VDD} {0.9 * VDD} {VDD / 200}", "wrdata sweep.txt i(vout)",
              f"tran 0.1p {START + 3 * RAMP} 0 0.1p"]
    for copy, ramp in ((1, RAMP), (2, 2 * RAMP)):
        window = f"from={START + 0.1 * ramp} to={START + 0.9 * ramp}"
        lines += [f"meas tran line{copy} integ i(vline{copy}) {window}",
                  f"meas tran drain{copy} integ i(vdrain{copy}) {window}",
                  f'echo "RESULT line{copy} = $&line{copy}"', f'echo "RESULT drain{copy} = $&drain{copy}"']
    if resistor:
        lines.append(f'echo "RESULT wire = $&{resistor}"')
    return deck(f"edge of {one.name}", "\n".join(lines + [".endc"]))


def edge_by_hand(folder, one, levels, rising, load, prefix=(), resistor=None):
    """The stage's 10% to 90% time into its load with a step at its input, the integral of C dV / I, with the
    load's charge, its own output's charge and the wire segment's resistance."""
    folder.mkdir(parents=True, exist_ok=True)
    log, _ = simulate(folder, "edge.sp", edge_deck(one, levels, rising, load, prefix, resistor))
    results = read_results(log, ("line1", "line2", "drain1", "drain2") + (("wire",) if resistor else ()))
    # i(v) runs into the source, so a load charged upwards takes a negative charge
    swing = -0.8 * VDD if rising else 0.8 * VDD
    line_q = (2 * results["line1"] - results["line2"]) / swing
    drain_q = (2 * results["drain1"] - results["drain2"]) / swing
    sweep = numpy.loadtxt(folder / "sweep.txt", skiprows=1)
    currents = sweep[:, 1] if rising else -sweep[:, 1]
    assert numpy.all(currents > 0), f"{one.name} does not drive its output over the whole edge"
    assert line_q > 0 and drain_q > 0, f"{one.name}: a load stores no charge"
    return {"line": line_q, "drain": drain_q, "time": (line_q + drain_q) * numpy.trapezoid(1 / currents, sweep[:, 0]),
            "wire": results.get("wire")}


def path_by_hand(folder, first, second, levels, rising, load, prefix, resistor):
    """Two inverting stages in series, the second into a line of CELLS cells, with a step at the first's inputs.

    The first stage's load is every gate that its output drives, each with its output held at the level before
    the edge. Rise times of stages in series add in quadrature, and the line's wire adds its Elmore delay.
    """
    driven = [one for one in drivers.row_gates() + drivers.column_gates() if first.output in one.inputs]
    held = "0" if rising else "vdd"

    def gates_load(line, suffix):
        lines = []
        for index, one in enumerate(driven):
            lines += stage_lines(one, held, {**levels, first.output: line}, f"{suffix}_{index}")
        return lines

    first_edge = edge_by_hand(folder / "first", first, levels, not rising, gates_load)
    second_levels = {**levels, first.output: "0" if rising else "vdd"}
    second_edge = edge_by_hand(folder / "second", second, second_levels, rising, load, prefix, resistor)
    elmore = second_edge["wire"] * second_edge["line"] / CELLS * CELLS * (CELLS + 1) / 2
    total = math.sqrt(first_edge["time"] ** 2 + second_edge["time"] ** 2) + math.log(9) * elmore
    return {"first_ns": 1e9 * first_edge["time"], "second_ns": 1e9 * second_edge["time"],
            "wire_ns": 1e9 * math.log(9) * elmore, "c_line_ff": 1e15 * second_edge["line"],
            "c_drain_ff": 1e15 * second_edge["drain"], "rise_ns": 1e9 * total}


def cells_load(ports):
    def load(line, suffix):
        lines = []
        for index in range(CELLS):
            q, qb = f"q_{suffix}_{index}", f"qb_{suffix}_{index}"
            lines += [f"xcell_{suffix}_{index} {ports.format(line=line, q=q, qb=qb)} vdd 0 bitcell_9t",
                      f".ic v({q})=0 v({qb})={{vdd}}"]
        return lines
    return load


def by_name(gates, name):
    return next(one for one in gates if one.name == name)


def wl_by_hand(folder):
    """SELECT_B of row 15 falls through its NAND2, then WL rises through its inverter into the row's cells."""
    gates = drivers.row_gates()
    return path_by_hand(folder, by_name(gates, "S15_SELECT_B"), by_name(gates, "S15_WL"),
                        {"P3": "vdd", "R3": "vdd", "WE_ROW": "0"}, True,
                        cells_load("vdd {line} 0 vdd 0 {q} {qb}"), wire("row_drive", "wl", "rrow"), "rrow")


def wwl_by_hand(folder):
    """W3_B falls through word 3's NAND3, then WWL of column 15 rises through its inverter into the column."""
    gates = drivers.column_gates()
    return path_by_hand(folder, by_name(gates, "WORD3_B"), by_name(gates, "C15_WWL"),
                        {"ENABLE": "vdd", "ADDR1": "vdd", "ADDR0": "vdd"}, True,
                        cells_load("vdd 0 {line} vdd vdd {q} {qb}"), wire("column_drive", "wwl", "rcolumn"),
                        "rcolumn")


# VVSS BY HAND
def vvss_deck(bench, size):
    """One cell's current into VVSS when read holding 0, and the pull-down's current against its drain."""
    width, count = size
    lines = wire(bench, "vvss", "rrow") + [
        "vvdd vdd 0 {vdd}", "vwl wl 0 {vdd}", "vcell vvss 0 0", "vq q 0 0", "vqb qb 0 {vdd}",
        "xcell vdd wl 0 vdd vvss q qb vdd 0 bitcell_9t", "vgate gate 0 {vdd}", "vdrain drain 0 0"]
    lines += fingers("nmos", (width, count), "drain", "gate", "0", "0", "n")
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "op",
              'echo "RESULT cell = $&i(vcell)"', 'echo "RESULT wire = $&rrow"',
              "dc vdrain 0 0.1 0.0005", "wrdata pull.txt i(vdrain)", ".endc"]
    return deck("VVSS of a read row", "\n".join(lines))


def drop_by_hand(folder):
    log, _ = simulate(folder, "vvss.sp", vvss_deck("row_drive", drivers.SIZES["vvss"][0]))
    results = read_results(log, ("cell", "wire"))
    # i(v) runs into the source, so the cells' current into VVSS reads positive and the pull-down's negative
    cell = results["cell"]
    assert cell > 0, "a cell holding 0 draws no read current into VVSS"
    pull = numpy.loadtxt(folder / "pull.txt", skiprows=1)
    drains, currents = pull[:, 0], -pull[:, 1]
    assert currents[-1] > CELLS * cell, "the pull-down does not sink the row's current within 100 mV"
    driver = numpy.interp(CELLS * cell, currents, drains)
    # segment k from the driver carries the current of the CELLS - k cells beyond it
    wire_drop = results["wire"] * cell * CELLS * (CELLS + 1) / 2
    return {"cell_ua": 1e6 * cell, "driver_mv": 1e3 * driver, "wire_mv": 1e3 * wire_drop,
            "drop_mv": 1e3 * (driver + wire_drop)}


# HOLD CURRENT BY HAND
def levels(gates, inputs):
    """Every net's logic level, the gates evaluated until nothing changes."""
    nets = dict(inputs)
    for _ in range(len(gates) + 1):
        changed = False
        for one in gates:
            values = [nets.get(net) for net in one.inputs]
            if None in values:
                continue
            if one.kind == "inv":
                value = not values[0]
            elif one.kind == "nor2":
                value = not any(values)
            else:
                value = not all(values)
            if nets.get(one.output) != value:
                nets[one.output] = value
                changed = True
        if not changed:
            return nets
    raise AssertionError("the gates do not settle")


def leaking(gates, inputs):
    """(kind, width) of every finger whose network is off with the whole supply across it.

    An off network of parallel fingers leaks through all of them. A stack with one input off leaks through
    that input's fingers, the others being on. A stack with two or more inputs off is counted as nothing,
    since its leakage is an order below.
    """
    nets = levels(gates, inputs)
    found = []
    for one in gates:
        kind = "nmos" if nets[one.output] else "pmos"
        width, count = one.n if kind == "nmos" else one.p
        off = [net for net in one.inputs if nets[net] == (kind == "pmos")]
        stacked = (kind == "nmos") == (one.kind in ("nand2", "nand3")) and one.kind != "inv"
        if stacked and len(off) > 1:
            continue
        found += [(kind, width)] * count * len(off)
    return found


def leakage_deck(widths):
    lines = ["vvdd vdd 0 {vdd}"]
    for index, (kind, width) in enumerate(widths):
        if kind == "nmos":
            lines += [f"vd{index} d{index} 0 {{vdd}}",
                      f"xd{index} d{index} 0 0 0 sg13_lv_nmos w={width}u l={drivers.LENGTH}u"]
        else:
            lines += [f"vd{index} d{index} 0 0",
                      f"xd{index} d{index} vdd vdd vdd sg13_lv_pmos w={width}u l={drivers.LENGTH}u"]
    lines += [".control", "op"]
    lines += [f'echo "RESULT d{index} = $&i(vd{index})"' for index in range(len(widths))]
    return "\n".join(header("* off currents", "tt", 0) + lines + [".endc", ".end", ""])


def hold_by_hand(folder, gates, inputs):
    found = leaking(gates, inputs)
    widths = sorted(set(found))
    log, _ = simulate(folder, "leakage.sp", leakage_deck(widths))
    results = read_results(log, tuple(f"d{index}" for index in range(len(widths))))
    each = {key: abs(results[f"d{index}"]) for index, key in enumerate(widths)}
    return 1e9 * sum(each[key] for key in found)


def row_hold_inputs():
    return {"ADDR2": True, "ADDR3": True, "ADDR4": True, "ADDR5": True, "WE": False, "WLEN": False}


def column_hold_inputs():
    return {"ADDR0": False, "ADDR1": False, "WE": False, "WLEN": False}


# TESTS OF THE ARITHMETIC
def test_levels_follow_the_gates():
    gates = [drivers.gate("A", "nand2", ["X", "Y"], "Z", (0.5, 1), (0.5, 1)),
             drivers.gate("B", "inv", ["Z"], "W", (0.5, 1), (0.5, 1))]
    assert levels(gates, {"X": True, "Y": True}) == {"X": True, "Y": True, "Z": False, "W": True}
    assert levels(gates, {"X": True, "Y": False})["W"] is False


def test_levels_refuse_a_loop_that_never_settles():
    ring = [drivers.gate("A", "inv", ["Z"], "Z", (0.5, 1), (0.5, 1))]
    with pytest.raises(AssertionError, match="settle"):
        levels(ring, {"Z": True})


@pytest.mark.parametrize("inputs, expected", [
    ({"X": True, "Y": True}, [("pmos", 0.5)] * 2 * 2),
    ({"X": True, "Y": False}, [("nmos", 0.4)] * 3),
    ({"X": False, "Y": False}, []),
])
def test_leaking_counts_parallel_fingers_and_single_off_stacks(inputs, expected):
    gates = [drivers.gate("A", "nand2", ["X", "Y"], "Z", (0.4, 3), (0.5, 2))]
    assert leaking(gates, inputs) == expected


def test_leaking_counts_an_off_inverter():
    gates = [drivers.gate("A", "inv", ["X"], "Z", (0.4, 3), (0.5, 2))]
    assert leaking(gates, {"X": False}) == [("nmos", 0.4)] * 3
    assert leaking(gates, {"X": True}) == [("pmos", 0.5)] * 2


def test_wire_refuses_a_line_of_other_length(tmp_path, monkeypatch):
    (tmp_path / "short.sp").write_text("rwl0 a b {rrow}\n.param rrow=1\n")
    monkeypatch.setattr(sys.modules[__name__], "BENCHES", tmp_path)
    with pytest.raises(AssertionError, match="1 segments"):
        wire("short", "wl", "rrow")


# HAND AGAINST BENCH
def within(bench, hand, low=0.7, high=1.4):
    """The band excludes a factor of 2 either way."""
    return low * hand <= bench <= high * hand


def test_within_excludes_a_factor_of_two():
    assert within(1.0, 1.0)
    assert not within(2.0, 1.0)
    assert not within(0.5, 1.0)
    assert not within(1.0, 2.0)
    assert not within(2.0, 1.0, high=1.9)


# The quadrature sum overrates WL's rise: see plan:miss:driver_wl_rise_hand on signoff/pending.
@pytest.mark.xfail(strict=True, raises=AssertionError, reason="WL's inverter sharpens the slower SELECT_B edge")
def test_wl_rise_matches_hand(row_figures, tmp_path):
    hand = wl_by_hand(tmp_path)
    print(f"\nWL rise: bench {row_figures['wl_rise_ns']:.3f} ns, hand {hand}")
    assert within(row_figures["wl_rise_ns"], hand["rise_ns"])


def test_wwl_rise_matches_hand(column_figures, tmp_path):
    hand = wwl_by_hand(tmp_path)
    print(f"\nWWL rise: bench {column_figures['wwl_rise_ns']:.3f} ns, hand {hand}")
    assert within(column_figures["wwl_rise_ns"], hand["rise_ns"])


def test_vvss_drop_matches_hand(row_figures, tmp_path):
    hand = drop_by_hand(tmp_path)
    print(f"\nVVSS drop: bench {row_figures['vvss_drop_mv']:.2f} mV, hand {hand}")
    assert within(row_figures["vvss_drop_mv"], hand["drop_mv"])


@pytest.mark.parametrize("block, gates, inputs, figures", [
    ("row", drivers.row_gates, row_hold_inputs, "row_figures"),
    ("column", drivers.column_gates, column_hold_inputs, "column_figures"),
])
def test_hold_current_matches_hand(block, gates, inputs, figures, request, tmp_path):
    bench = request.getfixturevalue(figures)["i_hold_na"]
    hand = hold_by_hand(tmp_path, gates(), inputs())
    print(f"\n{block} hold current: bench {bench:.3f} nA, hand {hand:.3f} nA")
    assert within(bench, hand, low=1 / 1.5, high=1.5)
