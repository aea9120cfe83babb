import re
from pathlib import Path

import klayout.db as db
import pytest

from oshen_tile import picture, tile
from oshen_tile.tile import TileError

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds"
SPICE = ROOT / "build" / "spice"


def labels(name):
    path = GDS / f"{name}.gds"
    assert path.is_file(), f"{path} is missing; make builds it"
    layout = db.Layout()
    layout.read(str(path))
    found = {}
    for index in layout.layer_indexes():
        for shape in layout.top_cell().shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text.string, []).append((shape.text.x, shape.text.y,
                                                                layout.get_info(index).datatype))
    return found


def only(found, net):
    assert len(found[net]) == 1, f"{net} is labelled {len(found[net])} times"
    return found[net][0][:2]


def subckt_ports(name):
    text = (SPICE / f"{name}.spice").read_text()
    match = re.search(rf"^\.subckt {name} (.*)$", text, re.M)
    assert match, f"no subcircuit {name} in its netlist"
    return match[1].split()


# NETLIST
def test_netlist_carries_every_port_once():
    header = tile.netlist().splitlines()[0].split()
    assert header[:2] == [".subckt", tile.NAME]
    assert header[2:] == tile.PORTS
    assert len(set(tile.PORTS)) == len(tile.PORTS)


def test_every_instance_matches_its_cell_ports():
    counts = {}
    for line in tile.netlist().splitlines()[1:-1]:
        words = line.split()
        cell = words[-1]
        counts[cell] = counts.get(cell, 0) + 1
        assert len(words) - 2 == len(subckt_ports(cell)), line
    assert counts == {"bitcell_9t": 256, "row_driver": 1, "column_driver": 1, "precharge": 1, "column_mux": 1,
                      "write_driver": 1, "sense_amp": 4}


def test_storage_nodes_are_the_tile_own_nets():
    text = tile.netlist()
    for row, column in ((0, 0), (15, 15), (3, 12)):
        assert f"Q_{row}_{column} QB_{row}_{column}" in text
    assert len(set(re.findall(r"\bQ_\d+_\d+\b", text))) == 256


# PLACES
def test_bitlines_meet_the_precharge_bitlines():
    found = labels("precharge")
    for column in range(tile.COLUMNS):
        assert only(found, f"BL{column}")[0] == tile.bl_x(column)


def test_array_repeats_the_two_by_two_array():
    found = labels("bitcell_9t_2x2")
    for column in (0, 1):
        x = only(found, f"BL{column}")[0] + tile.CELL_LEFT
        assert tile.bl_x(column) == x
    assert [tile.bit_place(row, column)[2] for row in (0, 1) for column in (0, 1)] == [
        db.Trans.R0, db.Trans.M90, db.Trans.M0, db.Trans.R180]


def test_row_lines_meet_the_row_driver():
    found = labels("row_driver")
    for row in (0, 1, 14, 15):
        pair = (row // 2) * 2 * tile.CELL_HEIGHT
        line = 1530 if row % 2 == 0 else 2 * tile.CELL_HEIGHT - 1530
        assert only(found, f"WL{row}")[1] == pair + line


# CELL PINS
@pytest.mark.parametrize("cell, pins, place", [
    ("row_driver", tile.ROW_DRIVER_PINS, "x"),
    ("column_driver", tile.COLUMN_DRIVER_PINS, "x"),
    ("precharge", tile.PRECHARGE_PINS, "y"),
    ("column_mux", tile.MUX_PINS, "y"),
    ("write_driver", tile.WRITE_PINS, "y"),
])
def test_pin_places_match_the_built_cells(cell, pins, place):
    found = labels(cell)
    edge = {"precharge": tile.PRECHARGE_PIN_X, "column_mux": tile.MUX_PIN_X, "write_driver": tile.WRITE_PIN_X}
    for net, value in pins.items():
        x, y = only(found, net)
        assert (x if place == "x" else y) == value, net
        if cell in edge:
            assert x == edge[cell], net
        if cell == "column_driver":
            assert y == tile.COLUMN_DRIVER_PIN_Y


def test_amplifier_vias_sit_on_their_columns():
    found = labels("sense_amp")
    for name, (x, y) in tile.AMP_PINS.items():
        label_x, label_y = only(found, name)
        assert x == label_x
        assert y in (label_y, label_y - 200), name


def test_data_inputs_leave_the_write_driver_where_labelled():
    found = labels("write_driver")
    for bit in range(tile.BITS):
        assert only(found, f"DIN{bit}") == (bit * tile.AMP_WIDTH + tile.DIN_X, tile.DIN_Y)


# TILE PINS
def test_every_port_is_a_pin_on_the_tile_edge():
    found = labels(tile.NAME)
    for net in tile.PORTS:
        assert net in found, f"{net} has no label"
        for x, y, _ in found[net]:
            edges = (abs(x - tile.LEFT_EDGE) <= 2000, abs(y - tile.BOTTOM_EDGE) <= 2000,
                     abs(x - tile.RIGHT_EDGE) <= 2000)
            assert any(edges), f"{net} is labelled at {x, y}, away from the edges"
    assert set(found) == set(tile.PORTS)


# REFUSED INPUTS
def test_missing_cell_is_refused(tmp_path):
    with pytest.raises(TileError, match="missing"):
        tile.read_cells(db.Layout(), tmp_path, ["bitcell_9t"])


def test_garbled_cell_is_refused(tmp_path):
    (tmp_path / "bitcell_9t.gds").write_bytes(b"not a layout")
    with pytest.raises(Exception):
        tile.read_cells(db.Layout(), tmp_path, ["bitcell_9t"])


def test_empty_box_and_upside_down_via_are_refused():
    layout = db.Layout()
    drawing = tile.Drawing(layout, layout.create_cell("scratch"))
    with pytest.raises(TileError, match="empty"):
        drawing.box("Metal2", 0, 0, 0, 100)
    with pytest.raises(TileError, match="no via"):
        drawing.via("Metal4", "Metal2", 0, 0)


# PICTURE
def test_picture_of_the_tile_stays_small(tmp_path):
    size = picture.draw(GDS / f"{tile.NAME}.gds", tmp_path / "tile.png")
    assert 10_000 < size <= picture.LIMIT


def test_picture_of_a_missing_layout_fails(tmp_path):
    with pytest.raises(picture.PictureError, match="missing"):
        picture.draw(tmp_path / "none.gds", tmp_path / "none.png")


def test_leakage_bench_drives_the_tile_ports():
    from oshen_tile.benches import leakage
    assert list(leakage.PORTS) == tile.PORTS
