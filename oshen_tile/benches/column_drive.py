import sys

from oshen_tile.benches import post
from oshen_tile.benches.drive import SETTLED_V, decode, fall_time, hold_current, measured, read_table, rise_time, settled

COLUMNS = 16
WORDS = 4
ADDRESS = ("v(addr0)", "v(addr1)")
INPUTS = (*ADDRESS, "v(we)", "v(wlen)")
OUTPUTS = tuple(f"v(wwl{column})" for column in range(COLUMNS))
EDGES = ("v(wwl15_15)", "i(vss_driver)", "i(vdd_driver)")
STATES = tuple((address, we, wlen) for address in range(WORDS) for we in (0, 1) for wlen in (0, 1))

# states of the loaded column 15, as (ADDR[1:0], WE, WLEN)
HOLD = (3, 0, 0)
WRITE = (3, 1, 1)
AFTER_WRITE = (2, 0, 0)


# FUNCTION TABLE
def expected(address, we, wlen):
    """Every output's level with ADDR[1:0] at address."""
    return {f"v(wwl{column})": int(bool(wlen and we and column % WORDS == address)) for column in range(COLUMNS)}


def state(bits):
    address = sum(bits[name] << index for index, name in enumerate(ADDRESS))
    return address, bits["v(we)"], bits["v(wlen)"]


# FIGURES
def figures(folder, supply):
    table = read_table(folder / "decode.txt", INPUTS + OUTPUTS)
    length, ends, errors = decode(table, supply, INPUTS, OUTPUTS, state, expected, STATES)
    for line in errors:
        print(f"column_drive: {line}", file=sys.stderr)

    edges = read_table(folder / "edges.txt", EDGES)
    times = edges["time"]
    steps = {key: (ends[key] - length, ends[key]) for key in (HOLD, WRITE, AFTER_WRITE)}
    wwl = edges["v(wwl15_15)"]
    high = measured("WWL high level", settled, times, wwl, steps[WRITE][1], SETTLED_V)
    return {
        "wwl_rise_ns": 1e9 * measured("WWL rise", rise_time, times, wwl, supply, *steps[WRITE]),
        "wwl_fall_ns": 1e9 * measured("WWL fall", fall_time, times, wwl, supply, *steps[AFTER_WRITE]),
        "wwl_high_mv": 1e3 * (supply - high),
        "decode_errors": len(errors),
        "i_hold_na": 1e9 * measured("hold current", hold_current, times, edges["i(vss_driver)"], steps[HOLD][1]),
        "i_supply_na": -1e9 * measured("supply current", hold_current, times, edges["i(vdd_driver)"], steps[HOLD][1]),
    }


def main():
    post("column_drive", figures)


if __name__ == "__main__":
    main()
