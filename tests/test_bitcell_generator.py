import hashlib
import os
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from oshen_tile.cells import bitcell, build
from oshen_tile.cells.bitcell import SIZES, CellError
from oshen_tile.primitives.drawing import Drawing, LayoutError
from oshen_tile.tech import kit
from oshen_tile.templates import loader, variants
from oshen_tile.templates.loader import TemplateError

ROOT = Path(__file__).resolve().parents[1]
TEMPLATES = ROOT / "build" / "templates"
CUTTER = ROOT / "oshen_tile" / "templates" / "cut.py"
CELLS = ("bitcell_9t", "bitcell_9t_2x2")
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
    with pytest.raises(LayoutError, match=f"bitcell_9t: no template {missing}; cut it first"):
        bitcell.layout(partial)


@pytest.mark.parametrize("box", [(1002, 0, 2000, 500), (0, 0, 2000, 503), (-2, 0, 2000, 500)])
def test_off_grid_rect_is_refused(box):
    with pytest.raises(ValueError, match=r"nm is off the 5 nm manufacturing grid"):
        Drawing("probe", {}).rect("Metal1", *box)


@pytest.mark.parametrize("box", [(1000, 0, 1000, 500), (0, 500, 1000, 500), (1000, 0, 0, 500)])
def test_rect_of_no_area_is_refused(box):
    with pytest.raises(LayoutError, match="probe: a Metal1 shape of no area"):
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


# SIZES

DIGESTS = Path(__file__).parent / "cases" / "bitcell" / "default_layout.sha256"
KLAYOUT_PATH = Path(kit.klayout_folder())
WIDE_READ_DRIVER = dict(SIZES, MDR=(0.26, 0.13))


def shape_digest(path):
    """Hash of every flattened shape and label of a GDS, layer by layer."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    top.flatten(True)
    lines = []
    for index in sorted(layout.layer_indexes(), key=lambda index: (layout.get_info(index).layer, layout.get_info(index).datatype)):
        info = layout.get_info(index)
        shapes = []
        for shape in top.shapes(index).each():
            shapes.append(f"text {shape.text_string} {shape.text_pos}" if shape.is_text() else str(shape.polygon))
        lines += [f"{info.layer}/{info.datatype} {shape}" for shape in sorted(shapes)]
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()


def recorded_digests():
    rows = [line.split() for line in DIGESTS.read_text().splitlines() if line.strip() and not line.startswith("#")]
    return {cell: digest for cell, digest in rows}


def cut(sizes, folder):
    """Templates for a size set, cut by the project's cutter into folder."""
    folder.mkdir(parents=True, exist_ok=True)
    variants.write(bitcell.variants(sizes), folder / "variants.json", kit.rules())
    subprocess.run(["klayout", "-zz", "-rd", f"variants={folder / 'variants.json'}", "-rd", f"out={folder}",
                    "-r", str(CUTTER)], check=True, capture_output=True, env={**os.environ, "KLAYOUT_PATH": str(KLAYOUT_PATH)})
    return loader.load(folder)


def test_default_draws_the_recorded_layout(templates, tmp_path):
    build.write_cells(templates, tmp_path)
    assert {cell: shape_digest(tmp_path / "gds" / f"{cell}.gds") for cell in CELLS} == recorded_digests()


def test_signed_off_sizes_given_draw_the_default(templates, tmp_path):
    build.write_cells(templates, tmp_path, dict(SIZES))
    assert {cell: shape_digest(tmp_path / "gds" / f"{cell}.gds") for cell in CELLS} == recorded_digests()


def test_wider_read_driver_reaches_netlist_and_layout(tmp_path):
    _, devices = subcircuit(bitcell.netlist(WIDE_READ_DRIVER), "bitcell_9t")
    found = {fields[0].removeprefix("X"): fields for fields in devices}
    assert (size(found["MDR"], "w"), size(found["MDR"], "l")) == pytest.approx((0.26, 0.13))
    assert "nmos_w260_l130_ng1" in {variant.name for variant in bitcell.variants(WIDE_READ_DRIVER)}

    templates = cut(WIDE_READ_DRIVER, tmp_path / "templates")
    assert bitcell.layout(templates, WIDE_READ_DRIVER).instances["MDR"].cellname == "nmos_w260_l130_ng1"
    build.write_cells(templates, tmp_path, WIDE_READ_DRIVER)
    assert shape_digest(tmp_path / "gds" / "bitcell_9t.gds") != recorded_digests()["bitcell_9t"]


# The frame has no room for this set: see plan:miss:bitcell_long_access on signoff/pending.
@pytest.mark.xfail(strict=True, raises=CellError, reason="the packed nMOS chain leaves MAR no room to lengthen")
def test_long_access_reaches_netlist():
    _, devices = subcircuit(bitcell.netlist(dict(SIZES, MAR=(0.60, 0.50))), "bitcell_9t")
    found = {fields[0].removeprefix("X"): fields for fields in devices}
    assert size(found["MAR"], "l") == pytest.approx(0.50)


@pytest.mark.parametrize("name, change, message", [
    ("MAR", (0.60, 0.27), "MAR length 0.27 um does not fit its slot, which holds exactly 0.26 um"),
    ("MAR", (0.60, 0.25), "MAR length 0.25 um does not fit its slot, which holds exactly 0.26 um"),
    ("MDR", (0.27, 0.13), "MDR width 0.27 um does not fit its slot, which holds 0.15 to 0.26 um"),
    ("MDR", (0.15, 0.14), "MDR length 0.14 um does not fit its slot, which holds exactly 0.13 um"),
    ("MN1", (0.60, 0.49), "MN1 length 0.49 um does not fit its slot, which holds exactly 0.5 um"),
    ("MDR", (0.145, 0.13), "MDR has no drawable size"),
    ("MDR", (0.255, 0.13), "must be a multiple of 10 nm"),
    ("MDR", ("0.2u", 0.13), "MDR has no drawable size"),
    ("MDR", (0.2,), "MDR has no drawable size"),
])
def test_size_past_its_slot_is_refused(name, change, message):
    sizes = dict(SIZES, **{name: change})
    with pytest.raises(CellError, match=re.escape(message)):
        bitcell.netlist(sizes)
    with pytest.raises(CellError, match=re.escape(message)):
        bitcell.variants(sizes)


def test_widest_read_driver_is_accepted():
    assert "w=0.260u" in bitcell.netlist(WIDE_READ_DRIVER)


def test_layout_refuses_a_size_past_its_slot(templates):
    with pytest.raises(CellError, match="MDR width 0.27 um does not fit"):
        bitcell.layout(templates, dict(SIZES, MDR=(0.27, 0.13)))


def test_missing_device_is_refused():
    sizes = {name: size for name, size in SIZES.items() if name != "MNN"}
    with pytest.raises(CellError, match="no size for MNN"):
        bitcell.netlist(sizes)


def test_unknown_device_is_refused():
    with pytest.raises(CellError, match="no device MX1 in the cell"):
        bitcell.netlist(dict(SIZES, MX1=(0.15, 0.13)))
