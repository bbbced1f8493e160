"""CML_BIAS layout"""

import klayout.db as db

from elementcml import tech, template
from elementcml.cells.buf import CAP, WIRE, instance, landing, rect
from elementcml.primitives.group import MirrorGeometry, PairGeometry, TailGeometry
from elementcml.primitives.mos import STRIPE, MosGeometry
from elementcml.primitives.resistor import ResistorGeometry

NAME = "CML_BIAS"
SITES = 140
PINS = {"IREF": "INPUT", "VBN": "OUTPUT", "VBP": "OUTPUT", "VBPT": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}

# the resistors take the lower PMOS band, so its pSD is left out
PSD_BANDS = template.PSD_PMOS[1:]

# device sizes
TAIL = dict(kind="nmos", units=4, source_bar=False, gate_join="metal1")
OTA_TAIL = dict(kind="nmos", units=1, source_bar=False, gate_join="metal1")
PAIR_DEVICE = dict(kind="nmos", w=1.00, l=0.13, fingers=2)
OTA_PAIR = dict(kind="nmos", w=1.92, l=1.00, fingers=2, pattern="side", gate_join="poly")
LOAD = dict(kind="pmos", w=0.80, l=0.30, fingers=1, pitch=0.86, implants=False)
PMOS_MIRROR = dict(kind="pmos", w=1.00, l=1.00, fingers=1, ratio=2, diode="b", source_bar=False, implants=False)
NMOS_MIRROR = dict(kind="nmos", w=0.96, l=4.00, fingers=1, ratio=1, diode="a", source_bar=False)
VBPT_DIODE = dict(kind="pmos", units=4, source_bar=False, gate_join="poly", implants=False)
REPLICA_RESISTOR = dict(kind="rhigh", w=0.50, l=3.95)
REFERENCE_RESISTOR = dict(kind="rppd", w=0.50, l=15.50)

# Decoupling. MP7 faces its gates towards the VDD rail, so that MN9/MN10 and MN12 above it can face
# theirs down into the gap between the upper bands. Its 0.82 um fingers are the widest that fit: the
# gate strip keeps 0.22 um from the rail along its whole run (M1.e), and the poly ends keep 0.18 um
# from the gate heads above. MP7 is also the replica loop's compensation capacitor. Keep its fingers
# and MP8's at 4.5 um or less, because a longer channel's distributed resistance brings the
# capacitor's own corner down towards the loop's unity-gain frequency, and the kit's quasi-static
# model does not show that. MN12 has fingers as short as the schematic's, past the 18 um2 it needs.
VBP_DECAP = dict(kind="pmos", w=6.56, l=4.12, fingers=8, gate_side="bottom", implants=False)
VBN_DECAP = dict(kind="nmos", w=4.80, l=4.50, fingers=5)
VBPT_DECAP = dict(kind="pmos", w=2.48, l=3.63, fingers=2, implants=False)

# bias straps, each where Metal2 is free in every band it crosses
STRAPS = {"VBN": 18.24, "VBP": 55.20, "VBPT": 0.48}

# Channel y. Both NMOS bands face their gates into the gaps beside the PMOS bands, the lower one up
# and the upper one down.
LOWER = 0.48
PAIR_DEVICE_BOTTOM = 0.50
UPPER = 7.08
PMOS_TOP = 5.50
VBP_DECAP_BOTTOM = 4.57
LOAD_BOTTOM = 4.26
RESISTOR_Y = 2.21

# x of each device's first column
MN11_X = 0.45
MN1_X = 10.57
MN3_X = 34.04
MN5_X = 44.16
MN4_X = 54.28
MN2_X = 55.90
OTA_PAIR_X = 58.02
MN8_X = 64.14
MP6_X = 0.45
MP8_X = 10.48
MP7_X = 19.01
MP1_X = 55.55
MP35_X = 57.01
MP24_X = 66.75   # mirrored about its first column
MN12_X = 18.85
MN910_X = 55.80  # turned by 180 degrees about its first column
XR1_X = 9.22     # x of the body starts
XR5_X = 22.29
XR2_X = 56.69

# Metal2 tracks above the lower NMOS band
TRACK_REF = 2.070
TRACK_ROUT = 1.655
TRACK_VBN = 2.485

# Metal2 track under the tails' drain bars
TRACK_RTAIL = 0.205

# Via1s above the resistor heads
OVER_HEADS = 3.10

# IREF pin and MN1's diode tie
IREF_X = 12.48
IREF_TIE_X = 15.00
PIN_HEIGHT = 0.43

# Via1s on MN2's and MN4's sources
SOURCE_VIA_Y = 0.66

# Metal1 run from a gate pad
PAD_HEIGHT = 0.26

# turn of N1
N1_INSET = 0.40

HALF = STRIPE / 2
PLATE = tech.RULES["V1.a"] / 2 + tech.RULES["V1.c"]
RAIL_EDGE = template.RAIL_WIDTH / 2


class Placed:
    """A PCell's geometry placed at x, y, turned as KLayout's R0, M0 (flipped about x), M90 or R180."""

    TURNS = {"R0": db.Trans.R0, "M0": db.Trans.M0, "M90": db.Trans.M90, "R180": db.Trans.R180}

    def __init__(self, geometry, x, y, turn="R0"):
        self.geometry, self.x, self.y, self.turn = geometry, x, y, turn

    def box(self, local):
        x1, y1, x2, y2 = local
        if self.turn in ("M90", "R180"):
            x1, x2 = -x2, -x1
        if self.turn in ("M0", "R180"):
            y1, y2 = -y2, -y1
        return tuple(tech.snap(v) for v in (x1 + self.x, y1 + self.y, x2 + self.x, y2 + self.y))

    def terminal(self, name):
        layer, local = self.geometry.terminals()[name]
        return layer, self.box(local)

    def stripes(self, net):
        return [self.box(stripe) for stripe in self.geometry.stripes(net)]

    def trans(self):
        return db.Trans(self.TURNS[self.turn], tech.dbu(self.x), tech.dbu(self.y))


def put(cell, pcell, parameters, placed):
    master = cell.layout().create_cell(pcell, "elementcml", parameters)
    if master is None:
        raise template.TemplateError(f"the elementcml library has no PCell {pcell}")
    cell.insert(db.CellInstArray(master.cell_index(), placed.trans()))
    return placed


def tail(cell, parameters, x, y, turn="R0"):
    geometry = TailGeometry(**parameters)
    return put(cell, "tail", {"type": geometry.kind, "units": geometry.units, "source_bar": geometry.source_bar,
                              "gate_join": geometry.gate_join, "implants": geometry.implants},
               Placed(geometry, x, y, turn))


def pair(cell, parameters, x, y, turn="R0"):
    geometry = PairGeometry(**parameters)
    return put(cell, "pair", {"type": geometry.kind, "w": geometry.w, "l": geometry.l, "fingers": geometry.fingers,
                              "pattern": geometry.pattern, "gate_join": geometry.gate_join},
               Placed(geometry, x, y, turn))


def mirror(cell, parameters, x, y, turn="R0"):
    geometry = MirrorGeometry(**parameters)
    return put(cell, "mirror", {"type": geometry.kind, "w": geometry.w, "l": geometry.l, "fingers": geometry.fingers,
                                "ratio": geometry.ratio, "diode": geometry.diode, "source_bar": geometry.source_bar,
                                "implants": geometry.implants},
               Placed(geometry, x, y, turn))


def mos(cell, parameters, x, y, turn="R0"):
    geometry = MosGeometry(**parameters)
    return put(cell, "mos", {"type": geometry.kind, "w": geometry.w, "l": geometry.l, "fingers": geometry.fingers,
                             "dummies": geometry.dummies, "pitch": geometry.pitch, "gate_side": geometry.gate_side,
                             "gate_contact": geometry.gate_contact, "sd_contacts": geometry.sd_contacts,
                             "implants": geometry.implants},
               Placed(geometry, x, y, turn))


def resistor(cell, parameters, x, y):
    geometry = ResistorGeometry(**parameters)
    return put(cell, "resistor", {"type": geometry.kind, "w": geometry.w, "l": geometry.l}, Placed(geometry, x, y))


# wires
def metal1(cell, x1, y1, x2, y2):
    rect(cell, "Metal1", min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def metal2(cell, x1, y1, x2, y2):
    rect(cell, "Metal2", min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def column(cell, stripe, y):
    """Run a Metal1 stripe on to y."""
    x1, y1, x2, y2 = stripe
    metal1(cell, x1, min(y1, y), x2, max(y2, y))


def up(cell, x, y1, y2):
    """A Metal2 wire along x from y1 to y2, as wide as a Via1's Metal2 plate."""
    metal2(cell, x - PLATE, y1, x + PLATE, y2)


def along(cell, y, x1, x2):
    """A Metal2 track of the least width along y from x1 to x2."""
    metal2(cell, x1, y - WIRE, x2, y + WIRE)


def centre(box):
    return tech.snap((box[0] + box[2]) / 2), tech.snap((box[1] + box[3]) / 2)


def build(layout):
    cell = layout.create_cell(NAME)
    width = SITES * template.SITE_WIDTH
    template.draw_frame(cell, width, STRAPS, PSD_BANDS)
    vdd_low = template.ROW_HEIGHT - RAIL_EDGE
    vdd_high = template.ROW_HEIGHT + RAIL_EDGE
    vss_high = template.HEIGHT - RAIL_EDGE

    # lower NMOS band, gates up
    mn11 = tail(cell, TAIL, MN11_X, LOWER)
    mn1 = tail(cell, TAIL, MN1_X, LOWER)
    mn3 = tail(cell, TAIL, MN3_X, LOWER)
    mn5 = tail(cell, TAIL, MN5_X, LOWER)
    mn4 = mos(cell, dict(PAIR_DEVICE, gate_contact="first"), MN4_X, PAIR_DEVICE_BOTTOM)
    mn2 = mos(cell, dict(PAIR_DEVICE, gate_contact="last"), MN2_X, PAIR_DEVICE_BOTTOM)
    ota = pair(cell, OTA_PAIR, OTA_PAIR_X, LOWER)
    mn8 = tail(cell, OTA_TAIL, MN8_X, LOWER)

    # resistor row
    xr1 = resistor(cell, REPLICA_RESISTOR, XR1_X, RESISTOR_Y)
    reference = ResistorGeometry(**REFERENCE_RESISTOR)
    xr5 = resistor(cell, REFERENCE_RESISTOR, XR5_X, RESISTOR_Y)
    xr4 = resistor(cell, REFERENCE_RESISTOR, tech.snap(XR5_X + reference.implant[2] - reference.implant[0]), RESISTOR_Y)
    replica = ResistorGeometry(**REPLICA_RESISTOR)
    xr2 = resistor(cell, REPLICA_RESISTOR, XR2_X, RESISTOR_Y)
    xr3 = resistor(cell, REPLICA_RESISTOR, tech.snap(XR2_X + replica.implant[2] - replica.implant[0]), RESISTOR_Y)

    # upper PMOS band
    mp6 = tail(cell, VBPT_DIODE, MP6_X, PMOS_TOP - tech.TAIL_UNIT["pmos"][0])
    mp8 = mos(cell, VBPT_DECAP, MP8_X, PMOS_TOP - VBPT_DECAP["w"] / VBPT_DECAP["fingers"])
    mp7 = mos(cell, VBP_DECAP, MP7_X, VBP_DECAP_BOTTOM)
    mp1 = mos(cell, LOAD, MP1_X, LOAD_BOTTOM)
    mirror_top = PMOS_TOP - PMOS_MIRROR["w"]
    mp35 = mirror(cell, PMOS_MIRROR, MP35_X, mirror_top)
    mp24 = mirror(cell, PMOS_MIRROR, MP24_X, mirror_top, turn="M90")

    # upper NMOS band, gates down
    mn12 = mos(cell, VBN_DECAP, MN12_X, UPPER, turn="M0")
    mn910 = mirror(cell, NMOS_MIRROR, MN910_X, UPPER, turn="R180")

    # supply ties
    for device in (mn11, mn1, mn3, mn5, mn8):
        for stripe in device.stripes("S"):
            column(cell, stripe, RAIL_EDGE)
    for stripe in mn910.stripes("S") + [mn12.box(mn12_stripe) for mn12_stripe in columns(mn12)]:
        column(cell, stripe, vss_high)
    for stripe in mp6.stripes("S") + mp35.stripes("S") + mp24.stripes("S"):
        column(cell, stripe, vdd_high)
    for device, indices in ((mp8, (0, 1, 2)), (mp7, (0, -1)), (mp1, (0,))):
        for index in indices:
            column(cell, device.box(columns(device)[index]), vdd_high)

    # MP7's inner columns are closed off by its gate strip, so they join the first in Metal2
    joint = [centre(mp7.box(stripe))[0] for stripe in columns(mp7)[:-1]]
    joint_y = centre(mp7.box(columns(mp7)[0]))[1]
    for x in joint:
        landing(cell, x, joint_y)
    along(cell, joint_y, joint[0], joint[-1])

    # resistor heads
    heads = {name: {terminal: placed.box(box) for terminal, (_, box) in placed.geometry.terminals().items()}
             for name, placed in (("XR1", xr1), ("XR2", xr2), ("XR3", xr3), ("XR4", xr4), ("XR5", xr5))}
    for name, terminal in (("XR5", "1"), ("XR3", "2")):
        x1, y1, x2, y2 = heads[name][terminal]
        metal1(cell, x1, y1, x2, vdd_low)
    for (left, right) in ((heads["XR5"]["2"], heads["XR4"]["1"]), (heads["XR2"]["2"], heads["XR3"]["1"])):
        metal1(cell, left[0], left[1], right[2], left[3])

    # MN2 and MN4 gates to VDD
    for device in (mn4, mn2):
        x1, y1, x2, y2 = device.box(device.geometry.gate_metal())
        x = centre((x1, y1, x2, y2))[0]
        metal1(cell, x - HALF, y1, x + HALF, vdd_low)

    # IREF
    _, iref_gate = mn1.terminal("G")
    head = heads["XR1"]["2"]
    metal1(cell, head[0], iref_gate[1], head[2], head[3])
    _, drain = mn1.terminal("D")
    gate_y = centre(iref_gate)[1]
    landing(cell, IREF_TIE_X, gate_y, caps="x")
    up(cell, IREF_TIE_X, drain[1], gate_y + PLATE)
    pin = (IREF_X - HALF, iref_gate[1], IREF_X + HALF, iref_gate[1] + PIN_HEIGHT)
    metal1(cell, *pin)
    rect(cell, "Metal1.pin", *pin)
    template.label(cell, "Metal1.text", "IREF", IREF_X, centre(pin)[1])

    # VBN
    head = heads["XR1"]["1"]
    _, mn11_gate = mn11.terminal("G")
    metal1(cell, head[0], mn11_gate[1], head[2], head[3])
    vbn_x = centre(head)[0]
    landing(cell, vbn_x, TRACK_VBN, caps="x")
    _, mn3_gate = mn3.terminal("G")
    _, mn5_gate = mn5.terminal("G")
    metal1(cell, mn3_gate[2], mn3_gate[1], mn5_gate[0], mn5_gate[3])
    bridge_x = tech.snap((mn3_gate[2] + mn5_gate[0]) / 2)
    landing(cell, bridge_x, gate_y, caps="x")
    up(cell, bridge_x, gate_y - PLATE, TRACK_VBN + WIRE)
    _, mn8_gate = mn8.terminal("G")
    mn8_x = centre(mn8_gate)[0]
    landing(cell, mn8_x, mn8_gate[1] + CAP)
    up(cell, mn8_x, mn8_gate[1], TRACK_VBN + WIRE)
    along(cell, TRACK_VBN, vbn_x - CAP, mn8_x + PLATE)

    # MN12's gate to the VBN strap
    x1, y1, x2, y2 = mn12.box(mn12.geometry.gate_metal())
    strap = STRAPS["VBN"]
    metal1(cell, strap - CAP, y1, x2, y1 + PAD_HEIGHT)
    landing(cell, strap, y1 + PAD_HEIGHT / 2, caps="x")

    # VBPT
    strap = STRAPS["VBPT"]
    _, mn11_drain = mn11.terminal("D")
    metal2(cell, strap - WIRE, mn11_drain[1], mn11_drain[0], mn11_drain[3])
    metal2(cell, strap - WIRE, mn11_drain[1], strap + WIRE, template.BIAS_TRACKS["VBPT"][0])
    _, mp6_drain = mp6.terminal("D")
    metal2(cell, strap - WIRE, mp6_drain[1], mp6_drain[0], mp6_drain[3])
    _, mp6_gate = mp6.terminal("G")
    mp6_x, mp6_y = centre(mp6_gate)
    landing(cell, mp6_x, mp6_y)
    up(cell, mp6_x, mp6_drain[1], mp6_y + CAP)
    mp8_gate = mp8.box(mp8.geometry.gate_metal())
    metal1(cell, mp6_gate[0], mp8_gate[1], mp8_gate[2], mp8_gate[1] + PAD_HEIGHT)

    # RTAIL and FTAIL
    _, mn3_drain = mn3.terminal("D")
    drop = tech.snap(mn3_drain[2] - CAP)
    up(cell, drop, TRACK_RTAIL - WIRE, mn3_drain[3])
    sources = [centre(mn2.box(stripe))[0] for stripe in (columns(mn2)[0], columns(mn2)[2])]
    along(cell, TRACK_RTAIL, drop - PLATE, sources[-1] + PLATE)
    for x in sources:
        landing(cell, x, SOURCE_VIA_Y)
        up(cell, x, TRACK_RTAIL - WIRE, SOURCE_VIA_Y + CAP)
    _, mn5_drain = mn5.terminal("D")
    sources = [centre(mn4.box(stripe))[0] for stripe in (columns(mn4)[0], columns(mn4)[2])]
    metal2(cell, mn5_drain[0], mn5_drain[1], sources[-1] + PLATE, mn5_drain[3])
    for x in sources:
        landing(cell, x, SOURCE_VIA_Y)
        up(cell, x, SOURCE_VIA_Y - CAP, mn5_drain[3])

    # REF
    ref = mn4.box(columns(mn4)[1])
    head = heads["XR4"]["2"]
    ref_x = centre(ref)[0]
    metal1(cell, ref[0], ref[1], ref[2], head[1] + tech.RULES["M1.a"])
    metal1(cell, min(ref[0], head[0]), head[1], max(ref[2], head[2]), head[1] + tech.RULES["M1.a"])
    landing(cell, ref_x, TRACK_REF, caps="x")
    metal1(cell, ref_x - CAP, TRACK_REF, ref_x + CAP, head[1])
    _, gb = ota.terminal("GB")
    gb_x = centre(gb)[0]
    landing(cell, gb_x, gb[1] + CAP)
    up(cell, gb_x, gb[1], TRACK_REF + WIRE)
    along(cell, TRACK_REF, ref_x - CAP, gb_x + PLATE)

    # ROUT, with MP1's drain straight above MN2's
    rout = mn2.box(columns(mn2)[1])
    head = heads["XR2"]["1"]
    rout_x = centre(rout)[0]
    metal1(cell, rout[0], rout[1], rout[2], OVER_HEADS + CAP)
    metal1(cell, min(rout[0], head[0]), head[1], max(rout[2], head[2]), head[1] + tech.RULES["M1.a"])
    landing(cell, rout_x, OVER_HEADS)
    load_drain = mp1.box(columns(mp1)[1])
    load_x, load_y = centre(load_drain)[0], load_drain[1] + CAP
    if abs(load_x - rout_x) > 1e-6:
        raise template.TemplateError(f"MP1's drain at x = {load_x} um is not over MN2's at {rout_x} um")
    landing(cell, load_x, load_y)
    up(cell, load_x, OVER_HEADS - CAP, load_y + CAP)
    landing(cell, rout_x, TRACK_ROUT, caps="x")
    _, ga = ota.terminal("GA")
    ga_x = centre(ga)[0]
    landing(cell, ga_x, TRACK_ROUT, caps="x")
    along(cell, TRACK_ROUT, rout_x - CAP, ga_x + CAP)

    # OTAIL
    _, ota_source = ota.terminal("S")
    _, mn8_drain = mn8.terminal("D")
    metal2(cell, ota_source[2] - CAP, ota_source[1], mn8_drain[0] + CAP, ota_source[3])

    # D1 and D2 up to the PMOS mirrors
    for drain, load in (("DA", mp35), ("DB", mp24)):
        stripe = ota.stripes(drain)[0]
        x = centre(stripe)[0]
        metal1(cell, stripe[0], stripe[1], stripe[2], OVER_HEADS + CAP)
        landing(cell, x, OVER_HEADS)
        _, gate = load.terminal("G")
        if not gate[0] + PLATE <= x <= gate[2] - PLATE:
            raise template.TemplateError(f"the OTA's {drain} at x = {x} um misses the gate bar above it")
        up(cell, x, OVER_HEADS - CAP, gate[3])

    # N1 round the right end of MP2/MP4
    _, n1 = mp24.terminal("D")
    _, mn9_gate = mn910.terminal("G")
    turn_x = tech.snap(width - N1_INSET)
    metal2(cell, n1[0], n1[1], turn_x + WIRE, n1[3])
    metal2(cell, turn_x - WIRE, n1[1], turn_x + WIRE, mn9_gate[3])
    metal2(cell, mn9_gate[2] - CAP, mn9_gate[1], turn_x + WIRE, mn9_gate[3])

    # VBP
    _, vbp = mp35.terminal("D")
    load_gate = mp1.box(mp1.geometry.gate_metal())
    gate_x, gate_y = centre(load_gate)
    landing(cell, gate_x, gate_y)
    strap = STRAPS["VBP"]
    metal2(cell, strap - WIRE, vbp[1], vbp[0], vbp[3])
    up(cell, gate_x, vbp[1], gate_y + CAP)

    # MN10's drain runs over MN9/MN10 to the strap, because a drop across MP7 would cut its joint
    _, mn10 = mn910.terminal("D")
    metal2(cell, strap - WIRE, template.BIAS_TRACKS["VBP"][1], strap + WIRE, mn10[3])
    metal2(cell, mn10[0], mn10[1], strap + WIRE, mn10[3])
    strip = mp7.box(mp7.geometry.gate_metal())
    strip_x = tech.snap(strip[2] - CAP)
    strip_y = centre(strip)[1]
    landing(cell, strip_x, strip_y, caps="x")
    along(cell, strip_y, strip_x - CAP, strap + WIRE)
    return cell


def columns(placed):
    """The Metal1 stripe over each source and drain column of a mos, in the device's own coordinates."""
    geometry = placed.geometry
    y1, y2 = geometry.stripe()
    return [(tech.snap(x - HALF), y1, tech.snap(x + HALF), y2) for x in geometry.columns]
