"""CML_BUF_X1 layout"""

import klayout.db as db

from elementcml import tech, template
from elementcml.primitives import LIBRARY
from elementcml.primitives.group import PairGeometry, TailGeometry
from elementcml.primitives.mos import STRIPE, MosGeometry
from elementcml.primitives.resistor import ResistorGeometry
from elementcml.primitives.via_stack import ViaStack

NAME = "CML_BUF_X1"
SITES = 24
PINS = {"A_P": "INPUT", "A_N": "INPUT", "Y_P": "OUTPUT", "Y_N": "OUTPUT",
        "VBN": "INPUT", "VBP": "INPUT", "VBPT": "INPUT", "VDD": "INOUT", "VSS": "INOUT"}

# device sizes
PAIR = dict(kind="nmos", w=1.00, l=0.13, fingers=2, pattern="side", gate_join="poly")
TRIM = dict(kind="pmos", w=0.80, l=0.30, fingers=1, pitch=0.72, implants=False)
RESISTOR = dict(kind="rhigh", w=0.50, l=3.95)
TAIL = dict(kind="nmos", units=4, source_bar=False, gate_join="poly")

# the resistors take the lower PMOS band, so its pSD is left out
PSD_BANDS = template.PSD_PMOS[1:]

# Y_N's half lies left of the centre line and Y_P's half is its mirror image.
# Positions below are those of Y_N's half.

# x of the left resistor bodies, the trim drain and output drop, and the output and input pins
RESISTOR_X = 1.02
DROP_X = 4.80
PIN_X = 5.28
INPUT_X = 4.32

# The VBN and VBPT straps lie at each other's mirror place, each over the joint of one load's
# resistors. Each trim's gate joins both VBP tracks through a strap of its own, and Y_N's is the
# template's.
STRAPS = {"VBN": 0.96, "VBP": 3.84, "VBPT": 10.56}

# The pair and the tail are flipped about x, so that the pair's gates face the VSS rail below and
# its drains rise into the output plates, and the tail's sources run up into the top VSS rail.
# y of the pair's and tail's channel tops, the trims' channel, and the output and VDD segments
PAIR_TOP = 1.44
TAIL_TOP = 7.08
TRIM_Y = 4.32
RESISTOR_Y = (2.03, 2.73)

# y of the Via1 where the pair's source meets the tail wire
SOURCE_VIA_Y = 2.15

# half a Metal2 wire, and a Via1's reach with its end cap
WIRE = tech.RULES["Mn.a"] / 2
CAP = tech.RULES["V1.a"] / 2 + tech.RULES["V1.c1"]


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(template.layer(cell.layout(), name)).insert(template.box(x1, y1, x2, y2))


def moved(rectangle, x, y):
    """A device-local (x1, y1, x2, y2) moved to where the device is placed."""
    x1, y1, x2, y2 = rectangle
    return (x1 + x, y1 + y, x2 + x, y2 + y)


def instance(cell, pcell, parameters, x, y, flip=False):
    """Place a PCell of the elementcml library at x, y, mirrored about x when flip is set."""
    master = cell.layout().create_cell(pcell, LIBRARY, parameters)
    if master is None:
        raise template.TemplateError(f"the {LIBRARY} library has no PCell {pcell}")
    rotation = db.Trans.M0 if flip else db.Trans.R0
    cell.insert(db.CellInstArray(master.cell_index(), db.Trans(rotation, tech.dbu(x), tech.dbu(y))))


def via1(cell, x, y, grow="x"):
    """A Via1 whose plates grow to their least area along grow (one axis, or one for each metal)."""
    # KLayout reports a PCell's parameter error and draws nothing, so check the parameters here first
    ViaStack("Metal1", "Metal2", grow=grow)
    instance(cell, "via_stack", {"bottom": "Metal1", "top": "Metal2", "grow": grow}, x, y)


def landing(cell, x, y, caps="y"):
    """A Via1 onto Metal1 and Metal2 drawn around it, with its end caps along caps (x or y)."""
    side, end = tech.RULES["V1.c"], tech.RULES["V1.c1"]
    parameters = dict(bottom="Metal1", top="Metal2", enclosure_x=end if caps == "x" else side,
                      enclosure_y=side if caps == "x" else end, grow="n")
    ViaStack(**parameters)
    instance(cell, "via_stack", parameters, x, y)


def via2(cell, x, y):
    cut = tech.RULES["Vn.a"] / 2
    rect(cell, "Via2", x - cut, y - cut, x + cut, y + cut)


def down(rectangle, x, y):
    """A device-local (x1, y1, x2, y2) where a device flipped about x is placed at x, y."""
    x1, y1, x2, y2 = rectangle
    return (x1 + x, y - y2, x2 + x, y - y1)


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
    half = STRIPE / 2
    rail_edge = template.RAIL_WIDTH / 2

    # input pair, MN1 on A_P and MN2 on A_N sharing the source column on the centre line
    pair = PairGeometry(**PAIR)
    sources = pair.stripes("S")
    pair_x = tech.snap(centre - (sources[1][0] + sources[1][2]) / 2)
    instance(cell, "pair", {"type": pair.kind, "w": pair.w, "l": pair.l, "fingers": pair.fingers,
                            "pattern": pair.pattern, "gate_join": pair.gate_join}, pair_x, PAIR_TOP, flip=True)

    # centre source column up past the drain bars to the tail wire
    column = down(sources[1], pair_x, PAIR_TOP)
    rect(cell, "Metal1", column[0], column[1], column[2], SOURCE_VIA_Y + CAP)
    landing(cell, centre, SOURCE_VIA_Y)

    # Input pins on the pin grid beside the outer gate pads, as tall as the pads so that a Via1 with
    # its end caps fits on them. A bridge of the least Metal1 width joins each pin to its pad on the
    # side away from the VSS rail, where it adds less capacitance to the input.
    terminals = pair.terminals()
    for net, mirror, gate in (("A_P", lambda x: x, "GA"), ("A_N", lambda x: round(width - x, 6), "GB")):
        layer, pad = terminals[gate]
        if layer != "Metal1":
            raise template.TemplateError(f"the pair's {gate} is on {layer}, not on a Metal1 pad")
        x1, y1, x2, y2 = down(pad, pair_x, PAIR_TOP)
        pin = mirror(INPUT_X)
        rect(cell, "Metal1", pin - half, y1, pin + half, y2)
        rect(cell, "Metal1", min(x1, pin), y2 - tech.RULES["M1.a"], max(x2, pin), y2)
        rect(cell, "Metal1.pin", pin - half, y1, pin + half, y2)
        template.label(cell, "Metal1.text", net, pin, (y1 + y2) / 2)

    # Each load is two resistors stacked in the lower PMOS band, joined at their outer heads.
    # The lower one ends at the output on its inner head, the upper one at VDD.
    resistor = ResistorGeometry(**RESISTOR)
    pads = {name: metal for name, (_, metal) in resistor.terminals().items()}
    drains = {"Y_N": down(pair.stripes("DA")[0], pair_x, PAIR_TOP),
              "Y_P": down(pair.stripes("DB")[0], pair_x, PAIR_TOP)}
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

        # output plate from the trim's drop over the pin to the inner head, and the pair's drain up to it
        reach = mirror(min(PIN_X, DROP_X) - half)
        plate = (min(reach, output[0]), max(reach, output[2]))
        rect(cell, "Metal1", plate[0], output[1], plate[1], output[3])
        drain = drains[net]
        rect(cell, "Metal1", drain[0], drain[1], drain[2], output[3])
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
        via1(cell, strap, gate_y, grow="xn")
        rect(cell, "Metal2", strap - WIRE, tracks[0] - CAP, strap + WIRE, gate_y + CAP)
        for track in tracks:
            via2(cell, strap, track)

    # tail in the upper NMOS band, centred, its sources up into the top VSS rail
    tail = TailGeometry(**TAIL)
    tail_sources = tail.stripes("S")
    tail_x = tech.snap(centre - (tail_sources[1][0] + tail_sources[1][2]) / 2)
    instance(cell, "tail", {"type": tail.kind, "units": tail.units, "source_bar": tail.source_bar,
                            "gate_join": tail.gate_join}, tail_x, TAIL_TOP, flip=True)
    top_rail = template.HEIGHT - rail_edge
    for stripe in tail_sources:
        x1, y1, x2, y2 = down(stripe, tail_x, TAIL_TOP)
        rect(cell, "Metal1", x1, y1, x2, top_rail)

    # tail wire from the drain bar straight down the centre line to the pair, over the gates' poly strip
    terminals = tail.terminals()
    _, drain = terminals["D"]
    rect(cell, "Metal2", centre - WIRE, SOURCE_VIA_Y - CAP, centre + WIRE, down(drain, tail_x, TAIL_TOP)[3])

    # gate pad out to the VBN strap
    layer, gate = terminals["G"]
    if layer != "Metal1":
        raise template.TemplateError(f"the tail's G is on {layer}, not on a Metal1 pad")
    x1, y1, x2, y2 = down(gate, tail_x, TAIL_TOP)
    vbn = STRAPS["VBN"]
    rect(cell, "Metal1", vbn - CAP, y1, x2, y2)
    via1(cell, vbn, (y1 + y2) / 2)
    return cell
