from oshen_tile.benches import BenchError, log_values, post

HELD = 1e-4
OFFSET = 0.1
POINTS = {
    "": "V(IN)",
    "_more": f"{OFFSET:g} V more drain-source voltage than V(IN) gives",
    "_less": f"{OFFSET:g} V less drain-source voltage than V(IN) gives",
    "_half": "VDD / 2",
}
NAMES = ("ratio", "sense") + tuple(f"{name}{point}" for point in POINTS for name in ("v_in", "i_in", "i_out", "v_out"))


# RUN LOG
def read_log(path):
    """The mirror lines of one run: its ratio and sense, and V(IN), both currents and V(OUT) at each point of POINTS.

    Sense 1 is an nMOS mirror, whose OUT above V(IN) has the larger drain-source voltage, and -1 a pMOS one.
    """
    raw = log_values(path, "mirror", NAMES)
    if raw["ratio"] < 1 or raw["ratio"] != round(raw["ratio"]):
        raise BenchError(f"{path}: the deck gives the ratio {raw['ratio']:g}, which is no whole number of 1 or more")
    if raw["sense"] not in (1.0, -1.0):
        raise BenchError(f"{path}: the deck gives the sense {raw['sense']:g}, not 1 or -1")
    return raw


# RATIO
def ratio_error(i_in, i_out, ratio):
    """I_OUT / (ratio I_IN) - 1, in percent."""
    if not i_in > 0:
        raise BenchError(f"the reference carries {i_in:g} A, so the mirror has no ratio")
    return 100 * (i_out / (ratio * i_in) - 1)


# OUTPUT SLOPE
def output_slope(i_more, i_less, i_out):
    """The change of I_OUT over 0.2 V of drain-source voltage about V(IN), in percent of I_OUT at V(IN) per volt."""
    if not i_out > 0:
        raise BenchError(f"the output carries {i_out:g} A at OUT = V(IN), so the mirror has no slope")
    return 100 * (i_more - i_less) / (2 * OFFSET * i_out)


# HELD OUTPUT
def check_held(point, v_out, target):
    if abs(v_out - target) > HELD:
        raise BenchError(f"OUT sat at {v_out:g} V, not at {POINTS[point]} = {target:g} V")


def figures(log, supply):
    raw = read_log(log)
    ratio, sense = raw["ratio"], raw["sense"]
    check_held("", raw["v_out"], raw["v_in"])
    check_held("_more", raw["v_out_more"], raw["v_in_more"] + sense * OFFSET)
    check_held("_less", raw["v_out_less"], raw["v_in_less"] - sense * OFFSET)
    check_held("_half", raw["v_out_half"], supply / 2)
    return {
        "ratio_error_pct": ratio_error(raw["i_in"], raw["i_out"], ratio),
        "ratio_error_half_pct": ratio_error(raw["i_in_half"], raw["i_out_half"], ratio),
        "output_slope_pct_v": output_slope(raw["i_out_more"], raw["i_out_less"], raw["i_out"]),
        "vgs_mv": 1e3 * (raw["v_in"] if sense > 0 else supply - raw["v_in"]),
        "i_out_ua": 1e6 * raw["i_out"],
    }


def main():
    post("mirror_ratio", lambda folder, supply: figures(folder / "run.log", supply), digits=4)


if __name__ == "__main__":
    main()
