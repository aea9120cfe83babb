import json
import os
import re
from functools import cache
from pathlib import Path


class KitError(Exception):
    pass


def root():
    folder = os.environ.get("PDK_ROOT")
    if not folder:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    kit = Path(folder) / "ihp-sg13g2"
    if not kit.is_dir():
        raise KitError(f"no ihp-sg13g2 kit under PDK_ROOT ({folder})")
    return kit


def klayout_folder():
    return root() / "libs.tech" / "klayout"


@cache
def rules():
    """Rule values in um, from the kit's PCell technology file."""
    path = klayout_folder() / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
    try:
        params = json.loads(path.read_text())["techParams"]
    except (OSError, ValueError, KeyError) as error:
        raise KitError(f"cannot read the kit's rule values from {path}: {error}") from None
    table = {}
    for name, value in params.items():
        if isinstance(value, (int, float)):
            table[name] = float(value)
        elif isinstance(value, str) and (match := re.fullmatch(r"([0-9.]+)([um]?)", value.strip())):
            table[name] = float(match[1]) * {"": 1.0, "u": 1.0, "m": 1e3}[match[2]]
    return table


def rule(name):
    table = rules()
    if name not in table:
        raise KitError(f"the kit defines no rule value {name}")
    return table[name]


@cache
def layers():
    """Layer name and purpose to (layer, datatype), from the kit's layer properties."""
    path = klayout_folder() / "tech" / "sg13g2.lyp"
    try:
        text = path.read_text()
    except OSError as error:
        raise KitError(f"cannot read the kit's layer file {path}: {error}") from None
    table = {}
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        name = re.search(r"<name>([\w.]+)</name>", block)
        source = re.search(r"<source>(\d+)/(\d+)</source>", block)
        if name and source and "." in name[1]:
            layer, purpose = name[1].split(".", 1)
            table[(layer, purpose)] = (int(source[1]), int(source[2]))
    if ("Activ", "drawing") not in table or ("Metal1", "pin") not in table:
        raise KitError(f"the layer file {path} gave no Activ or Metal1 layers")
    return table


def layer(name, purpose="drawing"):
    table = layers()
    if (name, purpose) not in table:
        raise KitError(f"the kit has no layer {name}.{purpose}")
    return table[(name, purpose)]
