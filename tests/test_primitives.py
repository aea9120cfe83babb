import re
from pathlib import Path

import numpy as np
import pytest

from oshen_tile.primitives import gallery, rings
from oshen_tile.primitives.capacitors import capacitor_bank
from oshen_tile.primitives.rows import PrimitiveError, chain
from oshen_tile.primitives.transistors import common_centroid_pair, current_mirror, transistor_array
from oshen_tile.templates import loader

TEMPLATES = Path(__file__).resolve().parents[1] / "build" / "templates"


@pytest.fixture(scope="module")
def templates():
    if not (TEMPLATES / "templates.json").is_file():
        pytest.fail(f"no templates in {TEMPLATES}; run make build/templates/templates.json")
    return loader.load(TEMPLATES)


def devices(netlist):
    return [line.split() for line in netlist.splitlines() if line.startswith("X")]


def centre(design, prefix):
    """Mean template origin of the fingers whose instance names start with prefix."""
    points = [instance.xy for name, instance in design.instances.items() if re.fullmatch(rf"M{prefix}_\d+", name)]
    assert points, f"no fingers {prefix}"
    return np.mean(points, axis=0)


# SIZE LIMITS
@pytest.mark.parametrize("width", [0.295, 0.285, 0.145])
def test_unusable_finger_is_refused(width):
    with pytest.raises(PrimitiveError, match="probe"):
        transistor_array("probe", "nmos", width, 0.13)


@pytest.mark.parametrize("width", [0.29, 0.3, 0.305, 0.15])
def test_finger_at_the_limits_is_accepted(width):
    assert transistor_array("probe", "nmos", width, 0.13).variants()[0].w_nm == round(width * 1000)


def test_finger_under_the_contact_width_off_the_10_nm_step_gives_the_reason():
    with pytest.raises(PrimitiveError, match="under 0.3 um, must be a multiple of 10 nm"):
        transistor_array("probe", "pmos", 0.255, 0.13)


@pytest.mark.parametrize("length, accepted", [(0.125, False), (0.135, False), (0.13, True), (0.14, True)])
def test_length_limits(length, accepted):
    if accepted:
        transistor_array("probe", "nmos", 0.5, length)
    else:
        with pytest.raises(PrimitiveError):
            transistor_array("probe", "nmos", 0.5, length)


def test_unknown_device_type_is_refused():
    with pytest.raises(PrimitiveError, match="no device type 'nfet'"):
        transistor_array("probe", "nfet", 0.5, 0.13)


@pytest.mark.parametrize("keyword, value", [("fingers", 0), ("devices", 0), ("dummies", -1), ("fingers", 2.0), ("dummies", True)])
def test_counts_must_be_whole(keyword, value):
    with pytest.raises(PrimitiveError, match=f"{keyword}"):
        transistor_array("probe", "nmos", 0.5, 0.13, **{keyword: value})


def test_no_dummies_is_allowed():
    assert not [device for device in devices(transistor_array("probe", "nmos", 0.5, 0.13, dummies=0).netlist()) if "DUMMY" in device[0]]


def test_odd_fingers_of_several_devices_cannot_share_a_diffusion():
    with pytest.raises(PrimitiveError, match="even number of fingers each, not 3"):
        transistor_array("probe", "nmos", 0.5, 0.13, fingers=3, devices=2)
    transistor_array("probe", "nmos", 0.5, 0.13, fingers=2, devices=2)
    transistor_array("probe", "nmos", 0.5, 0.13, fingers=3, devices=2, shared=False)


@pytest.mark.parametrize("units, accepted", [(1, False), (2, True), (3, False), (4, True)])
def test_common_centroid_units_must_be_even(units, accepted):
    if accepted:
        common_centroid_pair("probe", "nmos", 0.5, 0.13, units=units)
    else:
        with pytest.raises(PrimitiveError, match="units"):
            common_centroid_pair("probe", "nmos", 0.5, 0.13, units=units)


@pytest.mark.parametrize("rows", [0, 3])
def test_common_centroid_rows_are_one_or_two(rows):
    with pytest.raises(PrimitiveError, match="one or two rows"):
        common_centroid_pair("probe", "nmos", 0.5, 0.13, rows=rows)


@pytest.mark.parametrize("bits, accepted", [(0, False), (1, True), (6, True), (7, False)])
def test_bank_bits(bits, accepted):
    if accepted:
        capacitor_bank("probe", bits=bits)
    else:
        with pytest.raises(PrimitiveError, match="bits"):
            capacitor_bank("probe", bits=bits)


@pytest.mark.parametrize("ratio, reference, accepted", [(1, 1, False), (3, 1, False), (2, 1, True), (1, 2, True), (3, 2, True)])
def test_mirror_needs_one_even_count_to_share_a_centre(ratio, reference, accepted):
    if accepted:
        current_mirror("probe", "nmos", 1.0, 1.0, ratio=ratio, reference=reference)
    else:
        with pytest.raises(PrimitiveError, match="cannot share a centre"):
            current_mirror("probe", "nmos", 1.0, 1.0, ratio=ratio, reference=reference)


@pytest.mark.parametrize("width, length, accepted", [(10.0, 1.0, True), (10.005, 1.0, False), (1.0, 10.0, True), (1.0, 10.01, False)])
def test_sizes_over_the_kit_maximum_are_refused(width, length, accepted):
    if accepted:
        transistor_array("probe", "pmos", width, length)
    else:
        with pytest.raises(PrimitiveError, match="over the kit's maximum"):
            transistor_array("probe", "pmos", width, length)


def test_mirror_ratio_must_be_whole():
    with pytest.raises(PrimitiveError, match="ratio"):
        current_mirror("probe", "nmos", 1.0, 1.0, ratio=0)
    with pytest.raises(PrimitiveError, match="ratio"):
        current_mirror("probe", "nmos", 1.0, 1.0, ratio=1.5)


def test_drains_of_two_devices_never_share_a_contact():
    with pytest.raises(PrimitiveError, match="meets the drain DA of another device"):
        chain("", ["A", "B"], {"A": ("DA", "GA"), "B": ("DB", "GB")}, "S", 1, "B")


# GUARD RING LIMITS
BOX = (0, 0, 2000, 1000)


@pytest.mark.parametrize("box", [(0, 0, 0, 1000), (0, 0, 2000, -5), (100, 0, 95, 1000), "box", (0, 0, 2000)])
def test_ring_that_cannot_close_is_refused(box):
    with pytest.raises(PrimitiveError, match="guard ring"):
        rings.ring("substrate", "VSS", box)


def test_smallest_box_closes():
    ring = rings.ring("substrate", "VSS", (0, 0, 5, 5))
    assert ring.inner == (-300, -300, 305, 305)


@pytest.mark.parametrize("width, accepted", [(295, False), (300, True)])
def test_ring_width_limit(width, accepted):
    if accepted:
        rings.ring("well", "VDD", BOX, width=width)
    else:
        with pytest.raises(PrimitiveError, match="cannot hold a contact"):
            rings.ring("well", "VDD", BOX, width=width)


@pytest.mark.parametrize("width, accepted", [(305, False), (310, True)])
def test_ring_width_keeps_its_centre_line_on_the_grid(width, accepted):
    if accepted:
        rings.ring("substrate", "VSS", BOX, width=width)
    else:
        with pytest.raises(PrimitiveError, match="multiple of 10 nm"):
            rings.ring("substrate", "VSS", BOX, width=width)


@pytest.mark.parametrize("clearance, accepted", [(205, False), (210, True)])
def test_ring_clearance_limit(clearance, accepted):
    if accepted:
        rings.ring("substrate", "VSS", BOX, clearance=clearance)
    else:
        with pytest.raises(PrimitiveError, match="under the active space"):
            rings.ring("substrate", "VSS", BOX, clearance=clearance)


def test_ring_off_the_grid_is_refused():
    with pytest.raises(PrimitiveError, match="manufacturing grid"):
        rings.ring("substrate", "VSS", (0, 0, 2002, 1000))


def test_unknown_ring_kind_is_refused():
    with pytest.raises(PrimitiveError, match="no guard ring kind"):
        rings.ring("deep", "VSS", BOX)


@pytest.mark.parametrize("box", [(0, 0, 5, 5), BOX, (0, 0, 20000, 300), (0, 0, 300, 20000)])
def test_ring_is_contacted_on_every_side(box):
    ring = rings.ring("substrate", "VSS", box)
    points = rings.contacts(ring)
    x0, y0, x1, y1 = ring.outer
    half = ring.width // 2
    for side, hit in {"bottom": lambda x, y: y == y0 + half, "top": lambda x, y: y == y1 - half,
                      "left": lambda x, y: x == x0 + half, "right": lambda x, y: x == x1 - half}.items():
        assert any(hit(x, y) for x, y in points), side
    for index, (x, y) in enumerate(points):
        for other in points[index + 1:]:
            assert max(abs(x - other[0]), abs(y - other[1])) >= rings.CONTACT_PITCH


# STRUCTURE
def test_common_centroid_one_row_shares_its_centre(templates):
    design = common_centroid_pair("probe", "nmos", 1.0, 0.26, units=4).layout(templates)
    assert np.allclose(centre(design, "A"), centre(design, "B"))


def test_common_centroid_two_rows_shares_its_centre(templates):
    design = common_centroid_pair("probe", "pmos", 0.5, 0.5, units=4, rows=2).layout(templates)
    rows = [(centre(design, f"R{row}A"), centre(design, f"R{row}B")) for row in (0, 1)]
    a = np.mean([row[0] for row in rows], axis=0)
    b = np.mean([row[1] for row in rows], axis=0)
    assert np.allclose(a, b)
    assert not np.allclose(rows[0][0], rows[0][1])


def test_mirror_holds_its_ratio_and_centre(templates):
    primitive = current_mirror("probe", "nmos", 1.0, 1.0, ratio=4)
    netlist = devices(primitive.netlist())
    reference = [device for device in netlist if device[2] == "IN" and "IN" in (device[1], device[3])]
    output = [device for device in netlist if "OUT" in (device[1], device[3])]
    assert (len(reference), len(output)) == (2, 8)
    design = primitive.layout(templates)
    assert np.allclose(centre(design, "R"), centre(design, "O"))


def test_bank_has_binary_units_and_switches():
    lines = devices(capacitor_bank("probe", bits=4).netlist())
    for side, node, control in (("A", "NA", "T"), ("B", "NB", "TB")):
        for bit in range(4):
            units = [line for line in lines if line[2] == node and line[1] == line[3] == f"P{side}{bit}"]
            switches = [line for line in lines if line[2] == f"{control}{bit}"]
            assert len(units) == len(switches) == 2 ** bit


def test_single_ended_bank_has_one_side():
    primitive = capacitor_bank("probe", bits=3, split=False)
    assert primitive.ports == ["NA", "T0", "T1", "T2", "VSS"]
    assert not [line for line in devices(primitive.netlist()) if "NB" in line]


def test_dummies_are_off_and_shorted():
    for line in devices(transistor_array("probe", "pmos", 0.5, 0.13, fingers=3, dummies=2).netlist()):
        if "DUMMY" in line[0]:
            assert line[2] == line[4] == "B" and line[1] == line[3]


@pytest.mark.parametrize("primitive", gallery.cells(), ids=lambda primitive: primitive.name)
def test_gallery_netlists_carry_no_multiplier(primitive):
    text = primitive.netlist()
    assert " m=" not in text
    assert text.startswith(f".subckt {primitive.name} {' '.join(primitive.ports)}\n")


@pytest.mark.parametrize("primitive", gallery.cells(), ids=lambda primitive: primitive.name)
def test_gallery_layouts_label_every_port(templates, primitive):
    design = primitive.layout(templates)
    labelled = {pin.netname for pin in design.pins.values()}
    assert labelled == set(primitive.ports)


def test_rows_of_pmos_share_one_well(templates):
    design = common_centroid_pair("probe", "pmos", 0.5, 0.5, units=4, rows=2, ring=False).layout(templates)
    assert sum(1 for rect in design.rects.values() if rect.layer[0] == "NWell") == 1


OUTSIDE = {"NWell", "pSD"}    # the ring's own well and implant overhang its Activ


@pytest.mark.parametrize("primitive", gallery.cells(), ids=lambda primitive: primitive.name)
def test_ring_encloses_everything(templates, primitive):
    design = primitive.layout(templates)
    activ = [np.asarray(rect.xy) for rect in design.rects.values() if rect.layer[0] == "Activ"]
    x0, y0 = np.min([box[0] for box in activ], axis=0)
    x1, y1 = np.max([box[1] for box in activ], axis=0)
    for rect in design.rects.values():
        if rect.layer[0] not in OUTSIDE:
            box = np.asarray(rect.xy)
            assert x0 <= box[0][0] and y0 <= box[0][1] and box[1][0] <= x1 and box[1][1] <= y1, rect.layer


def test_missing_template_is_refused(templates):
    primitive = transistor_array("probe", "nmos", 0.5, 0.13)
    partial = {name: template for name, template in templates.items() if name != primitive.variants()[0].name}
    with pytest.raises(ValueError, match="probe: no template nmos_w500_l130_ng1; cut it first"):
        primitive.layout(partial)
