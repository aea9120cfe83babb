import math
import re
import statistics
from pathlib import Path

import pytest

from oshen_tile.benches import BenchError
from oshen_tile.benches.pair_offset import figures
from oshen_tile.primitives import gallery
from oshen_tile.studies import common

ROOT = Path(__file__).resolve().parents[1]
VDD = 0.8
LOG = """Circuit: * input offset of pair_n_abba at equal drain currents
pair offset = -0.00312
pair vgs = 0.4195
"""


def log(tmp_path, text=LOG):
    path = tmp_path / "run.log"
    path.write_text(text)
    return path


# POST SCRIPT
def test_log_reads_back_in_millivolts(tmp_path):
    assert figures(log(tmp_path), VDD) == pytest.approx({"offset_mv": -3.12, "vgs_mv": 419.5})


def test_missing_log_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        figures(tmp_path / "run.log", VDD)


@pytest.mark.parametrize("old, new, message", [
    ("pair vgs = 0.4195\n", "", "no vgs"),
    ("pair offset = -0.00312", "pair offset = -0.0031x", "unreadable"),
    ("pair offset = -0.00312", "pair offset = nan", "not finite"),
    ("pair vgs = 0.4195\n", "pair vgs = 0.4195\npair vgs = 0.4195\n", "twice"),
])
def test_garbled_log_fails(tmp_path, old, new, message):
    with pytest.raises(BenchError, match=message):
        figures(log(tmp_path, LOG.replace(old, new)), VDD)


@pytest.mark.parametrize("vgs, accepted", [(0.0, False), (0.0005, True), (0.7995, True), (0.8, False)])
def test_gate_level_must_lie_inside_the_supply(tmp_path, vgs, accepted):
    path = log(tmp_path, LOG.replace("0.4195", f"{vgs}"))
    if accepted:
        assert figures(path, VDD)["vgs_mv"] == pytest.approx(1e3 * vgs)
    else:
        with pytest.raises(BenchError, match="does not conduct"):
            figures(path, VDD)


# HAND CHECK
def mismatch_parameter(name):
    text = (common.models().parent / "sg13g2_moslv_mismatch.lib").read_text()
    match = re.search(rf"\.param\s+{name}\s*=\s*(\S+)", text)
    assert match, f"the kit's mismatch file defines no {name}"
    return float(match[1])


def test_offset_sigma_agrees_with_the_threshold_mismatch(tmp_path):
    """40 schematic samples at tt against sqrt(2) A_VT / sqrt(W L) of each half, from the kit's delvto parameter.

    The hand figure leaves out the mobility, width and length terms, which add under 5% at this bias.
    """
    pair = next(cell for cell in gallery.cells() if cell.name == "pair_n_abba")
    variant = pair.variants()[0]
    fingers = sum(1 for line in pair.netlist().splitlines() if re.match(r"XA_\d+ ", line))
    area = fingers * variant.w_nm * variant.l_nm * 1e-6
    hand = math.sqrt(2) * 1e3 * mismatch_parameter("sg13g2_lv_nmos_delvto_mm") / math.sqrt(area)

    netlist = (ROOT / "build" / "spice" / "pair_n_abba.spice").read_text()
    offsets = []
    for sample in range(1, 41):
        values, _ = common.run_bench("pair_offset", "tt", sample, netlist, tmp_path / f"sample{sample}")
        offsets.append(values["offset_mv"])
    assert statistics.stdev(offsets) == pytest.approx(hand, rel=0.35)
    assert abs(statistics.mean(offsets)) < 3 * hand / math.sqrt(len(offsets))
