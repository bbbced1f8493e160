"""CML_BUF_X1 layout"""

import klayout.db as db

from elementcml import tech, template
from elementcml.primitives import LIBRARY
from elementcml.primitives.mos import STRIPE, MosGeometry
from elementcml.primitives.resistor import ResistorGeometry
from elementcml.primitives.via_stack import ViaStack

NAME = "CML_BUF_X1"
SITES = 24
PINS = {"A_P": "INPUT", "A_N": "INPUT", "Y_P": "OUTPUT", "Y_N": "OUTPUT",
        "VBN": "INPUT", "VBP": "INPUT", "VBPT": "INPUT", "VDD": "INOUT", "VSS": "INOUT"}

# device sizes
PAIR = dict(kind="nmos", w=1.00, l=0.13, fingers=2, pitch=0.72)
TRIM = dict(kind="pmos", w=0.40, l=0.30, fingers=1, pitch=0.72, implants=False)
RESISTOR = dict(kind="rhigh", w=0.50, l=3.95)
TAIL = dict(kind="nmos", w=3.84, l=2.00, fingers=4, gate_side="bottom")

# the resistors take the lower PMOS band, so its pSD is left out
PSD_BANDS = template.PSD_PMOS[1:]

# Y_N's half lies left of the centre line and Y_P's half is its mirror image.
# Positions below are those of Y_N's half.

# x of the left resistor bodies, the trim drain and output drop, and the output pin
RESISTOR_X = 1.02
DROP_X = 5.28
PIN_X = 4.80

# The VBN and VBPT straps lie at each other's mirror place, each over the joint of one load's
# resistors. Each trim's gate joins both VBP tracks through a strap of its own, and Y_N's is the
# template's.
STRAPS = {"VBN": 0.96, "VBP": 3.84, "VBPT": 10.56}

# y of the pair's and trims' channels, and of the output and VDD segments of each load
PAIR_Y = 0.49
TRIM_Y = 4.32
RESISTOR_Y = (1.95, 2.65)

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


def landing(cell, x, y):
    """A Via1 onto Metal1 and Metal2 drawn around it, with its end caps along y."""
    parameters = dict(bottom="Metal1", top="Metal2", enclosure_x=tech.RULES["V1.c"],
                      enclosure_y=tech.RULES["V1.c1"], grow="n")
    ViaStack(**parameters)
    instance(cell, "via_stack", parameters, x, y)


def via2(cell, x, y):
    cut = tech.RULES["Vn.a"] / 2
    rect(cell, "Via2", x - cut, y - cut, x + cut, y + cut)


def place(cell, geometry, x, y):
    """Place the mos PCell that draws geometry, with its first column at x and its channel from y."""
    instance(cell, "mos", {"type": geometry.kind, "w": geometry.w, "l": geometry.l, "fingers": geometry.fingers,
                           "dummies": geometry.dummies, "pitch": geometry.pitch, "gate_side": geometry.gate_side,
                           "gate_contact": geometry.gate_contact, "sd_contacts": geometry.sd_contacts,
                           "implants": geometry.implants}, x, y)


def halves(width):
    """Y_N's and Y_P's half as (net, mirror), where mirror maps an x of Y_N's half into the net's half."""
    return (("Y_N", lambda x: x), ("Y_P", lambda x: round(width - x, 6)))


def span(mirror, x1, x2):
    """The x extent from x1 to x2 of Y_N's half, in the half that mirror maps to."""
    return tuple(sorted((mirror(x1), mirror(x2))))


def build(layout):
    cell = layout.create_cell(NAME)
    width = SITES * template.SITE_WIDTH
    centre = width / 2
    template.draw_frame(cell, width, STRAPS, PSD_BANDS)
    nmos_high = template.NMOS_BANDS[1][0]
    space = tech.RULES["M1.b"]
    half = STRIPE / 2
    rail_edge = template.RAIL_WIDTH / 2

    # input pair, MN1 on A_P and MN2 on A_N sharing the source on the centre line
    left = MosGeometry(gate_contact="first", **PAIR)
    right = MosGeometry(gate_contact="last", **PAIR)
    pair_x = tech.snap(centre - left.columns[-1])
    place(cell, left, pair_x, PAIR_Y)
    place(cell, right, centre, PAIR_Y)
    columns = [pair_x + x for x in left.columns] + [centre + x for x in right.columns[1:]]
    pair_stripe = [PAIR_Y + y for y in left.stripe()]

    # sources down to one Metal2 bar
    for x in columns[0::2]:
        rect(cell, "Metal1", x - half, rail_edge + space, x + half, pair_stripe[1])
        via1(cell, x, SOURCE_VIA_Y)
    rect(cell, "Metal2", columns[0] - CAP, SOURCE_VIA_Y - BAR, columns[-1] + CAP, SOURCE_VIA_Y + BAR)

    # input pins above the end columns
    for device, origin, net in ((left, pair_x, "A_P"), (right, centre, "A_N")):
        x1, y1, x2, _ = moved(device.gate_metal(), origin, PAIR_Y)
        rect(cell, "Metal1", x1, y1, x2, PIN_TOP)
        rect(cell, "Metal1.pin", x1, y1, x2, PIN_TOP)
        template.label(cell, "Metal1.text", net, (x1 + x2) / 2, (y1 + PIN_TOP) / 2)

    # Each load is two resistors stacked in the lower PMOS band, joined at their outer heads.
    # The lower one ends at the output on its inner head, the upper one at VDD.
    resistor = ResistorGeometry(**RESISTOR)
    pads = {name: metal for name, (_, metal) in resistor.terminals().items()}
    drains = {"Y_N": columns[1], "Y_P": columns[3]}
    trim = MosGeometry(**TRIM)
    trim_stripe = [TRIM_Y + y for y in trim.stripe()]
    tracks = template.BIAS_TRACKS["VBP"]
    for net, mirror in halves(width):
        x = min(span(mirror, RESISTOR_X, RESISTOR_X + resistor.l))
        for y in RESISTOR_Y:
            instance(cell, "resistor", {"type": resistor.kind, "w": resistor.w, "l": resistor.l}, x, y)
        inner, outer = ("2", "1") if net == "Y_N" else ("1", "2")
        output, vdd = (moved(pads[inner], x, y) for y in RESISTOR_Y)
        joint = [moved(pads[outer], x, y) for y in RESISTOR_Y]
        rect(cell, "Metal1", joint[0][0], joint[0][1], joint[0][2], joint[1][3])
        rect(cell, "Metal1", vdd[0], vdd[1], vdd[2], template.ROW_HEIGHT)

        # output plate from the pin over the inner head, and the pair's drain up to it
        plate = (min(mirror(PIN_X - half), output[0]), max(mirror(PIN_X - half), output[2]))
        rect(cell, "Metal1", plate[0], output[1], plate[1], output[3])
        drain = drains[net]
        rect(cell, "Metal1", drain - half, pair_stripe[0], drain + half, output[3])
        pin = mirror(PIN_X)
        rect(cell, "Metal1.pin", pin - half, output[1], pin + half, output[3])
        template.label(cell, "Metal1.text", net, pin, (output[1] + output[3]) / 2)

        # PMOS trim in the upper PMOS band, drain towards the centre line: source down to VDD,
        # drain down to the output plate in Metal2, gate out to a VBP strap
        origin = min(span(mirror, DROP_X - trim.columns[1], DROP_X))
        place(cell, trim, origin, TRIM_Y)
        drop = mirror(DROP_X)
        source = mirror(DROP_X - trim.columns[1])
        rect(cell, "Metal1", source - half, template.ROW_HEIGHT, source + half, trim_stripe[1])
        via_y = (trim_stripe[0] + trim_stripe[1]) / 2
        via1(cell, drop, via_y, grow="y")
        output_y = (output[1] + output[3]) / 2
        landing(cell, drop, output_y)
        rect(cell, "Metal2", drop - WIRE, output_y - CAP, drop + WIRE, via_y + CAP)

        strap = mirror(STRAPS["VBP"])
        pad = moved(trim.gate_metal(), origin, TRIM_Y)
        rect(cell, "Metal1", min(pad[0], strap - CAP), pad[1], max(pad[2], strap + CAP), pad[3])
        gate_y = (pad[1] + pad[3]) / 2
        via1(cell, strap, gate_y, grow="xy")
        rect(cell, "Metal2", strap - WIRE, tracks[0] - CAP, strap + WIRE, gate_y + CAP)
        for track in tracks:
            via2(cell, strap, track)

    # tail in the upper NMOS band, centred, gates on VBN, drains to the pair's sources
    tail = MosGeometry(**TAIL)
    tail_x = tech.snap(centre - tail.columns[-1] / 2)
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
    rect(cell, "Metal2", centre - WIRE, SOURCE_VIA_Y - WIRE, centre + WIRE, drain_via_y + WIRE)

    # tail gates onto the VBN strap
    gate = moved(tail.gate_metal(), tail_x, nmos_high)
    vbn = STRAPS["VBN"]
    rect(cell, "Metal1", vbn - CAP, gate[1], gate[2], gate[3])
    via1(cell, vbn, (gate[1] + gate[3]) / 2, grow="xy")
    return cell
