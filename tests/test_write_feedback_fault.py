import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from oshen_tile.studies.common import run_bench

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "faults" / "write_feedback_kept.patch"


@pytest.fixture(scope="module")
def patched_netlist(tmp_path_factory):
    """The bit cell's netlist from a copy of the generator with the fault applied."""
    copy = tmp_path_factory.mktemp("fault")
    shutil.copytree(ROOT / "oshen_tile", copy / "oshen_tile", ignore=shutil.ignore_patterns("__pycache__"))
    applied = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(PATCH)], capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    written = subprocess.run(
        [sys.executable, "-c", "from oshen_tile.cells import bitcell; print(bitcell.netlist(), end='')"],
        cwd=copy, capture_output=True, text=True,
    )
    assert written.returncode == 0, written.stderr
    return written.stdout


def test_patch_says_it_is_a_test_bug():
    assert "deliberate test bug" in PATCH.read_text().splitlines()[0].lower()


def test_patch_holds_both_feedback_devices_on(patched_netlist):
    assert "XMNP Q VSS QI VDD sg13_lv_pmos" in patched_netlist
    assert "XMNN Q VVSS QI VSS sg13_lv_nmos" in patched_netlist


def test_patched_cell_gives_negative_unequal_margins(patched_netlist, tmp_path):
    # The fault must fail the wm1 row as a figure, not as an error: every sample is negative and they differ.
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    margins = [run_bench("write_sweep", "tt", seed, patched_netlist, tmp_path / f"s{seed}")[0]["wm1_mv"]
               for seed in (1, 2, 3)]
    assert all(value < 0 for value in margins), margins
    assert len(set(margins)) == len(margins), margins
