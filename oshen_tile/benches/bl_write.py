from oshen_tile.benches import post
from oshen_tile.benches.bitline import edges_of, entry
from oshen_tile.benches.drive import LOW, measured, read_table

COLUMNS = ("v(we)", "v(bl15_15)", "v(mbl3)")


# FIGURES
def figures(folder, supply):
    """The far end of column 15 within 10% of the data rail, from WE's edge: 0 first, then 1."""
    table = read_table(folder / "write.txt", COLUMNS)
    times, we, line = table["time"], table["v(we)"], table["v(bl15_15)"]
    starts = edges_of("WE", times, we, supply, True, 2)
    stops = edges_of("WE", times, we, supply, False, 2)
    band = LOW * supply
    settle = [measured("write of 0", entry, times, line, starts[0], stops[0], -band, band),
              measured("write of 1", entry, times, line, starts[1], stops[1], supply - band, supply + band)]
    return {"write_settle_ns": 1e9 * max(settle)}


def main():
    post("bl_write", figures)


if __name__ == "__main__":
    main()
