from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from oshen_tile.cells import bitcell, build, periphery, periphery_layout
from oshen_tile.tech import kit
from oshen_tile.templates import loader

ROOT = Path(__file__).resolve().parents[1]
TEMPLATES = ROOT / "build" / "templates"
WIDTH = bitcell.RIGHT - bitcell.LEFT
SPAN = 4 * WIDTH
RIGHT = 16 * WIDTH
BL = bitcell.BL_COLUMN - bitcell.LEFT
CELLS = {
    "precharge": (periphery.PRECHARGE_PORTS, periphery.precharge_gates(), periphery.precharge_switches()),
    "column_mux": (periphery.MUX_PORTS, periphery.mux_gates(), periphery.mux_switches()),
    "write_driver": (periphery.WRITE_PORTS, periphery.write_gates(), periphery.write_switches()),
}
INPUTS = {"precharge": ["PRE_B", "CAL"], "column_mux": ["ADDR0", "ADDR1", "CAL", "VCAL"],
          "write_driver": ["WE", "WLEN", "CAL"]}
FRONT_END = ["Activ", "GatPoly", "pSD", "nSD", "NWell"]


@pytest.fixture(scope="module")
def templates():
    if not (TEMPLATES / "templates.json").is_file():
        pytest.fail(f"no templates in {TEMPLATES}; run make build/templates/templates.json")
    return loader.load(TEMPLATES)


@pytest.fixture(scope="module")
def written(templates, tmp_path_factory):
    folder = tmp_path_factory.mktemp("periphery")
    build.write_periphery_layouts(templates, folder)
    found = {}
    for name in CELLS:
        layout = db.Layout()
        layout.read(str(folder / "gds" / f"{name}.gds"))
        found[name] = layout
    return found


@pytest.fixture(scope="module")
def designs(templates):
    return {"precharge": periphery_layout.precharge_layout(templates),
            "column_mux": periphery_layout.mux_layout(templates),
            "write_driver": periphery_layout.write_layout(templates)}


def pins(layout):
    """Text to (layer name, pin box) for every pin of the top cell."""
    top = layout.top_cell()
    found = {}
    for name in ("Metal1", "Metal2", "Metal3", "Metal4"):
        texts = [shape.text for shape in top.shapes(layout.layer(*kit.layer(name, "text"))).each() if shape.is_text()]
        for shape in top.shapes(layout.layer(*kit.layer(name, "pin"))).each():
            for text in texts:
                if shape.bbox().contains(db.Point(text.x, text.y)):
                    found.setdefault(text.string, []).append((name, shape.bbox()))
    return found


def labels(layout):
    top = layout.top_cell()
    return [shape.text.string for index in layout.layer_indexes() for shape in top.shapes(index).each() if shape.is_text()]


def region(layout, name):
    top = layout.top_cell()
    return db.Region(top.begin_shapes_rec(layout.layer(*kit.layer(name))))


def metal4_lines(layout, x):
    """Merged Metal4 boxes centred on x."""
    return [box for box in (polygon.bbox() for polygon in region(layout, "Metal4").merged().each())
            if box.center().x == x]


def edges(layout):
    """Centres of the supply rails, which run the cell's width."""
    return sorted({box.center().y for box in (polygon.bbox() for polygon in region(layout, "Metal1").each())
                   if box.width() > RIGHT})


def bl_x(column):
    return column * WIDTH + (WIDTH - BL if column % 2 else BL)


# PORTS
@pytest.mark.parametrize("name", list(CELLS))
def test_every_port_is_labelled_once(written, name):
    assert Counter(labels(written[name])) == Counter(CELLS[name][0])


@pytest.mark.parametrize("name", list(CELLS))
def test_cells_end_at_the_arrays_right_edge(written, name):
    assert written[name].top_cell().bbox().right == RIGHT


@pytest.mark.parametrize("name", list(CELLS))
def test_inputs_are_metal2_on_the_left_edge(written, name):
    found = pins(written[name])
    left = written[name].top_cell().bbox().left
    for net in INPUTS[name]:
        ((layer, box),) = found[net]
        assert layer == "Metal2" and box.left == left
    for net in ("VDD", "VSS"):
        assert found[net][0][0] == "Metal1"


def test_precharge_bitlines_run_from_edge_to_edge(written):
    layout = written["precharge"]
    found = pins(layout)
    bottom = min(edges(layout))
    for column in range(16):
        ((layer, box),) = found[f"BL{column}"]
        assert layer == "Metal4" and box.center().x == bl_x(column) and box.top == 0
        assert any(line.top == 0 and line.bottom <= bottom for line in metal4_lines(layout, bl_x(column)))


def test_precharge_keeps_its_front_end_clear_of_the_upper_edge(written):
    layout = written["precharge"]
    for name in FRONT_END:
        shapes = region(layout, name)
        if not shapes.is_empty():
            assert shapes.bbox().top <= -1000, name


def test_multiplexer_takes_bitlines_at_the_top_and_gives_muxed_lines_at_the_bottom(written):
    layout = written["column_mux"]
    found = pins(layout)
    top, bottom = max(edges(layout)), min(edges(layout))
    assert top == 0
    for column in range(16):
        ((layer, box),) = found[f"BL{column}"]
        assert layer == "Metal4" and box.center().x == bl_x(column) and box.top == top
    for bit in range(4):
        ((layer, box),) = found[f"MBL{bit}"]
        assert layer == "Metal4" and box.bottom == bottom
        assert bit * SPAN < box.center().x < (bit + 1) * SPAN


def test_write_driver_takes_the_muxed_lines_at_the_same_x(written):
    mux, write = pins(written["column_mux"]), pins(written["write_driver"])
    bottom = min(edges(written["write_driver"]))
    for bit in range(4):
        ((layer, box),) = write[f"MBL{bit}"]
        x = mux[f"MBL{bit}"][0][1].center().x
        assert layer == "Metal4" and box.center().x == x and box.top == 0
        assert any(line.top == 0 and line.bottom <= bottom for line in metal4_lines(written["write_driver"], x))


def test_data_pins_sit_on_the_lower_edge_inside_their_bits(written):
    layout = written["write_driver"]
    found = pins(layout)
    bottom = layout.top_cell().bbox().bottom
    for bit in range(4):
        ((layer, box),) = found[f"DIN{bit}"]
        assert layer == "Metal2" and box.bottom == bottom
        assert bit * SPAN < box.left and box.right < (bit + 1) * SPAN


def test_cells_stack_on_shared_rails(written):
    heights = {name: edges(layout) for name, layout in written.items()}
    assert max(heights["column_mux"]) == 0 and max(heights["write_driver"]) == 0
    assert len(heights["column_mux"]) == 2 and len(heights["write_driver"]) == 2


# DEVICES
@pytest.mark.parametrize("name", list(CELLS))
def test_every_gate_is_drawn_finger_by_finger(designs, name):
    instances = designs[name].instances
    for one in CELLS[name][1]:
        for kind, (width, _) in (("nmos", one.n), ("pmos", one.p)):
            letter = kind[0].upper()
            count = (len(one.chain(kind)) - 1) // 2
            drawn = [instances.get(f"{one.name}_{letter}{index}") for index in range(count)]
            assert all(drawn), f"{one.name} lacks {kind} fingers"
            assert f"{one.name}_{letter}{count}" not in instances
            assert {finger.cellname for finger in drawn} == {f"{kind}_w{round(width * 1000)}_l130_ng1"}


@pytest.mark.parametrize("name", list(CELLS))
def test_every_switch_is_drawn_finger_by_finger(designs, name):
    instances = designs[name].instances
    for one in CELLS[name][2]:
        width, count = one.size
        drawn = [instances.get(f"{one.name}_{index}") for index in range(count)]
        assert all(drawn), f"{one.name} lacks fingers"
        assert f"{one.name}_{count}" not in instances
        assert {finger.cellname for finger in drawn} == {f"{one.kind}_w{round(width * 1000)}_l130_ng1"}


@pytest.mark.parametrize("name", list(CELLS))
def test_the_layout_holds_the_netlists_devices(designs, name):
    _, gates, switches = CELLS[name]
    wanted = Counter()
    for one in gates + switches:
        for *_, model, width in one.devices():
            wanted[f"{model.removeprefix('sg13_lv_')}_w{round(width * 1000)}_l130_ng1"] += 1
    drawn = Counter(instance.cellname for instance in designs[name].instances.values()
                    if not instance.cellname.startswith(("ptap", "ntap")))
    assert drawn == wanted


def test_no_periphery_device_is_multiplied():
    for text in (periphery.precharge_netlist(), periphery.mux_netlist(), periphery.write_netlist()):
        assert not any(" m=" in line for line in text.splitlines())
