import json
import os
import subprocess
from pathlib import Path

import numpy as np
from laygo2.object.physical import Pin
from laygo2.object.template import NativeInstanceTemplate

from oshen_tile.tech import kit
from oshen_tile.templates import variants as variant_table

LIBRARY = "oshen_templates"
CUTTER = Path(__file__).with_name("cut.py")


class TemplateError(ValueError):
    pass


def _box(value, where):
    try:
        box = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise TemplateError(f"{where}: a box must be [[x0, y0], [x1, y1]], not {value!r}") from None
    if box.shape != (2, 2) or not np.all(box == np.round(box)):
        raise TemplateError(f"{where}: a box must be [[x0, y0], [x1, y1]] in whole nm, not {value!r}")
    box = box.astype(int)
    if box[1, 0] <= box[0, 0] or box[1, 1] <= box[0, 1]:
        raise TemplateError(f"{where}: the box {box.tolist()} has no area")
    return box


def _layer_name(number, where):
    for (name, purpose), pair in kit.layers().items():
        if list(pair) == list(number) and purpose == "drawing":
            return name
    raise TemplateError(f"{where}: no drawing layer of the kit has the number {number!r}")


def load(folder):
    """The templates of build/templates as laygo2 native templates, with each one's active box kept beside it."""
    folder = Path(folder)
    index = folder / "templates.json"
    if not index.is_file():
        raise TemplateError(f"no template index {index}; run the template cutter first")
    try:
        table = json.loads(index.read_text())
    except ValueError as error:
        raise TemplateError(f"{index} is not valid JSON: {error}") from None
    if not isinstance(table, dict) or not table:
        raise TemplateError(f"{index} holds no templates")
    templates = {}
    for name, entry in table.items():
        where = f"{index}: {name}"
        try:
            gds, pins, box, active = entry["gds"], entry["pins"], entry["box"], entry["active"]
        except (KeyError, TypeError) as error:
            raise TemplateError(f"{where}: missing {error}") from None
        if not (folder / gds).is_file():
            raise TemplateError(f"{where}: its layout {folder / gds} is missing")
        if not isinstance(pins, dict) or not pins:
            raise TemplateError(f"{where}: it has no pins")
        laygo_pins = {}
        for pin, shape in pins.items():
            if not isinstance(shape, dict) or "layer" not in shape or "box" not in shape:
                raise TemplateError(f"{where}: pin {pin} needs a layer and a box")
            layer = _layer_name(shape["layer"], f"{where}: pin {pin}")
            laygo_pins[pin] = Pin(xy=_box(shape["box"], f"{where}: pin {pin}"), layer=[layer, "drawing"], netname=pin)
        template = NativeInstanceTemplate(libname=LIBRARY, cellname=name, bbox=_box(box, where), pins=laygo_pins)
        template.active = _box(active, f"{where}: active")
        template.gds = folder / gds
        templates[name] = template
    return templates


def cut(chosen, folder):
    """Cut the templates of the chosen variants from the kit's PCells into folder, and load them."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    table = folder / "variants.json"
    unique = {variant.name: variant for variant in chosen}
    variant_table.write(list(unique.values()), table, kit.rules())
    (folder / "templates.json").unlink(missing_ok=True)
    command = ["klayout", "-zz", "-rd", f"variants={table}", "-rd", f"out={folder}", "-r", str(CUTTER)]
    try:
        # a temporary folder of its own, because the kit's PCell library writes its modules there under fixed names
        scratch = folder / "tmp"
        scratch.mkdir(exist_ok=True)
        result = subprocess.run(command, capture_output=True, text=True,
                                env={**os.environ, "KLAYOUT_PATH": str(kit.klayout_folder()), "TMPDIR": str(scratch)})
    except FileNotFoundError:
        raise TemplateError("klayout is not on PATH; the templates are cut by `klayout -zz`") from None
    if result.returncode != 0:
        raise TemplateError(f"the template cutter failed with {result.returncode}: {(result.stderr or result.stdout).strip()[-500:]}")
    return load(folder)
