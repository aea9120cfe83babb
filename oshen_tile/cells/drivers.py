from dataclasses import dataclass

ROWS = 16
COLUMNS = 16
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
RAILS = {"nmos": "VSS", "pmos": "VDD"}
LENGTH = 0.13


class DriverError(ValueError):
    pass


# GATES
@dataclass(frozen=True)
class Gate:
    """One CMOS gate: each input drives one nMOS and one pMOS device, each device of fingers alike."""
    name: str
    kind: str                  # inv, nand2, nand3 or nor2
    inputs: tuple
    output: str
    n: tuple                   # finger width in um, fingers a device
    p: tuple

    def chain(self, kind):
        """Contact and gate nets of the gate's diffusion, left to right: contact, gate, contact, ..."""
        rail = RAILS[kind]
        series = (kind == "nmos") == (self.kind in ("nand2", "nand3"))
        fingers = (self.n if kind == "nmos" else self.p)[1]
        if self.kind == "inv" or not series:
            return parallel(rail, self.inputs, self.output, fingers)
        return stacked(self.name, rail, self.inputs, self.output, fingers)

    def devices(self):
        """(name, drain, gate, source, bulk, model, width) of every finger, from the drawn chains."""
        found = []
        for kind in ("nmos", "pmos"):
            nets = self.chain(kind)
            width = (self.n if kind == "nmos" else self.p)[0]
            for index in range(1, len(nets), 2):
                found.append((f"{self.name}_{kind[0].upper()}{index // 2}", nets[index - 1], nets[index], nets[index + 1],
                              RAILS[kind], MODELS[kind], width))
        return found


INPUTS = {"inv": 1, "nand2": 2, "nand3": 3, "nor2": 2}


def parallel(rail, inputs, output, fingers):
    """Devices side by side between rail and output: contacts alternate rail and output, so neighbours share them."""
    nets = [rail]
    for net in inputs:
        for _ in range(fingers):
            nets += [net, output if nets[-1] == rail else rail]
    return nets


def stacked(name, rail, inputs, output, fingers):
    """A series stack, the first input nearest the output, folded back and forth once a finger."""
    nets = [rail]
    for unit in range(fingers):
        order = list(reversed(inputs)) if unit % 2 == 0 else list(inputs)
        for index, net in enumerate(order):
            last = index == len(order) - 1
            end = (output if unit % 2 == 0 else rail) if last else f"{name}_M{unit}_{index}"
            nets += [net, end]
    return nets


def gate(name, kind, inputs, output, n, p):
    if kind not in INPUTS:
        raise DriverError(f"{name}: no gate kind {kind!r}")
    if len(inputs) != INPUTS[kind]:
        raise DriverError(f"{name}: a {kind} takes {INPUTS[kind]} inputs, not {len(inputs)}")
    for width, fingers in (n, p):
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
            raise DriverError(f"{name}: fingers must be a whole number of 1 or more, not {fingers!r}")
        if width <= 0:
            raise DriverError(f"{name}: finger width must be positive, not {width!r}")
    return Gate(name, kind, tuple(inputs), output, n, p)


# SIZES
# finger width in um and fingers a device, nMOS then pMOS, every length 0.13 um
SIZES = {
    "address_inverter": ((0.30, 1), (0.50, 1)),
    "row_group": ((0.60, 1), (0.50, 1)),          # NAND3 of WLEN and two address bits
    "row_block": ((0.50, 1), (0.50, 1)),          # NAND2 of two address bits
    "predecode_line": ((0.50, 1), (1.00, 1)),     # inverters driving the lines through the slices
    "we_buffer": ((0.50, 1), (1.00, 1)),
    "row_select": ((0.50, 1), (0.50, 1)),         # NAND2 of the two lines, in each slice
    "select_inverter": ((0.30, 1), (0.50, 1)),
    "wl": ((0.50, 2), (0.70, 3)),
    "wwlb": ((0.75, 4), (0.50, 1)),
    "read_enable": ((0.30, 1), (0.60, 1)),        # NOR2 of the row's select bar and WE
    "vvss": ((2.00, 8), (1.00, 1)),
    "column_enable": ((0.50, 1), (0.50, 1)),
    "column_select": ((0.75, 2), (0.50, 1)),      # NAND3 of the enable and two address bits
    "wwl": ((0.50, 2), (1.00, 4)),
}


def sized(name, kind, inputs, output, size):
    n, p = SIZES[size]
    return gate(name, kind, inputs, output, n, p)


# ROW DRIVER
ROW_ADDRESS = ["ADDR2", "ADDR3", "ADDR4", "ADDR5"]
ROW_PORTS = (ROW_ADDRESS + ["WE", "WLEN"] + [f"WL{r}" for r in range(ROWS)] + [f"WWLb{r}" for r in range(ROWS)]
             + [f"VVSS{r}" for r in range(ROWS)] + ["VDD", "VSS"])


def bit(net, value):
    return net if value else f"{net}_B"


def row_predecoder():
    gates = [sized(f"INV_{net}", "inv", [net], f"{net}_B", "address_inverter") for net in ROW_ADDRESS]
    for group in range(4):
        inputs = ["WLEN", bit("ADDR3", group & 2), bit("ADDR2", group & 1)]
        gates.append(sized(f"GROUP{group}_B", "nand3", inputs, f"P{group}_B", "row_group"))
        gates.append(sized(f"GROUP{group}", "inv", [f"P{group}_B"], f"P{group}", "predecode_line"))
    for block in range(4):
        inputs = [bit("ADDR5", block & 2), bit("ADDR4", block & 1)]
        gates.append(sized(f"BLOCK{block}_B", "nand2", inputs, f"R{block}_B", "row_block"))
        gates.append(sized(f"BLOCK{block}", "inv", [f"R{block}_B"], f"R{block}", "predecode_line"))
    gates.append(sized("WE_B", "inv", ["WE"], "WE_B", "we_buffer"))
    gates.append(sized("WE_ROW", "inv", ["WE_B"], "WE_ROW", "we_buffer"))
    return gates


def row_slice(row):
    """Row r takes group line P(r mod 4) and block line R(r div 4)."""
    s = f"S{row}_"
    return [
        sized(f"{s}SELECT_B", "nand2", [f"P{row % 4}", f"R{row // 4}"], f"{s}SELECT_B", "row_select"),
        sized(f"{s}WL", "inv", [f"{s}SELECT_B"], f"WL{row}", "wl"),
        sized(f"{s}SELECT", "inv", [f"{s}SELECT_B"], f"{s}SELECT", "select_inverter"),
        sized(f"{s}WWLB", "nand2", [f"{s}SELECT", "WE_ROW"], f"WWLb{row}", "wwlb"),
        sized(f"{s}READ", "nor2", [f"{s}SELECT_B", "WE_ROW"], f"{s}READ", "read_enable"),
        sized(f"{s}VVSS", "inv", [f"{s}READ"], f"VVSS{row}", "vvss"),
    ]


def row_gates():
    return row_predecoder() + [g for row in range(ROWS) for g in row_slice(row)]


# COLUMN DRIVER
COLUMN_ADDRESS = ["ADDR0", "ADDR1"]
COLUMN_PORTS = COLUMN_ADDRESS + ["WE", "WLEN"] + [f"WWL{c}" for c in range(COLUMNS)] + ["VDD", "VSS"]


def column_predecoder():
    gates = [sized(f"INV_{net}", "inv", [net], f"{net}_B", "address_inverter") for net in COLUMN_ADDRESS]
    gates.append(sized("ENABLE_B", "nand2", ["WLEN", "WE"], "ENABLE_B", "column_enable"))
    gates.append(sized("ENABLE", "inv", ["ENABLE_B"], "ENABLE", "predecode_line"))
    for word in range(4):
        inputs = ["ENABLE", bit("ADDR1", word & 2), bit("ADDR0", word & 1)]
        gates.append(sized(f"WORD{word}_B", "nand3", inputs, f"W{word}_B", "column_select"))
    return gates


def column_slice(column):
    """Column c takes the word line of c mod 4, the word whose bits it holds."""
    return [sized(f"C{column}_WWL", "inv", [f"W{column % 4}_B"], f"WWL{column}", "wwl")]


def column_gates():
    return column_predecoder() + [g for column in range(COLUMNS) for g in column_slice(column)]


# NETLIST
def subckt(name, ports, gates):
    lines = [f".subckt {name} {' '.join(ports)}"]
    for one in gates:
        for device, drain, gate_net, source, bulk, model, width in one.devices():
            lines.append(f"X{device} {drain} {gate_net} {source} {bulk} {model} w={width:.3f}u l={LENGTH:.3f}u ng=1")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def row_netlist():
    return subckt("row_driver", ROW_PORTS, row_gates())


def column_netlist():
    return subckt("column_driver", COLUMN_PORTS, column_gates())
