import sys
from pathlib import Path

from oshen_tile.benches import BenchError, environment, read_values

NAMES = ("offset", "vgs")


def figures(log, supply):
    path = Path(log)
    if not path.is_file():
        raise BenchError(f"run log {path} is missing")
    try:
        raw = read_values(path.read_text(), "pair", NAMES)
    except BenchError as error:
        raise BenchError(f"{path}: {error}") from None
    if not 0 < raw["vgs"] < supply:
        raise BenchError(f"{path}: the gate level {raw['vgs']:g} V lies outside 0 to {supply:g} V, so a half does not conduct")
    return {"offset_mv": 1e3 * raw["offset"], "vgs_mv": 1e3 * raw["vgs"]}


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        supply = float(environment("SIGNOFF_VDD"))
        for name, value in figures(folder / "run.log", supply).items():
            print(f"{name} = {value:.4f}")
    except (BenchError, ValueError) as error:
        sys.exit(f"pair_offset: {error}")


if __name__ == "__main__":
    main()
