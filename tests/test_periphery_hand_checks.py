import shutil
from pathlib import Path

import numpy
import pytest

from oshen_tile.cells import periphery
from oshen_tile.cells.drivers import LENGTH
from oshen_tile.studies.common import VDD, header, read_results, run_bench, simulate
from test_driver_hand_checks import levels, leaking, within

SPICE = Path(__file__).resolve().parents[1] / "build" / "spice"
CELLS = 16
VREF = VDD - 0.1
RAMP = 200e-12
START = 50e-12
# the bitlines float a little above VDD once the precharge lets go, as the bench shows
PRECHARGED = VDD


def netlist(name):
    path = SPICE / f"{name}.spice"
    assert path.is_file(), f"{path} is missing; make builds it"
    return path.read_text()


def cells():
    return "".join(netlist(name) for name in ("precharge", "column_mux", "write_driver", "bitcell_9t"))


def deck(title, corner, body):
    return "\n".join(header(f"* {title}", corner, 0) + [cells(), body, ".end", ""])


def bench_run(bench, corner, folder):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    figures, cpu = run_bench(bench, corner, 0, cells(), folder)
    print(f"\n{bench} at {corner}: ngspice {cpu:.1f} CPU-seconds")
    return figures


@pytest.fixture(scope="module")
def precharge_figures(tmp_path_factory):
    return bench_run("bl_precharge", "tt", tmp_path_factory.mktemp("bl_precharge"))


@pytest.fixture(scope="module")
def cal_figures(tmp_path_factory):
    return bench_run("cal_path", "ff_hot", tmp_path_factory.mktemp("cal_path"))


@pytest.fixture(scope="module")
def hold_figures(tmp_path_factory):
    return bench_run("cal_path", "tt", tmp_path_factory.mktemp("cal_path_tt"))


# THE LOADED COLUMN
def blocks(line, suffix, pre_b="vdd", cal="0", we="0"):
    """The three blocks with column 15 on line, word 3 addressed, every other bitline and MBL held at VDD."""
    bitlines = " ".join(line if column == 15 else "vdd" for column in range(periphery.COLUMNS))
    muxed = " ".join(f"mbl_{suffix}" if b == 3 else f"mbl{b}_{suffix}" for b in range(periphery.BITS))
    lines = [f"xprecharge_{suffix} {pre_b} {cal} {bitlines} vdd 0 precharge",
             f"xmux_{suffix} vdd vdd {cal} vref {bitlines} {muxed} vdd 0 column_mux",
             f"xwrite_{suffix} {we} 0 {cal} 0 0 0 0 {muxed} vdd 0 write_driver"]
    lines += [f"vmbl{b}_{suffix} mbl{b}_{suffix} 0 {{vdd}}" for b in range(3)]
    for index in range(CELLS):
        q, qb = f"q_{suffix}_{index}", f"qb_{suffix}_{index}"
        lines += [f"xcell_{suffix}_{index} {line} 0 0 vdd vdd {q} {qb} vdd 0 bitcell_9t",
                  f".ic v({q})=0 v({qb})={{vdd}}"]
    return lines


def column_charge(folder, corner="tt"):
    """The charge that column 15 with its cells, switch, MBL3 and the blocks' own drains takes from 0 to VDD,
    over VDD: each copy is charged by a ramp, in RAMP and in 2 RAMP, and twice the first charge less the second
    leaves out what conducts."""
    lines = ["vvdd vdd 0 {vdd}", "vvref vref 0 {vdd - 0.1}"]
    for copy, ramp in ((1, RAMP), (2, 2 * RAMP)):
        lines += [f"vline{copy} line{copy} 0 PWL(0 0 {START} 0 {START + ramp} {{vdd}})"]
        lines += blocks(f"line{copy}", f"c{copy}")
    lines += [".control", f"tran 0.1p {START + 3 * RAMP} 0 0.1p"]
    for copy, ramp in ((1, RAMP), (2, 2 * RAMP)):
        lines += [f"meas tran charge{copy} integ i(vline{copy}) from={START} to={START + ramp}",
                  f'echo "RESULT charge{copy} = $&charge{copy}"']
    log, _ = simulate(folder, "charge.sp", deck("charge of column 15", corner, "\n".join(lines + [".endc"])))
    results = read_results(log, ("charge1", "charge2"))
    # i(v) runs into the source, so charge going into the line reads negative
    charge = -(2 * results["charge1"] - results["charge2"])
    assert charge > 0, "the column stores no charge"
    return charge / VDD


# PRECHARGE BY HAND
def precharge_by_hand(folder):
    """Two estimates of the precharge time. The step model adds the 50% delay from PRE_B to the precharge gates
    and the precharge pMOS charging the column from 0 to VDD - 10 mV with its gate fully on, the integral of
    C dV / I with I from its own I-V. The lumped model runs the two gates and one pMOS into the column's
    capacitance as one capacitor, without the cells, switch or wire."""
    folder.mkdir(parents=True, exist_ok=True)
    capacitance = column_charge(folder / "charge")
    width, count = periphery.SIZES["precharge"][1]
    stop = VDD - 0.01
    body = [
        "vvdd vdd 0 {vdd}", "vline line 0 0",
        *[f"xdevice{finger} line 0 vdd vdd sg13_lv_pmos w={width}u l={LENGTH}u" for finger in range(count)],
        "vpre pre_b 0 PWL(0 {vdd} 1n {vdd} 1.1n 0)",
    ]
    gates = {one.name: one for one in periphery.precharge_gates()}
    for one in gates.values():
        for device, drain, gate_net, source, bulk, model, finger in one.devices():
            nets = [{"PRE_B": "pre_b", "CAL": "0", "VDD": "vdd", "VSS": "0"}.get(net, net.lower())
                    for net in (drain, gate_net, source, bulk)]
            body.append(f"x{device} {' '.join(nets)} {model} w={finger}u l={LENGTH}u")
    # the sixteen precharge gates as the inverter's load, their bitlines low as the precharge starts, and the
    # last of them charging the column's capacitance as one lumped capacitor
    body += [f"xload{column}_{finger} {'lumped' if column == periphery.COLUMNS - 1 else 0} precharge_b vdd vdd "
             f"sg13_lv_pmos w={width}u l={LENGTH}u" for column in range(periphery.COLUMNS) for finger in range(count)]
    body += [f"clumped lumped 0 {capacitance}", ".ic v(lumped)=0"]
    body += [".control", "set wr_singlescale", "set wr_vecnames", f"dc vline 0 {stop} 0.001",
             "wrdata sweep.txt i(vline)", "tran 1p 6n 0 1p",
             f"meas tran delay trig v(pre_b) val={VDD / 2} fall=1 targ v(precharge_b) val={VDD / 2} fall=1",
             f"meas tran lumped trig v(pre_b) val={VDD / 2} fall=1 targ v(lumped) val={stop} rise=1",
             'echo "RESULT delay = $&delay"', 'echo "RESULT lumped = $&lumped"', ".endc"]
    text = "\n".join(header("* precharge device and its gates", "tt", 0) + body + [".end", ""])
    log, _ = simulate(folder, "precharge.sp", text)
    results = read_results(log, ("delay", "lumped"))
    delay = results["delay"]
    sweep = numpy.loadtxt(folder / "sweep.txt", skiprows=1)
    # the device's current runs on into the line's source, so it reads positive
    currents = sweep[:, 1]
    assert numpy.all(currents > 0), "the precharge device does not pull the line up over the whole sweep"
    charge_time = capacitance * numpy.trapezoid(1 / currents, sweep[:, 0])
    return {"c_column_ff": 1e15 * capacitance, "delay_ns": 1e9 * delay, "charge_ns": 1e9 * charge_time,
            "step_ns": 1e9 * (delay + charge_time), "lumped_ns": 1e9 * results["lumped"]}


# CALIBRATION ERROR BY HAND
def bias_current(folder, corner, devices):
    """Each device's drain current with its terminals on fixed levels: (name, kind, width, drain, gate, source)."""
    body = []
    for name, kind, width, drain, gate_net, source in devices:
        bulk = "{vdd}" if kind == "pmos" else "0"
        body += [f"vd_{name} d_{name} 0 {drain}", f"vg_{name} g_{name} 0 {gate_net}", f"vs_{name} s_{name} 0 {source}",
                 f"vb_{name} b_{name} 0 {bulk}",
                 f"x_{name} d_{name} g_{name} s_{name} b_{name} sg13_lv_{kind} w={width}u l={LENGTH}u"]
    body += [".control", "op"]
    for name, *_ in devices:
        body += [f'echo "RESULT {name} = $&i(vd_{name})"', f'echo "RESULT {name}_gate = $&i(vg_{name})"']
    text = "\n".join(header("* devices at fixed bias", corner, 0) + body + [".endc", ".end", ""])
    log, _ = simulate(folder, f"bias_{corner}.sp", text)
    return read_results(log, tuple(name + end for name, *_ in devices for end in ("", "_gate")))


def cal_error_by_hand(folder, corner="ff_hot"):
    """The current that the off devices on MBL draw, through the two VCAL switches in series, with the bitlines at
    VDD, MBL near VCAL at VREF - 20 mV and the write driver off; the tie feeds the node between the switches.

    A current into MBL makes it rise above VCAL, which is the sign of the figure's largest gap.
    """
    folder.mkdir(parents=True, exist_ok=True)
    vcal = VREF - 0.02
    n_column, p_column = periphery.SIZES["column_switch"]
    n_pull, p_pull = periphery.SIZES["write_pull"]
    n_cal, p_cal = periphery.SIZES["cal_switch"]
    tie = periphery.SIZES["cal_tie"][1]
    step = 0.001
    devices = [
        # a device's current into its drain runs on into the drain's source, so it reads positive
        ("column_p", "pmos", p_column[0], vcal, VDD, PRECHARGED),
        ("column_n", "nmos", n_column[0], PRECHARGED, 0, vcal),
        ("pull_up", "pmos", p_pull[0], vcal, VDD, VDD),
        ("pull_down", "nmos", n_pull[0], vcal, 0, 0),
        ("tie", "pmos", tie[0], vcal, VDD, VDD),
        ("switch_p", "pmos", p_cal[0], vcal + step, 0, vcal),
        ("switch_n", "nmos", n_cal[0], vcal + step, VDD, vcal),
    ]
    found = bias_current(folder, corner, devices)
    # the bitlines' switches, one a word, and the write driver's pulls, all to MBL
    into_line = (periphery.WORDS * (found["column_p"] * p_column[1] + found["column_n"] * n_column[1])
                 + found["pull_up"] * p_pull[1] + found["pull_down"] * n_pull[1])
    into_middle = found["tie"] * tie[1]
    conductance = -(found["switch_p"] * p_cal[1] + found["switch_n"] * n_cal[1]) / step
    resistance = 1 / conductance
    error = into_line * 2 * resistance + into_middle * resistance
    return {"into_line_na": 1e9 * into_line, "into_middle_na": 1e9 * into_middle, "switch_ohm": resistance,
            "cal_error_mv": 1e3 * abs(error)}


# HOLD CURRENT BY HAND
def conducting(gates, inputs):
    """(kind, width) of every finger that is on and joins the output to its rail, so that the whole supply lies
    between its gate and its channel."""
    nets = levels(gates, inputs)
    found = []
    for one in gates:
        kind = "pmos" if nets[one.output] else "nmos"
        width, count = one.p if kind == "pmos" else one.n
        found += [(kind, width)] * count * sum(nets[net] == (kind == "nmos") for net in one.inputs)
    return found


def hold_by_hand(folder, gates, inputs, off=(), on=()):
    """The drain current of every off finger with the whole supply across it, and the gate current of every on
    finger with the whole supply from gate to channel, each from a run of one device.

    off adds switches as (kind, width, fingers, drain voltage), with gate and source on the rail that turns them
    off, and on adds switches as (kind, width, fingers) that are on with their channel at the other rail.
    """
    leaks = leaking(gates, inputs)
    tunnels = conducting(gates, inputs) + [(kind, width) for kind, width, count in on for _ in range(count)]
    devices, names = [], {}
    for kind, width in sorted(set(leaks)):
        names["off", kind, width] = f"off{len(devices)}"
        devices.append((f"off{len(devices)}", kind, width, *((VDD, 0, 0) if kind == "nmos" else (0, VDD, VDD))))
    for kind, width in sorted(set(tunnels)):
        names["on", kind, width] = f"on{len(devices)}"
        devices.append((f"on{len(devices)}", kind, width, *((0, VDD, 0) if kind == "nmos" else (VDD, 0, VDD))))
    for index, (kind, width, _, drain) in enumerate(off):
        devices.append((f"switch{index}", kind, width, drain, *((0, 0) if kind == "nmos" else (VDD, VDD))))
    currents = bias_current(folder, "tt", devices)
    total = sum(abs(currents[names["off", kind, width]]) for kind, width in leaks)
    total += sum(abs(currents[names["on", kind, width] + "_gate"]) for kind, width in tunnels)
    total += sum(abs(currents[f"switch{index}"]) * count for index, (_, _, count, _) in enumerate(off))
    return 1e9 * total


def test_conducting_takes_the_fingers_that_hold_the_output():
    gates = [periphery.sized("A", "nand2", ["X", "Y"], "Z", "pull_up_gate")]
    assert conducting(gates, {"X": True, "Y": True}) == [("nmos", 0.75)] * 4
    assert conducting(gates, {"X": True, "Y": False}) == [("pmos", 0.5)]
    assert conducting(gates, {"X": False, "Y": False}) == [("pmos", 0.5)] * 2


def test_hold_by_hand_counts_each_finger(tmp_path):
    gates = [periphery.sized("A", "inv", ["X"], "Y", "address_inverter")]
    single = hold_by_hand(tmp_path / "one", gates, {"X": True})
    double = hold_by_hand(tmp_path / "two", gates + [periphery.sized("B", "inv", ["X"], "Z", "address_inverter")],
                          {"X": True})
    assert double == pytest.approx(2 * single, rel=1e-6)


# HAND AGAINST BENCH
@pytest.fixture(scope="module")
def precharge_hand(tmp_path_factory):
    return precharge_by_hand(tmp_path_factory.mktemp("precharge_hand"))


# The step model leaves out the gate's fall: see plan:miss:precharge_step_hand on signoff/pending.
@pytest.mark.xfail(strict=True, raises=AssertionError, reason="the pMOS charges while its gate still falls")
def test_precharge_matches_step_model(precharge_figures, precharge_hand):
    print(f"\nprecharge: bench {precharge_figures['precharge_ns']:.3f} ns, hand {precharge_hand}")
    assert within(precharge_figures["precharge_ns"], precharge_hand["step_ns"])


# The lumped column misses too: see plan:miss:precharge_lumped_hand on signoff/pending.
@pytest.mark.xfail(strict=True, raises=AssertionError, reason="not analysed yet")
def test_precharge_matches_lumped_column(precharge_figures, precharge_hand):
    print(f"\nprecharge: bench {precharge_figures['precharge_ns']:.3f} ns, hand {precharge_hand}")
    assert within(precharge_figures["precharge_ns"], precharge_hand["lumped_ns"])


def test_cal_error_matches_hand(cal_figures, tmp_path):
    hand = cal_error_by_hand(tmp_path)
    print(f"\ncal error at ff_hot: bench {cal_figures['cal_error_mv']:.5f} mV, hand {hand}")
    assert within(cal_figures["cal_error_mv"], hand["cal_error_mv"])


# switches that are on in hold with the supply between gate and channel: the precharge devices, the selected
# column's pMOS in each bit and the ties
ON_SWITCHES = {
    "precharge": [("pmos", periphery.SIZES["precharge"][1][0], periphery.COLUMNS * periphery.SIZES["precharge"][1][1])],
    "mux": [("pmos", periphery.SIZES["column_switch"][1][0], periphery.BITS * periphery.SIZES["column_switch"][1][1]),
            ("pmos", periphery.SIZES["cal_tie"][1][0], periphery.BITS * periphery.SIZES["cal_tie"][1][1])],
    "write": [],
}


@pytest.mark.parametrize("block, gates, inputs, switches", [
    ("precharge", periphery.precharge_gates, {"PRE_B": False, "CAL": False}, []),
    # VCAL's switch next to VCAL holds VDD - VREF, and the write driver's pull-downs the whole supply
    ("mux", periphery.mux_gates, {"ADDR0": True, "ADDR1": True, "CAL": False},
     [("pmos", periphery.SIZES["cal_switch"][1][0], periphery.SIZES["cal_switch"][1][1] * periphery.BITS, VREF)]),
    ("write", periphery.write_gates, {"WE": False, "WLEN": False, "CAL": False} | {f"DIN{b}": False for b in range(4)},
     [("nmos", periphery.SIZES["write_pull"][0][0], periphery.SIZES["write_pull"][0][1] * periphery.BITS, VDD)]),
])
def test_hold_current_matches_hand(block, gates, inputs, switches, hold_figures, tmp_path):
    bench = hold_figures[f"{block}_hold_na"]
    hand = hold_by_hand(tmp_path, gates(), inputs, switches, ON_SWITCHES[block])
    print(f"\n{block} hold current: bench {bench:.4f} nA, hand {hand:.4f} nA")
    assert within(bench, hand, low=1 / 1.5, high=1.5)
