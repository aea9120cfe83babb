from oshen_tile.cells import bitcell, drivers, periphery
from oshen_tile.cells.driver_layout import (BUS_SPACE, CELL_WIDTH, PORT_LENGTH, TIE_GAP, WELL_MARGIN, WELL_OVERLAP,
                                            WELL_TIE_MARGIN, DriverLayoutError, check_well, lay_out)
from oshen_tile.cells.gate_rows import (CONTACT_END, IMPLANT_MARGIN, IMPLANT_OVERHANG, LEAST_LINE, LEVEL_CLEAR,
                                        LEVEL_PITCH, LINE_HALF, RAIL_HALF, STACK_PAD, STRIP_HALF, TRACK_PITCH, VIA_END,
                                        VIA_STRIP, Chain, Frame, GatePlan, Router, RowStyle, SwitchPlan, Terminal, TiePlan,
                                        stretch)
from oshen_tile.primitives.drawing import VIA, Drawing
from oshen_tile.tech import kit
from oshen_tile.templates.variants import device

# ARRAY FRAME
BL_X = bitcell.BL_COLUMN - bitcell.LEFT           # from the left edge of an unmirrored column
SPAN = periphery.WORDS * CELL_WIDTH               # one bit's four columns
RIGHT = drivers.COLUMNS * CELL_WIDTH
TIE_X = SPAN - 1840                               # each bit's ties in the precharge

# Every pMOS ends 455 nm from a VDD rail on a shared edge, so that its implant, 300 nm past the active, keeps
# pSD.b from the implant of the cell across the rail whatever the two cells place there.
RAIL_CLEAR = 455
INNER_NTAP = 450                                  # well ties sit inside the cell, not on a shared rail
INNER_PTAP = 450
METAL2_AREA = round(kit.rule("Mn_d") * 1e6)      # nm2
PIN_STUB = LEAST_LINE                             # left-edge pins, Metal2 of the Mn.d area


class PeripheryError(DriverLayoutError):
    pass


def bl_x(column):
    return column * CELL_WIDTH + (CELL_WIDTH - BL_X if column % 2 else BL_X)


def mbl_x(bit):
    return bit * SPAN + SPAN // 2


def pair_x(pair):
    """The column edge between columns 2k and 2k + 1, midway between their bitlines."""
    return (2 * pair + 1) * CELL_WIDTH


def nm(um):
    return round(um * 1000)


def row_style(height, n_bottom=310):
    p_top = height - RAIL_CLEAR
    return RowStyle(height=height, n_bottom=n_bottom, p_top=p_top, implant_top=p_top + IMPLANT_OVERHANG,
                    tracks=tuple(range(500, height - 400, TRACK_PITCH)))


def variants():
    """Every template that the three cells place."""
    found = {}
    for one in periphery.precharge_gates() + periphery.mux_gates() + periphery.write_gates():
        for kind, (width, _) in (("nmos", one.n), ("pmos", one.p)):
            variant = device(kind, width, drivers.LENGTH)
            found[variant.name] = variant
    for one in periphery.precharge_switches() + periphery.mux_switches() + periphery.write_switches():
        variant = device(one.kind, one.size[0], drivers.LENGTH)
        found[variant.name] = variant
    for variant in (device("ptap1", 0.72, 0.30), device("ntap1", 0.78, 0.30)):
        found[variant.name] = variant
    return list(found.values())


# DRAWING HELPERS
def switch_chain(kind, width, nets, switches):
    """A chain whose finger i belongs to switches[i], each finger named as the netlist names it."""
    counts, names = {}, []
    for one in switches:
        names.append(f"{one.name}_{counts.get(one.name, 0)}")
        counts[one.name] = counts.get(one.name, 0) + 1
    return Chain(kind, width, tuple(nets), tuple(names))


def contact_via(frame, x, y):
    frame.rect("Metal1", x - VIA_STRIP, y - VIA_END, x + VIA_STRIP, y + VIA_END)
    frame.square("Via1", x, y, VIA)


def join(frame, plan, x, net, y):
    """Via1 on every contact of net at y, joined on Metal2; the terminal rises at the last contact."""
    xs = [plan.contact_x(x, index) for index in plan.contacts(net)]
    for centre in xs:
        contact_via(frame, centre, y)
    if len(xs) > 1:
        frame.rect("Metal2", min(xs) - VIA_END, y - LINE_HALF, max(xs) + VIA_END, y + LINE_HALF)
    return Terminal(frame.point(xs[-1], 0)[0], y - VIA_END, y + VIA_END)


def bitline_stack(frame, contact, line, y, end=VIA_END):
    """A contact at local x contact up to the Metal4 line at local x line, jogging on Metal2 when the two differ.

    A jog with end of LINE_HALF encloses its vias by Vn.c at the ends and Vn.c1 above and below.
    """
    contact_via(frame, contact, y)
    if contact == line:
        frame.rect("Metal2", line - VIA_END, y - STACK_PAD, line + VIA_END, y + STACK_PAD)
    else:
        low, high, half = min(contact, line) - end, max(contact, line) + end, VIA_END
        if (high - low) * 2 * half < METAL2_AREA:
            half = STACK_PAD
            least = -(-METAL2_AREA // (10 * half)) * 5
            if high - low < least:
                low, high = (high - least, high) if contact < line else (low, low + least)
        frame.rect("Metal2", low, y - half, high, y + half)
    frame.square("Via2", line, y, VIA)
    frame.rect("Metal3", line - VIA_END, y - STACK_PAD, line + VIA_END, y + STACK_PAD)
    frame.square("Via3", line, y, VIA)


def implant(frame, placed):
    """One pSD band over neighbouring pMOS chains, as driver_layout.implant draws it, up to the style's implant edge."""
    left = min(x + min(one.base.values()) * one.pitch - one.source for one, x in placed)
    right = max(x + one.columns * one.pitch + one.source for one, x in placed)
    bottom = min(one.p_bottom for one, _ in placed) - IMPLANT_OVERHANG
    style = placed[0][0].style
    frame.rect("pSD", left - IMPLANT_MARGIN, bottom, right + IMPLANT_MARGIN, style.implant_edge)


class Block:
    """One cell's drawing, its main frame and router, and the terminals that its gates leave for routing."""

    def __init__(self, name, templates, style, y, mirror_y):
        self.drawing = Drawing(name, templates)
        self.style = style
        self.frame = Frame(self.drawing, 0, y, mirror_y=mirror_y)
        self.router = Router(self.frame, style)
        self.terminals, self.outputs = {}, {}

    def gate(self, plan, x):
        pins, out = plan.draw(self.frame, x)
        for net, terminal in pins.items():
            self.terminals.setdefault(net, []).append(terminal)
        self.outputs.setdefault(plan.gate.output, []).extend(out)

    def switch(self, plan, x):
        for net, terminal in plan.draw(self.frame, x).items():
            self.terminals.setdefault(net, []).append(terminal)

    def logic(self, plans, right, well_bottom):
        """Gates and ties left of the array, the last ending at right; returns each part's x and the row's left edge."""
        gaps = {name: TIE_GAP for index, name in enumerate(plans)
                if isinstance(plans[name], TiePlan) or index and isinstance(list(plans.values())[index - 1], TiePlan)}
        positions, end = lay_out(plans, gaps)
        positions = {name: x + right - end for name, x in positions.items()}
        group = []
        for name, one in plans.items():
            x = positions[name]
            if isinstance(one, TiePlan):
                one.draw(self.frame, x, name)
                if group:
                    implant(self.frame, group)
                group = []
                continue
            check_well(one, well_bottom)
            self.gate(one, x)
            group.append((one, x))
        if group:
            implant(self.frame, group)
        first = next(iter(plans))
        return positions, positions[first] + plans[first].left

    def left_pins(self, nets, x):
        """Terminals for input pins on the left edge at x: Metal2 stubs drawn once their tracks are known.

        Each stub ends a track pitch further right than the last. Magic merges via cuts 0.22 um apart into one
        contact, which would short two pins whose vias sat one above the other on neighbouring tracks.
        """
        vias = {net: x + PIN_STUB - VIA_END + index * TRACK_PITCH for index, net in enumerate(nets)}
        for net, via in vias.items():
            self.terminals.setdefault(net, []).insert(0, Terminal(via, 0, 0, drawn=True))
        return vias

    def draw_left_pins(self, vias, x, tracks):
        for net, via in vias.items():
            y = tracks[net]
            self.frame.rect("Metal2", x, y - LINE_HALF, via + VIA_END, y + LINE_HALF)
            self.frame.pin(net, "Metal2", x, y - LINE_HALF, x + PORT_LENGTH, y + LINE_HALF)

    def rails(self, left, right=RIGHT):
        style = self.style
        self.frame.rect("Metal1", left, -RAIL_HALF, right, RAIL_HALF)
        self.frame.rect("Metal1", left, style.height - RAIL_HALF, right, style.height + RAIL_HALF)
        self.frame.pin("VSS", "Metal1", left + 100, -100, left + 300, 100)
        self.frame.pin("VDD", "Metal1", left + 100, style.height - 100, left + 300, style.height + 100)

    def route_gates(self):
        """Join every gate output to the pins that it drives."""
        for net in list(dict.fromkeys(list(self.outputs) + list(self.terminals))):
            found = self.outputs.get(net, []) + self.terminals.get(net, [])
            if len(found) > 1:
                self.router.add(net, found)


# PRECHARGE
# The VSS rail sits below the edge that the column driver abuts, far enough that the nMOS poly keeps 1 um from it.
PRECHARGE_EDGE = 600
PRECHARGE = row_style(3255, n_bottom=600)
PRECHARGE_PTAP = 600                              # its pSD keeps 1 um from the upper edge
PRECHARGE_LINE = 1000                             # Metal1 gate line of the sixteen pMOS, clear of the ptaps' Metal1
PRECHARGE_STACK = 2050
PRECHARGE_INPUTS = ["PRE_B", "CAL"]


def precharge_frame(drawing, column):
    if column % 2:
        return Frame(drawing, (column + 1) * CELL_WIDTH, -PRECHARGE_EDGE, mirror_x=True, mirror_y=True)
    return Frame(drawing, column * CELL_WIDTH, -PRECHARGE_EDGE, mirror_y=True)


def precharge_layout(templates):
    style = PRECHARGE
    block = Block("precharge", templates, style, -PRECHARGE_EDGE, True)
    frame, drawing = block.frame, block.drawing
    gates = {one.name: one for one in periphery.precharge_gates()}
    ties = TiePlan(templates, style, ptap_y=PRECHARGE_PTAP, ntap_y=style.height - INNER_NTAP)

    # LOGIC
    plans = {"TIES_LEFT": ties, "PRECHARGE": GatePlan(gates["PRECHARGE"], templates, style),
             "PRECHARGE_B": GatePlan(gates["PRECHARGE_B"], templates, style)}
    logic_bottom = min(one.p_bottom for one in plans.values() if isinstance(one, GatePlan)) - WELL_MARGIN
    positions, logic_left = block.logic(plans, -BUS_SPACE - WELL_MARGIN, logic_bottom)
    driver = plans["PRECHARGE_B"]
    if not driver.n_top > PRECHARGE_LINE + STRIP_HALF or driver.outputs["nmos"][-1] != driver.columns:
        raise PeripheryError("the gate line must leave the driver's last nMOS contact, an output")
    (riser,) = block.outputs.pop("PRECHARGE_B")
    stretch(frame, riser, riser.low, riser.high)
    line_left = positions["PRECHARGE_B"] + driver.columns * driver.pitch
    # Fill between the output's via pad and the line, which would otherwise leave an M1.b notch
    frame.rect("Metal1", line_left - VIA_STRIP, style.n_via, line_left + VIA_STRIP, PRECHARGE_LINE)

    # PRECHARGE DEVICES
    line_right = line_left
    for switch in periphery.precharge_switches():
        column = int(switch.drain.removeprefix("BL"))
        fingers = switch.size[1]
        chain = switch_chain("pmos", switch.size[0], finger_nets(switch), [switch] * fingers)
        plan = SwitchPlan(chain, templates, style, levels={switch.gate: PRECHARGE_LINE}, pins=False)
        local = precharge_frame(drawing, column)
        start = BL_X - fingers * plan.pitch
        plan.draw(local, start)
        for index in plan.contacts(switch.drain)[:-1]:
            contact_via(local, plan.contact_x(start, index), PRECHARGE_STACK)
        bitline_stack(local, plan.contact_x(start, plan.contacts(switch.drain)[-1]), BL_X, PRECHARGE_STACK)
        for index in range(fingers):
            line_right = max(line_right, local.point(plan.contact_x(start, index) + plan.gate_offset, 0)[0])
    frame.rect("Metal1", line_left, PRECHARGE_LINE - STRIP_HALF, line_right + CONTACT_END, PRECHARGE_LINE + STRIP_HALF)
    bottom = style.p_top - nm(periphery.SIZES["precharge"][1][0])
    band_left = BL_X - fingers * plan.pitch - plan.source - IMPLANT_MARGIN
    band = (band_left, SPAN - band_left)

    # TIES, WELL AND IMPLANT
    for bit in range(periphery.BITS):
        ties.draw(frame, bit * SPAN + TIE_X, f"T{bit}")
        frame.rect("pSD", bit * SPAN + band[0], bottom - IMPLANT_OVERHANG, bit * SPAN + band[1], style.implant_edge)
    logic_well = positions["TIES_LEFT"] - ties.half - WELL_TIE_MARGIN
    frame.rect("NWell", logic_well, logic_bottom, 0, style.height + WELL_OVERLAP)
    frame.rect("NWell", 0, bottom - WELL_MARGIN, RIGHT, style.height + WELL_OVERLAP)

    # BITLINES
    edge = -(PRECHARGE_EDGE + style.height)
    for column in range(drivers.COLUMNS):
        x = bl_x(column)
        drawing.rect("Metal4", x - LINE_HALF, edge, x + LINE_HALF, 0)
        drawing.pin(f"BL{column}", "Metal4", x - LINE_HALF, -PORT_LENGTH, x + LINE_HALF, 0)

    # ROUTES
    pin_left = logic_left - BUS_SPACE - PIN_STUB - (len(PRECHARGE_INPUTS) - 1) * TRACK_PITCH
    vias = block.left_pins(PRECHARGE_INPUTS, pin_left)
    block.route_gates()
    tracks = block.router.finish()
    block.draw_left_pins(vias, pin_left, tracks)
    block.rails(pin_left)
    return drawing.design


# COLUMN MULTIPLEXER
MUX = row_style(6570)
# Gate lines between the two rows of switches, pMOS gates above nMOS gates. CAL_B and SEL3_B swap so that no
# pMOS gate pad comes within Gat.b of an nMOS gate pad in the same column.
MUX_LEVELS = ["SEL0_B", "SEL1_B", "SEL2_B", "CAL_B", "SEL3_B", "CAL_ON", "SEL3", "SEL2", "SEL1", "SEL0"]
MUX_TRACKS = {"VCAL": 2550, "MBL": 2960, "MID": 3370}
# Each pair of column switches sits this far right of its column edge, so that the Metal2 jogs to its two
# bitlines keep Mn.b from each other in both pairs of the bit.
PAIR_SHIFT = 280
MUX_TIE_X = SPAN - 1440                           # each bit's ties, clear of its VCAL tie
MUX_INPUTS = ["ADDR0", "ADDR1", "CAL", "VCAL"]
MUX_LOGIC = ["TIES_LEFT", "INV_ADDR0", "INV_ADDR1", "CAL_B", "CAL_ON", "WORD0_B", "WORD0", "WORD1_B", "WORD1",
             "TIES_WORD", "WORD2_B", "WORD2", "WORD3_B", "WORD3"]


def mux_levels(style):
    top = style.p_top - nm(periphery.SIZES["column_switch"][1][0]) - LEVEL_CLEAR
    return {net: top - index * LEVEL_PITCH for index, net in enumerate(MUX_LEVELS)}


def mux_bit_chains(bit):
    """The bit's pMOS switches as one chain, its two pairs of nMOS column switches, its nMOS VCAL switches and its tie.

    The pMOS chain runs MBL, BL, MBL, BL, MBL for each pair of columns, with the VCAL switches between the pairs:
    half the LINE fingers, then the VCAL fingers, then the other half, so that it starts and ends on MBL.
    """
    switches = {one.name.removeprefix(f"B{bit}_"): one for one in periphery.mux_bit(bit)}
    mbl, mid = f"MBL{bit}", f"B{bit}_CAL_MID"
    line, vcal = switches["LINE_P"], switches["VCAL_P"]
    first, last = line.size[1] // 2, line.size[1] - line.size[1] // 2
    if not (first % 2 and last % 2 and vcal.size[1] % 2 == 0):
        raise PeripheryError(f"bit {bit}: {line.size[1]} LINE and {vcal.size[1]} VCAL fingers cannot run from MBL to MBL")
    widths = {switches[f"COLUMN{word}_P"].size[0] for word in range(periphery.WORDS)} | {line.size[0], vcal.size[0]}
    if len(widths) != 1:
        raise PeripheryError(f"bit {bit}: the pMOS column and VCAL switches must share a finger width")

    def run(switch, gate, ends, count):
        nets, names = [], []
        for index in range(count):
            nets += [gate, ends[(index + 1) % 2]]
            names.append(switch)
        return nets, names

    chains, p_nets, p_names = {}, [mbl], []
    for pair in range(2):
        words = (2 * pair, 2 * pair + 1)
        n_nets, n_names = [mbl], []
        for word in words:
            bitline = f"BL{periphery.WORDS * bit + word}"
            for kind, nets, names in (("N", n_nets, n_names), ("P", p_nets, p_names)):
                switch = switches[f"COLUMN{word}_{kind}"]
                if switch.size[1] != 2:
                    raise PeripheryError(f"{switch.name}: a pair of columns is drawn for 2 fingers a switch")
                found, found_names = run(switch, switch.gate, (mbl, bitline), 2)
                nets += found
                names += found_names
        chains[f"PAIR{pair}_N"] = switch_chain("nmos", switches[f"COLUMN{words[0]}_N"].size[0], n_nets, n_names)
        if pair == 0:
            for switch, ends, count in ((line, (mbl, mid), first), (vcal, (mid, "VCAL"), vcal.size[1]),
                                        (line, (mid, mbl), last)):
                found, found_names = run(switch, "CAL_B", ends, count)
                p_nets += found
                p_names += found_names
    chains["SWITCH_P"] = switch_chain("pmos", widths.pop(), p_nets, p_names)
    chains["CAL_N"] = switch_chain("nmos", switches["LINE_N"].size[0], [mbl, "CAL_ON", mid, "CAL_ON", "VCAL"],
                                   [switches["LINE_N"], switches["VCAL_N"]])
    tie = switches["TIE"]
    chains["TIE"] = switch_chain("pmos", tie.size[0], [mid, "CAL_ON", "VDD"], [tie])
    return chains


def mux_layout(templates):
    style = MUX
    block = Block("column_mux", templates, style, -style.height, False)
    frame, drawing = block.frame, block.drawing
    levels = mux_levels(style)
    gates = {one.name: one for one in periphery.mux_gates()}
    ties = TiePlan(templates, style, ptap_y=INNER_PTAP, ntap_y=style.height - INNER_NTAP)

    # LOGIC
    plans = {name: ties if name.startswith("TIES") else GatePlan(gates[name], templates, style) for name in MUX_LOGIC}
    if sorted(name for name in MUX_LOGIC if not name.startswith("TIES")) != sorted(gates):
        raise PeripheryError("the multiplexer's logic does not hold every gate once")
    bus = {net: -BUS_SPACE - WELL_MARGIN - (len(MUX_LEVELS) - 1 - index) * TRACK_PITCH
           for index, net in enumerate(MUX_LEVELS)}
    switch_bottom = style.p_top - nm(periphery.SIZES["column_switch"][1][0])
    positions, logic_left = block.logic(plans, min(bus.values()) - LINE_HALF - BUS_SPACE, switch_bottom - WELL_MARGIN)

    # SWITCHES
    n_via = style.n_bottom + nm(periphery.SIZES["column_switch"][0][0]) - 150
    p_via = switch_bottom + 150
    bl_n, bl_p = style.n_bottom + 150, style.p_top - 150
    line_ends = {}
    for bit in range(periphery.BITS):
        origin = bit * SPAN
        chains = mux_bit_chains(bit)
        mbl, mid = f"MBL{bit}", f"B{bit}_CAL_MID"
        columns = {mbl: [], mid: [], "VCAL": []}

        def plan_for(name):
            chain = chains[name]
            return SwitchPlan(chain, templates, style, levels={net: levels[net] for net in chain.nets[1::2]}, pins=False)

        up = plan_for("SWITCH_P")
        start = origin + pair_x(0) - 2 * up.pitch + PAIR_SHIFT
        up.draw(frame, start)
        placed = [(up, start)]
        nets = up.chain.nets[::2]
        paired = set()
        for pair, first in enumerate((0, up.count - 4)):
            down = plan_for(f"PAIR{pair}_N")
            x = up.contact_x(start, first)
            down.draw(frame, x)
            placed.append((down, x))
            if down.chain.nets[::2] != nets[first:first + 5]:
                raise PeripheryError("each pair's nMOS switches must sit under pMOS contacts of the same nets")
            column = periphery.WORDS * bit + 2 * pair
            for index, line in ((1, bl_x(column)), (3, bl_x(column + 1))):
                bitline_stack(frame, up.contact_x(x, index), line, bl_p, LINE_HALF)
                bitline_stack(frame, up.contact_x(x, index), line, bl_n, LINE_HALF)
            for index in (0, 2, 4):
                centre = up.contact_x(x, index)
                contact_via(frame, centre, n_via)
                contact_via(frame, centre, p_via)
                riser = Terminal(centre, n_via - VIA_END, p_via + VIA_END)
                stretch(frame, riser, riser.low, riser.high)
                riser.drawn = True
                columns[mbl].append(riser)
            paired.update(range(first, first + 5))

        # VCAL SWITCHES
        cal = plan_for("CAL_N")
        under = next(index for index in range(len(nets) - 2) if tuple(nets[index:index + 3]) == (mbl, mid, "VCAL"))
        cal_x = up.contact_x(start, under)
        cal.draw(frame, cal_x)
        tie = plan_for("TIE")
        tie_x = up.contact_x(start, up.count) + up.pitch
        tie.draw(frame, tie_x)
        placed += [(cal, cal_x), (tie, tie_x)]
        # The contacts over the nMOS VCAL switches run down on Metal2 to the nMOS contacts of the same nets
        for index, net in enumerate(nets):
            if index in paired:
                continue
            x = up.contact_x(start, index)
            contact_via(frame, x, p_via)
            terminal = Terminal(x, p_via - VIA_END, p_via + VIA_END)
            if under <= index <= under + 2:
                contact_via(frame, x, cal.top - 150)
                stretch(frame, terminal, cal.top - 150 - VIA_END, terminal.high)
                terminal.drawn = True
            columns[net].append(terminal)
        tie_via = tie.top - 150
        contact_via(frame, tie_x, tie_via)
        columns[mid].append(Terminal(tie_x, tie_via - VIA_END, tie_via + VIA_END))

        # BITLINES AND ROUTES
        for column in range(periphery.BITS * bit, periphery.BITS * (bit + 1)):
            x = bl_x(column)
            drawing.rect("Metal4", x - LINE_HALF, -style.height + bl_n - STACK_PAD, x + LINE_HALF, 0)
            drawing.pin(f"BL{column}", "Metal4", x - LINE_HALF, -PORT_LENGTH, x + LINE_HALF, 0)
        x = mbl_x(bit)
        drawing.rect("Metal4", x - LINE_HALF, -style.height, x + LINE_HALF, -style.height + MUX_TRACKS["MBL"] + VIA_END)
        drawing.pin(mbl, "Metal4", x - LINE_HALF, -style.height, x + LINE_HALF, -style.height + PORT_LENGTH)
        block.router.add(mbl, columns[mbl] + [Terminal(x, 0, 0, drawn=True, cut="Via3")], y=MUX_TRACKS["MBL"])
        block.router.add(mid, columns[mid], y=MUX_TRACKS["MID"])
        block.terminals.setdefault("VCAL", []).extend(columns["VCAL"])
        implant(frame, [(up, start), (tie, tie_x)])
        ties.draw(frame, origin + MUX_TIE_X, f"T{bit}")
        for plan, x in placed:
            for net in plan.inputs:
                line_ends[net] = max(line_ends.get(net, x), max(
                    plan.contact_x(x, index) + plan.gate_offset for index in range(plan.count)
                    if plan.chain.nets[2 * index + 1] == net))

    # GATE LINES
    for net, level in levels.items():
        frame.rect("Metal1", bus[net] - VIA_END, level - STRIP_HALF, line_ends[net] + CONTACT_END, level + STRIP_HALF)
        frame.rect("Metal1", bus[net] - VIA_END, level - VIA_STRIP, bus[net] + VIA_END, level + VIA_STRIP)
        frame.square("Via1", bus[net], level, VIA)
        block.terminals.setdefault(net, []).append(Terminal(bus[net], level - VIA_END, level + VIA_END))

    # WELL
    logic_well = positions["TIES_LEFT"] - ties.half - WELL_TIE_MARGIN
    frame.rect("NWell", logic_well, switch_bottom - WELL_MARGIN, RIGHT, style.height + WELL_OVERLAP)

    # ROUTES
    pin_left = logic_left - BUS_SPACE - PIN_STUB - (len(MUX_INPUTS) - 1) * TRACK_PITCH
    vias = block.left_pins(MUX_INPUTS, pin_left)
    block.router.add("VCAL", block.terminals.pop("VCAL"), y=MUX_TRACKS["VCAL"])
    block.route_gates()
    tracks = block.router.finish()
    block.draw_left_pins(vias, pin_left, tracks)
    block.rails(pin_left)
    return drawing.design


# WRITE DRIVER
WRITE = row_style(3600)
WRITE_INPUTS = ["WE", "WLEN", "CAL"]
WRITE_LOGIC = ["TIES_LEFT", "CAL_B", "ENABLE_B", "ENABLE"]


def finger_nets(switch):
    """Source, gate, drain, gate, source and so on, a finger each, on shared contacts."""
    nets = [switch.source]
    for index in range(switch.size[1]):
        nets += [switch.gate, switch.drain if index % 2 == 0 else switch.source]
    return nets


def write_bit_plans(templates, style, bit, ties):
    gates = {one.name.removeprefix(f"B{bit}_"): one for one in periphery.write_gates() if one.name.startswith(f"B{bit}_")}
    switches = {one.name.removeprefix(f"B{bit}_"): one for one in periphery.write_switches()
                if one.name.startswith(f"B{bit}_")}
    up, down = switches["PULL_UP"], switches["PULL_DOWN"]
    mbl = up.drain
    up_nets, down_nets = finger_nets(up), finger_nets(down)
    plans = {"TIES": ties, "DIN_B": GatePlan(gates["DIN_B"], templates, style),
             "DOWN_B": GatePlan(gates["DOWN_B"], templates, style),
             "DOWN": GatePlan(gates["DOWN"], templates, style),
             "PULL_DOWN": SwitchPlan(switch_chain("nmos", down.size[0], down_nets, [down] * down.size[1]), templates, style),
             "PULL_UP": SwitchPlan(switch_chain("pmos", up.size[0], up_nets, [up] * up.size[1]), templates, style),
             "UP_B": GatePlan(gates["UP_B"], templates, style)}
    if plans["PULL_DOWN"].count != down.size[1] or plans["PULL_UP"].count != up.size[1]:
        raise PeripheryError(f"bit {bit}: the pull devices' chains do not hold their fingers")
    return plans, mbl


def write_layout(templates):
    style = WRITE
    block = Block("write_driver", templates, style, 0, True)
    frame, drawing = block.frame, block.drawing
    gates = {one.name: one for one in periphery.write_gates()}
    ties = TiePlan(templates, style, ptap_y=INNER_PTAP, ntap_y=style.height - INNER_NTAP)

    # LOGIC
    plans = {name: ties if name.startswith("TIES") else GatePlan(gates[name], templates, style) for name in WRITE_LOGIC}
    well_bottom = style.p_top - nm(periphery.SIZES["write_pull"][1][0]) - WELL_MARGIN
    positions, logic_left = block.logic(plans, -BUS_SPACE - WELL_MARGIN, well_bottom)

    # BITS
    edge = style.height + RAIL_HALF
    for bit in range(periphery.BITS):
        origin = bit * SPAN
        parts, mbl = write_bit_plans(templates, style, bit, ties)
        found, right = lay_out(parts, {"DIN_B": TIE_GAP})
        width = right - found["TIES"] - ties.left
        if width + TIE_GAP > SPAN:
            raise PeripheryError(f"bit {bit}: its gates, pull devices and ties take {width} nm of {SPAN}")
        shift = origin + (SPAN - width) // 2 - found["TIES"] - ties.left
        shift -= shift % 5
        for name, one in parts.items():
            x = found[name] + shift
            if isinstance(one, TiePlan):
                one.draw(frame, x, f"T{bit}")
                continue
            if ((one.p_bottom is not None and one.p_bottom - WELL_MARGIN < well_bottom)
                    or (one.n_top is not None and one.n_top + WELL_MARGIN > well_bottom)):
                raise PeripheryError(f"bit {bit}: {name} does not keep NW.c or NW.d to the row's NWell")
            if isinstance(one, GatePlan):
                block.gate(one, x)
            else:
                block.switch(one, x)
            if name == "PULL_UP":
                rise_up = join(frame, one, x, mbl, style.p_top - 150)
            if name == "PULL_DOWN":
                rise_down = join(frame, one, x, mbl, style.n_bottom + 150)
        implant(frame, [(parts[name], found[name] + shift) for name in parts if name not in ("TIES", "PULL_DOWN")])
        x = mbl_x(bit)
        drawing.rect("Metal4", x - LINE_HALF, -style.height, x + LINE_HALF, 0)
        drawing.pin(mbl, "Metal4", x - LINE_HALF, -PORT_LENGTH, x + LINE_HALF, 0)
        block.router.add(mbl, [rise_up, rise_down, Terminal(x, 0, 0, drawn=True, cut="Via3")])

        # DATA PIN
        din = f"DIN{bit}"
        pin = block.terminals[din][0]
        stretch(frame, pin, pin.low, edge)
        frame.pin(din, "Metal2", pin.x - LINE_HALF, edge - PORT_LENGTH, pin.x + LINE_HALF, edge)

    # WELL
    logic_well = positions["TIES_LEFT"] - ties.half - WELL_TIE_MARGIN
    frame.rect("NWell", logic_well, well_bottom, RIGHT, style.height)

    # ROUTES
    pin_left = logic_left - BUS_SPACE - PIN_STUB - (len(WRITE_INPUTS) - 1) * TRACK_PITCH
    vias = block.left_pins(WRITE_INPUTS, pin_left)
    block.route_gates()
    tracks = block.router.finish()
    block.draw_left_pins(vias, pin_left, tracks)
    block.rails(pin_left)
    return drawing.design
