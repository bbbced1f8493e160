"""CML_BUF_X1 layout"""

import klayout.db as db

from elementcml import tech, template
from elementcml.primitives import LIBRARY
from elementcml.primitives.mos import STRIPE, MosGeometry
from elementcml.primitives.via_stack import ViaStack

NAME = "CML_BUF_X1"
SITES = 22
PINS = {"A_P": "INPUT", "A_N": "INPUT", "Y_P": "OUTPUT", "Y_N": "OUTPUT",
        "VBN": "INPUT", "VBP": "INPUT", "VBPT": "INPUT", "VDD": "INOUT", "VSS": "INOUT"}

# device sizes
PAIR = dict(kind="nmos", w=1.92, l=0.13, fingers=2, pitch=0.72)
LOAD = dict(kind="pmos", w=1.24, l=0.30, fingers=1, pitch=0.72, gate_side="bottom", implants=False)
TAIL = dict(kind="nmos", w=3.84, l=2.00, fingers=4, gate_side="bottom")

# x of the pair's first column, the loads' columns and the straps, on the 0.48 um grid
PAIR_X = 3.36
LOAD_N_X = 2.16
LOAD_P_X = 6.72
STRAPS = {"VBN": 1.44, "VBP": 2.40, "VBPT": 8.64}
VBP_RIGHT = 7.20

# half a Metal2 wire, half a bar as tall as the Via1 plates on it, and a Via1's reach with its end cap
WIRE = tech.RULES["Mn.a"] / 2
BAR = tech.RULES["V1.a"] / 2 + tech.RULES["V1.c"]
CAP = tech.RULES["V1.a"] / 2 + tech.RULES["V1.c1"]

# y of the wiring rows
SOURCE_VIA_Y = 0.545
OUTPUT_ROW = (2.20, 2.46)
PIN_TOP = 2.00
GATE_VIA_Y = 1.81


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
    template.draw_frame(cell, width, STRAPS)
    nmos_low = template.NMOS_BANDS[0][0]
    nmos_high = template.NMOS_BANDS[1][0]
    pmos_low = template.PMOS_BANDS[0][0]
    space = tech.RULES["M1.b"]
    half = STRIPE / 2

    # input pair, MN1 on A_P and MN2 on A_N sharing the middle source
    left = MosGeometry(gate_contact="first", **PAIR)
    right = MosGeometry(gate_contact="last", **PAIR)
    place(cell, left, PAIR_X, nmos_low)
    middle = PAIR_X + left.columns[-1]
    place(cell, right, middle, nmos_low)
    columns = [PAIR_X + x for x in left.columns] + [middle + x for x in right.columns[1:]]
    pair_stripe = [nmos_low + y for y in left.stripe()]

    # sources down to one Metal2 bar, drains up to the output row
    rail_edge = template.RAIL_WIDTH / 2
    for x in columns[0::2]:
        rect(cell, "Metal1", x - half, rail_edge + space, x + half, pair_stripe[1])
        via1(cell, x, SOURCE_VIA_Y)
    rect(cell, "Metal2", columns[0] - CAP, SOURCE_VIA_Y - BAR, columns[-1] + CAP, SOURCE_VIA_Y + BAR)
    for x in columns[1::2]:
        rect(cell, "Metal1", x - half, pair_stripe[0], x + half, OUTPUT_ROW[1])

    # input pins above the end columns
    for device, origin, net in ((left, PAIR_X, "A_P"), (right, middle, "A_N")):
        x1, y1, x2, _ = moved(device.gate_metal(), origin, nmos_low)
        rect(cell, "Metal1", x1, y1, x2, PIN_TOP)
        rect(cell, "Metal1.pin", x1, y1, x2, PIN_TOP)
        template.label(cell, "Metal1.text", net, (x1 + x2) / 2, (y1 + PIN_TOP) / 2)

    # loads: MP1 drains Y_N on the left, MP2 drains Y_P on the right
    load = MosGeometry(**LOAD)
    load_stripe = [pmos_low + y for y in load.stripe()]
    outputs = {"Y_N": (LOAD_N_X, LOAD_N_X + load.columns[1], STRAPS["VBP"]),
               "Y_P": (LOAD_P_X, LOAD_P_X, VBP_RIGHT)}
    for net, (origin, drain, strap) in outputs.items():
        place(cell, load, origin, pmos_low)
        source = origin + load.columns[1] if drain == origin else origin
        rect(cell, "Metal1", source - half, load_stripe[0], source + half,
             template.ROW_HEIGHT - rail_edge + space)
        rect(cell, "Metal1.pin", drain - half, load_stripe[0], drain + half, load_stripe[1])
        template.label(cell, "Metal1.text", net, drain, (load_stripe[0] + load_stripe[1]) / 2)

        # gate pad to VBP through Via1, Metal2 and Via2 onto the lower VBP track
        pad = moved(load.gate_metal(), origin, pmos_low)
        rect(cell, "Metal1", min(pad[0], strap - CAP), pad[1], max(pad[2], strap + CAP), pad[3])
        via1(cell, strap, GATE_VIA_Y, grow="xy")
        track = template.BIAS_TRACKS["VBP"][0]
        rect(cell, "Metal2", strap - WIRE, GATE_VIA_Y - CAP, strap + WIRE, track + CAP)
        if strap != STRAPS["VBP"]:
            cut = tech.RULES["Vn.a"] / 2
            rect(cell, "Via2", strap - cut, track - cut, strap + cut, track + cut)

    # output rows from the pair's drains to the load drains
    rect(cell, "Metal1", outputs["Y_N"][1] - half, OUTPUT_ROW[0], columns[1] + half, OUTPUT_ROW[1])
    rect(cell, "Metal1", columns[3] - half, OUTPUT_ROW[0], outputs["Y_P"][1] + half, OUTPUT_ROW[1])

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
