from oshen_tile.benches import post
from oshen_tile.benches.bitline import edges_of, entry, level
from oshen_tile.benches.drive import measured, read_table

# within this much of VDD the bitline counts as precharged
PRECHARGED_V = 0.01
COLUMNS = ("v(pre_b)", "v(bl15_15)", "v(mbl3)")


# FIGURES
def figures(folder, supply):
    """The far end of column 15 from 0 to VDD - 10 mV after PRE_B falls, and the muxed line's loss at the end."""
    table = read_table(folder / "precharge.txt", COLUMNS)
    times = table["time"]
    (start,) = edges_of("PRE_B", times, table["v(pre_b)"], supply, False, 1)
    stop = times[-1]
    precharge = measured("precharge", entry, times, table["v(bl15_15)"], start, stop, supply - PRECHARGED_V,
                         float("inf"))
    return {"precharge_ns": 1e9 * precharge,
            "mux_loss_mv": 1e3 * (supply - level("MBL3 precharged", times, table["v(mbl3)"], stop))}


def main():
    post("bl_precharge", figures, digits=4)


if __name__ == "__main__":
    main()
