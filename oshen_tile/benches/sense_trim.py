from oshen_tile.benches import BenchError, log_values, post

JOBS = 6                       # the two bracketing codes, then codes 7, 8, 0 and 15
PINS = ("vdd", "vss", "inp", "inn", "sae", "trim0", "trim1", "trim2", "trim3")
NAMES = (("failed", "search_code", "lower_code", "trim_code", "offset", "rise_delay", "fall_delay", "held_low",
          "held_high", "held_last", "hold_level") + tuple(f"offset_{job}" for job in range(JOBS))
         + tuple(f"hold_{pin}" for pin in PINS))


def hold_current(raw):
    """Half the sum of every pin's current, since what enters at VDD leaves at VSS."""
    return sum(abs(raw[f"hold_{pin}"]) for pin in PINS) / 2


def settled(level, supply):
    """DOUT within 10% of a rail after the hold run, so the output latch draws no crowbar current."""
    return min(level, supply - level) <= 0.1 * supply


def output_errors(raw, supply):
    """DOUT read after each SAE pulse ends: low, then high, then low."""
    middle = supply / 2
    return sum((raw["held_low"] > middle, raw["held_high"] < middle, raw["held_last"] > middle))


def figures(log, supply):
    failed = log_values(log, "sense", ("failed",))["failed"]
    if failed != 0:
        raise BenchError(f"{log}: {failed:g} bisection brackets gave the same decision at both ends")
    raw = log_values(log, "sense", NAMES)
    lower = raw["lower_code"]
    if raw["trim_code"] not in (lower, lower + 1) or not 0 <= lower <= 14:
        raise BenchError(f"{log}: code {raw['trim_code']:g} does not bracket the search's result {raw['search_code']:g}")
    if raw["offset"] not in (raw["offset_0"], raw["offset_1"]):
        raise BenchError(f"{log}: the residual offset is neither bracketing code's")
    found = {
        "offset_mv": 1e3 * raw["offset"],
        "offset_untrimmed_mv": 1e3 * (raw["offset_2"] + raw["offset_3"]) / 2,
        "trim_code": int(raw["trim_code"]),
        "trim_reach_half_mv": 1e3 * (raw["offset_2"] - raw["offset_4"]) / 2,
        "trim_reach_mv": 1e3 * (raw["offset_5"] - raw["offset_4"]) / 2,
        "trim_step_mv": 1e3 * (raw["offset_1"] - raw["offset_0"]),
        "output_errors": output_errors(raw, supply),
    }
    # A DOUT edge missing from its pulse prints -1, and its read after the pulse counts as an error
    if raw["rise_delay"] > 0 and raw["fall_delay"] > 0:
        found["resolve_ns"] = 1e9 * max(raw["rise_delay"], raw["fall_delay"])
    if settled(raw["hold_level"], supply):
        found["i_hold_na"] = 1e9 * hold_current(raw)
    return found


def main():
    post("sense_trim", lambda folder, supply: figures(folder / "run.log", supply), digits=4)


if __name__ == "__main__":
    main()
