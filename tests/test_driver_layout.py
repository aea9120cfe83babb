from collections import Counter
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

from oshen_tile.cells import bitcell, build, driver_layout, drivers
from oshen_tile.cells.gate_rows import GatePlan, RowError
from oshen_tile.tech import kit
from oshen_tile.templates import loader

ROOT = Path(__file__).resolve().parents[1]
TEMPLATES = ROOT / "build" / "templates"
PITCH = bitcell.TOP - bitcell.BOTTOM
WIDTH = bitcell.RIGHT - bitcell.LEFT
LINES = {"WWLb": bitcell.WWLB_LINE, "WL": bitcell.WL_LINE, "VVSS": bitcell.VVSS_LINE}
ROW_INPUTS = drivers.ROW_ADDRESS + ["WE", "WLEN"]
COLUMN_INPUTS = drivers.COLUMN_ADDRESS + ["WE", "WLEN"]


@pytest.fixture(scope="module")
def templates():
    if not (TEMPLATES / "templates.json").is_file():
        pytest.fail(f"no templates in {TEMPLATES}; run make build/templates/templates.json")
    return loader.load(TEMPLATES)


@pytest.fixture(scope="module")
def written(templates, tmp_path_factory):
    folder = tmp_path_factory.mktemp("drivers")
    build.write_driver_layouts(templates, folder)
    found = {}
    for name in ("row_driver", "column_driver"):
        layout = db.Layout()
        layout.read(str(folder / "gds" / f"{name}.gds"))
        found[name] = layout
    return found


@pytest.fixture(scope="module")
def designs(templates):
    return {"row_driver": driver_layout.row_layout(templates), "column_driver": driver_layout.column_layout(templates)}


def labels(layout):
    """(text, layer name, x, y) of every label in the top cell."""
    names = {kit.layer(name, "text"): name for name in ("Metal1", "Metal2", "Metal3", "Metal4")}
    top = layout.top_cell()
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.append((shape.text.string, names.get((info.layer, info.datatype)), shape.text.x, shape.text.y))
    return found


def rects(design, layer):
    return [np.asarray(rect.xy) for rect in design.rects.values() if rect.layer[0] == layer]


def row_line_y(row, line):
    return row * PITCH + (PITCH - LINES[line] if row % 2 else LINES[line])


# BUILD
def test_both_blocks_are_written(written):
    for name, layout in written.items():
        assert layout.top_cell().name == name
        assert not layout.top_cell().bbox().empty()


def test_row_driver_sits_left_of_the_array_rows(written):
    box = written["row_driver"].top_cell().bbox()
    assert box.right == 0
    assert box.top <= drivers.ROWS * PITCH + 200 and box.bottom >= -200


def test_column_driver_sits_below_the_array_columns(written):
    box = written["column_driver"].top_cell().bbox()
    assert box.top <= 130
    assert box.right == drivers.COLUMNS * WIDTH


# PORTS
@pytest.mark.parametrize("name, ports", [("row_driver", drivers.ROW_PORTS), ("column_driver", drivers.COLUMN_PORTS)])
def test_every_port_is_labelled_once(written, name, ports):
    counts = Counter(text for text, *_ in labels(written[name]))
    assert counts == Counter(ports)


def test_row_driver_ports_are_on_their_metals(written):
    found = {text: (layer, x, y) for text, layer, x, y in labels(written["row_driver"])}
    for net in ROW_INPUTS:
        assert found[net][0] == "Metal2" and found[net][2] < 0
    for net in ("VDD", "VSS"):
        assert found[net][0] == "Metal2"
    for row in range(drivers.ROWS):
        for line in LINES:
            layer, x, y = found[f"{line}{row}"]
            assert layer == "Metal3" and -400 < x < 0
            assert y == row_line_y(row, line)


def test_column_driver_ports_are_on_their_metals(written):
    found = {text: (layer, x, y) for text, layer, x, y in labels(written["column_driver"])}
    bottom = min(y for _, _, _, y in labels(written["column_driver"]))
    for net in COLUMN_INPUTS:
        assert found[net][0] == "Metal2" and found[net][1] < 0 and found[net][2] == bottom
    for net in ("VDD", "VSS"):
        assert found[net][0] == "Metal1"
    for column in range(drivers.COLUMNS):
        layer, x, y = found[f"WWL{column}"]
        assert layer == "Metal2" and -400 < y < 0


# LINES
def test_row_lines_run_to_the_edge_at_the_cells_line_y(designs):
    reaching = [xy for xy in rects(designs["row_driver"], "Metal3") if xy[:, 0].max() == 0]
    centres = sorted(int(xy[:, 1].mean()) for xy in reaching)
    expected = sorted(row_line_y(row, line) for row in range(drivers.ROWS) for line in LINES)
    assert centres == expected
    assert all(xy[1, 1] - xy[0, 1] == 200 for xy in reaching)


def test_wwl_meets_the_top_edge_at_the_cells_column(designs):
    metal2 = rects(designs["column_driver"], "Metal2")
    reaching = sorted(int(xy[:, 0].mean()) for xy in metal2 if xy[:, 1].max() == 0)
    wwl = bitcell.WWL_COLUMN - bitcell.LEFT
    expected = [column * WIDTH + (WIDTH - wwl if column % 2 else wwl) for column in range(drivers.COLUMNS)]
    assert reaching == expected
    assert all(xy[1, 0] - xy[0, 0] == 200 for xy in metal2 if xy[:, 1].max() == 0)


# CHAINS
@pytest.mark.parametrize("name, gates", [("row_driver", drivers.row_gates()), ("column_driver", drivers.column_gates())])
def test_every_chain_is_drawn_as_its_gate(designs, name, gates):
    instances = designs[name].instances
    for one in gates:
        for kind, (width, _) in (("nmos", one.n), ("pmos", one.p)):
            letter = kind[0].upper()
            drawn = [instances.get(f"{one.name}_{letter}{index}") for index in range((len(one.chain(kind)) - 1) // 2)]
            assert all(drawn), f"{one.name} lacks {kind} fingers"
            assert f"{one.name}_{letter}{len(drawn)}" not in instances
            assert {finger.cellname for finger in drawn} == {f"{kind}_w{round(width * 1000)}_l130_ng1"}
            xs = [int(finger.xy[0]) for finger in drawn]
            steps = {b - a for a, b in zip(xs, xs[1:])}
            assert len(steps) <= 1 and steps <= {510, -510}, f"{one.name} {kind} fingers do not share contacts"


def test_no_subcircuit_is_multiplied():
    for text in (drivers.row_netlist(), drivers.column_netlist()):
        assert not any(" m=" in line for line in text.splitlines())


# LIMITS
def test_a_stack_too_tall_for_the_row_is_refused(templates):
    tall = drivers.gate("TALL", "nand3", ["A", "B", "C"], "Y", (1.0, 1), (0.5, 1))
    with pytest.raises(RowError, match="levels"):
        GatePlan(tall, templates, driver_layout.ROW)
