from oshen_tile.benches import post
from oshen_tile.benches.drive import SETTLED_V, fall_time, hold_figures, measured, read_runs, rise_time, settled

ROWS = 16
ADDRESS = ("v(addr2)", "v(addr3)", "v(addr4)", "v(addr5)")
INPUTS = (*ADDRESS, "v(we)", "v(wlen)")
OUTPUTS = tuple(f"v({line}{row})" for line in ("wl", "wwlb", "vvss") for row in range(ROWS))
EDGES = ("v(wl15_15)", "v(wwlb15_15)", "v(vvss15_15)", "i(vss_driver)", "i(vdd_driver)")
STATES = tuple((address, we, wlen) for address in range(ROWS) for we in (0, 1) for wlen in (0, 1))

# states of the loaded row 15, as (ADDR[5:2], WE, WLEN)
HOLD = (15, 0, 0)
READ = (15, 0, 1)
WRITE = (15, 1, 1)
AFTER_READ = (15, 1, 0)
AFTER_WRITE = (14, 0, 0)


# FUNCTION TABLE
def expected(address, we, wlen):
    """Every output's level with ADDR[5:2] at address."""
    levels = {}
    for row in range(ROWS):
        selected = wlen and address == row
        levels[f"v(wl{row})"] = int(selected)
        levels[f"v(wwlb{row})"] = int(not (selected and we))
        levels[f"v(vvss{row})"] = int(not (selected and not we))
    return levels


def state(bits):
    address = sum(bits[name] << index for index, name in enumerate(ADDRESS))
    return address, bits["v(we)"], bits["v(wlen)"]


# FIGURES
def figures(folder, supply):
    columns = (INPUTS, OUTPUTS, state, expected, STATES)
    keys = (HOLD, READ, WRITE, AFTER_READ, AFTER_WRITE)
    edges, steps, errors = read_runs("row_drive", folder, supply, columns, EDGES, keys)
    times = edges["time"]
    wl, wwlb, vvss = edges["v(wl15_15)"], edges["v(wwlb15_15)"], edges["v(vvss15_15)"]
    # WL rises and falls in the read and in the write of row 15, and the slower edge is the figure
    rises = [measured(f"WL rise in state {key}", rise_time, times, wl, supply, *steps[key]) for key in (READ, WRITE)]
    falls = [measured(f"WL fall in state {key}", fall_time, times, wl, supply, *steps[key])
             for key in (AFTER_READ, AFTER_WRITE)]
    return {
        "wl_rise_ns": 1e9 * max(rises),
        "wl_fall_ns": 1e9 * max(falls),
        "vvss_drop_mv": 1e3 * measured("VVSS in the read", settled, times, vvss, steps[READ][1], SETTLED_V),
        "vvss_fall_ns": 1e9 * measured("VVSS fall", fall_time, times, vvss, supply, *steps[READ]),
        "vvss_rise_ns": 1e9 * measured("VVSS rise", rise_time, times, vvss, supply, *steps[AFTER_READ]),
        "wwlb_fall_ns": 1e9 * measured("WWLb fall", fall_time, times, wwlb, supply, *steps[WRITE]),
        "wwlb_rise_ns": 1e9 * measured("WWLb rise", rise_time, times, wwlb, supply, *steps[AFTER_WRITE]),
        "decode_errors": errors,
        **hold_figures(edges, steps[HOLD][1]),
    }


def main():
    post("row_drive", figures)


if __name__ == "__main__":
    main()
