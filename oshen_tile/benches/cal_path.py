from oshen_tile.benches import BenchError, log_values, post
from oshen_tile.benches.bitline import edges_of, level
from oshen_tile.benches.drive import read_table, value_at

BITS = 4
LINES = tuple(f"v(mbl{b})" for b in range(BITS))
COLUMNS = ("v(cal)", "v(pre_b)", "v(vcal)") + LINES
# VCAL's three levels in calibration, from VREF = VDD - 100 mV
STEPS = (0.0, 0.02, -0.02)
VREF_BELOW = 0.1
# the pins by which each block's own current leaves it, as the bench's sources
PINS = {
    "precharge": ("vss_precharge",),
    "mux": ("vss_mux", "vvcal"),
    "write": ("vss_write",),
}
# each calibration step is read this long before it ends, clear of VCAL's next edge
MARGIN = 0.5e-9
# a read window starts this long after PRE_B rises, once the precharge has let go, and lasts 10 ns
DELAY = 2e-9
READ = 10e-9
# VCAL is taken to sit at its level within this much
LEVEL_V = 1e-3


def vcal_at(times, vcal, moment, expected):
    found = level("VCAL", times, vcal, moment)
    if abs(found - expected) > LEVEL_V:
        raise BenchError(f"VCAL is at {found:.4g} V at {moment * 1e9:g} ns, not at {expected:.4g} V")
    return found


def hold_currents(log):
    """Each block's hold current from the operating point, what leaves it at VSS and, for the multiplexer, at VCAL.

    Current that a block's VDD pin feeds into a bitline leaves at the cells' or the write driver's VSS, so it is
    booked there and not twice. A pin's current counts by its magnitude, whichever way it flows.
    """
    currents = log_values(log, "RESULT", [pin for pins in PINS.values() for pin in pins])
    return {f"{block}_hold_na": 1e9 * sum(abs(currents[pin]) for pin in pins) for block, pins in PINS.items()}


# FIGURES
def figures(folder, supply, log):
    """The largest gap between VCAL and a muxed line at the end of each of CAL's three steps, and the drift that
    the off VCAL switch adds to the precharged MBL3 in a 10 ns read window with VCAL 100 mV below the line."""
    table = read_table(folder / "cal.txt", COLUMNS)
    times, vcal = table["time"], table["v(vcal)"]
    (on,) = edges_of("CAL", times, table["v(cal)"], supply, True, 1)
    (off,) = edges_of("CAL", times, table["v(cal)"], supply, False, 1)
    vref = supply - VREF_BELOW
    step = (off - on) / len(STEPS)
    errors = []
    for index, offset in enumerate(STEPS):
        end = on + (index + 1) * step - MARGIN
        target = vcal_at(times, vcal, end, vref + offset)
        errors += [abs(target - level(f"{line} in calibration", times, table[line], end)) for line in LINES]

    precharged = edges_of("PRE_B", times, table["v(pre_b)"], supply, True, 2)
    if precharged[0] < off:
        raise BenchError(f"PRE_B rises at {precharged[0] * 1e9:g} ns, before CAL falls")
    drifts = []
    for moment, target in zip(precharged, (vref, supply)):
        start, stop = moment + DELAY, moment + DELAY + READ
        vcal_at(times, vcal, start, target)
        vcal_at(times, vcal, stop, target)
        drifts.append(value_at(times, table["v(mbl3)"], start) - value_at(times, table["v(mbl3)"], stop))
    return {"cal_error_mv": 1e3 * max(errors), "cal_leak_mv": 1e3 * abs(drifts[0] - drifts[1]), **hold_currents(log)}


def main():
    post("cal_path", lambda folder, supply: figures(folder, supply, folder / "run.log"), digits=4)


if __name__ == "__main__":
    main()
