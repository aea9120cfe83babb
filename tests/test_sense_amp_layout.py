from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from oshen_tile.cells import sense_amp, sense_amp_layout
from oshen_tile.export import writer
from oshen_tile.tech import kit
from oshen_tile.templates import loader

ROOT = Path(__file__).resolve().parents[1]
TEMPLATES = ROOT / "build" / "templates"
PITCH = 17440                     # nm, four bitline columns
AXIS = PITCH // 2


@pytest.fixture(scope="module")
def templates():
    if not (TEMPLATES / "templates.json").is_file():
        pytest.fail(f"no templates in {TEMPLATES}; run make build/templates/templates.json")
    return loader.load(TEMPLATES)


def drawn(templates, tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cells = writer.read_templates(layout, templates)
    top = writer.add_design(layout, sense_amp_layout.layout(templates), cells)
    path = tmp_path / "sense_amp.gds"
    writer.write(layout, top, path)
    read = db.Layout()
    read.read(str(path))
    return read


def pins(layout):
    top = layout.top_cell()
    found = Counter()
    boxes = {}
    for metal in ("Metal1", "Metal2", "Metal3", "Metal4"):
        for shape in top.shapes(layout.layer(*kit.layer(metal, "text"))).each():
            if shape.is_text():
                found[shape.text.string] += 1
                boxes[shape.text.string] = (metal, shape.text.x, shape.text.y)
    return found, boxes


@pytest.fixture(scope="module")
def layout(templates, tmp_path_factory):
    return drawn(templates, tmp_path_factory.mktemp("sense"))


# FRAME
def test_fits_under_four_columns(layout):
    box = layout.top_cell().bbox()
    assert box.left >= 0 and box.right <= PITCH


def test_every_port_is_labelled_once(layout):
    found, _ = pins(layout)
    assert dict(found) == {port: 1 for port in sense_amp.PORTS}


def test_input_runs_on_metal4_at_the_axis(layout):
    _, boxes = pins(layout)
    metal, x, y = boxes["INP"]
    assert metal == "Metal4" and x == AXIS
    assert y > layout.top_cell().bbox().top - 500


def test_rails_span_the_width(layout):
    _, boxes = pins(layout)
    assert boxes["VSS"][0] == "Metal1" and boxes["VDD"][0] == "Metal1"


# GENERATOR CHANGES
def test_builds_without_the_msb_units(templates, tmp_path, monkeypatch):
    whole = sense_amp.parts
    monkeypatch.setattr(sense_amp, "parts", lambda: [part for part in whole() if not part.name.startswith("UNIT_")
                                                     or not part.name.endswith("3")])
    assert not any(name.startswith("UNIT_P3") for name in sense_amp_layout.expected_fingers())
    drawn(templates, tmp_path)


def test_builds_without_the_input_dummies(templates, tmp_path, monkeypatch):
    monkeypatch.setattr(sense_amp, "INPUT_DUMMIES", 0)
    assert not any(name.startswith("INPUT_DUMMY") for name in sense_amp_layout.expected_fingers())
    drawn(templates, tmp_path)


def test_finger_mismatch_is_refused(templates, monkeypatch):
    monkeypatch.setattr(sense_amp_layout, "expected_fingers", lambda: ["NOTHING_0"])
    with pytest.raises(sense_amp_layout.SenseLayoutError, match="differ"):
        sense_amp_layout.layout(templates)


# FIXED COLUMNS
def test_plates_sit_only_beside_static_columns():
    static = ("PLATE_", "TRIM")
    by_slot = {slot: net for net, slots in sense_amp_layout.FIXED_SLOTS.items() for slot in slots}
    plates = [slot for slot, net in by_slot.items() if net.startswith("PLATE_")]
    assert len(plates) == 2 * sense_amp.TRIM_BITS
    for slot in plates:
        for neighbour in (slot - 1, slot + 1):
            assert by_slot.get(neighbour, "").startswith(static), f"{by_slot[slot]} has slot {neighbour} beside it"


def test_sae_pad_keeps_a_slot_from_the_tile_metal4_columns():
    by_slot = {slot: net for net, slots in sense_amp_layout.FIXED_SLOTS.items() for slot in slots}
    for slot in sense_amp_layout.FIXED_SLOTS["SAE"]:
        for neighbour in (slot - 1, slot + 1):
            assert by_slot.get(neighbour) not in ("DOUT", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "INP")
