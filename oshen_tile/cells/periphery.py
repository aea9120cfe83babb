from dataclasses import dataclass

from oshen_tile.cells.drivers import COLUMNS, MODELS, RAILS, DriverError, bit, gate, subckt

BITS = 4
WORDS = COLUMNS // BITS


# SWITCHES
@dataclass(frozen=True)
class Switch:
    """One device between two nets that are not both rails: a precharge or tie pMOS, a pass device, a driver."""
    name: str
    kind: str                  # nmos or pmos
    drain: str
    gate: str
    source: str
    size: tuple                # finger width in um, fingers

    def devices(self):
        """(name, drain, gate, source, bulk, model, width) of every finger."""
        if self.kind not in MODELS:
            raise DriverError(f"{self.name}: no device kind {self.kind!r}")
        width, count = self.size
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise DriverError(f"{self.name}: fingers must be a whole number of 1 or more, not {count!r}")
        if width <= 0:
            raise DriverError(f"{self.name}: finger width must be positive, not {width!r}")
        return [(f"{self.name}_{index}", self.drain, self.gate, self.source, RAILS[self.kind], MODELS[self.kind], width)
                for index in range(count)]


def transmission(name, one, other, on, on_bar, size):
    """A transmission gate between one and other, on when on is high and on_bar low."""
    n, p = size
    return [Switch(f"{name}_N", "nmos", one, on, other, n), Switch(f"{name}_P", "pmos", one, on_bar, other, p)]


# SIZES
# finger width in um and fingers, nMOS then pMOS for a gate or a transmission gate
SIZES = {
    "address_inverter": ((0.30, 1), (0.50, 1)),
    "cal_inverter": ((0.50, 2), (1.00, 3)),
    "precharge_enable": ((0.30, 1), (0.50, 2)),     # NOR2 of PRE_B and CAL
    "precharge_line": ((1.00, 5), (0.50, 1)),       # inverter driving the sixteen precharge gates
    "precharge": (None, (1.50, 2)),
    "word_select": ((0.75, 1), (0.50, 1)),          # NAND3 of CAL_B and two address bits
    "select_line": ((0.50, 1), (1.00, 1)),
    "column_switch": ((1.00, 2), (1.00, 2)),
    "cal_switch": ((0.30, 1), (1.00, 6)),           # each of the two in series
    "cal_tie": (None, (0.30, 1)),
    "write_enable": ((0.75, 2), (0.50, 2)),         # NAND3 of WE, WLEN and CAL_B
    "enable_line": ((0.50, 2), (1.00, 3)),
    "pull_up_gate": ((0.75, 2), (0.50, 1)),         # NAND2 of ENABLE and DIN or DIN_B
    "pull_down_gate": ((0.50, 1), (1.00, 2)),       # inverter of DOWN_B
    "write_pull": ((1.00, 3), (1.00, 4)),
}


def sized(name, kind, inputs, output, size):
    n, p = SIZES[size]
    return gate(name, kind, inputs, output, n, p)


# PRECHARGE
PRECHARGE_PORTS = ["PRE_B", "CAL"] + [f"BL{c}" for c in range(COLUMNS)] + ["VDD", "VSS"]


def precharge_gates():
    """Every bitline's pMOS conducts while PRE_B and CAL are low."""
    return [sized("PRECHARGE", "nor2", ["PRE_B", "CAL"], "PRECHARGE", "precharge_enable"),
            sized("PRECHARGE_B", "inv", ["PRECHARGE"], "PRECHARGE_B", "precharge_line")]


def precharge_switches():
    return [Switch(f"P{c}", "pmos", f"BL{c}", "PRECHARGE_B", "VDD", SIZES["precharge"][1]) for c in range(COLUMNS)]


# COLUMN MULTIPLEXER
MUX_PORTS = (["ADDR0", "ADDR1", "CAL", "VCAL"] + [f"BL{c}" for c in range(COLUMNS)] + [f"MBL{b}" for b in range(BITS)]
             + ["VDD", "VSS"])


def mux_gates():
    """Word w's switches conduct when ADDR[1:0] is w and CAL is low."""
    gates = [sized(f"INV_{net}", "inv", [net], f"{net}_B", "address_inverter") for net in ("ADDR0", "ADDR1")]
    gates += [sized("CAL_B", "inv", ["CAL"], "CAL_B", "cal_inverter"),
              sized("CAL_ON", "inv", ["CAL_B"], "CAL_ON", "cal_inverter")]
    for word in range(WORDS):
        inputs = ["CAL_B", bit("ADDR1", word & 2), bit("ADDR0", word & 1)]
        gates.append(sized(f"WORD{word}_B", "nand3", inputs, f"SEL{word}_B", "word_select"))
        gates.append(sized(f"WORD{word}", "inv", [f"SEL{word}_B"], f"SEL{word}", "select_line"))
    return gates


def mux_bit(bit_index):
    """Bit b's four column switches, then VCAL's two switches in series with the node between them tied to VDD
    while CAL is low, so that the switch next to MBL has no voltage across it in a read."""
    b = bit_index
    found = []
    for word in range(WORDS):
        found += transmission(f"B{b}_COLUMN{word}", f"BL{BITS * b + word}", f"MBL{b}", f"SEL{word}", f"SEL{word}_B",
                              SIZES["column_switch"])
    found += transmission(f"B{b}_VCAL", "VCAL", f"B{b}_CAL_MID", "CAL_ON", "CAL_B", SIZES["cal_switch"])
    found += transmission(f"B{b}_LINE", f"B{b}_CAL_MID", f"MBL{b}", "CAL_ON", "CAL_B", SIZES["cal_switch"])
    found.append(Switch(f"B{b}_TIE", "pmos", f"B{b}_CAL_MID", "CAL_ON", "VDD", SIZES["cal_tie"][1]))
    return found


def mux_switches():
    return [one for b in range(BITS) for one in mux_bit(b)]


# WRITE DRIVER
WRITE_PORTS = ["WE", "WLEN", "CAL"] + [f"DIN{b}" for b in range(BITS)] + [f"MBL{b}" for b in range(BITS)] + ["VDD", "VSS"]


def write_gates():
    """MBL[b] is driven to DIN[b] while WE and WLEN are high and CAL is low, and floats otherwise."""
    # The NAND3 drives one inverter only, since its stack is slow into the enable line's wire. Each pull device's
    # gate comes from a NAND2 and an inverter, to keep stacked pMOS out of the write path.
    gates = [sized("CAL_B", "inv", ["CAL"], "CAL_B", "address_inverter"),
             sized("ENABLE_B", "nand3", ["WE", "WLEN", "CAL_B"], "ENABLE_B", "write_enable"),
             sized("ENABLE", "inv", ["ENABLE_B"], "ENABLE", "enable_line")]
    for b in range(BITS):
        gates.append(sized(f"B{b}_UP_B", "nand2", ["ENABLE", f"DIN{b}"], f"B{b}_UP_B", "pull_up_gate"))
        gates.append(sized(f"B{b}_DIN_B", "inv", [f"DIN{b}"], f"B{b}_DIN_B", "address_inverter"))
        gates.append(sized(f"B{b}_DOWN_B", "nand2", ["ENABLE", f"B{b}_DIN_B"], f"B{b}_DOWN_B", "pull_up_gate"))
        gates.append(sized(f"B{b}_DOWN", "inv", [f"B{b}_DOWN_B"], f"B{b}_DOWN", "pull_down_gate"))
    return gates


def write_switches():
    n, p = SIZES["write_pull"]
    return [one for b in range(BITS) for one in (Switch(f"B{b}_PULL_UP", "pmos", f"MBL{b}", f"B{b}_UP_B", "VDD", p),
                                                 Switch(f"B{b}_PULL_DOWN", "nmos", f"MBL{b}", f"B{b}_DOWN", "VSS", n))]


# NETLIST
def precharge_netlist():
    return subckt("precharge", PRECHARGE_PORTS, precharge_gates() + precharge_switches())


def mux_netlist():
    return subckt("column_mux", MUX_PORTS, mux_gates() + mux_switches())


def write_netlist():
    return subckt("write_driver", WRITE_PORTS, write_gates() + write_switches())
