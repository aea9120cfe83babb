from dataclasses import dataclass

from oshen_tile.cells.drivers import LENGTH, MODELS, RAILS, DriverError, gate

TRIM_BITS = 4
PORTS = ["INP", "INN", "SAE"] + [f"TRIM{b}" for b in range(TRIM_BITS)] + ["DOUT", "LATCH_P", "LATCH_N", "VDD", "VSS"]


# DEVICES
@dataclass(frozen=True)
class Device:
    """Fingers alike of one device; a dummy or a capacitor has drain and source on one net."""
    name: str
    kind: str                  # nmos or pmos
    drain: str
    gate: str
    source: str
    width: float               # um, one finger
    fingers: int
    length: float = LENGTH

    def devices(self):
        """(name, drain, gate, source, bulk, model, width, length) of every finger."""
        if self.kind not in MODELS:
            raise DriverError(f"{self.name}: no device kind {self.kind!r}")
        if isinstance(self.fingers, bool) or not isinstance(self.fingers, int) or self.fingers < 1:
            raise DriverError(f"{self.name}: fingers must be a whole number of 1 or more, not {self.fingers!r}")
        if self.width <= 0 or self.length <= 0:
            raise DriverError(f"{self.name}: width and length must be positive")
        return [(f"{self.name}_{index}", self.drain, self.gate, self.source, RAILS[self.kind], MODELS[self.kind],
                 self.width, self.length) for index in range(self.fingers)]


# SIZES
# finger width and length in um, and fingers
TAIL = (2.0, 0.13, 2)
INPUT = (2.0, 0.5, 4)                  # each side, drawn ABBA in units of two fingers
INPUT_DUMMIES = 2                      # one at each end of the pair's diffusion
LATCH_N = (1.0, 0.5, 4)
LATCH_P = (0.5, 0.5, 2)
RESET = (1.0, 0.13, 1)
UNIT = (0.28, 0.2)                     # trim unit capacitor
PLATE_DRIVER = (0.3, 0.3, 0.6, 1.2)    # nMOS and pMOS finger width of bit i's plate inverters

# finger width in um and fingers a device, nMOS then pMOS, every length 0.13 um
GATES = {
    "detect": ((0.3, 1), (0.6, 1)),
    "hold": ((0.3, 1), (0.5, 1)),
    "output": ((0.5, 1), (1.0, 1)),
}


# STRONGARM LATCH
def latch():
    """INP above INN discharges LATCH_P first."""
    width, length, fingers = INPUT
    dummies = [Device("INPUT_DUMMY", "nmos", "TAIL", "VSS", "TAIL", width, INPUT_DUMMIES, length)] if INPUT_DUMMIES else []
    return [
        Device("TAIL", "nmos", "TAIL", "SAE", "VSS", TAIL[0], TAIL[2], TAIL[1]),
        Device("INPUT_P", "nmos", "DRAIN_P", "INP", "TAIL", width, fingers, length),
        Device("INPUT_N", "nmos", "DRAIN_N", "INN", "TAIL", width, fingers, length),
    ] + dummies + [
        Device("LATCH_NP", "nmos", "LATCH_P", "LATCH_N", "DRAIN_P", LATCH_N[0], LATCH_N[2], LATCH_N[1]),
        Device("LATCH_NN", "nmos", "LATCH_N", "LATCH_P", "DRAIN_N", LATCH_N[0], LATCH_N[2], LATCH_N[1]),
        Device("LATCH_PP", "pmos", "LATCH_P", "LATCH_N", "VDD", LATCH_P[0], LATCH_P[2], LATCH_P[1]),
        Device("LATCH_PN", "pmos", "LATCH_N", "LATCH_P", "VDD", LATCH_P[0], LATCH_P[2], LATCH_P[1]),
    ] + [Device(f"RESET_{net}", "pmos", net, "SAE", "VDD", RESET[0], RESET[2], RESET[1])
         for net in ("LATCH_P", "LATCH_N", "DRAIN_P", "DRAIN_N")]


# TRIM BANK
def trim_bank(bits=tuple(range(TRIM_BITS))):
    """Bit i puts 2^i unit capacitors on each latch node, their plates driven in opposite senses by TRIMi.

    A unit whose plate is low adds its gate capacitance to the node, and one whose plate is high is off, so
    code k leaves 2k - 15 units between LATCH_P and LATCH_N. Every plate is driven, so no plate floats at a
    level that leakage and past reads set.
    """
    found = []
    for b in range(TRIM_BITS):
        found.append(gate(f"PLATE_P{b}", "inv", [f"TRIM{b}"], f"PLATE_P{b}", (PLATE_DRIVER[b], 1), (PLATE_DRIVER[b], 1)))
        found.append(gate(f"PLATE_N{b}", "inv", [f"PLATE_P{b}"], f"PLATE_N{b}", (PLATE_DRIVER[b], 1), (PLATE_DRIVER[b], 1)))
    for b in bits:
        for side in ("P", "N"):
            found.append(Device(f"UNIT_{side}{b}", "nmos", f"PLATE_{side}{b}", f"LATCH_{side}", f"PLATE_{side}{b}",
                                UNIT[0], 2 ** b, UNIT[1]))
    return found


# OUTPUT LATCH
def output_latch():
    """SET rises when LATCH_P falls and CLEAR when LATCH_N falls; the NOR latch holds DOUT while both are low."""
    return [
        gate("SET", "inv", ["LATCH_P"], "SET", *GATES["detect"]),
        gate("CLEAR", "inv", ["LATCH_N"], "CLEAR", *GATES["detect"]),
        gate("HOLD", "nor2", ["CLEAR", "HOLD_B"], "HOLD", *GATES["hold"]),
        gate("HOLD_B", "nor2", ["SET", "HOLD"], "HOLD_B", *GATES["hold"]),
        gate("DOUT", "inv", ["HOLD_B"], "DOUT", *GATES["output"]),
    ]


def parts():
    return latch() + trim_bank() + output_latch()


# NETLIST
def netlist():
    lines = [f".subckt sense_amp {' '.join(PORTS)}"]
    for part in parts():
        for found in part.devices():
            name, drain, gate_net, source, bulk, model, width = found[:7]
            length = found[7] if len(found) > 7 else LENGTH
            lines.append(f"X{name} {drain} {gate_net} {source} {bulk} {model} w={width:.3f}u l={length:.3f}u ng=1")
    lines.append(".ends sense_amp")
    return "\n".join(lines) + "\n"
