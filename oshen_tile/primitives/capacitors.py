from oshen_tile.primitives import Primitive, transistor, whole
from oshen_tile.primitives.rows import PrimitiveError, chain

GROUND = "VSS"


def capacitor_bank(name, bits=4, unit=(0.5, 0.26), switch=(0.3, 0.13), split=True, ring=True):
    """Binary nMOS capacitor bank: bit i holds 2^i unit capacitors and 2^i switch fingers on each side.

    A unit's gate is the node and its joined source and drain the bottom plate, which the switch
    grounds. With split, side NA switches on Ti and side NB on TBi, so code k leaves 2k - (2^bits - 1)
    units between the nodes.
    """
    whole(bits, f"{name}: bits", 1)
    if bits > 6:
        raise PrimitiveError(f"{name}: {bits} bits would give {2 ** bits - 1} units a side; the bank holds 6 bits at most")
    cap = transistor("nmos", *unit, f"{name}: unit capacitor")
    gate = transistor("nmos", *switch, f"{name}: switch")
    sides = [("A", "NA", "T"), ("B", "NB", "TB")] if split else [("A", "NA", "T")]

    # An off switch leaves its plate floating, so whatever loads the plate shrinks the unit's step. Each
    # bit's switch therefore sits beside its capacitors, its plate is a short track of its own, and the bank
    # draws no dummies, since bit 0's switch ends on its plate and a fixed load per bit takes most from the small bits.
    rows = []
    for side, node, control in sides:
        islands = []
        for bit in range(bits):
            plate = f"P{side}{bit}"
            islands.append((cap, chain(f"C{side}{bit}", [""] * 2 ** bit, {"": (plate, node)}, plate, 0, GROUND)))
            islands.append((gate, chain(f"S{side}{bit}", [""] * 2 ** bit, {"": (plate, f"{control}{bit}")}, GROUND, 0, GROUND)))
        plates = [f"P{side}{bit}" for bit in range(bits)]
        controls = [f"{control}{bit}" for bit in range(bits)]
        rows.append((islands, [GROUND] + plates, [node] + controls + [GROUND]))

    controls = [f"{control}{bit}" for _, _, control in sides for bit in range(bits)]
    ports = [node for _, node, _ in sides] + controls + [GROUND]
    # Each side's net takes the column beside its twin's, so both sides' tracks run alike to the columns
    pairs = [node for _, node, _ in sides] + [f"{control}{bit}" for bit in range(bits) for _, _, control in sides]
    return Primitive(name, "nmos", ports, GROUND, rows, ring=ring, columns=tuple(pairs))
