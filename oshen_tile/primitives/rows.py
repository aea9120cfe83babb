from dataclasses import dataclass, field

import numpy as np

from oshen_tile.primitives.drawing import VIA, Drawing, LayoutError
from oshen_tile.tech import grids, kit

# TRACKS
TRACK_PITCH = grids.metal_pitch_nm("Metal2")   # Metal3 has the same rules
TRACK_HALF = 100
VIA_PAD = 145              # via half size plus the line-end enclosure
STRIP_HALF = 80            # Metal1 on a contact column
VIA_STRIP_HALF = 105       # Metal1 widened around a Via1

# Gate contacts sit 0.3 um below the active so that their Metal1 keeps M1.b from the
# source and drain strips at the corners too, where the short L = 0.13 um pitch leaves 95 nm along x.
GATE_CONTACT = 300
FIRST_GATE_TRACK = 700
FIRST_CONTACT_TRACK = 350
ROW_SPACE = 300
COLUMN_SPACE = 400
LEAST_COLUMN = 760         # Metal3 area of M3.d on a column of one via
LEAST_TRACK = 760          # the same for Metal2 (M2.d)
WELL_MARGIN = 310          # the pMOS templates' own NWell overhang


class PrimitiveError(ValueError):
    pass


@dataclass(frozen=True)
class Finger:
    name: str
    gate: str
    left: str
    right: str


@dataclass
class Row:
    islands: list                                  # (variant, fingers)
    fingers: list = field(default_factory=list)    # (finger, x of its template origin, y)


def chain(prefix, pattern, nets, source, dummies, dummy_gate):
    """Fingers on one diffusion: each device's fingers in pattern order, source and drains alternating.

    pattern lists a device key per finger, nets maps each key to its (drain, gate). Two fingers
    that meet on a drain contact must belong to one device.
    """
    fingers = []
    left = source
    for index, key in enumerate(pattern):
        drain, gate = nets[key]
        if left == source:
            right = drain
        elif left == drain:
            right = source
        else:
            raise PrimitiveError(f"{prefix}: finger {index} of {key} meets the drain {left} of another device "
                                 "on a shared contact; give each device an even number of fingers")
        fingers.append(Finger(f"{prefix}{key}_{sum(1 for k in pattern[:index] if k == key)}", gate, left, right))
        left = right
    outer_left, outer_right = fingers[0].left, fingers[-1].right
    for side, net in (("L", outer_left), ("R", outer_right)):
        ends = [Finger(f"{prefix}DUMMY{side}{index}", dummy_gate, net, net) for index in range(dummies)]
        fingers = ends + fingers if side == "L" else fingers + ends
    return fingers


# DRAWING
class RowDrawing:
    """Rows of fingers on shared diffusion, a Metal2 track for every net of a row and a Metal3 column joining each net's tracks."""

    def __init__(self, name, templates, kind, bulk):
        if kind not in ("nmos", "pmos"):
            raise PrimitiveError(f"{name}: no device type {kind!r}; use nmos or pmos")
        self.drawing = Drawing(name, templates)
        self.templates = templates
        self.kind = kind
        self.bulk = bulk
        self.tracks = {}           # net: [(y, x_first, x_last)]
        self.bounds = None
        self.rows = []
        self.wells = []
        self.top = 0

    def grow(self, x0, y0, x1, y1):
        box = (x0, y0, x1, y1)
        self.bounds = box if self.bounds is None else (
            min(self.bounds[0], x0), min(self.bounds[1], y0), max(self.bounds[2], x1), max(self.bounds[3], y1))

    def rect(self, layer, x0, y0, x1, y1):
        self.drawing.rect(layer, x0, y0, x1, y1)
        self.grow(x0, y0, x1, y1)

    def shape(self, variant):
        """Geometry of one finger's template, in nm from its active's lower left corner."""
        if variant.name not in self.templates:
            raise LayoutError(f"{self.drawing.design.cellname}: no template {variant.name}; cut it first")
        template = self.templates[variant.name]
        pins = {name: np.asarray(pin.xy) for name, pin in template.pins().items()}
        gate = pins["G"]
        return {
            "source": int(pins["S"][:, 0].mean()),
            "pitch": int(pins["D"][:, 0].mean() - pins["S"][:, 0].mean()),
            "width": int(template.active[1][0]),
            "height": int(template.active[1][1]),
            "gate": int(gate[:, 0].mean()),
            "length": int(gate[1][0] - gate[0][0]),
            "gate_bottom": int(gate[0][1]),
            "strip_bottom": int(pins["S"][:, 1].min()),
        }

    def add_row(self, islands, above=None, below=None):
        """Place islands, each a (variant, fingers) pair, left to right; above and below order the contact and gate tracks."""
        shapes = {variant.name: self.shape(variant) for variant, _ in islands}
        for _, fingers in islands:
            for left, right in zip(fingers, fingers[1:]):
                if left.right != right.left:
                    raise PrimitiveError(f"{self.drawing.design.cellname}: {left.name} ends on {left.right} "
                                         f"but {right.name} starts on {right.left}")
        contact_nets = list(dict.fromkeys(net for _, fingers in islands for finger in fingers for net in (finger.left, finger.right)))
        below_nets = list(dict.fromkeys(finger.gate for _, fingers in islands for finger in fingers))
        contact_nets = order(contact_nets, above, "contact")
        below_nets = order(below_nets, below, "gate")

        # VERTICAL PLAN
        height = max(shape["height"] for shape in shapes.values())
        gate_tracks = {net: -FIRST_GATE_TRACK - index * TRACK_PITCH for index, net in enumerate(below_nets)}
        contact_tracks = {net: height + FIRST_CONTACT_TRACK + index * TRACK_PITCH for index, net in enumerate(contact_nets)}
        lowest = min(gate_tracks.values()) - VIA_PAD
        base = self.top - lowest + (ROW_SPACE if self.rows else 0)

        # FINGERS
        x = 0
        placed, contacts, gates = [], [], []
        space = round(kit.rule("Act_b") * 1000)
        for variant, fingers in islands:
            shape = shapes[variant.name]
            for index, finger in enumerate(fingers):
                origin = x + index * shape["pitch"]
                self.drawing.place(f"M{finger.name}", variant.name, (origin, base))
                placed.append((finger, origin, base))
                contacts.append((origin + shape["source"], finger.left, shape))
                gates.append((origin + shape["gate"], finger.gate, shape))
            contacts.append((x + len(fingers) * shape["pitch"] + shape["source"], fingers[-1].right, shape))
            right_edge = x + (len(fingers) - 1) * shape["pitch"] + shape["width"]
            margin = WELL_MARGIN if self.kind == "pmos" else 0
            self.grow(x - margin, base - margin, right_edge + margin, base + shape["height"] + margin)
            x = right_edge + space

        # GATE CONTACTS
        for centre, net, shape in gates:
            track = base + gate_tracks[net]
            self.gate_contact(centre, base, track, shape)
            self.track(net, track, centre)

        # SOURCE AND DRAIN STRIPS
        for centre, net, shape in {(centre, net): (centre, net, shape) for centre, net, shape in contacts}.values():
            track = base + contact_tracks[net]
            self.rect("Metal1", centre - STRIP_HALF, base + shape["strip_bottom"], centre + STRIP_HALF, track)
            self.via1(centre, track)
            self.track(net, track, centre)

        if self.kind == "pmos":
            self.wells.append((-WELL_MARGIN, base - WELL_MARGIN, x - space + WELL_MARGIN, base + height + WELL_MARGIN))
        self.rows.append(Row(islands, placed))
        self.top = base + max(contact_tracks.values()) + VIA_PAD

    def gate_contact(self, centre, base, track, shape):
        """The gate's pad below the active, its contact and a Metal1 strip down to the gate track."""
        contact_y = base - GATE_CONTACT
        pad_half = max(150, shape["length"] // 2)
        self.rect("GatPoly", centre - pad_half, contact_y - 150, centre + pad_half, contact_y + 150)
        # A narrow device's gate ends above the pad, so a strip of gate width joins them
        if base + shape["gate_bottom"] > contact_y + 150:
            half = shape["length"] // 2
            self.rect("GatPoly", centre - half, contact_y, centre + half, base + shape["gate_bottom"] + 10)
        self.drawing.poly_contact(centre, contact_y)
        self.rect("Metal1", centre - STRIP_HALF, track, centre + STRIP_HALF, contact_y + 130)
        self.via1(centre, track)

    def via1(self, x, y):
        self.drawing.square("Via1", x, y, VIA)
        self.rect("Metal1", x - VIA_STRIP_HALF, y - VIA_PAD, x + VIA_STRIP_HALF, y + VIA_PAD)

    def track(self, net, y, x):
        for index, (track_y, first, last) in enumerate(self.tracks.setdefault(net, [])):
            if track_y == y:
                self.tracks[net][index] = (y, min(first, x), max(last, x))
                return
        self.tracks[net].append((y, x, x))

    def finish(self, ports, first=()):
        """Draw the tracks and the Metal3 columns, nearest first the nets of first, and return each net's column x."""
        # One well over every pMOS row, since rows drawn apart would leave wells that no tie joins
        if self.wells:
            self.drawing.rect("NWell", min(box[0] for box in self.wells), min(box[1] for box in self.wells),
                              max(box[2] for box in self.wells), max(box[3] for box in self.wells))
        nets = list(self.tracks)
        unknown = [net for net in ports if net not in nets and net != self.bulk]
        if unknown:
            raise PrimitiveError(f"{self.drawing.design.cellname}: ports {', '.join(unknown)} reach no device")
        left = min(first for tracks in self.tracks.values() for _, first, _ in tracks) - VIA_PAD
        # A net inside one row that no port names is joined by its own track alone, to keep its load small
        local = [net for net, tracks in self.tracks.items() if net not in ports and len(tracks) == 1]
        joined = [net for net in first if net in nets] + [net for net in nets if net not in local and net not in first]
        columns = {net: left - COLUMN_SPACE - index * TRACK_PITCH for index, net in enumerate(joined)}
        for net in local:
            (y, first, last), = self.tracks[net]
            grow = max(0, LEAST_TRACK - (last - first + 2 * VIA_PAD) + 9) // 10 * 5
            self.rect("Metal2", first - VIA_PAD - grow, y - TRACK_HALF, last + VIA_PAD + grow, y + TRACK_HALF)
        for net in joined:
            column = columns[net]
            tracks = self.tracks[net]
            for y, _, last in tracks:
                self.rect("Metal2", column - VIA_PAD, y - TRACK_HALF, last + VIA_PAD, y + TRACK_HALF)
                self.drawing.square("Via2", column, y, VIA)
            ys = [y for y, _, _ in tracks]
            bottom, top = min(ys) - VIA_PAD, max(ys) + VIA_PAD
            if top - bottom < LEAST_COLUMN:
                grow = (LEAST_COLUMN - (top - bottom) + 9) // 10 * 5
                bottom, top = bottom - grow, top + grow
            self.rect("Metal3", column - TRACK_HALF, bottom, column + TRACK_HALF, top)
        self.columns = columns
        return columns

    def label(self, ports):
        for net in ports:
            if net not in self.columns:
                continue
            column = self.columns[net]
            y = max(y for y, _, _ in self.tracks[net])
            self.drawing.pin(net, "Metal3", column - TRACK_HALF, y - TRACK_HALF, column + TRACK_HALF, y + TRACK_HALF)


def order(nets, wanted, what):
    if wanted is None:
        return nets
    missing = [net for net in nets if net not in wanted]
    if missing:
        raise PrimitiveError(f"no {what} track order for {', '.join(missing)}")
    return [net for net in wanted if net in nets]
