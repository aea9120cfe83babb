# Run as: klayout -zz -r oshen_tile/templates/cut.py -rd variants=FILE -rd out=FOLDER
import json
import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from oshen_tile.tech import kit  # noqa: E402
from oshen_tile.templates.variants import Variant, check  # noqa: E402

DROPPED = {(51, 0), (63, 0)}  # HeatTrans and TEXT markers carry nothing that DRC or LVS reads

# The ntap1 PCell draws nBuLay under the tap, which sets a 1 um minimum width and keeps unrelated
# N+ 1 um away. We drop it and keep the tap as N+ active in the n-well, the form the kit's own
# standard cells use as a well tie.
DROPPED |= {(32, 0)}
PIN_PURPOSE = 2  # the PCells' pin shapes; our writer labels the ports itself
ACTIV, POLY, METAL1 = (1, 0), (5, 0), (8, 0)


# KLayout ends with status 0 on SystemExit, so a failure raises this instead
class CutError(RuntimeError):
    pass


def boxes(cell, layout, number):
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) == number:
            found += [shape.box for shape in cell.shapes(index).each() if shape.is_box()]
    return found


def flatten_clean(layout, cell):
    cell.flatten(True)
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) in DROPPED or info.datatype == PIN_PURPOSE:
            cell.shapes(index).clear()
        else:
            for shape in list(cell.shapes(index).each()):
                if shape.is_text():
                    cell.shapes(index).erase(shape)


def as_list(box):
    return [[box.left, box.bottom], [box.right, box.top]]


def device_entry(cell, layout):
    polys = [polygon.bbox() for polygon in pya.Region(boxes(cell, layout, POLY)).merged().each()]
    metals = sorted((polygon.bbox() for polygon in pya.Region(boxes(cell, layout, METAL1)).merged().each()), key=lambda box: box.left)
    if len(polys) != 1 or len(metals) != 2:
        raise CutError(f"{cell.name}: expected one gate and two source/drain contacts, found {len(polys)} and {len(metals)}")
    source, drain = metals
    active = pya.Region(boxes(cell, layout, ACTIV)).merged().bbox()
    box = pya.Box(source.center().x, polys[0].bottom, drain.center().x, polys[0].top)
    return {"box": as_list(box), "active": as_list(active),
            "pins": {"S": {"layer": list(METAL1), "box": as_list(source)},
                     "D": {"layer": list(METAL1), "box": as_list(drain)},
                     "G": {"layer": list(POLY), "box": as_list(polys[0])}}}


def tap_entry(cell, layout):
    metal = pya.Region(boxes(cell, layout, METAL1)).merged().bbox()
    active = pya.Region(boxes(cell, layout, ACTIV)).merged().bbox()
    return {"box": as_list(active), "active": as_list(active),
            "pins": {"TAP": {"layer": list(METAL1), "box": as_list(metal)}}}


def main():
    table = json.loads(Path(variants).read_text())
    folder = Path(out)
    folder.mkdir(parents=True, exist_ok=True)
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    library = pya.Library.library_by_name("SG13_dev", "sg13g2")
    if library is None:
        raise CutError("the kit's PCell library SG13_dev is not loaded; set KLAYOUT_PATH to the kit's klayout folder")
    entries = {}
    for name, spec in sorted(table.items()):
        variant = check(Variant(spec["pcell"], spec["w_nm"], spec["l_nm"], spec["ng"]), kit.rules())
        if variant.name != name:
            raise CutError(f"variant {name} describes {variant.name}")
        pcell = layout.create_cell(variant.pcell, "SG13_dev", variant.params())
        if pcell is None:
            raise CutError(f"SG13_dev has no PCell {variant.pcell}")
        cell = layout.create_cell(name)
        cell.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
        flatten_clean(layout, cell)
        entry = tap_entry(cell, layout) if variant.pcell.endswith("tap1") else device_entry(cell, layout)
        entries[name] = {"cell": name, "pcell": variant.pcell, "params": variant.params(), "gds": "templates.gds", **entry}
    for cell in list(layout.each_cell()):
        if cell.name not in entries:
            layout.delete_cell(cell.cell_index())
    layout.write(str(folder / "templates.gds"))
    (folder / "templates.json").write_text(json.dumps(entries, indent=1, sort_keys=True) + "\n")
    print(f"cut {len(entries)} templates into {folder}")


main()
