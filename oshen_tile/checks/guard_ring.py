import argparse
import sys
from dataclasses import dataclass

import klayout.db as db

from oshen_tile.export import writer
from oshen_tile.tech import kit

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]
LABEL_PURPOSES = ("text", "pin", "drawing")
CONTACT_GAP = 1.0              # um of ring side allowed between two contacts, or between a corner and a contact
CLOSING_STEPS = (0.1, 0.5, 2.0)  # um, widening tries to locate the gap of an open frame


class CheckError(Exception):
    pass


@dataclass
class Item:
    name: str
    passed: bool
    where: db.Point
    note: str = ""


# LAYOUT AND LABELS
def load(path, cell_name=None):
    return writer.read_gds(path, cell_name, CheckError, " with --cell")


def labels(layout, top):
    """Texts drawn in the top cell itself on a metal, as (string, metal, point)."""
    found = []
    for metal in METALS:
        for purpose in LABEL_PURPOSES:
            index = layout.find_layer(*kit.layer(metal, purpose))
            if index is None:
                continue
            for shape in top.shapes(index).each():
                if shape.is_text():
                    found.append((shape.text.string, metal, shape.text.trans.disp))
    return found


# CONNECTIVITY
class Extraction:
    def __init__(self, layout, top):
        self.shapes = {}
        self.layers = {}
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.l2n.threads = 1
        for name in ["Activ", "GatPoly", "Cont", "pSD", "NWell"] + METALS + VIAS:
            index = layout.layer(*kit.layer(name))
            self.shapes[name] = db.Region(top.begin_shapes_rec(index)).merged()
            self.layers[name] = self.l2n.make_layer(index, name)

        layer = self.layers
        diffusion = layer["Activ"] - layer["GatPoly"]
        self.l2n.register(diffusion, "diffusion")
        for name in ["GatPoly"] + METALS:
            self.l2n.connect(layer[name])
        self.l2n.connect(diffusion)
        self.l2n.connect(diffusion, layer["Cont"])
        self.l2n.connect(layer["GatPoly"], layer["Cont"])
        self.l2n.connect(layer["Cont"], layer["Metal1"])
        for lower, via, upper in zip(METALS, VIAS, METALS[1:]):
            self.l2n.connect(layer[lower], layer[via])
            self.l2n.connect(layer[via], layer[upper])
        self.l2n.extract_netlist()

    def region(self, name):
        return self.shapes[name]

    def probe(self, name, point):
        found = self.l2n.probe_net(self.layers[name], point)
        return None if found is None else found.cluster_id


def inside_point(polygon):
    if polygon.is_box():
        return polygon.bbox().center()
    piece = polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    return db.Point(sum(point.x for point in points) // len(points), sum(point.y for point in points) // len(points))


# RING GEOMETRY
def frame_gap(polygon, dbu):
    """Centre of the gap that keeps an open frame from closing, found by closing it a little at a time."""
    shape = db.Region(polygon)
    for step in CLOSING_STEPS:
        size = round(step / dbu)
        closed = shape.sized(size).sized(-size)
        if any(piece.holes() for piece in closed.each()):
            gaps = sorted((closed - shape).each(), key=lambda piece: piece.area(), reverse=True)
            if gaps:
                return gaps[0].bbox().center()
    return polygon.bbox().center()


def holes_around(polygon, gates):
    """Holes of polygon that hold every gate, smallest first."""
    found = []
    for index in range(polygon.holes()):
        hole = db.Polygon(list(polygon.each_point_hole(index)))
        if gates.not_inside(db.Region(hole)).is_empty():
            found.append(hole)
    return sorted(found, key=lambda hole: hole.area())


def pick_ring(frames, gates):
    """The p+ shape meant to guard the gates, and whether it closes around them."""
    pair = gates.bbox()
    closing = [(holes[0].area(), polygon) for polygon in frames if (holes := holes_around(polygon, gates))]
    if closing:
        return min(closing, key=lambda entry: entry[0])[1], True
    around = [polygon for polygon in frames if pair.inside(polygon.bbox())]
    if around:
        return min(around, key=lambda polygon: polygon.bbox().area()), False
    closed = [polygon for polygon in frames if polygon.holes()]
    if closed:
        return min(closed, key=lambda polygon: polygon.bbox().center().distance(pair.center())), False
    return None, False


def side_contacts(outer, contacts):
    """Contacts by the side of the frame's bounding box nearest to them, where a corner contact counts for both sides."""
    sides = {"bottom": [], "top": [], "left": [], "right": []}
    for box in contacts:
        centre = box.center()
        distance = {
            "bottom": centre.y - outer.bottom,
            "top": outer.top - centre.y,
            "left": centre.x - outer.left,
            "right": outer.right - centre.x,
        }
        nearest = min(distance.values())
        for side, value in distance.items():
            if value <= nearest + box.width():
                sides[side].append(box)
    return sides


def longest_stretch(start, end, spans):
    """Longest run of [start, end] that no span covers, as (length, middle)."""
    longest, middle = 0, start
    reach = start
    for low, high in sorted(spans) + [(end, end)]:
        if low > reach and low - reach > longest:
            longest, middle = low - reach, (low + reach) // 2
        reach = max(reach, high)
    return longest, middle


class Check:
    def __init__(self, path, cell_name=None, input_names=("INP", "INN"), ring_name="VSS"):
        layout, top = load(path, cell_name)
        self.dbu = layout.dbu
        # Labels are read before flattening, so that texts inside the template cells are never taken for ports
        texts = labels(layout, top)
        top.flatten(True)
        self.extraction = Extraction(layout, top)

        # NET NAMES
        self.names = {}
        nets = {}
        for string, metal, point in texts:
            net = self.extraction.probe(metal, point)
            if net is not None:
                self.names.setdefault(net, set()).add(string)
                nets.setdefault(string, set()).add(net)
        for name in list(input_names) + [ring_name]:
            if name not in {string for string, _, _ in texts}:
                raise CheckError(f"no label {name} in {top.name}")
            if name not in nets:
                raise CheckError(f"the label {name} in {top.name} lies on no metal")
        self.ground = nets[ring_name]

        # INPUT GATES
        self.gates = self.region("Activ") & self.region("GatPoly")
        self.inputs = db.Region()
        for name in input_names:
            own = [polygon for polygon in self.gates.each() if self.extraction.probe("GatPoly", inside_point(polygon)) in nets[name]]
            if not own:
                raise CheckError(f"no gate on {name} in {top.name}")
            self.inputs.insert(own)

    def region(self, name):
        return self.extraction.region(name)

    def gate_net(self, polygon):
        if not polygon.is_box():
            raise CheckError(f"the gate at {self.where(polygon.bbox().center())} is not a rectangle, and only straight gates are handled")
        return self.extraction.probe("GatPoly", polygon.bbox().center())

    def describe(self, net):
        if net is None:
            return "no net"
        names = self.names.get(net)
        return ", ".join(sorted(names)) if names else "an unlabelled net"

    def where(self, point):
        return f"{point.x * self.dbu:.3f}, {point.y * self.dbu:.3f} um"

    def items(self):
        return self.ring_items() + self.dummy_items()

    # RING
    def ring_items(self):
        frames = ((self.region("Activ") & self.region("pSD")) - self.region("NWell")).merged()
        ring, encloses = pick_ring(list(frames.each()), self.inputs)
        pair_centre = self.inputs.bbox().center()
        if ring is None:
            note = "no p+ frame around or near the pair"
            return [Item(name, False, pair_centre, note) for name in ("ring closed", "ring contacted", "ring tied", "ring encloses pair")]

        items = []
        outer = ring.bbox()
        corner = outer.p1
        if ring.holes():
            items.append(Item("ring closed", True, corner, f"frame {outer.width() * self.dbu:.3f} x {outer.height() * self.dbu:.3f} um"))
        else:
            items.append(Item("ring closed", False, frame_gap(ring, self.dbu), "the p+ frame is open here"))

        # CONTACTS
        contacts = [polygon.bbox() for polygon in self.region("Cont").inside(db.Region(ring)).each()]
        limit = round(CONTACT_GAP / self.dbu)
        for side, found in side_contacts(outer, contacts).items():
            along_x = side in ("bottom", "top")
            start, end = (outer.left, outer.right) if along_x else (outer.bottom, outer.top)
            spans = [(box.left, box.right) if along_x else (box.bottom, box.top) for box in found]
            length, middle = longest_stretch(start, end, spans)
            edge = {"bottom": outer.bottom, "top": outer.top, "left": outer.left, "right": outer.right}[side]
            place = db.Point(middle, edge) if along_x else db.Point(edge, middle)
            note = f"{len(found)} contacts, longest stretch without one {length * self.dbu:.3f} um"
            items.append(Item(f"ring contacted {side}", bool(found) and length <= limit, place, note))

        # TIE
        stray = [box for box in contacts if self.extraction.probe("Metal1", box.center()) not in self.ground]
        if not contacts:
            items.append(Item("ring tied", False, corner, "no contacts on the ring"))
        elif stray:
            net = self.extraction.probe("Metal1", stray[0].center())
            items.append(Item("ring tied", False, stray[0].center(), f"Metal1 over this contact is on {self.describe(net)}"))
        else:
            net = self.extraction.probe("Metal1", contacts[0].center())
            items.append(Item("ring tied", True, contacts[0].center(), f"{len(contacts)} contacts under Metal1 on {self.describe(net)}"))

        if encloses:
            items.append(Item("ring encloses pair", True, pair_centre, "every input gate lies in the ring's hole"))
        else:
            items.append(Item("ring encloses pair", False, pair_centre, "the input gates lie in no closed ring"))
        return items

    # DUMMIES
    def channel_axis(self, gate, diffusion):
        def touches(box):
            return not (diffusion & db.Region(box)).is_empty()

        across_x = touches(db.Box(gate.left - 1, gate.bottom, gate.left, gate.top)) or touches(db.Box(gate.right, gate.bottom, gate.right + 1, gate.top))
        across_y = touches(db.Box(gate.left, gate.bottom - 1, gate.right, gate.bottom)) or touches(db.Box(gate.left, gate.top, gate.right, gate.top + 1))
        if across_x == across_y:
            raise CheckError(f"cannot tell the channel direction of the gate at {self.where(gate.center())}")
        return "x" if across_x else "y"

    def dummy_items(self):
        islands = self.region("Activ").interacting(self.inputs)
        diffusion = self.region("Activ") - self.region("GatPoly")
        items = []
        ordered = sorted(islands.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
        for number, island in enumerate(ordered, 1):
            found = list(self.gates.inside(db.Region(island)).each())
            nets = [self.gate_net(polygon) for polygon in found]
            boxes = [polygon.bbox() for polygon in found]
            axes = {self.channel_axis(box, diffusion) for box in boxes}
            if len(axes) != 1:
                raise CheckError(f"diffusion {number} at {self.where(island.bbox().center())} mixes gate directions")
            axis = axes.pop()
            order = sorted(range(len(boxes)), key=lambda index: boxes[index].center().x if axis == "x" else boxes[index].center().y)
            sides = ("left", "right") if axis == "x" else ("bottom", "top")
            for side, index in zip(sides, (order[0], order[-1])):
                box, net = boxes[index], nets[index]
                name = f"diffusion {number} {side} dummy"
                if not self.inputs.interacting(db.Region(box)).is_empty():
                    items.append(Item(name, False, box.center(), f"the outermost gate is the input {self.describe(net)}"))
                else:
                    items.append(Item(name, net in self.ground, box.center(), f"gate on {self.describe(net)}"))
        return items


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m oshen_tile.checks.guard_ring",
                                     description="Check the p+ guard ring and the dummy gates around an input pair.")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--inputs", default="INP,INN")
    parser.add_argument("--ring", default="VSS")
    options = parser.parse_args(argv)
    input_names = [name.strip() for name in options.inputs.split(",") if name.strip()]

    try:
        if not input_names:
            raise CheckError("--inputs names no net")
        check = Check(options.gds, options.cell, input_names, options.ring)
        items = check.items()
    except (CheckError, kit.KitError) as error:
        print(f"guard_ring_dummies cannot run: {error}", file=sys.stderr)
        print("guard_ring_dummies FAIL")
        return 2

    # REPORT
    width = max(len(item.name) for item in items)
    for item in items:
        verdict = "PASS" if item.passed else "FAIL"
        print(f"{item.name:<{width}}  {verdict}  at {check.where(item.where)}  {item.note}")
    passed = all(item.passed for item in items)
    print(f"guard_ring_dummies {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
