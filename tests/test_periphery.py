from itertools import product

import pytest

from oshen_tile.cells import periphery
from oshen_tile.cells.drivers import DriverError

ON = {"sg13_lv_nmos": 1, "sg13_lv_pmos": 0}
BITS = periphery.BITS
WORDS = periphery.WORDS


class Fight(AssertionError):
    pass


# SWITCH-LEVEL EVALUATOR
def parse(text):
    ports, devices = None, []
    for line in text.splitlines():
        words = line.split()
        if words[0] == ".subckt":
            ports = words[2:]
        elif words[0].startswith("X"):
            assert "m=" not in line, f"{words[0]} carries an m="
            devices.append(tuple(words[1:6]))
    return ports, devices


class Nets:
    """Which nets the conducting devices join, with the logic level of every net joined to a rail.

    The logic inputs are rails of their own. Pins without a level (bitlines, MBL, VCAL) are nets like any other, so
    the groups show what each switch connects.
    """

    def __init__(self, devices, inputs):
        self.parent = {}
        values = {"VDD": 1, "VSS": 0, **inputs}
        for _ in range(len(devices) + 1):
            self.parent = {}
            for drain, gate_net, source, _, model in devices:
                if values.get(gate_net) == ON[model]:
                    self.parent[self.root(drain)] = self.root(source)
            rails = [(self.root(net), level) for net, level in values.items() if net in ("VDD", "VSS") or net in inputs]
            levels = {}
            for root, level in rails:
                if levels.get(root, level) != level:
                    raise Fight(f"a high and a low net meet with inputs {inputs}")
                levels[root] = level
            found = {"VDD": 1, "VSS": 0, **inputs}
            for net in {net for device in devices for net in (device[0], device[2])} - found.keys():
                if self.root(net) in levels:
                    found[net] = levels[self.root(net)]
            if found == values:
                break
            values = found
        else:
            raise AssertionError(f"netlist does not settle with inputs {inputs}")
        self.values = values

    def root(self, net):
        while self.parent.get(net, net) != net:
            net = self.parent[net]
        return net

    def joined(self, one, other):
        return self.root(one) == self.root(other)

    def level(self, net):
        """1 or 0 where the net is driven, None where it floats."""
        return self.values.get(net)


def evaluate(netlist, inputs):
    ports, devices = parse(netlist)
    missing = sorted(set(inputs) - set(ports))
    assert not missing, f"{missing} are not ports"
    return Nets(devices, inputs)


# PRECHARGE
@pytest.mark.parametrize("pre_b, cal", list(product((0, 1), (0, 1))))
def test_precharge_pulls_every_bitline_up_only_with_pre_b_and_cal_low(pre_b, cal):
    nets = evaluate(periphery.precharge_netlist(), {"PRE_B": pre_b, "CAL": cal})
    on = not pre_b and not cal
    for column in range(periphery.COLUMNS):
        assert nets.level(f"BL{column}") == (1 if on else None)


# COLUMN MULTIPLEXER
def check_mux(netlist, word, cal):
    nets = evaluate(netlist, {"ADDR0": word & 1, "ADDR1": word >> 1, "CAL": cal})
    for b in range(BITS):
        line = f"MBL{b}"
        assert nets.level(line) is None, f"{line} is tied to a rail"
        assert nets.joined(line, "VCAL") == bool(cal), f"{line} and VCAL"
        for column in range(periphery.COLUMNS):
            assert nets.joined(line, f"BL{column}") == (not cal and column == BITS * b + word), f"{line} and BL{column}"
        # The node between VCAL's two switches sits at VDD while CAL is low, so the switch next to MBL has
        # nothing across it in a read.
        assert nets.level(f"B{b}_CAL_MID") == (None if cal else 1), f"B{b}_CAL_MID"


@pytest.mark.parametrize("word, cal", list(product(range(WORDS), (0, 1))))
def test_mux_joins_the_addressed_column_or_vcal(word, cal):
    check_mux(periphery.mux_netlist(), word, cal)


# WRITE DRIVER
@pytest.mark.parametrize("we, wlen, cal, data", list(product((0, 1), (0, 1), (0, 1), range(2 ** BITS))))
def test_write_driver_drives_din_only_while_enabled(we, wlen, cal, data):
    inputs = {"WE": we, "WLEN": wlen, "CAL": cal} | {f"DIN{b}": data >> b & 1 for b in range(BITS)}
    nets = evaluate(periphery.write_netlist(), inputs)
    enabled = we and wlen and not cal
    for b in range(BITS):
        assert nets.level(f"MBL{b}") == (data >> b & 1 if enabled else None)


# BROKEN COPIES
def without(netlist, prefix):
    return "\n".join(line for line in netlist.splitlines() if not line.startswith(prefix))


def test_a_missing_tie_is_caught():
    broken = without(periphery.mux_netlist(), "XB2_TIE_")
    with pytest.raises(AssertionError, match="B2_CAL_MID"):
        check_mux(broken, 0, 0)


def test_a_switch_on_the_wrong_select_is_caught():
    broken = periphery.mux_netlist().replace("XB1_COLUMN2_N_0 BL6 SEL2 ", "XB1_COLUMN2_N_0 BL6 SEL3 ")
    assert broken != periphery.mux_netlist()
    with pytest.raises(AssertionError):
        for word in range(WORDS):
            check_mux(broken, word, 0)


def test_a_write_driver_that_ignores_cal_is_caught():
    lines = periphery.write_netlist().splitlines()
    broken = "\n".join(line.replace(" CAL_B ", " VDD ") if line.startswith("XENABLE_B_") else line for line in lines)
    assert broken != periphery.write_netlist()
    nets = evaluate(broken, {"WE": 1, "WLEN": 1, "CAL": 1} | {f"DIN{b}": 0 for b in range(BITS)})
    assert nets.level("MBL0") == 0


def test_a_pull_down_that_never_lets_go_is_caught():
    broken = periphery.write_netlist().replace("XB0_PULL_DOWN_0 MBL0 B0_DOWN ", "XB0_PULL_DOWN_0 MBL0 VDD ")
    assert broken != periphery.write_netlist()
    with pytest.raises(Fight):
        evaluate(broken, {"WE": 1, "WLEN": 1, "CAL": 0} | {f"DIN{b}": 1 for b in range(BITS)})


# DEVICES
def test_switch_refuses_a_bad_size():
    with pytest.raises(DriverError, match="fingers"):
        periphery.Switch("P", "pmos", "A", "G", "VDD", (1.0, 0)).devices()
    with pytest.raises(DriverError, match="width"):
        periphery.Switch("P", "pmos", "A", "G", "VDD", (0.0, 1)).devices()
    with pytest.raises(DriverError, match="kind"):
        periphery.Switch("P", "nokind", "A", "G", "VDD", (1.0, 1)).devices()


@pytest.mark.parametrize("netlist, ports", [
    (periphery.precharge_netlist, periphery.PRECHARGE_PORTS),
    (periphery.mux_netlist, periphery.MUX_PORTS),
    (periphery.write_netlist, periphery.WRITE_PORTS),
])
def test_ports_are_listed_once_in_order(netlist, ports):
    found, _ = parse(netlist())
    assert found == ports
    assert len(set(ports)) == len(ports)
