import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Instance, Pin

from oshen_tile.primitives.drawing import CONTACT, VIA, Drawing, LayoutError
from oshen_tile.tech import grids, kit
from oshen_tile.templates.variants import CONTACTED_FINGER_NM, check, device

LIBRARY = "oshen_tile"
PORTS = ["BL", "WL", "WWL", "WWLb", "VVSS", "Q", "QB", "VDD", "VSS"]

# CELL FRAME
# Rows are raised 120 nm so that the substrate tie's pSD keeps 0.3 um from every nMOS gate (pSD.j)
RAISE = 120
LEFT, RIGHT = -255, 4105
BOTTOM, TOP = 0, 2915 + RAISE

# ROWS
N_TOP = 960 + RAISE                   # tops of the nMOS chain
P_BOTTOM = 1845 + RAISE               # bottom of the pMOS chain and of MDR
N_WELL = (LEFT, 1400 + RAISE, 2610, TOP + 390)

# ROUTING LEVELS
QB_TRACK = 1220 + RAISE               # Metal1, QB gate to QB
Q_TRACK = 1585 + RAISE                # Metal1, Q gate to Q
PAD_ROW = 2455 + RAISE                # Metal1, gate contacts above the pMOS chain
WWLB_LINE = 1000 + RAISE              # Metal3 row lines
WL_LINE = 1410 + RAISE
VVSS_LINE = 1950 + RAISE
QB_LINE = 2455 + RAISE                # Metal4, QB to the gate of MDR

GATE_PAD = 1290 + RAISE          # Metal1, access gate contacts between the chains
BL_STACK = 440 + RAISE

# COLUMN LINES
WWL_COLUMN = 2760             # Metal2
BL_COLUMN = 3850              # Metal4

WL_CONTACT = 3600              # off the gate centre, to clear X


class CellError(LayoutError):
    pass


# DEVICES
# name, type, drain, gate, source, role
DEVICES = [
    ("MP1", "p", "QB", "Q", "VDD", "inverter 1 pull-up"),
    ("MN1", "n", "QB", "Q", "VSS", "inverter 1 pull-down"),
    ("MP2", "p", "QI", "QB", "VDD", "inverter 2 pull-up"),
    ("MN2", "n", "QI", "QB", "VSS", "inverter 2 pull-down"),
    ("MNP", "p", "Q", "WWL", "QI", "feedback pass"),
    ("MNN", "n", "Q", "WWLb", "QI", "feedback pass"),
    ("MAR", "n", "BL", "WL", "X", "access, read and write"),
    ("MAW", "n", "X", "WWL", "Q", "access, write only"),
    ("MDR", "n", "X", "QB", "VVSS", "read driver"),
]
KINDS = {name: kind for name, kind, *_ in DEVICES}

# signed-off W and L in um
SIZES = {
    "MP1": (0.15, 0.13),
    "MN1": (0.60, 0.50),
    "MP2": (0.15, 0.13),
    "MN2": (0.15, 0.13),
    "MNP": (0.15, 0.26),
    "MNN": (0.60, 0.50),
    "MAR": (0.60, 0.26),
    "MAW": (0.60, 0.50),
    "MDR": (0.15, 0.13),
}

# MP2 and MN2 sit on one straight poly gate, so they share one length.
# MP1 and MN1 join through a poly bridge and may differ, and the rest have gates of their own.
SHARED_GATES = {"qb": ("MP2", "MN2")}

# SLOTS
# Both diffusion chains are packed: neighbours share their contacts, and the nMOS chain ends half the
# active space (Act.b) from both cell edges, so a chain device holds its drawn W and L exactly.
# MDR has a diffusion of its own. Its contacts' Metal1 is centred 0.15 um above the row and grows
# with a width over 0.26 um, so the width stops where that Metal1 comes within M1.b of the gate pad above.
MDR_GATE_PAD = (460, 760)       # Metal1 above the bottom of the pMOS row
MDR_CONTACT_CENTRE = 150


def room():
    """Least and greatest W and L in um that each device's place in the frame holds."""
    slots = {name: ((width, width), (length, length)) for name, (width, length) in SIZES.items()}
    half = MDR_GATE_PAD[0] - round(kit.rule("M1_b") * 1000) - MDR_CONTACT_CENTRE
    widest = min(2 * half, CONTACTED_FINGER_NM - 10) // 10 * 10
    slots["MDR"] = ((kit.rule("nmos_minW"), widest / 1000), (SIZES["MDR"][1], SIZES["MDR"][1]))
    return slots


def checked(sizes=None):
    """The sizes, or the signed-off set, once every device has a size that its slot holds."""
    if sizes is None:
        return dict(SIZES)
    sizes = dict(sizes)
    missing = [name for name in SIZES if name not in sizes]
    unknown = sorted(set(sizes) - set(SIZES))
    if missing:
        raise CellError(f"bitcell_9t: no size for {', '.join(missing)}")
    if unknown:
        raise CellError(f"bitcell_9t: no device {', '.join(unknown)} in the cell")
    for name, slot in room().items():
        try:
            width, length = sizes[name]
            check(device_of(name, sizes), kit.rules())
        except (TypeError, ValueError) as error:
            raise CellError(f"bitcell_9t: {name} has no drawable size {sizes[name]!r}: {error}") from None
        for what, value, (least, most) in zip(("width", "length"), (width, length), slot):
            if not round(least * 1000) <= round(value * 1000) <= round(most * 1000):
                held = f"exactly {least:g} um" if least == most else f"{least:g} to {most:g} um"
                raise CellError(f"bitcell_9t: {name} {what} {value:g} um does not fit its slot, which holds {held}")
    return sizes


# PLACEMENT
# name: origin of the active box, net on the left contact, net on the right contact
PLACEMENT = {
    "MN1": ((-150, N_TOP - 600), "QB", "VSS"),
    "MN2": ((730, N_TOP - 450), "VSS", "QI"),
    "MNN": ((1300, N_TOP - 600), "QI", "Q"),
    "MAW": ((2180, N_TOP - 600), "Q", "X"),
    "MAR": ((3060, N_TOP - 600), "X", "BL"),
    "MP1": ((160, P_BOTTOM), "QB", "VDD"),
    "MP2": ((730, P_BOTTOM), "VDD", "QI"),
    "MNP": ((1300, P_BOTTOM), "QI", "Q"),
    "MDR": ((3060, P_BOTTOM), "X", "VVSS"),
}
TAPS = {
    "TAPN": ("ptap1", (0.72, 0.30), (1000, -150)),
    "TAPP": ("ntap1", (0.78, 0.30), (490, TOP - 150)),
}


def device_of(name, sizes=SIZES):
    width, length = sizes[name]
    return device("pmos" if KINDS[name] == "p" else "nmos", width, length)


def variant_name(name, sizes=SIZES):
    return device_of(name, sizes).name


def tap_name(tap):
    pcell, (width, length), _ = TAPS[tap]
    return device(pcell, width, length).name


def variants(sizes=None):
    sizes = checked(sizes)
    chosen = {variant_name(name, sizes): device_of(name, sizes) for name in PLACEMENT}
    for tap in TAPS:
        pcell, (width, length), _ = TAPS[tap]
        chosen[tap_name(tap)] = device(pcell, width, length)
    return list(chosen.values())


def check_topology():
    """The drawn diffusion nets of every device must be the netlist's drain and source."""
    for name, _, drain, gate, source, _ in DEVICES:
        _, left, right = PLACEMENT[name]
        if {left, right} != {drain, source}:
            raise CellError(f"{name} is drawn between {left} and {right} but wired between {drain} and {source}")


# LAYOUT
def layout(templates, sizes=None):
    sizes = checked(sizes)
    drawing = Drawing("bitcell_9t", templates)
    instances = {}
    check_topology()
    for name, (origin, _, _) in PLACEMENT.items():
        instances[name] = drawing.place(name, variant_name(name, sizes), origin)
    for tap, (_, _, origin) in TAPS.items():
        drawing.place(tap, tap_name(tap), origin)
    contacts = {name: source_drain(instance) for name, instance in instances.items()}

    wells(drawing)
    gate_contacts = gates(drawing, instances)
    storage(drawing, contacts, gate_contacts)
    access(drawing, contacts, gate_contacts)
    supplies(drawing, contacts)
    lines(drawing)
    labels(drawing)
    return drawing.design


def source_drain(instance):
    """Centres of the source and drain contacts, from the template's Metal1 pins."""
    centres = {}
    for terminal in ("S", "D"):
        xy = np.asarray(instance.pins[terminal].xy)
        centres[terminal] = (int(xy[:, 0].mean()), int(xy[:, 1].mean()))
    return centres


def wells(drawing):
    drawing.rect("NWell", *N_WELL)


def gate_box(instance):
    xy = np.asarray(instance.pins["G"].xy)
    return int(xy[:, 0].min()), int(xy[:, 1].min()), int(xy[:, 0].max()), int(xy[:, 1].max())


def centre(box):
    return (box[0] + box[2]) // 2


def joined_gate(drawing, upper, lower, track):
    """One gate over both chains: a bridge as wide as the upper gate, and a contact on the track."""
    drawing.rect("GatPoly", upper[0], lower[3], upper[2], upper[1])
    x = centre(upper)
    drawing.rect("GatPoly", x - 150, track - 150, x + 150, track + 150)
    drawing.poly_contact(x, track)
    return x


def gates(drawing, instances):
    """Draws every gate contact and returns the x of each."""
    boxes = {name: gate_box(instance) for name, instance in instances.items()}
    contacts = {
        # MP1 sits inside the wider MN1 gate
        "Q": joined_gate(drawing, boxes["MP1"], boxes["MN1"], Q_TRACK),
        "QB": joined_gate(drawing, boxes["MP2"], boxes["MN2"], QB_TRACK),
        "WWLb": centre(boxes["MNN"]),
        "WWL": centre(boxes["MNP"]),
        "MDR": centre(boxes["MDR"]),
    }

    # WWLb on MNN, contacted below the pMOS chain
    mnn = boxes["MNN"]
    drawing.rect("GatPoly", mnn[0], mnn[3], mnn[2], QB_TRACK + 150)
    drawing.poly_contact(contacts["WWLb"], QB_TRACK)

    # WWL on MNP, contacted above the pMOS chain
    x = contacts["WWL"]
    drawing.rect("GatPoly", x - 150, P_BOTTOM + 370, x + 150, PAD_ROW + 150)
    drawing.poly_contact(x, PAD_ROW)

    # WWL on MAW and WL on MAR, contacted between the chains
    maw = boxes["MAW"]
    drawing.rect("GatPoly", maw[0], maw[3], maw[2], GATE_PAD + 150)
    drawing.poly_contact(WWL_COLUMN, GATE_PAD)
    mar = boxes["MAR"]
    drawing.rect("GatPoly", mar[0], mar[3], mar[2], GATE_PAD + 150)
    drawing.rect("GatPoly", WL_CONTACT - 150, GATE_PAD - 150, WL_CONTACT + 150, GATE_PAD + 150)
    drawing.poly_contact(WL_CONTACT, GATE_PAD)

    # QB on MDR, contacted above it
    x = contacts["MDR"]
    drawing.rect("GatPoly", x - 150, P_BOTTOM + 370, x + 150, P_BOTTOM + 730)
    drawing.poly_contact(x, P_BOTTOM + 580)
    return contacts


def storage(drawing, contacts, gate_contacts):
    qb_n = contacts["MN1"]["S"]
    qb_p = contacts["MP1"]["S"]
    q_n = contacts["MNN"]["D"]
    q_p = contacts["MNP"]["D"]
    qi_n = contacts["MN2"]["D"]
    qi_p = contacts["MP2"]["D"]

    # QB: both drains, the QB gate, and up to the MDR jumper
    drawing.rect("Metal1", qb_n[0] - 80, N_TOP - 100, qb_n[0] + 80, P_BOTTOM + 280)
    drawing.rect("Metal1", qb_n[0] - 80, P_BOTTOM + 20, qb_p[0] + 80, P_BOTTOM + 280)
    drawing.rect("Metal1", qb_n[0] - 80, QB_TRACK - 80, gate_contacts["QB"] + 150, QB_TRACK + 80)
    drawing.rect("Metal1", qb_p[0] - 150, P_BOTTOM + 20, qb_p[0] + 150, QB_LINE + 150)
    drawing.stack(qb_p[0], QB_LINE, "Metal4")

    # Q: the Q gate to both drains
    drawing.rect("Metal1", gate_contacts["Q"] - 130, Q_TRACK - 80, q_n[0] + 80, Q_TRACK + 80)
    drawing.rect("Metal1", q_n[0] - 80, N_TOP - 100, q_n[0] + 80, Q_TRACK + 80)
    drawing.rect("Metal1", q_p[0] - 80, Q_TRACK - 80, q_p[0] + 80, P_BOTTOM + 100)

    # QI: the Metal2 jumper between the chains
    drawing.rect("Metal1", qi_n[0] - 105, qi_n[1] - 220, qi_n[0] + 105, qi_n[1] + 220)
    drawing.rect("Metal1", qi_p[0] - 140, P_BOTTOM + 5, qi_p[0] + 140, P_BOTTOM + 330)
    for x, y in (qi_n, qi_p):
        drawing.square("Via1", x, y, VIA)
    drawing.rect("Metal2", qi_n[0] - 100, qi_n[1] - 145, qi_n[0] + 100, qi_p[1] + 145)


def access(drawing, contacts, gate_contacts):
    x_n = contacts["MAW"]["D"]
    wwlb = gate_contacts["WWLb"]
    mdr_gate = gate_contacts["MDR"]
    bl = contacts["MAR"]["D"]
    vvss = contacts["MDR"]["D"]

    # X: MAW and MAR to the read driver
    drawing.rect("Metal1", x_n[0] - 80, N_TOP - 100, x_n[0] + 80, P_BOTTOM + 100)

    # WWLb: MNN gate to its row line
    # The stack sits 20 nm right of the contact to keep its Metal2 clear of the QI jumper
    drawing.rect("Metal1", wwlb - 150, N_TOP - 110, wwlb + 150, QB_TRACK + 80)
    drawing.stack(wwlb + 20, WWLB_LINE, "Metal3", pad_width=290, pad_height=500)

    # WWL: MNP and MAW gates to the column line
    drawing.rect("Metal1", gate_contacts["WWL"] - 130, PAD_ROW - 80, WWL_COLUMN + 150, PAD_ROW + 80)
    drawing.rect("Metal1", WWL_COLUMN - 150, PAD_ROW - 105, WWL_COLUMN + 150, PAD_ROW + 105)
    drawing.square("Via1", WWL_COLUMN, PAD_ROW, VIA)
    drawing.rect("Metal1", WWL_COLUMN - 150, GATE_PAD - 150, WWL_COLUMN + 150, GATE_PAD + 150)
    drawing.square("Via1", WWL_COLUMN, GATE_PAD, VIA)

    # WL: MAR gate to its row line
    drawing.rect("Metal1", WL_CONTACT - 130, GATE_PAD - 150, WL_CONTACT + 180, GATE_PAD + 150)
    drawing.square("Via1", WL_CONTACT, GATE_PAD, VIA)
    drawing.rect("Metal2", WL_CONTACT - 205, GATE_PAD - 145, WL_CONTACT + 205, WL_LINE + 145)
    drawing.square("Via2", WL_CONTACT, WL_LINE, VIA)

    # VVSS: read driver source to its row line
    drawing.rect("Metal1", vvss[0] - 105, P_BOTTOM - 155, vvss[0] + 105, P_BOTTOM + 280)
    # The pad runs to the cell edge and merges with the mirrored neighbour's on the same row line
    drawing.stack(vvss[0], VVSS_LINE, "Metal3")
    drawing.rect("Metal2", vvss[0], VVSS_LINE - 145, RIGHT, VVSS_LINE + 145)

    # QB to the read driver gate
    # The stack sits left of the gate contact to keep the jumper's end clear of BL
    drawing.rect("Metal1", mdr_gate - 245, P_BOTTOM + MDR_GATE_PAD[0], mdr_gate + 150, P_BOTTOM + MDR_GATE_PAD[1])
    drawing.stack(mdr_gate - 95, QB_LINE, "Metal4")

    # BL: MAR drain up to the column line
    drawing.rect("Metal1", bl[0] - 105, BL_STACK - 150, bl[0] + 105, BL_STACK + 180)
    drawing.stack(bl[0], BL_STACK, "Metal4", pad_width=290, pad_height=500)


def supplies(drawing, contacts):
    vss = contacts["MN1"]["D"]
    vdd = contacts["MP1"]["D"]
    drawing.rect("Metal1", LEFT, -130, RIGHT, 130)
    drawing.rect("Metal1", vss[0] - 80, 0, vss[0] + 80, N_TOP - 100)
    drawing.rect("Metal1", LEFT, TOP - 130, RIGHT, TOP + 130)
    drawing.rect("Metal1", vdd[0] - 80, P_BOTTOM + 100, vdd[0] + 80, TOP)


def routing():
    return grids.routing(
        "bitcell_9t_lines",
        columns={"WWL": ("Metal2", WWL_COLUMN), "BL": ("Metal4", BL_COLUMN)},
        rows={"WWLb": ("Metal3", WWLB_LINE), "WL": ("Metal3", WL_LINE), "VVSS": ("Metal3", VVSS_LINE)},
        width_nm=RIGHT - LEFT, height_nm=TOP - BOTTOM,
    )


def lines(drawing):
    tracks = routing()
    for index, _ in enumerate(tracks.column_names):
        x = int(tracks.abs2phy([index, 0])[0])
        half = int(tracks.vwidth[index]) // 2
        drawing.rect(str(tracks.vlayer[index][0]), x - half, BOTTOM, x + half, TOP)
    for index, _ in enumerate(tracks.row_names):
        y = int(tracks.abs2phy([0, index])[1])
        half = int(tracks.hwidth[index]) // 2
        drawing.rect(str(tracks.hlayer[index][0]), LEFT, y - half, RIGHT, y + half)
    # QB runs on Metal4, away from the VVSS row line, because its load sets the write time at ss and -40 C
    drawing.rect("Metal4", 60, QB_LINE - 100, 3505, QB_LINE + 100)
    drawing.rect("Metal4", 3290, QB_LINE - 145, 3505, QB_LINE + 145)


def labels(drawing):
    drawing.pin("BL", "Metal4", BL_COLUMN - 100, TOP - 400, BL_COLUMN + 100, TOP - 200)
    drawing.pin("WWL", "Metal2", WWL_COLUMN - 100, TOP - 300, WWL_COLUMN + 100, TOP - 100)
    drawing.pin("WL", "Metal3", RIGHT - 300, WL_LINE - 100, RIGHT - 100, WL_LINE + 100)
    drawing.pin("WWLb", "Metal3", RIGHT - 300, WWLB_LINE - 100, RIGHT - 100, WWLB_LINE + 100)
    drawing.pin("VVSS", "Metal3", LEFT + 100, VVSS_LINE - 100, LEFT + 300, VVSS_LINE + 100)
    drawing.pin("VDD", "Metal1", LEFT + 100, TOP - 100, LEFT + 300, TOP + 100)
    drawing.pin("VSS", "Metal1", LEFT + 100, -100, LEFT + 300, 100)
    drawing.pin("Q", "Metal1", 1000, Q_TRACK - 80, 1200, Q_TRACK + 80)
    drawing.pin("QB", "Metal1", 400, QB_TRACK - 80, 600, QB_TRACK + 80)


# NETLIST
def subckt(sizes):
    """The subcircuit at any sizes, for studies of sets that the frame does not hold."""
    lines = [f".subckt bitcell_9t {' '.join(PORTS)}"]
    for name, kind, drain, gate, source, _ in DEVICES:
        width, length = sizes[name]
        model = "sg13_lv_pmos" if kind == "p" else "sg13_lv_nmos"
        bulk = "VDD" if kind == "p" else "VSS"
        lines.append(f"X{name} {drain} {gate} {source} {bulk} {model} w={width:.3f}u l={length:.3f}u ng=1")
    lines.append(".ends bitcell_9t")
    return "\n".join(lines)


def netlist(sizes=None):
    return subckt(checked(sizes)) + "\n"


# ARRAY
ARRAY_PORTS = ["BL0", "BL1", "WWL0", "WWL1", "WL0", "WL1", "WWLb0", "WWLb1", "VVSS0", "VVSS1", "VDD", "VSS"]


def array_layout():
    """Four cells, mirrored about the shared right edge and the shared top edge."""
    design = Design(name="bitcell_9t_2x2", libname=LIBRARY)
    placements = {
        "X00": ((0, 0), "R0"),
        "X01": ((2 * RIGHT, 0), "MY"),
        "X10": ((0, 2 * TOP), "MX"),
        "X11": ((2 * RIGHT, 2 * TOP), "R180"),
    }
    for name, (xy, transform) in placements.items():
        design.append(Instance(xy=np.array(xy), libname=LIBRARY, cellname="bitcell_9t", name=name, transform=transform))
    pins = {
        "BL0": ("Metal4", BL_COLUMN, 2 * TOP - 300),
        "BL1": ("Metal4", 2 * RIGHT - BL_COLUMN, 2 * TOP - 300),
        "WWL0": ("Metal2", WWL_COLUMN, 2 * TOP - 200),
        "WWL1": ("Metal2", 2 * RIGHT - WWL_COLUMN, 2 * TOP - 200),
        "WL0": ("Metal3", RIGHT, WL_LINE),
        "WL1": ("Metal3", RIGHT, 2 * TOP - WL_LINE),
        "WWLb0": ("Metal3", RIGHT, WWLB_LINE),
        "WWLb1": ("Metal3", RIGHT, 2 * TOP - WWLB_LINE),
        "VVSS0": ("Metal3", LEFT + 200, VVSS_LINE),
        "VVSS1": ("Metal3", LEFT + 200, 2 * TOP - VVSS_LINE),
        "VDD": ("Metal1", LEFT + 200, TOP),
        "VSS": ("Metal1", LEFT + 200, 0),
    }
    for net, (layer, x, y) in pins.items():
        design.append(Pin(xy=np.array([[x - 100, y - 80], [x + 100, y + 80]]), layer=[layer, "pin"], netname=net, name=f"pin_{net}"))
    # The second substrate rail carries the same name, so both pieces are labelled
    design.append(Pin(xy=np.array([[LEFT + 100, 2 * TOP - 80], [LEFT + 300, 2 * TOP + 80]]), layer=["Metal1", "pin"], netname="VSS", name="pin_VSS_top"))
    return design


def array_netlist():
    lines = [f".subckt bitcell_9t_2x2 {' '.join(ARRAY_PORTS)}"]
    for row in (0, 1):
        for column in (0, 1):
            nets = [f"BL{column}", f"WL{row}", f"WWL{column}", f"WWLb{row}", f"VVSS{row}",
                    f"Q_{row}{column}", f"QB_{row}{column}", "VDD", "VSS"]
            lines.append(f"XC{row}{column} {' '.join(nets)} bitcell_9t")
    lines.append(".ends bitcell_9t_2x2")
    return "\n".join(lines) + "\n"
