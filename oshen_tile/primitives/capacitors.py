from oshen_tile.primitives import Primitive, transistor, whole
from oshen_tile.primitives.rows import PrimitiveError, chain

GROUND = "VSS"


def capacitor_bank(name, bits=4, unit=(0.5, 0.26), switch=(0.3, 0.13), split=True, dummies=1, ring=True):
    """Binary nMOS capacitor bank: bit i holds 2^i unit capacitors and 2^i switch fingers on each side.

    A unit's gate is the node and its joined source and drain the bottom plate, which the switch
    grounds. With split, side NA switches on Ti and side NB on TBi, so code k leaves 2k - (2^bits - 1)
    units between the nodes.
    """
    whole(bits, f"{name}: bits", 1)
    whole(dummies, f"{name}: dummies", 0)
    if bits > 6:
        raise PrimitiveError(f"{name}: {bits} bits would give {2 ** bits - 1} units a side; the bank holds 6 bits at most")
    cap = transistor("nmos", *unit, f"{name}: unit capacitor")
    gate = transistor("nmos", *switch, f"{name}: switch")
    sides = [("A", "NA", "T"), ("B", "NB", "TB")] if split else [("A", "NA", "T")]

    rows = []
    for side, node, _ in sides:
        islands = []
        for bit in range(bits):
            plate = f"P{side}{bit}"
            islands.append(chain(f"C{side}{bit}", [""] * 2 ** bit, {"": (plate, node)}, plate, dummies, GROUND))
        rows.append((cap, islands, [f"P{side}{bit}" for bit in range(bits)], [node, GROUND]))

    islands = []
    for side, _, control in sides:
        # Widest bit first, so the even chains end on ground and bit 0's lone finger ends the diffusion
        pattern = [bit for bit in reversed(range(bits)) for _ in range(2 ** bit)]
        nets = {bit: (f"P{side}{bit}", f"{control}{bit}") for bit in range(bits)}
        islands.append(chain(f"S{side}", pattern, nets, GROUND, dummies, GROUND))
    plates = [f"P{side}{bit}" for side, _, _ in sides for bit in range(bits)]
    controls = [f"{control}{bit}" for _, _, control in sides for bit in range(bits)]
    rows.append((gate, islands, [GROUND] + plates, controls + [GROUND]))

    ports = [node for _, node, _ in sides] + controls + [GROUND]
    return Primitive(name, "nmos", ports, GROUND, rows, ring=ring)
