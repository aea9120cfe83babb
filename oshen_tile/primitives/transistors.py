from oshen_tile.primitives import Primitive, transistor, whole
from oshen_tile.primitives.rows import PrimitiveError, chain

BULK = "B"


def doubled(units):
    """Each unit is two fingers about a shared drain, so neighbouring units meet on the source."""
    return [key for key in units for _ in range(2)]


def transistor_array(name, kind, width, length, fingers=1, devices=1, dummies=1, shared=True, ring=True):
    """devices alike, each of fingers fingers of width x length um, with dummies at both ends of every diffusion."""
    variant = transistor(kind, width, length, name)
    whole(fingers, f"{name}: fingers", 1)
    whole(devices, f"{name}: devices", 1)
    whole(dummies, f"{name}: dummies", 0)
    if shared and devices > 1 and fingers % 2:
        raise PrimitiveError(f"{name}: devices on one shared diffusion need an even number of fingers each, "
                             f"not {fingers}, or their drains would meet")
    keys = [str(index) for index in range(devices)] if devices > 1 else [""]
    nets = {key: (f"D{key}", f"G{key}") for key in keys}
    if shared:
        islands = [(variant, chain("M", [key for key in keys for _ in range(fingers)], nets, "S", dummies, BULK))]
    else:
        islands = [(variant, chain(f"M{key}", [""] * fingers, {"": nets[key]}, "S", dummies, BULK)) for key in keys]
    ports = [f"D{key}" for key in keys] + [f"G{key}" for key in keys] + ["S", BULK]
    above = ["S"] + [f"D{key}" for key in keys]
    below = [f"G{key}" for key in keys] + [BULK]
    return Primitive(name, kind, ports, BULK, [(islands, above, below)], ring=ring)


def centroid_rows(units, rows):
    """Unit order of each row: ABBA repeated on one row, or AB over BA on two."""
    if rows == 1:
        return [["A", "B", "B", "A"] * (units // 2)]
    return [["A", "B"] * (units // 2), ["B", "A"] * (units // 2)]


def common_centroid_pair(name, kind, width, length, units=2, rows=1, dummies=1, ring=True):
    """Devices A and B of units two-finger units each, interleaved about a common centre."""
    variant = transistor(kind, width, length, name)
    whole(units, f"{name}: units", 2)
    whole(dummies, f"{name}: dummies", 0)
    if units % 2:
        raise PrimitiveError(f"{name}: a common-centroid pair needs an even number of units per device, not {units}")
    if rows not in (1, 2):
        raise PrimitiveError(f"{name}: a common-centroid pair is drawn in one or two rows, not {rows!r}")
    nets = {"A": ("DA", "GA"), "B": ("DB", "GB")}
    layout_rows = []
    for index, order in enumerate(centroid_rows(units, rows)):
        island = chain(f"R{index}" if rows > 1 else "", doubled(order), nets, "S", dummies, BULK)
        layout_rows.append(([(variant, island)], ["S", "DA", "DB"], ["GA", "GB", BULK]))
    return Primitive(name, kind, ["DA", "DB", "GA", "GB", "S", BULK], BULK, layout_rows, ring=ring)


def current_mirror(name, kind, width, length, ratio=1, reference=1, dummies=1, ring=True):
    """A diode-connected reference of reference units and an output of ratio times as many, on one diffusion."""
    variant = transistor(kind, width, length, name)
    whole(ratio, f"{name}: ratio", 1)
    whole(reference, f"{name}: reference units", 1)
    whole(dummies, f"{name}: dummies", 0)
    outputs = ratio * reference
    if reference % 2 and outputs % 2:
        raise PrimitiveError(f"{name}: a reference of {reference} units and an output of {outputs} cannot share a centre, "
                             "since both are odd; give an even reference")
    order = ["O"] * (outputs // 2) + ["R"] * reference + ["O"] * (outputs - outputs // 2)
    nets = {"R": ("IN", "IN"), "O": ("OUT", "IN")}
    island = chain("", doubled(order), nets, "S", dummies, BULK)
    return Primitive(name, kind, ["IN", "OUT", "S", BULK], BULK, [([(variant, island)], ["S", "IN", "OUT"], ["IN", BULK])], ring=ring)
