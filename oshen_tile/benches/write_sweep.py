from oshen_tile.benches import BenchError, log_values, post

TOP = 1.5
NAMES = ("pulse", "trip", "wm1_qpulse", "wm1_level", "wm1_at_supply", "wm0_qpulse", "wm0_level", "wm0_at_supply")


# RUN LOG
def read_log(path):
    """The raw write lines of one run: pulse, trip, and each margin's level and Q at the pulse's end."""
    return log_values(path, "write", NAMES, optional=("wm1_level", "wm0_level"))


# MARGINS
def margin(supply, level, qpulse, trip, data):
    """Write margin in volts: the supply less the least flipping WWL level.

    A cell that is still not written at the top level gives the supply less that level, less the
    shortfall of Q from inverter 1's switching point at the pulse's end, so the figure moves with mismatch.
    """
    if level is not None:
        if not 0 < level <= TOP:
            raise BenchError(f"flip level {level:g} V lies outside 0 to {TOP:g} V")
        return supply - level
    shortfall = trip - qpulse if data else qpulse - trip
    return supply - TOP - max(shortfall, 0.0)


def check_supply_run(supply, level, written):
    """The run at WWL = VDD must write exactly when the bisection's level lies at or below VDD."""
    if written not in (0.0, 1.0):
        raise BenchError(f"the run at WWL = VDD printed {written:g}, not 0 or 1")
    expected = level is not None and level <= supply
    if bool(written) != expected:
        found = "no flip level" if level is None else f"a flip level of {level:g} V"
        state = "writes" if written else "does not write"
        raise BenchError(f"the cell {state} at WWL = {supply:g} V but the bisection found {found}")


def figures(log, supply):
    raw = read_log(log)
    for name in ("wm1", "wm0"):
        try:
            check_supply_run(supply, raw[f"{name}_level"], raw[f"{name}_at_supply"])
        except BenchError as error:
            raise BenchError(f"{log}: {name}: {error}") from None
    return {
        "wm1_mv": 1e3 * margin(supply, raw["wm1_level"], raw["wm1_qpulse"], raw["trip"], 1),
        "wm0_mv": 1e3 * margin(supply, raw["wm0_level"], raw["wm0_qpulse"], raw["trip"], 0),
        "pulse_ns": 1e9 * raw["pulse"],
        "trip_mv": 1e3 * raw["trip"],
    }


def main():
    post("write_sweep", lambda folder, supply: figures(folder / "run.log", supply))


if __name__ == "__main__":
    main()
