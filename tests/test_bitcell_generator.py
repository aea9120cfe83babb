from pathlib import Path

import pytest

from oshen_tile.cells import bitcell, build
from oshen_tile.cells.bitcell import CellError, Drawing
from oshen_tile.studies.bitcell_sizing import SIZES
from oshen_tile.templates import loader
from oshen_tile.templates.loader import TemplateError

TEMPLATES = Path(__file__).resolve().parents[1] / "build" / "templates"
DEVICES = ("MP1", "MN1", "MP2", "MN2", "MNP", "MNN", "MAR", "MAW", "MDR")
PMOS = ("MP1", "MP2", "MNP")
PORTS = ("BL", "WL", "WWL", "WWLb", "VVSS", "Q", "QB", "VDD", "VSS")


@pytest.fixture(scope="module")
def templates():
    if not (TEMPLATES / "templates.json").is_file():
        pytest.fail(f"no templates in {TEMPLATES}; run make build/templates/templates.json")
    return loader.load(TEMPLATES)


def subcircuit(text, name):
    lines = text.splitlines()
    start = next(number for number, line in enumerate(lines) if line.startswith(f".subckt {name} "))
    end = lines.index(f".ends {name}")
    return lines[start].split()[2:], [line.split() for line in lines[start + 1:end]]


def size(fields, key):
    value = next(field for field in fields if field.startswith(f"{key}="))
    return float(value.removeprefix(f"{key}=").removesuffix("u"))


# NETLIST

def test_netlist_has_the_port_order():
    ports, _ = subcircuit(bitcell.netlist(), "bitcell_9t")
    assert tuple(ports) == PORTS


def test_netlist_has_the_nine_devices_at_their_sizes():
    _, devices = subcircuit(bitcell.netlist(), "bitcell_9t")
    found = {fields[0].removeprefix("X"): fields for fields in devices}
    assert sorted(found) == sorted(DEVICES)
    for name, fields in found.items():
        assert (size(fields, "w"), size(fields, "l")) == pytest.approx(SIZES[name]), name


def test_netlist_models_follow_the_device_kind():
    _, devices = subcircuit(bitcell.netlist(), "bitcell_9t")
    for fields in devices:
        name = fields[0].removeprefix("X")
        assert fields[5] == ("sg13_lv_pmos" if name in PMOS else "sg13_lv_nmos"), name


def test_array_netlist_names_four_cells():
    ports, cells = subcircuit(bitcell.netlist() + bitcell.array_netlist(), "bitcell_9t_2x2")
    assert len(ports) == len(set(ports)) == 12
    assert [fields[0] for fields in cells] == ["XC00", "XC01", "XC10", "XC11"]
    assert all(fields[-1] == "bitcell_9t" and len(fields) == len(PORTS) + 2 for fields in cells)


# LAYOUT

def test_layout_places_every_device_and_tap(templates):
    design = bitcell.layout(templates)
    assert set(design.instances) == set(DEVICES) | set(bitcell.TAPS)


@pytest.mark.parametrize("device", ["MDR", "TAPP"])
def test_missing_template_is_refused(templates, device):
    missing = bitcell.tap_name(device) if device in bitcell.TAPS else bitcell.variant_name(device)
    partial = {name: template for name, template in templates.items() if name != missing}
    with pytest.raises(CellError, match=f"bitcell_9t: no template {missing}; cut it first"):
        bitcell.layout(partial)


@pytest.mark.parametrize("box", [(1002, 0, 2000, 500), (0, 0, 2000, 503), (-2, 0, 2000, 500)])
def test_off_grid_rect_is_refused(box):
    with pytest.raises(ValueError, match=r"nm is off the 5 nm manufacturing grid"):
        Drawing("probe", {}).rect("Metal1", *box)


@pytest.mark.parametrize("box", [(1000, 0, 1000, 500), (0, 500, 1000, 500), (1000, 0, 0, 500)])
def test_rect_of_no_area_is_refused(box):
    with pytest.raises(CellError, match="probe: a Metal1 shape of no area"):
        Drawing("probe", {}).rect("Metal1", *box)


def test_rect_on_grid_is_drawn():
    drawing = Drawing("probe", {})
    drawing.rect("Metal1", 1005, 0, 2000, 500)
    assert drawing.count == 1


@pytest.mark.parametrize("origin", [(1002, 0), (0, -3)])
def test_off_grid_placement_is_refused(templates, origin):
    with pytest.raises(ValueError, match="nm is off the 5 nm manufacturing grid"):
        Drawing("probe", templates).place("MN1", bitcell.variant_name("MN1"), origin)


# BUILD

def test_build_without_templates_is_refused(tmp_path):
    with pytest.raises(TemplateError, match="no template index .*templates.json; run the template cutter first"):
        build.build(tmp_path)
    assert not (tmp_path / "gds").exists()


def test_device_drawn_on_the_wrong_nets_is_refused(monkeypatch):
    placement = dict(bitcell.PLACEMENT)
    origin, _, _ = placement["MAW"]
    placement["MAW"] = (origin, "Q", "BL")
    monkeypatch.setattr(bitcell, "PLACEMENT", placement)
    with pytest.raises(bitcell.CellError, match="MAW is drawn between Q and BL"):
        bitcell.check_topology()
