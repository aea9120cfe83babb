from pathlib import Path

import klayout.db as db
import pytest

from oshen_tile.studies import fill_coupling
from oshen_tile.studies.fill_coupling import CouplingError, capacitance, drawn_copy, loads, worst
from oshen_tile.tech import kit

ROOT = Path(__file__).resolve().parents[1]
TILE = ROOT / "build" / "gds" / "tile_16x16.gds"


# CAPACITANCE
def test_each_capacitor_counts_on_both_its_nets():
    found = capacitance("* title\nC0 bl0 a_1# 1e-15\nC1 vss BL0 2e-15\nX0 a b c d sg13_lv_nmos\n")
    assert found["bl0"] == pytest.approx(3e-15)
    assert found["a_1#"] == pytest.approx(1e-15)
    assert found["vss"] == pytest.approx(2e-15)


@pytest.mark.parametrize("text", ["C0 bl0 vss one\n", "C0 bl0\n", "* no capacitors\n", ""])
def test_garbled_or_empty_netlist_fails(text):
    with pytest.raises(CouplingError):
        capacitance(text)


def test_a_line_missing_from_either_extraction_fails():
    with pytest.raises(CouplingError, match="bl1"):
        loads({"bl0": 1e-15, "bl1": 1e-15}, {"bl0": 2e-15}, ["bl0", "bl1"])


@pytest.mark.parametrize("first, second", [(30.0, 31.0), (31.0, 30.0)])
def test_worst_line_is_the_greatest_with_fill_in_either_order(first, second):
    table = {"bl0": (25.0, first), "bl1": (25.0, second), "mbl0": (20.0, 40.0)}
    assert worst(table, "bl") == ("bl1" if second > first else "bl0")
    assert worst(table, "mbl") == "mbl0"


def test_worst_of_no_line_fails():
    with pytest.raises(CouplingError, match="no line"):
        worst({"mbl0": (1.0, 2.0)}, "bl")


# COPY
def test_copy_moves_the_metal_fill_to_drawing(tmp_path):
    assert TILE.is_file(), f"{TILE} is missing; make builds it"
    moved = drawn_copy(TILE, tmp_path / "copy.gds")
    layout = db.Layout()
    layout.read(str(tmp_path / "copy.gds"))
    cell = layout.cell("tile_16x16_fill")
    assert moved > 0
    assert cell.shapes(layout.layer(*kit.layer("Metal4", "filler"))).size() == 0
    assert cell.shapes(layout.layer(*kit.layer("Metal4", "drawing"))).size() > 0
    assert cell.shapes(layout.layer(*kit.layer("Activ", "filler"))).size() > 0


def test_copy_of_a_tile_without_fill_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("tile_16x16")
    layout.top_cell().write(str(tmp_path / "bare.gds"))
    with pytest.raises(CouplingError, match="no fill cell"):
        drawn_copy(tmp_path / "bare.gds", tmp_path / "copy.gds")


def test_missing_tile_fails(tmp_path):
    with pytest.raises(Exception):
        fill_coupling.drawn_copy(tmp_path / "none.gds", tmp_path / "copy.gds")
