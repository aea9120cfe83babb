from dataclasses import dataclass
from itertools import permutations

import numpy as np

from oshen_tile.cells.drivers import LENGTH, RAILS
from oshen_tile.primitives.drawing import CONTACT, VIA, LayoutError
from oshen_tile.tech import kit
from oshen_tile.templates.variants import device


def nm(rule):
    return round(kit.rule(rule) * 1000)


# SPACINGS
RAIL_HALF = 130               # Metal1 supply rails, as the bit cell draws them
STRIP_HALF = 80               # Metal1 on a contact column
VIA_STRIP = 105               # Metal1 half width around a Via1
VIA_END = 145                 # via half size plus the line-end enclosure
LINE_HALF = 100               # Metal2 and Metal3 lines
POLY_PAD = 150                # half the poly square around a gate contact
CONTACT_END = CONTACT // 2 + 50
GATE_HALF = round(LENGTH * 1000) // 2
METAL1_SPACE = nm("M1_b")
METAL_SPACE = nm("Mn_b")
TRACK_PITCH = 2 * LINE_HALF + METAL_SPACE
METAL1_AREA = round(kit.rule("M1_d") * 1e6)   # nm2
IMPLANT_MARGIN = 180          # the pMOS templates' pSD past their active, sideways
IMPLANT_OVERHANG = 300        # and below it
IMPLANT_JOIN = 5              # past the VDD rail's centre, to merge with the mirrored row's implant
LEAST_LINE = 720              # Metal2 or Metal3 of 0.2 um width reaches the Mn.d area at this length
STACK_PAD = 250               # half height of a stack's Metal2 pad, 0.29 by 0.5 um for Mn.d

# A stub's Metal1 keeps M1.b from the contact strips, which end at the active's edge.
LEVEL_CLEAR = METAL1_SPACE + STRIP_HALF
# Stubs pass the Via1 pads of other pins, so levels keep a stub, a space and a pad apart.
LEVEL_PITCH = STRIP_HALF + METAL1_SPACE + VIA_STRIP
# Where one input's nMOS gate and another's pMOS gate share a column, their poly pads keep Gat.b apart.
CROSSING = 2 * POLY_PAD + nm("Gat_b")
PIN_OFFSET = 460              # first pin column left of the first contact column
PIN_PITCH = TRACK_PITCH
GAP = 210                     # least space between the extents of neighbouring parts
TRANSFORMS = {(False, False): "R0", (False, True): "MX", (True, False): "MY", (True, True): "R180"}


class RowError(LayoutError):
    pass


# ROW STYLE
@dataclass(frozen=True)
class RowStyle:
    """A standard-cell row in local nm: VSS rail centred on y = 0, VDD rail on y = height."""
    height: int
    n_bottom: int             # every nMOS active starts here
    p_top: int                # every pMOS active ends here
    tracks: tuple             # Metal3 line centres that routing may take
    implant_top: int = None   # pMOS implant edge by the VDD rail; by default just past its centre

    @property
    def implant_edge(self):
        return self.height + IMPLANT_JOIN if self.implant_top is None else self.implant_top

    # Output contacts take their Via1 150 nm into the active, inside the narrowest one of 0.3 um
    @property
    def n_via(self):
        return self.n_bottom + 150

    @property
    def p_via(self):
        return self.p_top - 150

    @property
    def ceiling(self):
        """Highest stub level under the VDD rail, for a row with no pMOS above its nMOS."""
        return self.height - RAIL_HALF - METAL1_SPACE - STRIP_HALF


# FRAME
class Frame:
    """Local coordinates of one row or slice, mapped into the block by a shift and optional flips about the origin."""

    def __init__(self, drawing, x=0, y=0, mirror_x=False, mirror_y=False):
        self.drawing = drawing
        self.x, self.y = x, y
        self.mirror_x, self.mirror_y = mirror_x, mirror_y

    def point(self, x, y):
        return (self.x - x if self.mirror_x else self.x + x, self.y - y if self.mirror_y else self.y + y)

    def box(self, x0, y0, x1, y1):
        (a, b), (c, d) = self.point(x0, y0), self.point(x1, y1)
        return min(a, c), min(b, d), max(a, c), max(b, d)

    def rect(self, layer, x0, y0, x1, y1):
        self.drawing.rect(layer, *self.box(x0, y0, x1, y1))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def place(self, name, template, x, y):
        return self.drawing.place(name, template, self.point(x, y), TRANSFORMS[(self.mirror_x, self.mirror_y)])

    def pin(self, net, layer, x0, y0, x1, y1, name=None):
        self.drawing.pin(net, layer, *self.box(x0, y0, x1, y1), name=name)


# TERMINALS
@dataclass
class Terminal:
    """A Metal2 column that a Metal3 track reaches with a Via2: x in the block, low and high in the row's local y."""
    x: int
    low: int
    high: int
    fixed: int = None         # a via stack that meets its line at this y only
    drawn: bool = False       # a bus line or strap drawn on its own, which routing does not extend
    cut: str = "Via2"         # Via3 where the terminal is a Metal4 line above the track


@dataclass(frozen=True)
class Shape:
    source: int               # centre of the source contact from the template origin
    pitch: int                # source to drain centre
    gate: int                 # gate centre from the template origin
    height: int               # active height, the finger width


def shape(templates, variant):
    if variant.name not in templates:
        raise RowError(f"no template {variant.name}; cut it first")
    template = templates[variant.name]
    pins = {name: np.asarray(pin.xy) for name, pin in template.pins().items()}
    return Shape(int(pins["S"][:, 0].mean()), int(pins["D"][:, 0].mean() - pins["S"][:, 0].mean()),
                 int(pins["G"][:, 0].mean()), int(template.active[1][1] - template.active[0][1]))


# GATES
class GatePlan:
    """One gate of drivers.py drawn in a row: its chains on shared contacts, its inputs on poly levels, its output on Metal2.

    Every finger of an input runs to that input's level, where a poly bar joins neighbouring fingers and a Metal1 stub
    takes all of its contacts to the input's pin, a Metal2 column left of the chains. kinds picks the chains drawn here,
    so that a tall nMOS and its pMOS can sit apart. With out_y, each output contact carries a via stack to the
    Metal3 line at out_y; otherwise output contacts join on Metal2 at the via rows and rise on Metal2 at the last one.
    """

    def __init__(self, gate, templates, style, kinds=("nmos", "pmos"), out_y=None):
        self.gate, self.style, self.kinds, self.out_y = gate, style, tuple(kinds), out_y
        self.chains = {kind: gate.chain(kind) for kind in self.kinds}
        self.variants = {kind: device(kind, (gate.n if kind == "nmos" else gate.p)[0], LENGTH) for kind in self.kinds}
        self.shapes = {kind: shape(templates, variant) for kind, variant in self.variants.items()}
        if len({(s.source, s.pitch, s.gate) for s in self.shapes.values()}) != 1:
            raise RowError(f"{gate.name}: its nMOS and pMOS templates differ in contact pitch")
        first = next(iter(self.shapes.values()))
        self.pitch, self.gate_offset, self.source = first.pitch, first.gate - first.source, first.source
        self.n_top = style.n_bottom + self.shapes["nmos"].height if "nmos" in self.kinds else None
        self.p_bottom = style.p_top - self.shapes["pmos"].height if "pmos" in self.kinds else None
        self.base, self.levels = self.arrange()
        self.columns = max(self.base[kind] + (len(nets) - 1) // 2 for kind, nets in self.chains.items())

        # PINS AND EXTENTS
        self.pins = {net: -PIN_OFFSET - index * PIN_PITCH for index, net in enumerate(gate.inputs)}
        self.outputs = {kind: [self.base[kind] + index // 2 for index, net in enumerate(nets) if index % 2 == 0 and net == gate.output]
                        for kind, nets in self.chains.items()}
        self.riser = max(column for columns in self.outputs.values() for column in columns) * self.pitch
        self.left = min(self.pins.values()) - VIA_END
        self.right = max(self.columns * self.pitch + self.source, self.riser + VIA_END)

    # LEVELS
    def range(self):
        if self.n_top is not None and self.p_bottom is not None:
            return self.n_top + LEVEL_CLEAR, self.p_bottom - LEVEL_CLEAR
        if self.n_top is not None:
            return self.n_top + LEVEL_CLEAR, self.style.ceiling
        return self.style.n_bottom + LEVEL_CLEAR, self.p_bottom - LEVEL_CLEAR

    def arrange(self):
        """The pMOS chain's column shift and each input's level: the narrowest arrangement, then the one with fewest crossings."""
        lowest, highest = self.range()
        counts = {kind: (len(nets) - 1) // 2 for kind, nets in self.chains.items()}
        if len(self.kinds) == 1:
            order = list(self.gate.inputs)
            levels = [lowest + index * LEVEL_PITCH for index in range(len(order))]
            if self.kinds == ("pmos",):
                levels = [highest - index * LEVEL_PITCH for index in range(len(order))]
            if max(levels) > highest or min(levels) < lowest:
                raise RowError(f"{self.gate.name}: {len(order)} input levels do not fit between {lowest} and {highest} nm")
            return {self.kinds[0]: 0}, dict(zip(order, levels))
        found = []
        for offset in range(-counts["pmos"], counts["nmos"] + 1):
            n_gates = {index: self.chains["nmos"][2 * index + 1] for index in range(counts["nmos"])}
            p_gates = {index + offset: self.chains["pmos"][2 * index + 1] for index in range(counts["pmos"])}
            above = {(n_gates[column], p_gates[column]) for column in n_gates if column in p_gates and n_gates[column] != p_gates[column]}
            width = max(counts["nmos"], counts["pmos"] + offset) - min(0, offset)
            for order in permutations(self.gate.inputs):
                levels = stack_levels(order, above, lowest, highest)
                if levels:
                    found.append((width, len(above), abs(offset), offset, levels))
                    break
        if not found:
            raise RowError(f"{self.gate.name}: no column shift lets its inputs reach levels between {lowest} and {highest} nm")
        *_, offset, levels = min(found, key=lambda item: item[:4])
        shift = -min(0, offset)
        return {"nmos": shift, "pmos": shift + offset}, levels

    # DRAWING
    def draw(self, frame, x):
        """Draw with column 0 at local x; returns the pin and output terminals, x in the block."""
        for kind in self.kinds:
            self.place_chain(frame, x, kind)
        pins = {}
        for net, level in self.levels.items():
            pins[net] = self.draw_input(frame, x, net, level)
        return pins, self.draw_output(frame, x)

    def contact_x(self, x, kind, index):
        return x + (self.base[kind] + index) * self.pitch

    def place_chain(self, frame, x, kind):
        style, nets = self.style, self.chains[kind]
        shape_ = self.shapes[kind]
        y = style.n_bottom if kind == "nmos" else style.p_top - shape_.height
        letter = kind[0].upper()
        for index in range((len(nets) - 1) // 2):
            frame.place(f"{self.gate.name}_{letter}{index}", self.variants[kind].name, self.contact_x(x, kind, index) - self.source, y)
        # Supply contacts run to their rail, and the other strips widen to the M1.d area
        half = max(STRIP_HALF, -(-METAL1_AREA // (10 * shape_.height)) * 5)
        for index, net in enumerate(nets[::2]):
            centre = self.contact_x(x, kind, index)
            if net != RAILS[kind]:
                frame.rect("Metal1", centre - half, y, centre + half, y + shape_.height)
            elif kind == "nmos":
                frame.rect("Metal1", centre - STRIP_HALF, 0, centre + STRIP_HALF, style.n_bottom)
            else:
                frame.rect("Metal1", centre - STRIP_HALF, style.p_top, centre + STRIP_HALF, style.height)

        # The implant runs past the VDD rail to merge with the mirrored row's (pSD.b)
        if kind == "pmos":
            first, last = self.contact_x(x, kind, 0), self.contact_x(x, kind, (len(nets) - 1) // 2)
            frame.rect("pSD", first - self.source - IMPLANT_MARGIN, y - IMPLANT_OVERHANG,
                       last + self.source + IMPLANT_MARGIN, style.implant_edge)

    def draw_input(self, frame, x, net, level):
        rightmost = None
        for kind in self.kinds:
            nets = self.chains[kind]
            fingers = [index for index in range((len(nets) - 1) // 2) if nets[2 * index + 1] == net]
            for run in runs(fingers):
                first = self.contact_x(x, kind, run[0]) + self.gate_offset
                last = self.contact_x(x, kind, run[-1]) + self.gate_offset
                frame.rect("GatPoly", first - POLY_PAD, level - POLY_PAD, last + POLY_PAD, level + POLY_PAD)
                for index in run:
                    centre = self.contact_x(x, kind, index) + self.gate_offset
                    if kind == "nmos":
                        frame.rect("GatPoly", centre - GATE_HALF, self.n_top, centre + GATE_HALF, level)
                    else:
                        frame.rect("GatPoly", centre - GATE_HALF, level, centre + GATE_HALF, self.p_bottom)
                    frame.square("Cont", centre, level, CONTACT)
                rightmost = last if rightmost is None else max(rightmost, last)
        pin = x + self.pins[net]
        frame.rect("Metal1", pin - VIA_END, level - STRIP_HALF, rightmost + CONTACT_END, level + STRIP_HALF)
        frame.rect("Metal1", pin - VIA_END, level - VIA_STRIP, pin + VIA_END, level + VIA_STRIP)
        frame.square("Via1", pin, level, VIA)
        return Terminal(frame.point(pin, 0)[0], level - VIA_END, level + VIA_END)

    def draw_output(self, frame, x):
        style = self.style
        vias = {"nmos": style.n_via, "pmos": style.p_via}
        if self.out_y is not None:
            stacks = []
            for kind, columns in self.outputs.items():
                for column in columns:
                    centre = x + column * self.pitch
                    frame.rect("Metal1", centre - VIA_STRIP, self.out_y - VIA_END, centre + VIA_STRIP, self.out_y + VIA_END)
                    frame.square("Via1", centre, self.out_y, VIA)
                    frame.rect("Metal2", centre - VIA_END, self.out_y - STACK_PAD, centre + VIA_END, self.out_y + STACK_PAD)
                    frame.square("Via2", centre, self.out_y, VIA)
                    stacks.append(Terminal(frame.point(centre, 0)[0], self.out_y, self.out_y, fixed=self.out_y))
            return stacks
        riser = x + self.riser
        low = high = None
        for kind, columns in self.outputs.items():
            if not columns:
                continue
            y = vias[kind]
            for column in columns:
                centre = x + column * self.pitch
                frame.rect("Metal1", centre - VIA_STRIP, y - VIA_END, centre + VIA_STRIP, y + VIA_END)
                frame.square("Via1", centre, y, VIA)
            frame.rect("Metal2", x + min(columns) * self.pitch - VIA_END, y - LINE_HALF, riser + VIA_END, y + LINE_HALF)
            low = y if low is None else min(low, y)
            high = y if high is None else max(high, y)
        return [Terminal(frame.point(riser, 0)[0], low - VIA_END, high + VIA_END)]


def runs(indices):
    found = []
    for index in indices:
        if found and found[-1][-1] == index - 1:
            found[-1].append(index)
        else:
            found.append([index])
    return found


def stack_levels(order, above, lowest, highest):
    """Levels from the bottom in the given order, or None; (a, b) in above puts b's level CROSSING over a's."""
    levels = {}
    for net in order:
        if any(lower == net and upper in levels for lower, upper in above):
            return None
        level = lowest if not levels else max(levels.values()) + LEVEL_PITCH
        for lower, upper in above:
            if upper == net and lower in levels:
                level = max(level, levels[lower] + CROSSING)
        if level > highest:
            return None
        levels[net] = level
    return levels


# SWITCHES
@dataclass(frozen=True)
class Chain:
    """Fingers of one kind and width on shared contacts, nets as Gate.chain gives them: contact, gate, contact, ..."""
    kind: str
    width: float              # um
    nets: tuple
    names: tuple              # instance name of each finger


class SwitchPlan:
    """A chain of switch fingers in a row, for devices whose contacts join nets that are neither a rail nor a gate output.

    Gate nets run to their levels as in GatePlan. With pins, each level ends in a Via1 on a Metal2 column left of the
    chain; without, only a Metal1 stub joins a net's gate contacts, for a line along the level that the caller draws.
    Rail contacts run to their rail, and the others are left to the caller at contact_x.
    """

    def __init__(self, chain, templates, style, levels=None, pins=True):
        if len(chain.nets) != 2 * len(chain.names) + 1:
            raise RowError(f"{chain.names[0]}: a chain of {len(chain.names)} fingers needs {2 * len(chain.names) + 1} nets")
        self.chain, self.style, self.kind, self.with_pins = chain, style, chain.kind, pins
        self.variant = device(chain.kind, chain.width, LENGTH)
        found = shape(templates, self.variant)
        self.pitch, self.gate_offset, self.source, self.height = found.pitch, found.gate - found.source, found.source, found.height
        self.count = self.columns = len(chain.names)
        self.base = {self.kind: 0}
        self.bottom = style.n_bottom if self.kind == "nmos" else style.p_top - self.height
        self.top = self.bottom + self.height
        self.n_top = self.top if self.kind == "nmos" else None
        self.p_bottom = self.bottom if self.kind == "pmos" else None
        self.inputs = list(dict.fromkeys(chain.nets[1::2]))
        if levels is None:
            step = LEVEL_PITCH if self.kind == "nmos" else -LEVEL_PITCH
            start = self.top + LEVEL_CLEAR if self.kind == "nmos" else self.bottom - LEVEL_CLEAR
            levels = {net: start + index * step for index, net in enumerate(self.inputs)}
        self.levels = levels
        for net, level in levels.items():
            if (level - LEVEL_CLEAR < self.top) if self.kind == "nmos" else (level + LEVEL_CLEAR > self.bottom):
                raise RowError(f"{chain.names[0]}: level {level} of {net} comes within LEVEL_CLEAR of its active")
        self.pins = {net: -PIN_OFFSET - index * PIN_PITCH for index, net in enumerate(self.inputs)} if pins else {}
        self.left = min(self.pins.values()) - VIA_END if self.pins else -self.source
        self.right = self.count * self.pitch + self.source

    def contacts(self, net):
        return [index for index, one in enumerate(self.chain.nets[::2]) if one == net]

    def contact_x(self, x, index):
        return x + index * self.pitch

    def draw(self, frame, x):
        """Draw with contact 0 at local x; returns each gate net's pin terminal, x in the block, when drawn with pins."""
        style, rail = self.style, RAILS[self.kind]
        for index, name in enumerate(self.chain.names):
            frame.place(name, self.variant.name, self.contact_x(x, index) - self.source, self.bottom)
        half = max(STRIP_HALF, -(-METAL1_AREA // (10 * self.height)) * 5)
        for index, net in enumerate(self.chain.nets[::2]):
            centre = self.contact_x(x, index)
            if net != rail:
                frame.rect("Metal1", centre - half, self.bottom, centre + half, self.top)
            elif self.kind == "nmos":
                frame.rect("Metal1", centre - STRIP_HALF, 0, centre + STRIP_HALF, self.bottom)
            else:
                frame.rect("Metal1", centre - STRIP_HALF, self.top, centre + STRIP_HALF, style.height)
        if self.kind == "pmos":
            frame.rect("pSD", x - self.source - IMPLANT_MARGIN, self.bottom - IMPLANT_OVERHANG,
                       x + self.right + IMPLANT_MARGIN, style.implant_edge)
        pins = {}
        for net in self.inputs:
            pin = self.draw_gate(frame, x, net)
            if pin is not None:
                pins[net] = pin
        return pins

    def draw_gate(self, frame, x, net):
        level = self.levels[net]
        edge = self.top if self.kind == "nmos" else self.bottom
        fingers = [index for index in range(self.count) if self.chain.nets[2 * index + 1] == net]
        first = last = None
        for run in runs(fingers):
            left = self.contact_x(x, run[0]) + self.gate_offset
            right = self.contact_x(x, run[-1]) + self.gate_offset
            frame.rect("GatPoly", left - POLY_PAD, level - POLY_PAD, right + POLY_PAD, level + POLY_PAD)
            for index in run:
                centre = self.contact_x(x, index) + self.gate_offset
                frame.rect("GatPoly", centre - GATE_HALF, min(edge, level), centre + GATE_HALF, max(edge, level))
                frame.square("Cont", centre, level, CONTACT)
            first = left if first is None else min(first, left)
            last = right if last is None else max(last, right)
        if not self.with_pins:
            frame.rect("Metal1", first - CONTACT_END, level - STRIP_HALF, last + CONTACT_END, level + STRIP_HALF)
            return None
        pin = x + self.pins[net]
        frame.rect("Metal1", pin - VIA_END, level - STRIP_HALF, last + CONTACT_END, level + STRIP_HALF)
        frame.rect("Metal1", pin - VIA_END, level - VIA_STRIP, pin + VIA_END, level + VIA_STRIP)
        frame.square("Via1", pin, level, VIA)
        return Terminal(frame.point(pin, 0)[0], level - VIA_END, level + VIA_END)


# TIES
class TiePlan:
    """A substrate tie and a well tie stacked in one column: the substrate tie at ptap_y, joined to the VSS rail, the
    well tie on the VDD rail or at ntap_y, joined to it."""

    def __init__(self, templates, style, ptap_y=0, ntap_y=None):
        self.style, self.ptap_y = style, ptap_y
        self.ntap_y = style.height if ntap_y is None else ntap_y
        self.ptap = device("ptap1", 0.72, 0.30)
        self.ntap = device("ntap1", 0.78, 0.30)
        for variant in (self.ptap, self.ntap):
            if variant.name not in templates:
                raise RowError(f"no template {variant.name}; cut it first")
        self.half = max(self.ptap.w_nm, self.ntap.w_nm) // 2
        self.left, self.right = -self.half, self.half

    def draw(self, frame, x, name, substrate=True, well=True):
        style = self.style
        if substrate:
            frame.place(f"{name}_SUB", self.ptap.name, x - self.ptap.w_nm // 2, self.ptap_y - self.ptap.l_nm // 2)
            if self.ptap_y:
                frame.rect("Metal1", x - STRIP_HALF, 0, x + STRIP_HALF, self.ptap_y)
        if well:
            frame.place(f"{name}_WELL", self.ntap.name, x - self.ntap.w_nm // 2, self.ntap_y - self.ntap.l_nm // 2)
            if self.ntap_y != style.height:
                frame.rect("Metal1", x - STRIP_HALF, self.ntap_y, x + STRIP_HALF, style.height)


# ROUTING
@dataclass
class Route:
    net: str
    terminals: list
    y: int = None
    to: int = None            # the line runs on to this x, a block edge
    prefer: tuple = ()

    def extent(self):
        xs = [terminal.x for terminal in self.terminals]
        low, high = min(xs) - VIA_END, max(xs) + VIA_END
        if self.to is not None:
            low, high = min(low, self.to), max(high, self.to)
        if high - low < LEAST_LINE:
            grow = (LEAST_LINE - (high - low) + 9) // 10 * 5
            low, high = low - grow, high + grow
        return low, high


class Router:
    """Metal3 tracks of one row: each net a horizontal line at one y, a Via2 on each of its terminals.

    Routes with a y keep it; the rest take the first free y of their preferences and then of the row's tracks,
    in the order added. The router's frame must not flip x, so that terminal x values are its own.
    """

    def __init__(self, frame, style):
        if frame.mirror_x or frame.x:
            raise RowError("a router's frame keeps the block's x")
        self.frame, self.style = frame, style
        self.routes = []

    def add(self, net, terminals, y=None, to=None, prefer=()):
        if not terminals:
            raise RowError(f"net {net} has no terminal to route")
        fixed = {terminal.fixed for terminal in terminals if terminal.fixed is not None}
        if len(fixed) > 1 or (fixed and y is not None and y not in fixed):
            raise RowError(f"net {net} has via stacks at more than one y")
        self.routes.append(Route(net, list(terminals), fixed.pop() if fixed else y, to, tuple(prefer)))

    def clashes(self, route, y, placed):
        low, high = route.extent()
        for other in placed:
            other_low, other_high = other.extent()
            if abs(other.y - y) < TRACK_PITCH and low < other_high + METAL_SPACE and other_low < high + METAL_SPACE:
                return other.net
        return None

    def finish(self):
        placed = []
        for route in sorted(self.routes, key=lambda route: route.y is None):
            if route.y is not None:
                clash = self.clashes(route, route.y, placed)
                if clash:
                    raise RowError(f"{route.net} at y = {route.y} runs into {clash}")
            else:
                for y in route.prefer + tuple(self.style.tracks):
                    if not self.clashes(route, y, placed):
                        route.y = y
                        break
                else:
                    raise RowError(f"no free track for {route.net}")
            placed.append(route)
        for route in placed:
            self.draw(route)
        return {route.net: route.y for route in placed}

    def draw(self, route):
        frame, y = self.frame, route.y
        low, high = route.extent()
        frame.rect("Metal3", low, y - LINE_HALF, high, y + LINE_HALF)
        for terminal in route.terminals:
            if terminal.fixed is not None:
                continue
            frame.square(terminal.cut, terminal.x, y, VIA)
            if not terminal.drawn:
                extend(frame, terminal, y)


def extend(frame, terminal, y):
    """Grow a terminal's Metal2 column to take a Via2 at y, and to the Mn.d area."""
    low, high = min(terminal.low, y - VIA_END), max(terminal.high, y + VIA_END)
    if high - low < LEAST_LINE:
        grow = (LEAST_LINE - (high - low) + 9) // 10 * 5
        low, high = low - grow, high + grow
    stretch(frame, terminal, low, high)


def stretch(frame, terminal, low, high):
    """Draw a terminal's Metal2 column over low to high at least."""
    terminal.low, terminal.high = min(terminal.low, low), max(terminal.high, high)
    frame.rect("Metal2", terminal.x - LINE_HALF, terminal.low, terminal.x + LINE_HALF, terminal.high)
