from oshen_tile.benches import BenchError, log_values, post

RATIO = 4
HELD = 1e-4
OFFSET = 0.1
POINTS = {
    "": "V(IN)",
    "_above": f"V(IN) + {OFFSET:g} V",
    "_below": f"V(IN) - {OFFSET:g} V",
    "_half": "VDD / 2",
}
NAMES = tuple(f"{name}{point}" for point in POINTS for name in ("v_in", "i_in", "i_out", "v_out"))


# RUN LOG
def read_log(path):
    """The mirror lines of one run: V(IN), both currents and V(OUT) at each point of POINTS."""
    return log_values(path, "mirror", NAMES)


# RATIO
def ratio_error(i_in, i_out):
    """I_OUT / (4 I_IN) - 1, in percent."""
    if not i_in > 0:
        raise BenchError(f"the reference carries {i_in:g} A, so the mirror has no ratio")
    return 100 * (i_out / (RATIO * i_in) - 1)


# OUTPUT SLOPE
def output_slope(i_above, i_below, i_out):
    """The change of I_OUT from OUT = V(IN) - 0.1 V to V(IN) + 0.1 V, in percent of I_OUT at V(IN) per volt."""
    if not i_out > 0:
        raise BenchError(f"the output carries {i_out:g} A at OUT = V(IN), so the mirror has no slope")
    return 100 * (i_above - i_below) / (2 * OFFSET * i_out)


# HELD OUTPUT
def check_held(point, v_out, target):
    if abs(v_out - target) > HELD:
        raise BenchError(f"OUT sat at {v_out:g} V, not at {POINTS[point]} = {target:g} V")


def figures(log, supply):
    raw = read_log(log)
    check_held("", raw["v_out"], raw["v_in"])
    check_held("_above", raw["v_out_above"], raw["v_in_above"] + OFFSET)
    check_held("_below", raw["v_out_below"], raw["v_in_below"] - OFFSET)
    check_held("_half", raw["v_out_half"], supply / 2)
    return {
        "ratio_error_pct": ratio_error(raw["i_in"], raw["i_out"]),
        "ratio_error_half_pct": ratio_error(raw["i_in_half"], raw["i_out_half"]),
        "output_slope_pct_v": output_slope(raw["i_out_above"], raw["i_out_below"], raw["i_out"]),
        "vgs_mv": 1e3 * raw["v_in"],
        "i_out_ua": 1e6 * raw["i_out"],
    }


def main():
    post("mirror_ratio", lambda folder, supply: figures(folder / "run.log", supply), digits=4)


if __name__ == "__main__":
    main()
