from oshen_tile.cells import bitcell, drivers
from oshen_tile.cells.gate_rows import (GAP, IMPLANT_JOIN, IMPLANT_MARGIN, IMPLANT_OVERHANG, LINE_HALF, RAIL_HALF, TRACK_PITCH, VIA_END,
                                        Frame, GatePlan, RowError, RowStyle, Router, Terminal, TiePlan, stretch)
from oshen_tile.primitives.drawing import VIA, Drawing
from oshen_tile.templates.variants import device

# BIT CELL FRAME
CELL_WIDTH = bitcell.RIGHT - bitcell.LEFT
CELL_HEIGHT = bitcell.TOP - bitcell.BOTTOM
WWL_X = bitcell.WWL_COLUMN - bitcell.LEFT          # from the left edge of an unmirrored column
ROW_LINES = {"WWLb": bitcell.WWLB_LINE, "WL": bitcell.WL_LINE, "VVSS": bitcell.VVSS_LINE}

# Actives, poly, implants and wells keep this far from the edge that the array abuts.
EDGE = 1000

# ROW STYLES
# The row driver's row is the cell's row. The column driver's nMOS sit a full EDGE below the shared VSS rail,
# so its row is taller.
ROW = RowStyle(height=CELL_HEIGHT, n_bottom=310, p_top=CELL_HEIGHT - 310,
               tracks=(290, 710, ROW_LINES["WWLb"], ROW_LINES["WL"], ROW_LINES["VVSS"], 2590))
COLUMN_HEIGHT = 4000
# The first track keeps the column driver's Metal2 clear of the row driver's straps across y = 0
COLUMN = RowStyle(height=COLUMN_HEIGHT, n_bottom=EDGE, p_top=COLUMN_HEIGHT - 310,
                  tracks=tuple(500 + TRACK_PITCH * index for index in range(9)))

WELL_MARGIN = 310             # NW.c and NW.d: NWell around pMOS actives and clear of nMOS actives
WELL_TIE_MARGIN = 240         # NW.e
WELL_OVERLAP = 400            # each row's NWell runs this far past its VDD rail into the mirrored row's
TIE_GAP = 450                 # a well tie clears the neighbouring pMOS implant
STRAP_HALF = 310
STRAP_VIAS = (-205, 205)      # two Via1 a rail crossing, V1.b apart
STRAP_SPACE = 300             # Mn.e for the wide straps, rounded up
BUS_SPACE = 300
PORT_LENGTH = 200


class DriverLayoutError(RowError):
    pass


# ROW DRIVER
REGULAR = ["SELECT_B", "SELECT", "READ", "WL", "WWLB", "VVSS_P"]      # nMOS under pMOS
SLICE_GAPS = {"TIES": TIE_GAP, "VVSS_N": TIE_GAP}
SLICE_BUS = [f"P{group}" for group in range(4)] + [f"R{block}" for block in range(4)] + ["WE_ROW"]
INPUT_BUS = [net for address in drivers.ROW_ADDRESS for net in (address, f"{address}_B")] + ["WLEN", "WE"]
PREDECODER_ROWS = ([[f"INV_{address}"] for address in drivers.ROW_ADDRESS]
                   + [[f"GROUP{group}_B", f"GROUP{group}"] for group in range(4)]
                   + [[f"BLOCK{block}_B", f"BLOCK{block}"] for block in range(4)]
                   + [["WE_B", "WE_ROW"]])


def slice_plans(templates, row):
    gates = {one.name.removeprefix(f"S{row}_"): one for one in drivers.row_slice(row)}
    plans = {name: GatePlan(gates[name], templates, ROW) for name in ("SELECT_B", "SELECT", "READ", "WL")}
    plans["WWLB"] = GatePlan(gates["WWLB"], templates, ROW)
    plans["VVSS_P"] = GatePlan(gates["VVSS"], templates, ROW, kinds=("pmos",), out_y=ROW_LINES["VVSS"])
    plans["TIES"] = TiePlan(templates, ROW)
    plans["VVSS_N"] = GatePlan(gates["VVSS"], templates, ROW, kinds=("nmos",), out_y=ROW_LINES["VVSS"])
    return plans


def predecoder_plans(templates):
    gates = {one.name: one for one in drivers.row_predecoder()}
    placed = [name for names in PREDECODER_ROWS for name in names]
    if sorted(placed) != sorted(gates):
        raise DriverLayoutError("the predecoder rows do not hold every predecoder gate once")
    return [[GatePlan(gates[name], templates, ROW) for name in names] for names in PREDECODER_ROWS]


def lay_out(plans, gaps=None):
    """x of each plan's column 0, left to right from 0, each part clear of the last by GAP or its own gap."""
    gaps = gaps or {}
    positions, right = {}, None
    for name, plan in plans.items():
        x = 0 if right is None else right + gaps.get(name, GAP) - plan.left
        positions[name] = on_grid(x)
        right = positions[name] + plan.right
    return positions, right


def on_grid(value):
    return -(-value // 5) * 5


def well_bottom(plans):
    """The NWell's lower edge in a row: NW.c under the lowest pMOS active."""
    return min(one.p_bottom for one in plans if isinstance(one, GatePlan) and one.p_bottom is not None) - WELL_MARGIN


def slice_tracks(row):
    """Preferred Metal3 tracks of a slice's nets, clear of the row lines wherever those run."""
    return {"WE_ROW": 710, f"P{row % 4}": ROW_LINES["WWLb"], f"R{row // 4}": ROW_LINES["WL"],
            f"S{row}_SELECT_B": ROW_LINES["VVSS"], f"S{row}_SELECT": 2590, f"S{row}_READ": 290}


class RowPlan:
    """Where everything of the row driver sits along x: the same in every row."""

    def __init__(self, templates):
        self.slices = [slice_plans(templates, row) for row in range(drivers.ROWS)]
        self.predecoder = predecoder_plans(templates)

        # SLICE
        positions, right = lay_out(self.slices[0], SLICE_GAPS)
        shift = -EDGE - right
        self.slice_x = {name: x + shift for name, x in positions.items()}
        for plans in self.slices[1:]:
            if lay_out(plans, SLICE_GAPS)[0] != positions:
                raise DriverLayoutError("row slices differ in width")
        slice_left = self.slice_x["SELECT_B"] + self.slices[0]["SELECT_B"].left
        ties = self.slices[0]["TIES"]
        self.well_right = self.slice_x["TIES"] + ties.half + WELL_TIE_MARGIN
        tall = self.slices[0]["VVSS_N"]
        if self.slice_x["VVSS_N"] - tall.source - self.well_right < WELL_MARGIN:
            raise DriverLayoutError("the VVSS pull-down comes within NW.d of the slice's NWell")

        # SLICE BUS, STRAPS AND TIES
        last = slice_left - BUS_SPACE
        self.slice_bus = {net: last - (len(SLICE_BUS) - 1 - index) * TRACK_PITCH for index, net in enumerate(SLICE_BUS)}
        self.straps = {"VDD": min(self.slice_bus.values()) - LINE_HALF - STRAP_SPACE - STRAP_HALF}
        self.straps["VSS"] = self.straps["VDD"] - 2 * STRAP_HALF - STRAP_SPACE
        self.bus_ties = self.straps["VDD"]

        # PREDECODER
        rows = [lay_out({plan.gate.name: plan for plan in row}) for row in self.predecoder]
        start = self.straps["VSS"] - STRAP_HALF - STRAP_SPACE - TIE_GAP - max(right for _, right in rows)
        self.predecoder_x = [{name: x + start for name, x in positions.items()} for positions, _ in rows]
        predecoder_left = start + min(row[0].left for row in self.predecoder)

        # INPUT BUS
        first = predecoder_left - BUS_SPACE
        self.input_bus = {net: first - (len(INPUT_BUS) - 1 - index) * TRACK_PITCH for index, net in enumerate(INPUT_BUS)}
        self.left = min(self.input_bus.values()) - LINE_HALF - BUS_SPACE


def variants():
    """Every template that the two drivers place."""
    found = {}
    for one in drivers.row_gates() + drivers.column_gates():
        for kind, (width, _) in (("nmos", one.n), ("pmos", one.p)):
            variant = device(kind, width, drivers.LENGTH)
            found[variant.name] = variant
    for variant in (device("ptap1", 0.72, 0.30), device("ntap1", 0.78, 0.30)):
        found[variant.name] = variant
    return list(found.values())


def row_layout(templates):
    drawing = Drawing("row_driver", templates)
    plan = RowPlan(templates)
    top = drivers.ROWS * CELL_HEIGHT
    reach = {net: -RAIL_HALF for net in INPUT_BUS}
    bottom = well_bottom([one for plans in plan.slices for one in plans.values()] + sum(plan.predecoder, []))

    for row in range(drivers.ROWS):
        mirrored = row % 2 == 1
        frame = Frame(drawing, 0, (row + 1) * CELL_HEIGHT if mirrored else row * CELL_HEIGHT, mirror_y=mirrored)
        router = Router(frame, ROW)
        terminals, outputs = {}, {}
        plans = plan.slices[row]
        predecoder = plan.predecoder[row] if row < len(plan.predecoder) else []

        # GATES
        placed = [(one, plan.slice_x[name]) for name, one in plans.items() if name != "TIES"]
        placed += [(one, plan.predecoder_x[row][one.gate.name]) for one in predecoder]
        for one, x in placed:
            check_well(one, bottom)
            pins, out = one.draw(frame, x)
            for net, terminal in pins.items():
                terminals.setdefault(net, []).append(terminal)
            outputs.setdefault(one.gate.output, []).extend(out)

        # TIES
        # Mirrored neighbours share their rails, so one row of each pair draws the ties on them
        substrate = row % 2 == 0 or row == drivers.ROWS - 1
        for x, name in ((plan.slice_x["TIES"], f"T{row}"), (plan.bus_ties, f"B{row}")):
            plans["TIES"].draw(frame, x, name, substrate=substrate, well=row % 2 == 0)

        # IMPLANT AND WELL
        implant(frame, [(plans[name], plan.slice_x[name]) for name in REGULAR])
        if predecoder:
            implant(frame, [(one, plan.predecoder_x[row][one.gate.name]) for one in predecoder])
            well_left = p_span(predecoder[0], plan.predecoder_x[row][predecoder[0].gate.name])[0] - WELL_MARGIN
        else:
            well_left = plan.bus_ties - plans["TIES"].half - WELL_TIE_MARGIN
        frame.rect("NWell", well_left, bottom, plan.well_right, CELL_HEIGHT + WELL_OVERLAP)

        # RAILS
        frame.rect("Metal1", plan.left, -RAIL_HALF, 0, RAIL_HALF)
        frame.rect("Metal1", plan.left, CELL_HEIGHT - RAIL_HALF, 0, CELL_HEIGHT + RAIL_HALF)

        # ROUTES
        for line, y in ROW_LINES.items():
            net = f"{line}{row}"
            router.add(net, outputs.pop(net), y=y, to=0)
            frame.pin(net, "Metal3", -300, y - LINE_HALF, -100, y + LINE_HALF)
        preferred = slice_tracks(row)
        buses = {**plan.input_bus, **plan.slice_bus}
        nets = list(dict.fromkeys(list(outputs) + list(terminals)))
        for net in sorted(nets, key=lambda net: net not in preferred):
            found = outputs.get(net, []) + terminals.get(net, [])
            if net in buses:
                found.append(Terminal(buses[net], 0, 0, drawn=True))
            if net in reach:
                reach[net] = (row + 1) * CELL_HEIGHT
            router.add(net, found, prefer=(preferred[net],) if net in preferred else ())
        router.finish()

    # BUSES AND STRAPS
    for x in plan.slice_bus.values():
        drawing.rect("Metal2", x - LINE_HALF, -RAIL_HALF, x + LINE_HALF, top + RAIL_HALF)
    for net, x in plan.input_bus.items():
        drawing.rect("Metal2", x - LINE_HALF, -RAIL_HALF, x + LINE_HALF, reach[net])
        if net in drivers.ROW_PORTS:
            drawing.pin(net, "Metal2", x - LINE_HALF, -RAIL_HALF, x + LINE_HALF, -RAIL_HALF + PORT_LENGTH)
    for net, x in plan.straps.items():
        ys = [row * CELL_HEIGHT for row in range(0 if net == "VSS" else 1, drivers.ROWS + 1, 2)]
        drawing.rect("Metal2", x - STRAP_HALF, min(ys) - VIA_END, x + STRAP_HALF, max(ys) + VIA_END)
        for y in ys:
            for offset in STRAP_VIAS:
                drawing.square("Via1", x + offset, y, VIA)
        drawing.pin(net, "Metal2", x - STRAP_HALF, ys[0] - RAIL_HALF, x + STRAP_HALF, ys[0] + RAIL_HALF)
    return drawing.design


def implant(frame, placed):
    """One pSD band over neighbouring pMOS chains, so that the gaps between their own implants close (pSD.b)."""
    left = min(x + min(one.base.values()) * one.pitch - one.source for one, x in placed)
    right = max(x + one.columns * one.pitch + one.source for one, x in placed)
    bottom = min(one.p_bottom for one, _ in placed) - IMPLANT_OVERHANG
    frame.rect("pSD", left - IMPLANT_MARGIN, bottom, right + IMPLANT_MARGIN, placed[0][0].style.height + IMPLANT_JOIN)


def p_span(plan, x):
    """Left and right edges of a plan's pMOS actives with column 0 at x."""
    base = plan.base["pmos"]
    chain = (len(plan.chains["pmos"]) - 1) // 2
    return x + base * plan.pitch - plan.source, x + (base + chain) * plan.pitch + plan.source


def check_well(plan, bottom):
    if plan.n_top is not None and plan.p_bottom is not None and plan.n_top + WELL_MARGIN > bottom:
        raise DriverLayoutError(f"{plan.gate.name}: its nMOS reaches within NW.d of the row's NWell")


# COLUMN DRIVER
COLUMN_PREDECODER = ["TIES_LEFT", "INV_ADDR0", "INV_ADDR1", "ENABLE_B", "ENABLE", "TIES_ENABLE", "WORD0_B", "WORD1_B",
                     "TIES_WORD", "WORD2_B", "WORD3_B"]
# The substrate ties sit in the nMOS band, since the shared VSS rail lies on the abutting edge
SUBSTRATE_Y = COLUMN.n_bottom + 250


class ColumnPlan:
    """Where everything of the column driver sits along x."""

    def __init__(self, templates):
        gates = {one.name: one for one in drivers.column_predecoder()}
        placed = [name for name in COLUMN_PREDECODER if not name.startswith("TIES")]
        if sorted(placed) != sorted(gates):
            raise DriverLayoutError("the column predecoder does not hold every predecoder gate once")
        self.ties = TiePlan(templates, COLUMN, ptap_y=SUBSTRATE_Y)
        self.predecoder = {name: self.ties if name.startswith("TIES") else GatePlan(gates[name], templates, COLUMN)
                           for name in COLUMN_PREDECODER}
        gaps = {name: TIE_GAP for index, name in enumerate(COLUMN_PREDECODER)
                if name.startswith("TIES") or index and COLUMN_PREDECODER[index - 1].startswith("TIES")}
        positions, right = lay_out(self.predecoder, gaps)
        shift = -self.ties.half - TIE_GAP - right
        self.predecoder_x = {name: x + shift for name, x in positions.items()}
        self.left = self.predecoder_x["TIES_LEFT"] - self.ties.half - WELL_TIE_MARGIN - BUS_SPACE
        self.slices = [GatePlan(one, templates, COLUMN) for column in range(drivers.COLUMNS)
                       for one in drivers.column_slice(column)]
        self.slice_x = WWL_X - self.slices[0].riser
        self.right = drivers.COLUMNS * CELL_WIDTH


def column_frame(drawing, column):
    if column % 2:
        return Frame(drawing, (column + 1) * CELL_WIDTH, 0, mirror_x=True, mirror_y=True)
    return Frame(drawing, column * CELL_WIDTH, 0, mirror_y=True)


def column_layout(templates):
    drawing = Drawing("column_driver", templates)
    plan = ColumnPlan(templates)
    frame = Frame(drawing, 0, 0, mirror_y=True)
    router = Router(frame, COLUMN)
    terminals, outputs = {}, {}
    bottom = well_bottom(list(plan.predecoder.values()) + plan.slices)

    # PREDECODER
    group = []
    for name, one in plan.predecoder.items():
        x = plan.predecoder_x[name]
        if one is plan.ties:
            one.draw(frame, x, name)
            if group:
                implant(frame, group)
            group = []
            continue
        check_well(one, bottom)
        pins, out = one.draw(frame, x)
        for net, terminal in pins.items():
            terminals.setdefault(net, []).append(terminal)
        outputs.setdefault(one.gate.output, []).extend(out)
        group.append((one, x))
    implant(frame, group)

    # COLUMNS
    for column, one in enumerate(plan.slices):
        local = column_frame(drawing, column)
        check_well(one, bottom)
        pins, out = one.draw(local, plan.slice_x)
        for net, terminal in pins.items():
            terminals.setdefault(net, []).append(terminal)
        outputs.setdefault(one.gate.output, []).extend(out)
        if column % 2 == 0:
            plan.ties.draw(local, CELL_WIDTH, f"T{column}", well=False)
            plan.ties.draw(local, 0, f"T{column}", substrate=False)

    # WELL AND RAILS
    first = plan.predecoder_x["TIES_LEFT"] - plan.ties.half - WELL_TIE_MARGIN
    last = max(max(column_frame(drawing, column).point(x, 0)[0] for x in p_span(one, plan.slice_x))
               for column, one in enumerate(plan.slices))
    frame.rect("NWell", first, bottom, last + WELL_MARGIN, COLUMN.height + WELL_OVERLAP)
    frame.rect("Metal1", plan.left, -RAIL_HALF, plan.right, RAIL_HALF)
    frame.rect("Metal1", plan.left, COLUMN.height - RAIL_HALF, plan.right, COLUMN.height + RAIL_HALF)
    frame.pin("VSS", "Metal1", plan.left + 100, -100, plan.left + 300, 100)
    frame.pin("VDD", "Metal1", plan.left + 100, COLUMN.height - 100, plan.left + 300, COLUMN.height + 100)

    # ROUTES
    edge = COLUMN.height + RAIL_HALF
    for net in list(dict.fromkeys(list(outputs) + list(terminals))):
        found = outputs.get(net, []) + terminals.get(net, [])
        if net.startswith("WWL"):
            (riser,) = found
            stretch(frame, riser, 0, riser.high)
            frame.pin(net, "Metal2", riser.x - LINE_HALF, 100, riser.x + LINE_HALF, 100 + PORT_LENGTH)
            continue
        if net in drivers.COLUMN_PORTS:
            pin = terminals[net][0]
            stretch(frame, pin, pin.low, edge)
            frame.pin(net, "Metal2", pin.x - LINE_HALF, edge - PORT_LENGTH, pin.x + LINE_HALF, edge)
        if len(found) > 1:
            router.add(net, found)
    router.finish()
    return drawing.design
