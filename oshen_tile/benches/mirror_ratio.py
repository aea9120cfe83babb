import sys
from pathlib import Path

from oshen_tile.benches import BenchError, environment, read_values

RATIO = 4
HELD = 1e-4
POINTS = {"": "V(IN)", "_half": "VDD / 2"}
NAMES = tuple(f"{name}{point}" for point in POINTS for name in ("v_in", "i_in", "i_out", "v_out"))


# RUN LOG
def read_log(path):
    """The mirror lines of one run: V(IN), both currents and V(OUT), at OUT = V(IN) and at OUT = VDD / 2."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"run log {path} is missing")
    try:
        return read_values(path.read_text(), "mirror", NAMES)
    except BenchError as error:
        raise BenchError(f"{path}: {error}") from None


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
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        supply = float(environment("SIGNOFF_VDD"))
        for name, value in figures(folder / "run.log", supply).items():
            print(f"{name} = {value:.4f}")
    except (BenchError, ValueError) as error:
        sys.exit(f"mirror_ratio: {error}")


if __name__ == "__main__":
    main()
