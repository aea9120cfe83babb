import pytest

from oshen_tile.cells import bitcell
from oshen_tile.tech import grids


def test_bit_cell_lines_sit_on_their_tracks():
    tracks = bitcell.routing()
    assert tracks.column_names == ["WWL", "BL"]
    assert tracks.row_names == ["WWLb", "WL", "VVSS"]
    assert list(tracks.abs2phy([1, 2])) == [bitcell.BL_COLUMN, bitcell.VVSS_LINE]
    assert str(tracks.vlayer[1][0]) == "Metal4"


def test_off_grid_line_is_refused():
    with pytest.raises(ValueError, match="off the 5 nm"):
        grids.routing("case", {"A": ("Metal2", 1002)}, {"B": ("Metal3", 1000)}, 4000, 3000)


def test_line_on_no_metal_is_refused():
    with pytest.raises(ValueError, match="no routing metal"):
        grids.routing("case", {"A": ("GatPoly", 1000)}, {"B": ("Metal3", 1000)}, 4000, 3000)


def test_grid_without_rows_is_refused():
    with pytest.raises(ValueError, match="at least one"):
        grids.routing("case", {"A": ("Metal2", 1000)}, {}, 4000, 3000)


def test_placement_grid_steps_by_five_nm():
    assert list(grids.placement().mn([100, 35])) == [20, 7]
    with pytest.raises(ValueError):
        grids.snap(1002)
