"""CML_BUF_X1 layout"""

import klayout.db as db

from elementcml import tech, template
from elementcml.primitives import LIBRARY
from elementcml.primitives.mos import STRIPE, MosGeometry
from elementcml.primitives.resistor import ResistorGeometry
from elementcml.primitives.via_stack import ViaStack

NAME = "CML_BUF_X1"
SITES = 22
PINS = {"A_P": "INPUT", "A_N": "INPUT", "Y_P": "OUTPUT", "Y_N": "OUTPUT",
        "VBN": "INPUT", "VBP": "INPUT", "VBPT": "INPUT", "VDD": "INOUT", "VSS": "INOUT"}

# device sizes
PAIR = dict(kind="nmos", w=1.00, l=0.13, fingers=2, pitch=0.72)
LOAD = dict(kind="pmos", w=0.40, l=0.30, fingers=1, pitch=0.72, implants=False)
RESISTOR = dict(kind="rhigh", w=0.50, l=8.00)
TAIL = dict(kind="nmos", w=3.84, l=2.00, fingers=4, gate_side="bottom")

# the resistors take the lower PMOS band, so its pSD is left out
PSD_BANDS = template.PSD_PMOS[1:]

# x of the pair's first column, the PMOS loads' first columns, the resistor bodies and the straps,
# on the 0.48 um grid where a router or strap meets them
PAIR_X = 3.36
LOAD_X = {"Y_N": 2.64, "Y_P": 5.28}
RESISTOR_X = 1.24
STRAPS = {"VBN": 1.44, "VBP": 2.40, "VBPT": 8.64}
VBP_RIGHT = 6.72

# y of the pair's and PMOS loads' channels, clear of the rails' Metal1, and of each resistor body
PAIR_Y = 0.49
RESISTOR_Y = {"Y_N": 1.95, "Y_P": 2.65}
LOAD_Y = 4.32

# x of the output pins, and of the Metal2 drops from the PMOS load drains
PIN_X = {"Y_N": 2.88, "Y_P": 1.92}

# half a Metal2 wire, half a bar as tall as the Via1 plates on it, and a Via1's reach with its end cap
WIRE = tech.RULES["Mn.a"] / 2
BAR = tech.RULES["V1.a"] / 2 + tech.RULES["V1.c"]
CAP = tech.RULES["V1.a"] / 2 + tech.RULES["V1.c1"]

# y of the pair's source bar and the top of the input pins
SOURCE_VIA_Y = 0.545
PIN_TOP = 1.85


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(template.layer(cell.layout(), name)).insert(template.box(x1, y1, x2, y2))


def moved(rectangle, x, y):
    """A device-local (x1, y1, x2, y2) moved to where the device is placed."""
    x1, y1, x2, y2 = rectangle
    return (x1 + x, y1 + y, x2 + x, y2 + y)


def instance(cell, pcell, parameters, x, y):
    """Place a PCell of the elementcml library at x, y."""
    master = cell.layout().create_cell(pcell, LIBRARY, parameters)
    if master is None:
        raise template.TemplateError(f"the {LIBRARY} library has no PCell {pcell}")
    cell.insert(db.CellInstArray(master.cell_index(), db.Trans(tech.dbu(x), tech.dbu(y))))


def via1(cell, x, y, grow="x"):
    """A Via1 whose plates grow to their least area along grow (one axis, or one for each metal)."""
    # KLayout reports a PCell's parameter error and draws nothing, so check the parameters here first
    ViaStack("Metal1", "Metal2", grow=grow)
    instance(cell, "via_stack", {"bottom": "Metal1", "top": "Metal2", "grow": grow}, x, y)


def place(cell, geometry, x, y):
    """Place the mos PCell that draws geometry, with its first column at x and its channel from y."""
    instance(cell, "mos", {"type": geometry.kind, "w": geometry.w, "l": geometry.l, "fingers": geometry.fingers,
                           "dummies": geometry.dummies, "pitch": geometry.pitch, "gate_side": geometry.gate_side,
                           "gate_contact": geometry.gate_contact, "sd_contacts": geometry.sd_contacts,
                           "implants": geometry.implants}, x, y)


def build(layout):
    cell = layout.create_cell(NAME)
    width = SITES * template.SITE_WIDTH
    template.draw_frame(cell, width, STRAPS, PSD_BANDS)
    nmos_high = template.NMOS_BANDS[1][0]
    space = tech.RULES["M1.b"]
    half = STRIPE / 2
    rail_edge = template.RAIL_WIDTH / 2

    # input pair, MN1 on A_P and MN2 on A_N sharing the middle source
    left = MosGeometry(gate_contact="first", **PAIR)
    right = MosGeometry(gate_contact="last", **PAIR)
    place(cell, left, PAIR_X, PAIR_Y)
    middle = PAIR_X + left.columns[-1]
    place(cell, right, middle, PAIR_Y)
    columns = [PAIR_X + x for x in left.columns] + [middle + x for x in right.columns[1:]]
    pair_stripe = [PAIR_Y + y for y in left.stripe()]

    # sources down to one Metal2 bar
    for x in columns[0::2]:
        rect(cell, "Metal1", x - half, rail_edge + space, x + half, pair_stripe[1])
        via1(cell, x, SOURCE_VIA_Y)
    rect(cell, "Metal2", columns[0] - CAP, SOURCE_VIA_Y - BAR, columns[-1] + CAP, SOURCE_VIA_Y + BAR)

    # input pins above the end columns
    for device, origin, net in ((left, PAIR_X, "A_P"), (right, middle, "A_N")):
        x1, y1, x2, _ = moved(device.gate_metal(), origin, PAIR_Y)
        rect(cell, "Metal1", x1, y1, x2, PIN_TOP)
        rect(cell, "Metal1.pin", x1, y1, x2, PIN_TOP)
        template.label(cell, "Metal1.text", net, (x1 + x2) / 2, (y1 + PIN_TOP) / 2)

    # resistors in the lower PMOS band, output end on the left, VDD end on the right
    resistor = ResistorGeometry(**RESISTOR)
    output_end, vdd_end = (resistor.terminals()[name][1] for name in ("1", "2"))
    rows = {}
    for net, y in RESISTOR_Y.items():
        instance(cell, "resistor", {"type": resistor.kind, "w": resistor.w, "l": resistor.l}, RESISTOR_X, y)
        rows[net] = moved(output_end, RESISTOR_X, y)
    vdd_end = moved(vdd_end, RESISTOR_X, RESISTOR_Y["Y_N"])
    rect(cell, "Metal1", vdd_end[0], vdd_end[1], vdd_end[2], template.ROW_HEIGHT)

    # output rows over the resistors from their output ends to the pair's drains, with the pins
    drains = {"Y_N": columns[1], "Y_P": columns[3]}
    for net, (x1, y1, _, y2) in rows.items():
        bottom, top = tech.snap((y1 + y2) / 2 - 0.13), tech.snap((y1 + y2) / 2 + 0.13)
        rect(cell, "Metal1", x1, bottom, drains[net] + half, top)
        rect(cell, "Metal1", drains[net] - half, pair_stripe[0], drains[net] + half, top)
        pin = PIN_X[net]
        rect(cell, "Metal1.pin", pin - half, bottom, pin + half, top)
        template.label(cell, "Metal1.text", net, pin, (bottom + top) / 2)
        rows[net] = (bottom + top) / 2

    # PMOS loads in the upper PMOS band: sources down to VDD, drains down to the rows in Metal2,
    # gates onto VBP through the strap on the left and a stub on the right
    load = MosGeometry(**LOAD)
    load_stripe = [LOAD_Y + y for y in load.stripe()]
    track = template.BIAS_TRACKS["VBP"][1]
    for net, origin in LOAD_X.items():
        place(cell, load, origin, LOAD_Y)
        drain, source = (origin + load.columns[1], origin) if net == "Y_N" else (origin, origin + load.columns[1])
        rect(cell, "Metal1", source - half, template.ROW_HEIGHT, source + half, load_stripe[1])
        via_y = (load_stripe[0] + load_stripe[1]) / 2
        via1(cell, drain, via_y, grow="y")
        rect(cell, "Metal2", drain - WIRE, rows[net] - CAP, drain + WIRE, via_y + CAP)
        via1(cell, drain, rows[net], grow="xy")

        strap = STRAPS["VBP"] if net == "Y_N" else VBP_RIGHT
        pad = moved(load.gate_metal(), origin, LOAD_Y)
        rect(cell, "Metal1", min(pad[0], strap - CAP), pad[1], max(pad[2], strap + CAP), pad[3])
        gate_y = (pad[1] + pad[3]) / 2
        via1(cell, strap, gate_y, grow="xy")
        rect(cell, "Metal2", strap - WIRE, track - CAP, strap + WIRE, gate_y + CAP)
        if strap != STRAPS["VBP"]:
            cut = tech.RULES["Vn.a"] / 2
            rect(cell, "Via2", strap - cut, track - cut, strap + cut, track + cut)

    # tail in the upper NMOS band, gates on VBN, drains to the pair's sources
    tail = MosGeometry(**TAIL)
    tail_x = (width - (tail.active[2] - tail.active[0])) / 2 - tail.active[0]
    tail_x = tech.snap(tail_x)
    place(cell, tail, tail_x, nmos_high)
    tail_columns = [tail_x + x for x in tail.columns]
    tail_stripe = [nmos_high + y for y in tail.stripe()]
    top_rail = template.HEIGHT - rail_edge
    for x in tail_columns[0::2]:
        rect(cell, "Metal1", x - half, tail_stripe[0], x + half, top_rail + space)
    drain_via_y = tail_stripe[0] + CAP
    for x in tail_columns[1::2]:
        via1(cell, x, drain_via_y)
    rect(cell, "Metal2", tail_columns[1] - CAP, drain_via_y - BAR, tail_columns[3] + CAP, drain_via_y + BAR)
    rect(cell, "Metal2", columns[2] - WIRE, SOURCE_VIA_Y - WIRE, columns[2] + WIRE, drain_via_y + WIRE)

    # tail gates onto the VBN strap
    gate = moved(tail.gate_metal(), tail_x, nmos_high)
    vbn = STRAPS["VBN"]
    rect(cell, "Metal1", vbn - CAP, gate[1], gate[2], gate[3])
    via1(cell, vbn, (gate[1] + gate[3]) / 2, grow="xy")
    return cell
