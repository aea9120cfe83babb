from oshen_tile.benches import BenchError, log_values, post

RATIO = 4
HELD = 1e-4
POINTS = {"": "V(IN)", "_half": "VDD / 2"}
NAMES = tuple(f"{name}{point}" for point in POINTS for name in ("v_in", "i_in", "i_out", "v_out"))


# RUN LOG
def read_log(path):
    """The mirror lines of one run: V(IN), both currents and V(OUT), at OUT = V(IN) and at OUT = VDD / 2."""
    return log_values(path, "mirror", NAMES)


# RATIO
def ratio_error(i_in, i_out):
    """I_OUT / (4 I_IN) - 1, in percent."""
    if not i_in > 0:
        raise BenchError(f"the reference carries {i_in:g} A, so the mirror has no ratio")
    return 100 * (i_out / (RATIO * i_in) - 1)


def check_held(point, v_out, target):
    if abs(v_out - target) > HELD:
        raise BenchError(f"OUT sat at {v_out:g} V, not at {POINTS[point]} = {target:g} V")


def figures(log, supply):
    raw = read_log(log)
    check_held("", raw["v_out"], raw["v_in"])
    check_held("_half", raw["v_out_half"], supply / 2)
    return {
        "ratio_error_pct": ratio_error(raw["i_in"], raw["i_out"]),
        "ratio_error_half_pct": ratio_error(raw["i_in_half"], raw["i_out_half"]),
        "vgs_mv": 1e3 * raw["v_in"],
        "i_out_ua": 1e6 * raw["i_out"],
    }


def main():
    post("mirror_ratio", lambda folder, supply: figures(folder / "run.log", supply), digits=4)


if __name__ == "__main__":
    main()
