from oshen_tile.benches import BenchError, log_values, post

CODES = 16
NAMES = tuple(f"{side}_{code}" for code in range(CODES) for side in ("na", "nb"))


# RUN LOG
def read_log(path):
    """C(NA) and C(NB) in farads at each code, as two lists indexed by code."""
    raw = log_values(path, "bank", NAMES)
    na = [raw[f"na_{code}"] for code in range(CODES)]
    nb = [raw[f"nb_{code}"] for code in range(CODES)]
    bad = [f"{side}_{code}" for side, values in (("na", na), ("nb", nb))
           for code, value in enumerate(values) if value <= 0]
    if bad:
        raise BenchError(f"{path}: no positive capacitance at {', '.join(bad)}")
    return na, nb


# STEPS
def steps(na, nb):
    """The step of C(NA) - C(NB) from each code to the next."""
    if len(na) != CODES or len(nb) != CODES:
        raise BenchError(f"the bank needs {CODES} codes on each side, not {len(na)} and {len(nb)}")
    imbalance = [a - b for a, b in zip(na, nb)]
    return [second - first for first, second in zip(imbalance, imbalance[1:])]


def linearity(step_list):
    """Mean step, least step in LSB and largest |step / LSB - 1|.

    The LSB is the mean step's size, so a bank whose imbalance falls with the code has negative steps
    in LSB and a large DNL as well as a negative mean step.
    """
    mean = sum(step_list) / len(step_list)
    if mean == 0:
        raise BenchError("the imbalance is the same at code 0 and code 15, so the bank has no LSB")
    lsb = abs(mean)
    return mean, min(step_list) / lsb, max(abs(step / lsb - 1) for step in step_list)


def figures(log):
    na, nb = read_log(log)
    mean, least, dnl = linearity(steps(na, nb))
    return {
        "cap_step_ff": 1e15 * mean,
        "cap_step_min_lsb": least,
        "cap_dnl_max_lsb": dnl,
        "cap_range_ff": 1e15 * ((na[-1] - nb[-1]) - (na[0] - nb[0])),
        # An off unit still loads its node through its floating plate, so bit 0 gives the unit's on
        # capacitance less its off capacitance, taken on both nodes.
        "cap_unit_ff": 1e15 * ((na[1] - na[0]) + (nb[0] - nb[1])) / 2,
        "cap_load_max_ff": 1e15 * max(na + nb),
    }


def main():
    post("cap_bank", lambda folder, _: figures(folder / "run.log"), supply=False, digits=4)


if __name__ == "__main__":
    main()
