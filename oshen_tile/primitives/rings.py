from dataclasses import dataclass

from oshen_tile.primitives.drawing import CONTACT, VIA
from oshen_tile.primitives.rows import PrimitiveError
from oshen_tile.tech import grids, kit

KINDS = ("substrate", "well")      # p+ ring in the substrate, n+ ring in an n-well
CONTACT_PITCH = 360                # Cnt.b1 space, so a ring beside an array never needs the wider rule
IMPLANT_MARGIN = 30                # pSD over the ring's Activ, as the ptap1 PCell draws it
WELL_MARGIN = 310                  # NWell over the ring's Activ
METAL_HALF = 130                   # contacts at the corners need the line-end enclosure on every side (M1.c1)


@dataclass(frozen=True)
class Ring:
    kind: str
    net: str
    inner: tuple                   # box that the ring's Activ encloses, in nm
    width: int                     # Activ width of each side, in nm

    @property
    def outer(self):
        x0, y0, x1, y1 = self.inner
        return x0 - self.width, y0 - self.width, x1 + self.width, y1 + self.width

    def centre_line(self, side):
        x0, y0, x1, y1 = self.outer
        half = self.width // 2
        return {"bottom": y0 + half, "top": y1 - half, "left": x0 + half, "right": x1 - half}[side]


def least_width():
    """Narrowest ring side that holds a contact inside its Activ."""
    return round(1000 * (kit.rule("Cnt_a") + 2 * kit.rule("Cnt_c")))


def ring(kind, net, box, width=300, clearance=300):
    """A closed ring of kind around box (x0, y0, x1, y1 in nm), clearance away, width wide."""
    if kind not in KINDS:
        raise PrimitiveError(f"no guard ring kind {kind!r}; use substrate (p+) or well (n+ in an n-well)")
    try:
        x0, y0, x1, y1 = (int(value) for value in box)
    except (TypeError, ValueError):
        raise PrimitiveError(f"a guard ring needs a box x0, y0, x1, y1 in nm, not {box!r}") from None
    if x1 <= x0 or y1 <= y0:
        raise PrimitiveError(f"a guard ring cannot close around the box {box}, which has no area")
    if width < least_width():
        raise PrimitiveError(f"a guard ring {width} nm wide cannot hold a contact; it needs {least_width()} nm")
    if width % 10:
        raise PrimitiveError(f"a guard ring {width} nm wide has no centre line on the 5 nm grid; give a multiple of 10 nm")
    least_clearance = round(1000 * kit.rule("Act_b"))
    if clearance < least_clearance:
        raise PrimitiveError(f"a guard ring {clearance} nm from its box is under the active space of {least_clearance} nm")
    for value in (x0, y0, x1, y1, width, clearance):
        try:
            grids.snap(value)
        except ValueError as error:
            raise PrimitiveError(f"a guard ring cannot close on the manufacturing grid: {error}") from None
    return Ring(kind, net, (x0 - clearance, y0 - clearance, x1 + clearance, y1 + clearance), width)


def contacts(ring_):
    """Centres of the ring's contacts: each side holds its own, and the corners belong to the top and bottom."""
    x0, y0, x1, y1 = ring_.outer
    half = ring_.width // 2
    points = []
    for y in (y0 + half, y1 - half):
        points += [(x, y) for x in spread(x0 + half, x1 - half)]
    for x in (x0 + half, x1 - half):
        points += [(x, y) for y in spread(y0 + half, y1 - half)[1:-1]]
    return points


def spread(first, last):
    """Contact centres from first to last at no less than the contact pitch, both ends included."""
    count = max((last - first) // CONTACT_PITCH + 1, 2)
    step = (last - first) // (count - 1) // 5 * 5
    points = [first + index * step for index in range(count - 1)]
    return points + [last]


def draw(drawing, ring_):
    """Activ, implant or well, contacts and Metal1 of the ring."""
    x0, y0, x1, y1 = ring_.outer
    ix0, iy0, ix1, iy1 = ring_.inner
    frame = [(x0, y0, x1, iy0), (x0, iy1, x1, y1), (x0, iy0, ix0, iy1), (ix1, iy0, x1, iy1)]
    for box in frame:
        drawing.rect("Activ", *box)
    if ring_.kind == "substrate":
        grown = [(bx0 - IMPLANT_MARGIN, by0 - IMPLANT_MARGIN, bx1 + IMPLANT_MARGIN, by1 + IMPLANT_MARGIN) for bx0, by0, bx1, by1 in frame]
        for box in grown:
            drawing.rect("pSD", *box)
        for box in frame:
            drawing.rect("Substrate", *box)
    else:
        drawing.rect("NWell", x0 - WELL_MARGIN, y0 - WELL_MARGIN, x1 + WELL_MARGIN, y1 + WELL_MARGIN)
    for x, y in contacts(ring_):
        drawing.square("Cont", x, y, CONTACT)
    half = ring_.width // 2
    lines = {
        "bottom": (x0 + half - METAL_HALF, y0 + half - METAL_HALF, x1 - half + METAL_HALF, y0 + half + METAL_HALF),
        "top": (x0 + half - METAL_HALF, y1 - half - METAL_HALF, x1 - half + METAL_HALF, y1 - half + METAL_HALF),
        "left": (x0 + half - METAL_HALF, y0 + half - METAL_HALF, x0 + half + METAL_HALF, y1 - half + METAL_HALF),
        "right": (x1 - half - METAL_HALF, y0 + half - METAL_HALF, x1 - half + METAL_HALF, y1 - half + METAL_HALF),
    }
    for box in lines.values():
        drawing.rect("Metal1", *box)
    drawing.pin(ring_.net, "Metal1", x0 + half - 100, y0 + half - 100, x0 + half + 100, y0 + half + 100, name=f"pin_{ring_.net}_ring")


def tie(drawing, ring_, column_x, column_bottom):
    """Join a Metal3 column to the ring's bottom side through Via2, a Metal2 pad and Via1."""
    y = ring_.centre_line("bottom")
    drawing.rect("Metal3", column_x - 100, y - 145, column_x + 100, column_bottom)
    drawing.square("Via2", column_x, y, VIA)
    # The pad lies along the ring, inside its Activ, and is long enough for the Metal2 area (M2.d)
    drawing.rect("Metal2", column_x - 260, y - 145, column_x + 260, y + 145)
    drawing.square("Via1", column_x, y, VIA)
