import json
import shutil
from pathlib import Path

import pytest

from oshen_tile.tech import kit
from oshen_tile.templates import loader
from oshen_tile.templates.loader import TemplateError, load
from oshen_tile.templates.variants import VariantError, check, device

CASES = Path(__file__).parent / "cases" / "templates"


def accepted(pcell, w_um, l_um, ng=1):
    variant = device(pcell, w_um, l_um, ng)
    return check(variant, kit.rules()) == variant


def refused(message, pcell, w_um, l_um, ng=1):
    with pytest.raises(VariantError, match=message):
        check(device(pcell, w_um, l_um, ng), kit.rules())


def minimum_nm(name):
    return round(kit.rules()[name] * 1000)


# FINGER STEP

@pytest.mark.parametrize("w_um, ng", [(0.295, 1), (0.59, 2)])
def test_narrow_finger_off_10nm_is_refused(w_um, ng):
    refused("multiple of 10 nm", "nmos", w_um, 0.13, ng)


@pytest.mark.parametrize("w_um, ng", [(0.29, 1), (0.30, 1), (0.58, 2)])
def test_narrow_finger_on_10nm_is_accepted(w_um, ng):
    assert accepted("nmos", w_um, 0.13, ng)


# KIT MINIMUM SIZES

@pytest.mark.parametrize("pcell", ["nmos", "pmos"])
def test_width_under_the_minimum_is_refused(pcell):
    least = minimum_nm(f"{pcell}_minW")
    refused("finger width .* under the kit's minimum", pcell, (least - 5) / 1000, 0.13)
    assert accepted(pcell, least / 1000, 0.13)


@pytest.mark.parametrize("pcell", ["nmos", "pmos"])
def test_length_under_the_minimum_is_refused(pcell):
    least = minimum_nm(f"{pcell}_minL")
    refused("length .* under the kit's minimum", pcell, 0.3, (least - 5) / 1000)
    assert accepted(pcell, 0.3, least / 1000)


# GRID AND NAMES

@pytest.mark.parametrize("w_um, l_um", [(0.3025, 0.13), (0.3, 0.1325)])
def test_off_grid_size_is_refused(w_um, l_um):
    with pytest.raises(VariantError, match="off the 5 nm grid"):
        device("nmos", w_um, l_um)


def test_on_grid_size_is_accepted():
    assert accepted("nmos", 0.305, 0.135)


def test_unknown_pcell_is_refused():
    with pytest.raises(VariantError, match="no template can be cut from the PCell 'nokit_mos'"):
        check(device("nokit_mos", 0.3, 0.13), kit.rules())


# LOADER

def case(name, tmp_path, gds=True):
    folder = tmp_path / name
    shutil.copytree(CASES / name, folder)
    if gds:
        (folder / "templates.gds").write_bytes(b"")
    return folder


def test_good_index_loads(tmp_path):
    templates = load(case("good", tmp_path))
    assert set(templates) == {"nmos_w150_l130_ng1"}
    assert set(templates["nmos_w150_l130_ng1"].pins()) == {"D", "G", "S"}


def test_missing_index_is_refused(tmp_path):
    with pytest.raises(TemplateError, match="no template index .*templates.json"):
        load(tmp_path)


def test_garbled_index_is_refused(tmp_path):
    with pytest.raises(TemplateError, match="is not valid JSON"):
        load(case("garbled", tmp_path))


def test_missing_layout_is_refused(tmp_path):
    with pytest.raises(TemplateError, match="missing.gds is missing"):
        load(case("missing_gds", tmp_path))


def test_box_with_no_area_is_refused(tmp_path):
    with pytest.raises(TemplateError, match=r"the box \[\[150, -105\], \[150, 405\]\] has no area"):
        load(case("flat_box", tmp_path))


def test_box_one_nm_wide_is_accepted(tmp_path):
    folder = case("good", tmp_path)
    index = folder / "templates.json"
    table = json.loads(index.read_text())
    table["nmos_w150_l130_ng1"]["box"] = [[150, -105], [151, 405]]
    index.write_text(json.dumps(table))
    assert load(folder)["nmos_w150_l130_ng1"].bbox().tolist() == [[150, -105], [151, 405]]


def test_pin_on_unknown_layer_is_refused(tmp_path):
    with pytest.raises(TemplateError, match=r"pin G: no drawing layer of the kit has the number \[300, 0\]"):
        load(case("unknown_layer", tmp_path))


# CUTTING
def test_cut_without_klayout_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(TemplateError, match="klayout is not on PATH"):
        loader.cut([device("nmos", 0.3, 0.13)], tmp_path / "templates")


def test_cutter_that_fails_is_reported(tmp_path, monkeypatch):
    script = tmp_path / "broken.py"
    script.write_text("raise RuntimeError('broken cutter')\n")
    monkeypatch.setattr(loader, "CUTTER", script)
    with pytest.raises(TemplateError, match="the template cutter failed"):
        loader.cut([device("nmos", 0.3, 0.13)], tmp_path / "templates")


def test_cutter_that_writes_nothing_fails(tmp_path, monkeypatch):
    script = tmp_path / "silent.py"
    script.write_text("pass\n")
    monkeypatch.setattr(loader, "CUTTER", script)
    (tmp_path / "templates").mkdir()
    (tmp_path / "templates" / "templates.json").write_text("{}")
    with pytest.raises(TemplateError, match="no template index"):
        loader.cut([device("nmos", 0.3, 0.13)], tmp_path / "templates")
