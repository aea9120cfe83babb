import re
from collections import Counter

import pytest

from oshen_tile.cells import drivers
from oshen_tile.cells.drivers import DriverError, gate

ON = {"sg13_lv_nmos": 1, "sg13_lv_pmos": 0}


class Fight(AssertionError):
    pass


class Floating(AssertionError):
    pass


# SWITCH-LEVEL EVALUATOR
def parse(text):
    ports, devices = None, []
    for line in text.splitlines():
        words = line.split()
        if words[0] == ".subckt":
            ports = words[2:]
        elif words[0].startswith("X"):
            name, drain, gate_net, source, bulk, model = words[:6]
            devices.append((name, drain, gate_net, source, bulk, model, dict(word.split("=") for word in words[6:])))
    return ports, devices


def settle(devices, inputs, outputs):
    # A switch with an unknown gate is left open until its gate settles.
    values = {"VDD": 1, "VSS": 0, **inputs}
    for _ in range(len(devices) + 1):
        parent = {}

        def root(net):
            while parent.get(net, net) != net:
                net = parent[net]
            return net

        for _, drain, gate_net, source, _, model, _ in devices:
            if values.get(gate_net) == ON[model]:
                parent[root(drain)] = root(source)
        high, low = root("VDD"), root("VSS")
        if high == low:
            raise Fight(f"VDD meets VSS with inputs {inputs}")
        found = {"VDD": 1, "VSS": 0, **inputs}
        for net in {net for device in devices for net in (device[1], device[3])} - found.keys():
            if root(net) in (high, low):
                found[net] = int(root(net) == high)
        if found == values:
            break
        values = found
    else:
        raise AssertionError(f"netlist does not settle with inputs {inputs}")

    needed = {device[2] for device in devices} | set(outputs)
    missing = sorted(needed - values.keys())
    if missing:
        raise Floating(f"{missing[:4]} float with inputs {inputs}")
    return values


def check(text, states):
    ports, devices = parse(text)
    for inputs, expected in states:
        assert set(ports) == set(inputs) | set(expected) | {"VDD", "VSS"}
        values = settle(devices, inputs, expected)
        wrong = {net: values[net] for net in expected if values[net] != expected[net]}
        assert not wrong, f"inputs {inputs} give {wrong}"


def row_states():
    for row in range(drivers.ROWS):
        for we in (0, 1):
            for wlen in (0, 1):
                inputs = {f"ADDR{index + 2}": row >> index & 1 for index in range(4)} | {"WE": we, "WLEN": wlen}
                expected = {}
                for line in range(drivers.ROWS):
                    hit = wlen and line == row
                    expected[f"WL{line}"] = int(hit)
                    expected[f"WWLb{line}"] = int(not (hit and we))
                    expected[f"VVSS{line}"] = int(not (hit and not we))
                yield inputs, expected


def column_states():
    for word in range(4):
        for we in (0, 1):
            for wlen in (0, 1):
                inputs = {"ADDR0": word & 1, "ADDR1": word >> 1 & 1, "WE": we, "WLEN": wlen}
                expected = {f"WWL{c}": int(wlen and we and c % 4 == word) for c in range(drivers.COLUMNS)}
                yield inputs, expected


def test_row_driver_meets_its_function_table():
    check(drivers.row_netlist(), list(row_states()))


def test_column_driver_meets_its_function_table():
    check(drivers.column_netlist(), list(column_states()))


def test_a_missing_pull_up_is_caught():
    text = "\n".join(line for line in drivers.row_netlist().splitlines() if not line.startswith("XS3_VVSS_P0 "))
    with pytest.raises(Floating, match="VVSS3"):
        check(text, list(row_states()))


def test_a_swapped_nmos_gate_is_caught():
    text = re.sub(r"^(XS5_WL_N1 \S+) S5_SELECT_B ", r"\1 S6_SELECT_B ", drivers.row_netlist(), flags=re.M)
    assert text != drivers.row_netlist()
    with pytest.raises(AssertionError):
        check(text, list(row_states()))


# GATE LIMITS
@pytest.mark.parametrize("kind, inputs, n, p", [
    ("nor3", ["A", "B", "C"], (0.5, 1), (0.5, 1)),
    ("nand2", ["A"], (0.5, 1), (0.5, 1)),
    ("nand3", ["A", "B"], (0.5, 1), (0.5, 1)),
    ("inv", ["A", "B"], (0.5, 1), (0.5, 1)),
    ("inv", ["A"], (0.5, 0), (0.5, 1)),
    ("inv", ["A"], (0.5, 1), (0.5, 0)),
    ("inv", ["A"], (0.5, True), (0.5, 1)),
    ("inv", ["A"], (0.5, 1.0), (0.5, 1)),
    ("inv", ["A"], (0.0, 1), (0.5, 1)),
    ("inv", ["A"], (0.5, 1), (-0.5, 1)),
])
def test_gate_refuses(kind, inputs, n, p):
    with pytest.raises(DriverError):
        gate("G", kind, inputs, "Y", n, p)


@pytest.mark.parametrize("n, p", [((0.5, 1), (0.5, 1)), ((0.001, 1), (0.001, 1))])
def test_gate_accepts_the_limits(n, p):
    assert gate("G", "nor2", ["A", "B"], "Y", n, p).p == p


# CHAINS
def test_inverter_fingers_share_contacts():
    inverter = gate("I", "inv", ["A"], "Y", (0.5, 3), (0.5, 3))
    assert inverter.chain("nmos") == ["VSS", "A", "Y", "A", "VSS", "A", "Y"]
    assert inverter.chain("pmos") == ["VDD", "A", "Y", "A", "VDD", "A", "Y"]


def test_nand2_stack_folds_back_to_the_rail():
    nand = gate("N", "nand2", ["A", "B"], "Y", (0.5, 2), (0.5, 1))
    assert nand.chain("nmos") == ["VSS", "B", "N_M0_0", "A", "Y", "A", "N_M1_0", "B", "VSS"]
    assert nand.chain("pmos") == ["VDD", "A", "Y", "B", "VDD"]


def test_nor2_stacks_its_pmos():
    nor = gate("R", "nor2", ["A", "B"], "Y", (0.5, 1), (0.5, 1))
    assert nor.chain("pmos") == ["VDD", "B", "R_M0_0", "A", "Y"]
    assert nor.chain("nmos") == ["VSS", "A", "Y", "B", "VSS"]


@pytest.mark.parametrize("gates", [drivers.row_gates(), drivers.column_gates()])
def test_devices_sit_between_their_chain_neighbours(gates):
    for one in gates:
        for kind in ("nmos", "pmos"):
            nets = one.chain(kind)
            fingers = [device for device in one.devices() if device[5] == drivers.MODELS[kind]]
            assert [device[1:4] for device in fingers] == [tuple(nets[i:i + 3]) for i in range(0, len(nets) - 2, 2)]


@pytest.mark.parametrize("gates", [drivers.row_gates(), drivers.column_gates()])
def test_internal_nets_belong_to_one_gate(gates):
    owners = Counter()
    for one in gates:
        shared = {"VDD", "VSS", one.output, *one.inputs}
        for net in {net for kind in ("nmos", "pmos") for net in one.chain(kind)} - shared:
            assert net.startswith(f"{one.name}_M")
            owners[net] += 1
    assert owners and max(owners.values()) == 1


# SIZES
def finger_widths(devices):
    found = {}
    for name, *_, params in devices:
        owner, finger = name[1:].rsplit("_", 1)
        found.setdefault((owner, finger[0]), []).append(float(params["w"].rstrip("u")))
    return found


@pytest.mark.parametrize("text, gates", [
    (drivers.row_netlist(), drivers.row_gates()),
    (drivers.column_netlist(), drivers.column_gates()),
])
def test_finger_count_and_sizes(text, gates):
    _, devices = parse(text)
    assert len(devices) == sum(drivers.INPUTS[one.kind] * (one.n[1] + one.p[1]) for one in gates)
    assert {device[6]["l"] for device in devices} == {"0.130u"}

    widths = finger_widths(devices)
    for one in gates:
        assert (one.n, one.p) in drivers.SIZES.values()
        for letter, (width, fingers) in (("N", one.n), ("P", one.p)):
            assert widths[one.name, letter] == [width] * (drivers.INPUTS[one.kind] * fingers)


def test_vvss_pull_down_and_wwl_pull_up_sizes():
    assert drivers.SIZES["vvss"][0] == (2.0, 8) and drivers.SIZES["wwl"][1] == (1.0, 4)
    widths = finger_widths(parse(drivers.row_netlist() + drivers.column_netlist())[1])
    for row in range(drivers.ROWS):
        assert widths[f"S{row}_VVSS", "N"] == [2.0] * 8
    for column in range(drivers.COLUMNS):
        assert widths[f"C{column}_WWL", "P"] == [1.0] * 4


# PORTS
@pytest.mark.parametrize("text, ports", [
    (drivers.row_netlist(), drivers.ROW_PORTS),
    (drivers.column_netlist(), drivers.COLUMN_PORTS),
])
def test_ports_are_listed_once_in_order(text, ports):
    listed, _ = parse(text)
    assert listed == list(ports)
    assert len(set(listed)) == len(listed)
