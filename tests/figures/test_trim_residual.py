from pathlib import Path

from oshen_tile.studies import trim_residual
from oshen_tile.studies.common import StudyError

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "build" / "signoff" / "tile" / "netlists" / "sense_amp.spice"


def test_residual_over_200_samples_meets_the_offset_rows():
    if not NETLIST.is_file():
        raise StudyError(f"{NETLIST} is missing; signoff run signoff/tile.toml writes it")
    prints, found = trim_residual.read(trim_residual.RESULTS)
    trim_residual.check(prints, found, NETLIST.read_text(), trim_residual.DECK.read_text())
    table = trim_residual.summary(found)
    print("\n" + trim_residual.report(table))
    assert not trim_residual.misses(table), f"|mean| + 3 sigma over {trim_residual.LIMIT:g} mV at {trim_residual.misses(table)}"
