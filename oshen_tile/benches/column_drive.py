from oshen_tile.benches import post
from oshen_tile.benches.drive import SETTLED_V, fall_time, hold_figures, measured, read_runs, rise_time, settled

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
    columns = (INPUTS, OUTPUTS, state, expected, STATES)
    edges, steps, errors = read_runs("column_drive", folder, supply, columns, EDGES, (HOLD, WRITE, AFTER_WRITE))
    times, wwl = edges["time"], edges["v(wwl15_15)"]
    high = measured("WWL high level", settled, times, wwl, steps[WRITE][1], SETTLED_V)
    return {
        "wwl_rise_ns": 1e9 * measured("WWL rise", rise_time, times, wwl, supply, *steps[WRITE]),
        "wwl_fall_ns": 1e9 * measured("WWL fall", fall_time, times, wwl, supply, *steps[AFTER_WRITE]),
        "wwl_high_mv": 1e3 * (supply - high),
        "decode_errors": errors,
        **hold_figures(edges, steps[HOLD][1]),
    }


def main():
    post("column_drive", figures)


if __name__ == "__main__":
    main()
