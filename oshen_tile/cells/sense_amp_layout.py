from dataclasses import dataclass, field

from oshen_tile.cells import sense_amp
from oshen_tile.cells.drivers import LENGTH, Gate
from oshen_tile.cells.gate_rows import IMPLANT_MARGIN, IMPLANT_OVERHANG, RAIL_HALF
from oshen_tile.cells.periphery_layout import SPAN
from oshen_tile.primitives import rings, transistor
from oshen_tile.primitives.drawing import VIA, LayoutError
from oshen_tile.primitives.rows import (FIRST_CONTACT_TRACK, FIRST_GATE_TRACK, GATE_CONTACT, LEAST_COLUMN, LEAST_TRACK,
                                        ROW_SPACE, STRIP_HALF, TRACK_HALF, TRACK_PITCH, VIA_PAD, WELL_MARGIN, Finger,
                                        RowDrawing, chain)
from oshen_tile.primitives.transistors import centroid_rows, doubled
from oshen_tile.tech import kit

# FRAME
WIDTH = SPAN                      # under the bit's four columns
AXIS = WIDTH // 2                 # the bit's muxed line, where INP arrives on Metal4
EDGE_CLEAR = 320                  # NWell and every ring keep this far inside the cell's sides
RING_WIDTH = 300
RING_CLEARANCE = 300
# Every ring spans the cell, so that each supply column crosses the sides that it ties
HALF = AXIS - EDGE_CLEAR - rings.WELL_MARGIN - RING_WIDTH - RING_CLEARANCE
SLOTS = (HALF - VIA_PAD) // TRACK_PITCH           # Metal3 columns on either side of the axis
ISLAND_SPACE = round(kit.rule("Act_b") * 1000)
METAL_SPACE = round(kit.rule("Mn_b") * 1000)
PIN_HALF = 100

# Space between neighbouring rings' Activ. Two well rings keep their NWells NW.b apart, so that the latch has a
# well of its own, and a well ring keeps its NWell 0.69 um from a substrate ring's p+.
RING_GAPS = {("substrate", "substrate"): 500, ("substrate", "well"): 1000, ("well", "substrate"): 1000,
             ("well", "well"): 2 * rings.WELL_MARGIN + round(kit.rule("NW_b") * 1000)}
FIRST_RING = RAIL_HALF + 270      # lowest ring's outer edge, its Metal1 clear of the VSS rail
LAST_RING = 400                   # highest ring's outer edge below the VDD rail's centre

PORTS = sense_amp.PORTS
SUPPLIES = {"nmos": "VSS", "pmos": "VDD"}
TWINS = [("SET", "CLEAR")]                        # besides the nets named _P and _N alike
# The latch nodes' columns come first, on mirrored slots with a free slot either side, so that both nodes
# see the same neighbours along the whole height and any offset from wiring stays small.
NODES = ("LATCH_P", "LATCH_N")
PAIRED = ("SAE", "TAIL", "VSS", "VDD")           # each on a mirrored pair of columns
# Slots fixed about the axis. The plates' columns lie side by side between TRIM columns, none of which moves during
# a decision: a plate beside a drain node, SAE or the output latch is pulled as they switch, and its units carry
# that onto the latch node, which made some bits of the bank weigh several times their share. The tile runs DOUT
# and TRIM down on Metal4 over their own columns and reaches SAE by a Metal4 pad, so SAE keeps a slot clear of
# those columns on either side.
FIXED_SLOTS = {"INP": (0,), "SAE": (-14, 14), "DOUT": (-16,),
               "TRIM0": (-7,), "PLATE_P3": (-8,), "PLATE_P2": (-9,), "PLATE_P1": (-10,), "PLATE_P0": (-11,),
               "TRIM2": (-12,), "TRIM1": (7,), "PLATE_N3": (8,), "PLATE_N2": (9,), "PLATE_N1": (10,),
               "PLATE_N0": (11,), "TRIM3": (12,)}


class SenseLayoutError(LayoutError):
    pass


def twin(net):
    """The net that mirrors net about the axis, or None."""
    for pair in TWINS:
        if net in pair:
            return pair[1 - pair.index(net)]
    for one, other in (("_P", "_N"), ("_N", "_P")):
        head, found, tail = net.rpartition(one)
        if found and (not tail or tail.isdigit()):
            return head + other + tail
    return None


# FINGERS
def device_fingers(part):
    """A Device's fingers on shared contacts from its source, named as its netlist names them."""
    fingers, left = [], part.source
    for index in range(part.fingers):
        right = part.drain if left == part.source else part.source
        fingers.append(Finger(f"{part.name}_{index}", part.gate, left, right))
        left = right
    return fingers


def gate_fingers(part, kind):
    nets = part.chain(kind)
    letter = kind[0].upper()
    return [Finger(f"{part.name}_{letter}{index}", nets[2 * index + 1], nets[2 * index], nets[2 * index + 2])
            for index in range(len(nets) // 2)]


def flipped(fingers):
    return [Finger(one.name, one.gate, one.right, one.left) for one in reversed(fingers)]


def group(part, kind=None):
    """A part as one (variant, fingers) group; of a gate, its nMOS or its pMOS half."""
    if isinstance(part, Gate):
        width = (part.n if kind == "nmos" else part.p)[0]
        return transistor(kind, width, LENGTH, part.name), gate_fingers(part, kind)
    return transistor(part.kind, part.width, part.length, part.name), device_fingers(part)


def joined(groups):
    """Groups as islands, where a group of the last island's template shares the contact of a net that both end on."""
    found = []
    for variant, fingers in groups:
        island = found[-1] if found and found[-1][0] == variant else None
        merged = meet(island[1], fingers, island[2] == 1) if island else None
        if merged:
            island[1], island[2] = merged, island[2] + 1
        else:
            found.append([variant, list(fingers), 1])
    return [(variant, fingers) for variant, fingers, _ in found]


def meet(last, fingers, turn):
    """last and then fingers on one diffusion, fingers turned round if need be, or None; with turn, last may turn too."""
    for candidate in (fingers, flipped(fingers)):
        if candidate[0].left == last[-1].right:
            return last + candidate
        if turn and candidate[0].left == last[0].left:
            return flipped(last) + candidate
    return None


def input_pair(parts):
    """INPUT_P and INPUT_N ABBA in units of two fingers on one diffusion, half the dummies at each end."""
    plus, minus = parts["INPUT_P"], parts["INPUT_N"]
    dummy = parts.get("INPUT_DUMMY")
    dummies = dummy.fingers if dummy else 0
    if dummies % 2:
        raise SenseLayoutError(f"the input pair takes its dummies in pairs, one at each end, not {dummies}")
    if plus.fingers != minus.fingers or plus.fingers % 4:
        raise SenseLayoutError("the input pair needs both halves in the same multiple of 4 fingers")
    if plus.source != minus.source or (plus.kind, plus.width, plus.length) != (minus.kind, minus.width, minus.length):
        raise SenseLayoutError("the input pair's halves differ in source or size")
    if dummy and (dummy.drain, dummy.source) != (plus.source, plus.source):
        raise SenseLayoutError("the input dummies must continue the pair's common source")
    order = [{"A": plus.name, "B": minus.name}[key] for key in centroid_rows(plus.fingers // 2, 1)[0]]
    nets = {one.name: (one.drain, one.gate) for one in (plus, minus)}
    fingers = chain("", doubled(order), nets, plus.source, dummies // 2, dummy.gate if dummy else None)
    count = iter(range(dummies))
    fingers = [Finger(f"{dummy.name}_{next(count)}", one.gate, one.left, one.right)
               if one.name.startswith("DUMMY") else one for one in fingers]
    return transistor(plus.kind, plus.width, plus.length, plus.name), fingers


# ROWS
@dataclass
class Row:
    """Islands about the cell's axis: left ones outward from it, a centred one, right ones outward."""
    name: str
    kind: str
    left: list = field(default_factory=list)
    centre: list = field(default_factory=list)
    right: list = field(default_factory=list)
    placed: list = field(default_factory=list)       # (variant, fingers, x of the active's left edge)
    levels: dict = field(default_factory=dict)       # (net, side): level
    spans: dict = field(default_factory=dict)        # (net, side): (low, high)
    base: int = 0
    region: int = 0

    def islands(self):
        return self.left + self.centre + self.right


@dataclass
class Region:
    name: str
    ring: str                     # substrate or well, or None for no ring
    rows: list
    bottom: int = 0
    top: int = 0


class Unlabelled:
    """A drawing that takes no pins, for the rings: the cell labels each supply once, on its rail."""

    def __init__(self, drawing):
        self.drawing = drawing

    def __getattr__(self, name):
        return getattr(self.drawing, name)

    def pin(self, *args, **kwargs):
        pass


class Floor(RowDrawing):
    """Rows of the sense amplifier: a Metal2 track a net and side in each row, where nets whose tracks do not
    overlap share a level, and a Metal3 column a net that leaves its row, on slots about the axis."""

    def __init__(self, templates):
        super().__init__("sense_amp", templates, "nmos", "VSS")
        self.shapes = {}
        self.columns = {}
        self.track_ys = {}

    def shape_of(self, variant):
        if variant.name not in self.shapes:
            self.shapes[variant.name] = self.shape(variant)
        return self.shapes[variant.name]

    def width(self, variant, fingers):
        shape = self.shape_of(variant)
        return (len(fingers) - 1) * shape["pitch"] + shape["width"]

    # PLACEMENT ALONG X
    def place_x(self, row):
        """The left edge of each island's active: the centred island on the axis, the others outward from it."""
        if len(row.centre) > 1:
            raise SenseLayoutError(f"{row.name}: one centred island at most")
        placed, left, right = [], AXIS - ISLAND_SPACE // 2, AXIS + ISLAND_SPACE // 2
        for variant, fingers in row.centre:
            width = self.width(variant, fingers)
            start = AXIS - width // 2
            start -= start % 5
            placed.append((variant, fingers, start))
            left, right = start - ISLAND_SPACE, start + width + ISLAND_SPACE
        for variant, fingers in row.left:
            left -= self.width(variant, fingers)
            placed.append((variant, fingers, left))
            left -= ISLAND_SPACE
        for variant, fingers in row.right:
            placed.append((variant, fingers, right))
            right += self.width(variant, fingers) + ISLAND_SPACE
        margin = WELL_MARGIN if row.kind == "pmos" else 0
        for variant, fingers, start in placed:
            if start - margin < AXIS - HALF or start + self.width(variant, fingers) + margin > AXIS + HALF:
                raise SenseLayoutError(f"{row.name}: its islands run past the cell's {WIDTH} nm")
        row.placed = sorted(placed, key=lambda item: item[2])

    def terminals(self, row):
        """Via x of each (net, side): contacts above the row, gates below."""
        found = {}
        for variant, fingers, start in row.placed:
            shape = self.shape_of(variant)
            for index, finger in enumerate(fingers):
                origin = start + index * shape["pitch"]
                found.setdefault((finger.gate, "gate"), set()).add(origin + shape["gate"])
                found.setdefault((finger.left, "contact"), set()).add(origin + shape["source"])
            end = start + len(fingers) * shape["pitch"] + shape["source"]
            found.setdefault((fingers[-1].right, "contact"), set()).add(end)
        return found

    # COLUMNS
    def assign_columns(self, rows, fixed):
        """Slots for the nets that leave their row. Nets share a slot where their columns lie a row or a ring apart."""
        seen, reach = {}, {}
        for index, row in enumerate(rows):
            for (net, _), xs in self.terminals(row).items():
                seen.setdefault(net, {}).setdefault(row.name, set()).update(xs)
                low, high = reach.get(net, (index, index))
                reach[net] = (min(low, index), max(high, index))
        # The supply columns run on to their rails
        reach["VSS"] = (-1, reach["VSS"][1])
        reach["VDD"] = (reach["VDD"][0], len(rows))
        region = {index: row.region for index, row in enumerate(rows)}
        region[-1], region[len(rows)] = -1, len(rows)
        wanted = [net for net, where in seen.items() if len(where) > 1 or net in PORTS]
        taken = {slot: [] for slot in range(-SLOTS, SLOTS + 1)}
        columns = {}
        for net, xs in fixed.items():
            columns[net] = xs
            for x in xs:
                taken[(x - AXIS) // TRACK_PITCH].append((-1, len(rows)))

        def apart(one, other):
            (low, high), (other_low, other_high) = sorted((one, other))
            return high + 2 <= other_low or (high < other_low and region[high] != region[other_low])

        def free(slot, net):
            return slot in taken and all(apart(reach[net], other) for other in taken[slot])

        def take(slot, net):
            taken[slot].append(reach[net])
            return AXIS + slot * TRACK_PITCH

        def centre(net):
            xs = sorted(x for found in seen[net].values() for x in found)
            return xs[len(xs) // 2]

        def mirrored(net, target, other):
            slots = sorted((slot for slot in taken if slot and free(slot, net) and free(-slot, other)),
                           key=lambda slot: (abs(slot - target), slot))
            if not slots:
                raise SenseLayoutError(f"no mirrored pair of free columns for {net}")
            return slots[0]

        order = sorted(wanted, key=lambda net: (net not in NODES, twin(net) not in wanted and net not in PAIRED,
                                                -len(seen[net]), net))
        for net in order:
            if net in columns:
                continue
            target = (centre(net) - AXIS) / TRACK_PITCH
            other = twin(net)
            if net in PAIRED:
                slot = abs(mirrored(net, abs(target), net))
                columns[net] = (take(-slot, net), take(slot, net))
                continue
            if other in wanted:
                slot = mirrored(net, target, other)
                columns[net], columns[other] = (take(slot, net),), (take(-slot, other),)
                if net in NODES:
                    for spare in (slot - 1, slot + 1):
                        take(spare, net)
                        take(-spare, other)
                continue
            slots = [slot for slot in taken if free(slot, net)]
            if not slots:
                raise SenseLayoutError(f"no free column for {net}")
            columns[net] = (take(min(slots, key=lambda slot: (abs(slot - target), slot)), net),)
        self.columns = columns

    # LEVELS
    def assign_levels(self, row):
        spans = {}
        for (net, side), xs in self.terminals(row).items():
            xs = set(xs)
            xs.update(self.columns.get(net, ()))
            low, high = min(xs) - VIA_PAD, max(xs) + VIA_PAD
            if high - low < LEAST_TRACK:
                grow = (LEAST_TRACK - (high - low) + 9) // 10 * 5
                low, high = low - grow, high + grow
            spans[(net, side)] = (low, high)
        # Where the two latch nodes' tracks overlap they skip a level, so that the net between them loads both alike
        def clash(key, other, level):
            low, high = spans[key]
            near = 1 if key[0] in NODES and other[0] in NODES else 0
            return (other[1] == key[1] and abs(levels[other] - level) <= near
                    and low < spans[other][1] + METAL_SPACE and spans[other][0] < high + METAL_SPACE)

        levels = {}
        for key in sorted(spans, key=lambda key: (key[0] not in NODES, spans[key][0], key)):
            level = 0
            while any(clash(key, other, level) for other in levels):
                level += 1
            levels[key] = level
        row.spans, row.levels = spans, levels

    def depth(self, row):
        gates = max(level for (_, side), level in row.levels.items() if side == "gate")
        return FIRST_GATE_TRACK + gates * TRACK_PITCH + VIA_PAD

    def height(self, row):
        tallest = max(self.shape_of(variant)["height"] for variant, _, _ in row.placed)
        contacts = max(level for (_, side), level in row.levels.items() if side == "contact")
        return tallest + FIRST_CONTACT_TRACK + contacts * TRACK_PITCH + VIA_PAD

    def track_y(self, row, net, side):
        level = row.levels[(net, side)]
        if side == "gate":
            return row.base - FIRST_GATE_TRACK - level * TRACK_PITCH
        tallest = max(self.shape_of(variant)["height"] for variant, _, _ in row.placed)
        return row.base + tallest + FIRST_CONTACT_TRACK + level * TRACK_PITCH

    # DRAWING
    def draw_row(self, row):
        base = row.base
        for variant, fingers, start in row.placed:
            shape = self.shape_of(variant)
            for index, finger in enumerate(fingers):
                origin = start + index * shape["pitch"]
                self.drawing.place(f"M{finger.name}", variant.name, (origin, base))
            if row.kind == "pmos":
                self.grow(start - WELL_MARGIN, base - WELL_MARGIN, start + self.width(variant, fingers) + WELL_MARGIN,
                          base + shape["height"] + WELL_MARGIN)

        # GATE CONTACTS
        for variant, fingers, start in row.placed:
            shape = self.shape_of(variant)
            for index, finger in enumerate(fingers):
                centre = start + index * shape["pitch"] + shape["gate"]
                self.gate_contact(centre, base, self.track_y(row, finger.gate, "gate"), shape)

        # SOURCE AND DRAIN STRIPS
        for variant, fingers, start in row.placed:
            shape = self.shape_of(variant)
            nets = [finger.left for finger in fingers] + [fingers[-1].right]
            for index, net in enumerate(nets):
                centre = start + index * shape["pitch"] + shape["source"]
                track = self.track_y(row, net, "contact")
                self.rect("Metal1", centre - STRIP_HALF, base + shape["strip_bottom"], centre + STRIP_HALF, track)
                self.via1(centre, track)

        # TRACKS
        for (net, side), (low, high) in row.spans.items():
            y = self.track_y(row, net, side)
            self.rect("Metal2", low, y - TRACK_HALF, high, y + TRACK_HALF)
            for x in self.columns.get(net, ()):
                self.drawing.square("Via2", x, y, VIA)
            if net in self.columns:
                self.track_ys.setdefault(net, []).append(y)

        # IMPLANT
        if row.kind == "pmos":
            tallest = max(self.shape_of(variant)["height"] for variant, _, _ in row.placed)
            left = min(start for _, _, start in row.placed)
            right = max(start + self.width(variant, fingers) for variant, fingers, start in row.placed)
            self.rect("pSD", left - IMPLANT_MARGIN, base - IMPLANT_OVERHANG, right + IMPLANT_MARGIN,
                      base + tallest + IMPLANT_OVERHANG)

    def enclose(self, region):
        """The region's ring across the cell, tied to its supply column where the column crosses it."""
        net = SUPPLIES["nmos" if region.ring == "substrate" else "pmos"]
        found = rings.ring(region.ring, net, (AXIS - HALF, region.bottom, AXIS + HALF, region.top),
                           width=RING_WIDTH, clearance=RING_CLEARANCE)
        rings.draw(Unlabelled(self.drawing), found)
        side = "bottom" if net == "VSS" else "top"
        y = found.centre_line(side)
        for x in self.columns[net]:
            self.drawing.stack(x, y, "Metal3")
        self.track_ys.setdefault(net, []).append(y)


# FLOORPLAN
def unit_rows(floor, units):
    """Each bit's unit capacitors, P side left of the axis and N side mirrored right, packed into rows widest first."""
    bits = sorted({int(part.name[-1]) for part in units}, reverse=True)
    by_name = {part.name: part for part in units}
    rows, current, used = [], [], 0
    for bit in bits:
        variant, fingers = group(by_name[f"UNIT_P{bit}"])
        width = floor.width(variant, fingers) + ISLAND_SPACE
        if current and used + width > HALF - ISLAND_SPACE:
            rows.append(current)
            current, used = [], 0
        current.append(bit)
        used += width
    if current:
        rows.append(current)
    found = []
    for index, row in enumerate(rows):
        found.append(Row(f"units{index}", "nmos", left=[group(by_name[f"UNIT_P{bit}"]) for bit in row],
                         right=[group(by_name[f"UNIT_N{bit}"]) for bit in row]))
    return found


def logic_row(floor, name, kind, parts):
    """The output latch and the plate inverters. SET and CLEAR sit on the axis and the two NOR2 mirrored beside
    them, so that both latch nodes reach them alike; the plate inverters and DOUT fill the two sides evenly."""
    variant, fingers = group(parts["HOLD_B"], kind)
    left, right = [(variant, flipped(fingers))], [group(parts["HOLD"], kind)]
    bits = sorted({int(part.name[-1]) for part in parts.values() if part.name.startswith("PLATE_")})
    rest = [island for bit in bits for island in joined([group(parts[f"PLATE_P{bit}"], kind),
                                                            group(parts[f"PLATE_N{bit}"], kind)])]
    rest.append(group(parts["DOUT"], kind))

    def used(side):
        return sum(floor.width(*island) + ISLAND_SPACE for island in side)

    for island in sorted(rest, key=lambda island: -floor.width(*island)):
        (left if used(left) <= used(right) else right).append(island)
    centre = joined([group(parts["SET"], kind), group(parts["CLEAR"], kind)])
    return Row(name, kind, left=left, centre=centre, right=right)


def regions(floor, parts):
    """The rings from the bottom up, each with its rows."""
    core = Row("core", "nmos", left=[group(parts["LATCH_NP"])], centre=[group(parts["TAIL"])],
               right=[group(parts["LATCH_NN"])])
    latch = Row("latch", "pmos", left=joined([group(parts["RESET_DRAIN_P"]), group(parts["RESET_LATCH_P"])]),
                centre=joined([group(parts["LATCH_PP"]), group(parts["LATCH_PN"])]),
                right=joined([group(parts["RESET_LATCH_N"]), group(parts["RESET_DRAIN_N"])]))
    units = unit_rows(floor, [part for part in parts.values() if part.name.startswith("UNIT_")])
    return [
        Region("pair", "substrate", [Row("pair", "nmos", centre=[input_pair(parts)])]),
        Region("core", "substrate", [core] + units + [logic_row(floor, "logic_n", "nmos", parts)]),
        Region("latch", "well", [latch]),
        Region("logic", "well", [logic_row(floor, "logic_p", "pmos", parts)]),
    ]


def variants():
    """Every template that the sense amplifier places."""
    found = {}
    for part in sense_amp.parts():
        kinds = ("nmos", "pmos") if isinstance(part, Gate) else (part.kind,)
        for kind in kinds:
            variant = group(part, kind)[0]
            found[variant.name] = variant
    return list(found.values())


def expected_fingers():
    names = []
    for part in sense_amp.parts():
        names += [found[0] for found in part.devices()]
    return sorted(names)


def layout(templates):
    parts = {part.name: part for part in sense_amp.parts()}
    floor = Floor(templates)
    plan = regions(floor, parts)
    for index, region in enumerate(plan):
        for row in region.rows:
            row.region = index
    rows = [row for region in plan for row in region.rows]

    drawn = sorted(finger.name for row in rows for _, fingers in row.islands() for finger in fingers)
    if drawn != expected_fingers():
        missing = set(expected_fingers()) ^ set(drawn)
        raise SenseLayoutError(f"the rows and the netlist differ in {', '.join(sorted(missing))}")
    for row in rows:
        for variant, fingers in row.islands():
            for left, right in zip(fingers, fingers[1:]):
                if left.right != right.left:
                    raise SenseLayoutError(f"{row.name}: {left.name} ends on {left.right} "
                                           f"but {right.name} starts on {right.left}")

    # ALONG X
    for row in rows:
        floor.place_x(row)
    floor.assign_columns(rows, {net: tuple(AXIS + slot * TRACK_PITCH for slot in slots)
                                for net, slots in FIXED_SLOTS.items()})
    for row in rows:
        floor.assign_levels(row)

    # UP THE CELL
    outer = FIRST_RING
    previous = None
    for region in plan:
        # A region drawn without its ring keeps the room of a substrate ring
        kind = region.ring or "substrate"
        if previous:
            outer += RING_GAPS[(previous, kind)]
        region.bottom = outer + RING_WIDTH + RING_CLEARANCE
        y = region.bottom
        for index, row in enumerate(region.rows):
            row.base = y + floor.depth(row) + (ROW_SPACE if index else 0)
            y = row.base + floor.height(row)
        region.top = y
        outer = region.top + RING_CLEARANCE + RING_WIDTH
        previous = kind
    height = outer + LAST_RING

    for region in plan:
        for row in region.rows:
            floor.draw_row(row)
        if region.ring:
            floor.enclose(region)

    # RAILS
    drawing = floor.drawing
    drawing.rect("Metal1", 0, -RAIL_HALF, WIDTH, RAIL_HALF)
    drawing.rect("Metal1", 0, height - RAIL_HALF, WIDTH, height + RAIL_HALF)
    drawing.pin("VSS", "Metal1", 100, -100, 300, 100)
    drawing.pin("VDD", "Metal1", 100, height - 100, 300, height + 100)
    # The stacks sit 15 nm inside the rails, so that their Metal2 and Metal3 end at the cell's edge
    for net, y in (("VSS", 15), ("VDD", height - 15)):
        for x in floor.columns[net]:
            drawing.stack(x, y, "Metal3")
        floor.track_ys[net].append(y)

    # COLUMNS
    for net, xs in floor.columns.items():
        ys = floor.track_ys[net]
        bottom, top = min(ys) - VIA_PAD, max(ys) + VIA_PAD
        if top - bottom < LEAST_COLUMN:
            grow = (LEAST_COLUMN - (top - bottom) + 9) // 10 * 5
            bottom, top = bottom - grow, top + grow
        for x in xs:
            drawing.rect("Metal3", x - TRACK_HALF, bottom, x + TRACK_HALF, top)

    # INPUT LINE
    (y,) = floor.track_ys["INP"]
    drawing.square("Via3", AXIS, y, VIA)
    drawing.rect("Metal4", AXIS - TRACK_HALF, y - VIA_PAD, AXIS + TRACK_HALF, height)
    drawing.pin("INP", "Metal4", AXIS - PIN_HALF, height - 2 * PIN_HALF, AXIS + PIN_HALF, height)

    # PINS
    for net in PORTS:
        if net in ("INP", "VDD", "VSS"):
            continue
        x, y = floor.columns[net][0], max(floor.track_ys[net])
        drawing.pin(net, "Metal3", x - PIN_HALF, y - PIN_HALF, x + PIN_HALF, y + PIN_HALF)
    return drawing.design
