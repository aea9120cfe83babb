from dataclasses import dataclass

from oshen_tile.primitives import rings
from oshen_tile.primitives.rows import VIA_PAD, PrimitiveError, RowDrawing
from oshen_tile.tech import kit
from oshen_tile.templates.variants import VariantError, check, device

KINDS = ("nmos", "pmos")
RING_KINDS = {"nmos": "substrate", "pmos": "well"}


def whole(value, what, least):
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise PrimitiveError(f"{what} must be a whole number of {least} or more, not {value!r}")
    return value


def transistor(kind, width, length, what):
    """The template variant of one finger, refused with the reason when the kit's PCell would draw it broken."""
    if kind not in KINDS:
        raise PrimitiveError(f"{what}: no device type {kind!r}; use nmos or pmos")
    try:
        variant = check(device(kind, width, length), kit.rules())
    except VariantError as error:
        raise PrimitiveError(f"{what}: {error}") from None
    # Gate contacts are centred on the gate, so its length must split into two halves on the 5 nm grid
    if variant.l_nm % 10:
        raise PrimitiveError(f"{what}: a length of {length:g} um is no multiple of 10 nm, so its gate contact falls off the grid")
    return variant


@dataclass
class Primitive:
    """Rows of one device type, optionally ringed, that yield a layout and a subcircuit together."""
    name: str
    kind: str
    ports: list
    bulk: str
    rows: list                          # (islands of (variant, fingers), contact track order, gate track order)
    ring: bool = True
    clearance: int = 300
    columns: tuple = ()                 # nets whose columns come nearest the rows, in order

    def variants(self):
        return list({variant.name: variant for islands, _, _ in self.rows for variant, _ in islands}.values())

    def netlist(self):
        model = f"sg13_lv_{self.kind}"
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        for islands, _, _ in self.rows:
            for variant, fingers in islands:
                for finger in fingers:
                    lines.append(f"X{finger.name} {finger.left} {finger.gate} {finger.right} {self.bulk} {model} "
                                 f"w={variant.w_nm / 1000:.3f}u l={variant.l_nm / 1000:.3f}u ng=1")
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    def layout(self, templates):
        rows = RowDrawing(self.name, templates, self.kind, self.bulk)
        for islands, above, below in self.rows:
            rows.add_row(islands, above, below)
        columns = rows.finish(self.ports, self.columns)
        if self.ring:
            ring = rings.ring(RING_KINDS[self.kind], self.bulk, rows.bounds, clearance=self.clearance)
            rings.draw(rows.drawing, ring)
            if self.bulk in columns:
                bottom = min(y for y, _, _ in rows.tracks[self.bulk]) - VIA_PAD
                rings.tie(rows.drawing, ring, columns[self.bulk], bottom)
        rows.label([port for port in self.ports if port != self.bulk or not self.ring])
        return rows.drawing.design

    def generate(self, templates):
        return self.layout(templates), self.netlist()
