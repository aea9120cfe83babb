from pathlib import Path

from oshen_tile.report import stale
from oshen_tile.studies import trim_reach

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "build" / "signoff" / "tile" / "netlists" / "sense_amp.spice"
BUILT = [ROOT / "build" / "gds", ROOT / "build" / "spice"]


def test_extracted_reach_matches_the_hand_figure(tmp_path):
    assert NETLIST.is_file(), f"{NETLIST} is missing; signoff run signoff/tile.toml writes it"
    assert not stale(NETLIST, BUILT), "the extracted sense_amp is older than the build; run signoff again"
    figures = trim_reach.compare(tmp_path, NETLIST.read_text())
    print(f"\nhand {figures['hand_mv']:.2f} mV, measured {figures['measured_mv']:.2f} mV, node {figures['node_ff']:.2f} fF")
    trim_reach.agreement(figures["measured_mv"], figures["hand_mv"])
