from oshen_tile.benches import BenchError, log_values, post

NAMES = ("offset", "vgs")


def figures(log, supply):
    raw = log_values(log, "pair", NAMES)
    if not 0 < raw["vgs"] < supply:
        raise BenchError(f"{log}: the gate level {raw['vgs']:g} V lies outside 0 to {supply:g} V, so a half does not conduct")
    return {"offset_mv": 1e3 * raw["offset"], "vgs_mv": 1e3 * raw["vgs"]}


def main():
    post("pair_offset", lambda folder, supply: figures(folder / "run.log", supply), digits=4)


if __name__ == "__main__":
    main()
