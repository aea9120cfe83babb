import math

from oshen_tile.benches import BenchError, log_values, post

CODES = 16
TONES = {"": 100e6, "_fast": 2e9}
NAMES = tuple(f"tone{point}" for point in TONES) + tuple(
    f"{side}{point}_{code}" for point in TONES for code in range(CODES) for side in ("na", "nb"))


# RUN LOG
def read_log(path):
    """C(NA) and C(NB) in farads at each code, as two lists indexed by code, for each tone of TONES."""
    raw = log_values(path, "bank", NAMES)
    bank = {}
    for point, tone in TONES.items():
        found = raw[f"tone{point}"]
        if not math.isclose(found, tone, rel_tol=1e-6):
            raise BenchError(f"{path}: the run took tone{point} at {found:g} Hz, not {tone:g} Hz")
        bank[point] = tuple([raw[f"{side}{point}_{code}"] for code in range(CODES)] for side in ("na", "nb"))
    bad = [f"{side}{point}_{code}" for point, (na, nb) in bank.items() for side, values in (("na", na), ("nb", nb))
           for code, value in enumerate(values) if value <= 0]
    if bad:
        raise BenchError(f"{path}: no positive capacitance at {', '.join(bad)}")
    return bank


# STEPS
def imbalance(na, nb):
    """C(NA) - C(NB) at each code."""
    if len(na) != CODES or len(nb) != CODES:
        raise BenchError(f"the bank needs {CODES} codes on each side, not {len(na)} and {len(nb)}")
    return [a - b for a, b in zip(na, nb)]


def steps(na, nb):
    """The step of C(NA) - C(NB) from each code to the next."""
    values = imbalance(na, nb)
    return [second - first for first, second in zip(values, values[1:])]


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


def centre(na, nb, mean):
    """C(NA) - C(NB) midway between codes 7 and 8, over the mean step's size.

    A bank that splits its units evenly between NA and NB gives 0.
    """
    if mean == 0:
        raise BenchError("the mean step is zero, so the bank has no LSB")
    values = imbalance(na, nb)
    return (values[CODES // 2 - 1] + values[CODES // 2]) / 2 / abs(mean)


def figures(log):
    bank = read_log(log)
    na, nb = bank[""]
    mean, least, dnl = linearity(steps(na, nb))
    mean_fast, least_fast, _ = linearity(steps(*bank["_fast"]))
    return {
        "cap_step_ff": 1e15 * mean,
        "cap_step_min_lsb": least,
        "cap_dnl_max_lsb": dnl,
        "cap_centre_lsb": centre(na, nb, mean),
        "cap_range_ff": 1e15 * ((na[-1] - nb[-1]) - (na[0] - nb[0])),
        # An off unit still loads its node through its floating plate, so bit 0 gives the unit's on
        # capacitance less its off capacitance, taken on both nodes.
        "cap_unit_ff": 1e15 * ((na[1] - na[0]) + (nb[0] - nb[1])) / 2,
        "cap_load_max_ff": 1e15 * max(na + nb),
        "cap_step_min_fast_lsb": least_fast,
        "cap_step_fast_ratio": mean_fast / mean,
    }


def main():
    post("cap_bank", lambda folder, _: figures(folder / "run.log"), supply=False, digits=4)


if __name__ == "__main__":
    main()
