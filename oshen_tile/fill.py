import argparse
import json
import sys
import time
from dataclasses import dataclass
from functools import cache
from pathlib import Path

import klayout.db as db

from oshen_tile.export import writer
from oshen_tile.tech import kit

GRID = 0.005           # um, the kit's drawing grid
WINDOW = 20.0          # um, side of the windows that decide where drawn density is already enough
TARGET_MARGIN = 0.05   # fill aims this far above each minimum density
END_CAP = 0.2          # um of GatPoly:filler beyond Activ:filler, where GFil.j asks 0.18
POLY_BAR = 1.9         # um, height of a GatPoly:filler bar

# sg13g2_maximal.drc checks these with numbers of its own. The JSON keys of the same names
# (AFil_b 1.0, MFil_a1 2.0, MFil_b 0.6) are read by no deck, so the deck's values are used.
ACTIV_SPACE = 0.42     # AFil.b
METAL_WIDTH = 1.0      # MFil.a1
METAL_SPACE = 0.42     # MFil.b

# Patterns are tried from sparse to dense. Activ ends in columns 5 um wide, because squares cannot
# reach 35% in the room that our logic leaves. AFil.a limits the width only, so a column of any
# length passes. The densest metal gap stays at the JSON's MFil_b of 0.6 rather than the deck's 0.42.
ACTIV_GAPS = (5.0, 3.0, 2.0, 1.2, 0.8)
ACTIV_COLUMN_GAPS = (1.2, 0.8, 0.6, 0.42)
POLY_PITCHES = (6.0, 5.0, 4.0, 3.2, 2.7)
METAL_GAPS = (3.0, 2.5, 2.0, 1.6, 1.2, 1.0, 0.8, 0.6)
TOP_METAL_GAPS = (10.0, 8.0, 6.0, 5.0, 4.0, 3.0)

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
TOP_METALS = ("TopMetal1", "TopMetal2")


class FillError(Exception):
    pass


@dataclass(frozen=True)
class Keepout:
    layers: tuple          # (name, purpose) pairs
    distance: float        # um
    edge: bool = False     # keep the distance on both sides of the edges only, so inside is allowed


@dataclass(frozen=True)
class Pattern:
    gap: float             # um between squares or columns, or the pitch of GatPoly:filler rows
    shape: str = "squares"

    def __str__(self):
        if self.shape == "rows":
            return f"rows on a {self.gap:g} um pitch"
        return f"{self.shape} {self.gap:g} um apart"


@dataclass(frozen=True)
class Plan:
    layer: str
    counted: tuple         # purposes that the deck counts with the filler
    removed: tuple         # purposes that the deck subtracts
    minimum: float
    maximum: float | None
    cell: float            # um, side of a fill square, or height of a GatPoly:filler bar
    patterns: tuple
    width: float           # um, narrowest filler piece kept
    space: float           # um, between filler pieces
    margin: float          # um, from the boundary
    keepouts: tuple

    @property
    def target(self):
        return self.minimum + TARGET_MARGIN


@dataclass(frozen=True)
class LayerFill:
    layer: str
    drawn: float           # density before fill
    final: float           # density after fill
    minimum: float
    maximum: float | None
    shapes: int
    pattern: Pattern | None
    status: str            # filled, dense, short or over


@dataclass(frozen=True)
class FillReport:
    cell: str
    area_um2: float
    seconds: float
    layers: dict

    def table(self):
        lines = ["layer       drawn  final  limits       shapes  status  pattern"]
        for item in self.layers.values():
            limits = f"{item.minimum:.0%}-{item.maximum:.0%}" if item.maximum else f">{item.minimum:.0%}"
            pattern = item.pattern or "-"
            lines.append(f"{item.layer:10s} {item.drawn:6.1%} {item.final:6.1%}  {limits:11s} {item.shapes:6d}  "
                         f"{item.status:6s}  {pattern}")
        lines.append(f"{self.cell}: {self.area_um2:.0f} um2 in {self.seconds:.2f} s")
        return "\n".join(lines)


# RULE VALUES
@cache
def rule_values():
    """The density deck's rule values: its default JSON, overridden by the PCell library's."""
    folder = kit.klayout_folder()
    paths = [folder / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json",
             folder / "python" / "sg13g2_pycell_lib" / "sg13g2_tech_mod.json"]
    values = {}
    for path in paths:
        try:
            values |= json.loads(path.read_text())["drc_rules"]
        except (OSError, ValueError, KeyError) as error:
            raise FillError(f"cannot read the kit's DRC rule values from {path}: {error}") from None
    return values


def rule(name):
    values = rule_values()
    if name not in values:
        raise FillError(f"the kit's DRC rule values have no {name}")
    return float(values[name])


@cache
def plans():
    wells = (("NWell", "drawing"), ("nBuLay", "drawing"))
    trans = (("TRANS", "drawing"),)
    activ = (("Activ", "drawing"), ("Activ", "mask"))
    activ_patterns = tuple(Pattern(gap) for gap in ACTIV_GAPS)
    activ_patterns += tuple(Pattern(gap, "columns") for gap in ACTIV_COLUMN_GAPS)
    poly_patterns = tuple(Pattern(pitch, "rows") for pitch in POLY_PITCHES)
    metal_patterns = tuple(Pattern(gap) for gap in METAL_GAPS)
    top_metal_patterns = tuple(Pattern(gap) for gap in TOP_METAL_GAPS)
    table = {
        "Activ": Plan(
            "Activ", ("drawing", "mask"), (), rule("AFil_g"), rule("AFil_g1"), rule("AFil_a"), activ_patterns,
            rule("AFil_a1"), ACTIV_SPACE, max(rule("AFil_c"), rule("AFil_c1")),
            (Keepout(activ, rule("AFil_c1")),
             Keepout((("GatPoly", "drawing"), ("Cont", "drawing")), rule("AFil_c")),
             Keepout(wells, rule("AFil_d"), edge=True),
             Keepout(trans, rule("AFil_e")),
             Keepout((("PWell", "block"),), rule("AFil_i")),
             Keepout((("Activ", "nofill"),), 0.0),
             Keepout((("Activ", "filler"),), ACTIV_SPACE))),
        "GatPoly": Plan(
            "GatPoly", ("drawing",), (), rule("GFil_g"), None, POLY_BAR, poly_patterns,
            rule("GFil_b"), rule("GFil_c"), rule("GFil_d"),
            (Keepout(activ + (("GatPoly", "drawing"), ("Cont", "drawing"), ("pSD", "drawing"), ("nSD", "block"),
                              ("SalBlock", "drawing")), rule("GFil_d")),
             Keepout(wells, rule("GFil_e"), edge=True),
             Keepout(trans, rule("GFil_f")),
             Keepout((("GatPoly", "nofill"),), 0.0),
             Keepout((("GatPoly", "filler"),), rule("GFil_c")))),
    }
    for index, name in enumerate(METALS):
        prefix = "M1" if index == 0 else "Mn"
        table[name] = Plan(
            name, ("drawing",), ("slit",), rule(f"{prefix}_j"), rule(f"{prefix}_k"), rule("MFil_a2"), metal_patterns,
            METAL_WIDTH, METAL_SPACE, rule("MFil_c"),
            (Keepout(((name, "drawing"), (name, "pin")), rule("MFil_c")),
             Keepout(trans, rule("MFil_d")),
             Keepout(((name, "nofill"), (name, "slit"), ("NoMetFiller", "drawing")), 0.0),
             Keepout(((name, "filler"),), METAL_SPACE)))
    for index, name in enumerate(TOP_METALS, start=1):
        prefix = f"TM{index}"
        table[name] = Plan(
            name, ("drawing",), ("slit",), rule(f"{prefix}_c"), rule(f"{prefix}_d"), rule(f"{prefix}Fil_a1"),
            top_metal_patterns, rule(f"{prefix}Fil_a"), rule(f"{prefix}Fil_b"), rule(f"{prefix}Fil_c"),
            (Keepout(((name, "drawing"), (name, "pin")), rule(f"{prefix}Fil_c")),
             Keepout(trans, rule(f"{prefix}Fil_d")),
             Keepout(((name, "nofill"), (name, "slit"), ("NoMetFiller", "drawing")), 0.0),
             Keepout(((name, "filler"),), rule(f"{prefix}Fil_b"))))
    return table


# LAYOUT ACCESS
class Source:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.dbu = layout.dbu
        self.cache = {}

    def units(self, value):
        return round(value / self.dbu)

    def region(self, name, purpose="drawing"):
        key = (name, purpose)
        if key not in self.cache:
            index = self.layout.find_layer(*kit.layer(name, purpose))
            shapes = db.Region() if index is None else db.Region(self.top.begin_shapes_rec(index))
            self.cache[key] = shapes.merged()
        return self.cache[key]

    def union(self, pairs):
        pairs = tuple(pairs)
        if pairs not in self.cache:
            found = db.Region()
            for name, purpose in pairs:
                found += self.region(name, purpose)
            self.cache[pairs] = found.merged()
        return self.cache[pairs]

    def boundary(self):
        """prBoundary where drawn, else the top cell's box, as the deck takes the chip area."""
        drawn = self.region("prBoundary")
        if not drawn.is_empty():
            return drawn
        box = self.top.bbox()
        if box.empty():
            raise FillError(f"cell {self.top.name} is empty")
        return db.Region(box)


def counted(source, plan):
    """The shapes of plan's layer that the density deck counts."""
    shapes = source.union([(plan.layer, purpose) for purpose in plan.counted + ("filler",)])
    for purpose in plan.removed:
        shapes -= source.region(plan.layer, purpose)
    return shapes


def densities(layout, top_cell):
    """Each checked layer's density as the kit's density deck computes it, drawn and filler together."""
    source = Source(layout, top_cell)
    area = source.boundary().area()
    return {name: counted(source, plan).area() / area for name, plan in plans().items()}


# GEOMETRY
def snap(source, value):
    step = source.units(GRID)
    return -(-value // step) * step


def keepout_region(source, plan):
    found = db.Region()
    for keepout in plan.keepouts:
        shapes = source.union(keepout.layers)
        distance = source.units(keepout.distance)
        if keepout.edge:
            found += shapes.sized(distance) - shapes.sized(-distance)
        else:
            found += shapes.sized(distance)
    return found.merged()


def dense_windows(source, drawn, boundary, minimum):
    """Windows whose drawn density already meets the minimum; they get no fill."""
    box = boundary.bbox()
    side = source.units(WINDOW)
    found = db.Region()
    for x in range(box.left, box.right, side):
        for y in range(box.bottom, box.top, side):
            window = db.Box(x, y, x + side, y + side)
            inside = boundary.area(window)
            if inside > 0 and drawn.area(window) >= minimum * inside:
                found += boundary & db.Region(window)
    return found.merged()


def allowed_region(source, plan, boundary, drawn, avoided=None):
    inner = boundary.sized(-source.units(plan.margin))
    found = inner - keepout_region(source, plan) - dense_windows(source, drawn, boundary, plan.minimum)
    return (found - avoided if avoided is not None else found).merged()


def pieces(source, allowed, cell, pattern, width, space):
    """Squares of side cell, or columns cell wide, a gap apart and clipped to the allowed area."""
    if allowed.is_empty():
        return db.Region()
    box = allowed.bbox()
    side = source.units(cell)
    pitch = side + source.units(pattern.gap)
    x0 = snap(source, box.left)
    y0 = snap(source, box.bottom)
    grid = db.Region()
    for x in range(x0, box.right, pitch):
        if pattern.shape == "columns":
            grid.insert(db.Box(x, y0, x + side, box.top))
            continue
        for y in range(y0, box.top, pitch):
            grid.insert(db.Box(x, y, x + side, y + side))
    return opened(source, allowed & grid, width, space)


def opened(source, shapes, width, space):
    """The shapes less every part narrower than width.

    The opening can leave a diagonal neck, or two pieces a few nm apart where a narrow part
    joined them, so pieces that still fail the deck's width or space check are dropped.
    """
    half = source.units(width) // 2
    kept = (shapes.sized(-half).sized(half) & shapes).merged()
    markers = kept.width_check(source.units(width)).polygons(1) + kept.space_check(source.units(space)).polygons(1)
    return kept.not_interacting(markers)


def slabs(activ):
    """Activ:filler cut into horizontal slabs whose left and right sides are edges of the filler."""
    found = []
    for polygon in activ.each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_simple):
            box = piece.bbox()
            found.append((box.left, box.right, box.bottom, box.top))
    found.sort()
    joined = []
    for left, right, bottom, top in found:
        if joined and joined[-1][:2] == (left, right) and joined[-1][3] == bottom:
            joined[-1] = (left, right, joined[-1][2], top)
        else:
            joined.append((left, right, bottom, top))
    return joined


def poly_bars(source, activ, poly_allowed, pitch):
    """GatPoly:filler bars on rows a pitch apart, across Activ:filler slabs or clear of them.

    A bar across a slab stays END_CAP inside its top and bottom and reaches END_CAP beyond its
    sides, so every Activ:filler edge under a bar is crossed with a full end cap (GFil.j). Bars of
    neighbouring columns end a few tens of nm apart across the gutter, so they are joined there.
    """
    if poly_allowed.is_empty():
        return db.Region()
    box = poly_allowed.bbox()
    origin = snap(source, box.bottom)
    height = source.units(POLY_BAR)
    step = source.units(pitch)
    inset = source.units(END_CAP)
    least = source.units(rule("GFil_b"))
    space = source.units(rule("GFil_c"))
    bars = db.Region()
    for left, right, bottom, top in slabs(activ):
        low, high = bottom + inset, top - inset
        y = origin + (low - origin) // step * step
        while y < high:
            start, stop = max(y, low), min(y + height, high)
            if stop - start >= least:
                bars.insert(db.Box(left - inset, start, right + inset, stop))
            y += step
    bars = bars.inside(poly_allowed).merged()

    # joints across gutters
    closed = bars.sized(space // 2, 0, 2).sized(-(space // 2), 0, 2) & poly_allowed
    bars = (bars + (closed - bars).not_interacting(activ)).merged()
    bars = bars.with_bbox_min(least, None, False)

    # bars clear of Activ:filler
    rows = db.Region()
    for y in range(origin, box.top, step):
        rows.insert(db.Box(box.left, y, box.right, y + height))
    free = poly_allowed - activ.sized(inset) - bars.sized(space)
    loose = opened(source, free & rows, rule("GFil_b"), rule("GFil_c"))
    return opened(source, bars + loose, rule("GFil_b"), rule("GFil_c"))


# FILL
def fill(layout, top_cell, name=None, keepouts=None):
    """Draw fill on the kit's filler purpose into a new child cell of top_cell and return a FillReport.

    The kit's filler macros fill only EdgeSeal.holes, so on our tile, which has no seal ring,
    `klayout -zz -r filler.py` runs without error and draws no fill at all.

    Every layer whose density the kit checks is filled towards its minimum density plus
    TARGET_MARGIN with the sparsest pattern that reaches it, and never past its maximum. Fill
    keeps the decks' filler spacings to drawn shapes and to the boundary (prBoundary where it is
    drawn, else the cell's box), stays out of each layer's nofill and NoMetFiller, and leaves
    windows of WINDOW um whose drawn density already meets the minimum empty. The child cell is
    named name, or TOP_fill, and is placed once. Drawn shapes are not changed.

    keepouts maps a layer to a region, in database units, that its fill must also leave empty.
    """
    started = time.perf_counter()
    name = name or f"{top_cell.name}_fill"
    if layout.has_cell(name):
        raise FillError(f"the layout already holds a cell {name}; fill a layout only once")
    source = Source(layout, top_cell)
    boundary = source.boundary()
    area = boundary.area()
    table = plans()
    drawn = {layer: counted(source, plan) for layer, plan in table.items()}
    shapes = {}
    results = {}

    # ACTIV AND GATPOLY
    activ_plan, poly_plan = table["Activ"], table["GatPoly"]
    avoided = dict(keepouts or {})
    unknown = sorted(set(avoided) - set(table))
    if unknown:
        raise FillError(f"no fill is drawn on {', '.join(unknown)}, so it has no keep-out")
    activ_allowed = allowed_region(source, activ_plan, boundary, drawn["Activ"], avoided.get("Activ"))
    poly_allowed = allowed_region(source, poly_plan, boundary, drawn["GatPoly"], avoided.get("GatPoly"))
    chosen = (None, db.Region())
    for pattern in activ_plan.patterns:
        activ = pieces(source, activ_allowed, activ_plan.cell, pattern, activ_plan.width, activ_plan.space)
        if over(activ_plan, drawn["Activ"], activ, area):
            break
        chosen = (pattern, activ)
        dense_poly = poly_bars(source, activ, poly_allowed, poly_plan.patterns[-1].gap)
        if reaches(activ_plan, drawn["Activ"], activ, area) and reaches(poly_plan, drawn["GatPoly"], dense_poly, area):
            break
    results["Activ"] = judge(activ_plan, drawn["Activ"], *chosen, area, shapes)
    activ = shapes.get("Activ", db.Region())
    candidates = ((pattern, poly_bars(source, activ, poly_allowed, pattern.gap)) for pattern in poly_plan.patterns)
    results["GatPoly"] = judge(poly_plan, drawn["GatPoly"], *choose(poly_plan, drawn["GatPoly"], candidates, area),
                               area, shapes)

    # METALS
    for layer in METALS + TOP_METALS:
        plan = table[layer]
        allowed = allowed_region(source, plan, boundary, drawn[layer], avoided.get(layer))
        candidates = ((pattern, pieces(source, allowed, plan.cell, pattern, plan.width, plan.space))
                      for pattern in plan.patterns)
        results[layer] = judge(plan, drawn[layer], *choose(plan, drawn[layer], candidates, area), area, shapes)

    # FILL CELL
    cell = layout.create_cell(name)
    for layer, region in shapes.items():
        index = layout.layer(*kit.layer(layer, "filler"))
        for polygon in sorted(region.each(), key=lambda piece: (piece.bbox().bottom, piece.bbox().left)):
            cell.shapes(index).insert(polygon)
    top_cell.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    return FillReport(name, area * source.dbu ** 2, time.perf_counter() - started, results)


# Fill keeps clear of every shape that the deck counts, so the areas simply add.
def reaches(plan, drawn, extra, area):
    return drawn.area() + extra.area() >= plan.target * area


def over(plan, drawn, extra, area):
    return plan.maximum is not None and drawn.area() + extra.area() > plan.maximum * area


def choose(plan, drawn, candidates, area):
    """The sparsest (pattern, shapes) that reaches the target, or else the densest below the maximum."""
    chosen = (None, db.Region())
    for pattern, extra in candidates:
        if over(plan, drawn, extra, area):
            break
        chosen = (pattern, extra)
        if reaches(plan, drawn, extra, area):
            break
    return chosen


def judge(plan, drawn, pattern, extra, area, shapes):
    before = drawn.area() / area
    if before >= plan.target or (plan.maximum is not None and before > plan.maximum):
        pattern, extra = None, db.Region()
    after = (drawn + extra).area() / area
    if plan.maximum is not None and after > plan.maximum:
        status = "over"
    elif after < plan.minimum:
        status = "short"
    elif extra.is_empty():
        status = "dense"
    else:
        status = "filled"
    if not extra.is_empty():
        shapes[plan.layer] = extra
    return LayerFill(plan.layer, before, after, plan.minimum, plan.maximum, extra.count(), pattern, status)


# GDS FILES
def load(path, cell_name=None):
    return writer.read_gds(path, cell_name, FillError, "")


def fill_gds(source, target, cell_name=None):
    layout, top = load(source, cell_name)
    report = fill(layout, top)
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(description="Add density fill on the kit's filler purpose to a GDS file.")
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--cell", help="cell to fill, when the file has more than one top cell")
    arguments = parser.parse_args(argv)
    try:
        report = fill_gds(arguments.source, arguments.target, arguments.cell)
    except (FillError, kit.KitError) as error:
        print(f"fill: {error}", file=sys.stderr)
        return 2
    print(report.table())
    # a layer left short of its minimum or over its maximum fails the run, though the file is written
    return 1 if any(item.status in ("short", "over") for item in report.layers.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
