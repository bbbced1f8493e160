"""SG13G2 layers and rules"""

# layer name: (GDS layer, datatype), from the kit's sg13g2.map and layers_def.drc
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "nSD": (7, 0),
    "pSD": (14, 0),
    "SalBlock": (28, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "EXTBlock": (111, 0),
    "PolyRes": (128, 0),
    "prBoundary": (189, 4),
}

METALS = ["Metal1", "Metal2", "Metal3"]
VIAS = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2"}

# grid and database unit
GRID = 0.005
DBU = 0.001

# design rules in um, the kit's values (SG13G2 layout rules, sections 5.1 to 5.20)
RULES = {
    "Act.a": 0.15,    # Activ width
    "Act.b": 0.21,    # Activ space
    "Act.c": 0.23,    # Activ source and drain extension
    "Act.d": 0.122,   # Activ area, um2
    "Gat.a": 0.13,    # GatPoly width
    "Gat.b": 0.18,    # GatPoly space
    "Gat.c": 0.18,    # GatPoly end cap over Activ
    "Gat.d": 0.07,    # GatPoly space to Activ
    "Gat.e": 0.09,    # GatPoly area, um2
    "Cnt.a": 0.16,    # Cont width, exact
    "Cnt.b": 0.18,    # Cont space
    "Cnt.c": 0.07,    # Activ enclosure of Cont
    "Cnt.d": 0.07,    # GatPoly enclosure of Cont
    "Cnt.e": 0.14,    # Cont on GatPoly space to Activ
    "Cnt.f": 0.11,    # Cont on Activ space to GatPoly
    "M1.a": 0.16,
    "M1.b": 0.18,
    "M1.c1": 0.05,    # Metal1 end cap over Cont
    "M1.d": 0.09,     # Metal1 area, um2
    "M1.e": 0.22,     # wide Metal1 space
    "V1.a": 0.19,     # Via1 width, exact
    "V1.b": 0.22,
    "V1.c": 0.01,     # Metal1 enclosure of Via1
    "V1.c1": 0.05,    # Metal1 end cap over Via1
    "Mn.a": 0.20,     # Metal2 to Metal5 width
    "Mn.b": 0.21,
    "Mn.c": 0.005,    # Metaln enclosure of the via below
    "Mn.c1": 0.05,    # Metaln end cap over the via below
    "Mn.d": 0.144,    # Metaln area, um2
    "Vn.a": 0.19,     # Via2 to Via4 width, exact
    "Vn.b": 0.22,
    "Vn.c": 0.005,
    "Vn.c1": 0.05,
    "NW.c": 0.31,     # NWell enclosure of P+Activ
    "NW.d": 0.31,     # NWell space to N+Activ
    "NW.e": 0.24,     # NWell enclosure of an NWell tie
    "NW.f": 0.24,     # NWell space to a substrate tie
    "pSD.a": 0.31,
    "pSD.c": 0.18,    # pSD enclosure of P+Activ in NWell
    "pSD.c1": 0.03,   # pSD enclosure of P+Activ in PWell
    "pSD.d": 0.18,    # pSD space to unrelated N+Activ in PWell
    "pSD.d1": 0.03,   # pSD space to N+Activ in NWell
    "pSD.i": 0.30,    # pSD enclosure of a PFET gate
    "pSD.j": 0.30,    # pSD space to an NFET gate
    "pSD.b": 0.31,    # pSD space or notch
    "pSD.k": 0.25,    # pSD area, um2
    "EXTB.b": 0.31,   # EXTBlock space or notch
    "EXTB.c": 0.31,   # EXTBlock space to pSD
    "Sal.b": 0.42,    # SalBlock space or notch
    "Sal.c": 0.20,    # SalBlock extension over GatPoly
    "Sal.d": 0.20,    # SalBlock space to unrelated Activ or GatPoly
    "Rhi.a": 0.50,    # rhigh GatPoly width
    "Rhi.c": 0.18,    # pSD and nSD enclosure of rhigh GatPoly
    "Rhi.d": 0.20,    # SalBlock space to rhigh Cont, exact
    "Rhi.e": 0.18,    # EXTBlock enclosure of rhigh GatPoly
    "Rhi.f": 0.50,    # rhigh SalBlock length
    "Rppd.a": 0.50,   # rppd GatPoly width
    "Rppd.b": 0.18,   # pSD enclosure of rppd GatPoly
    "Rppd.c": 0.20,   # SalBlock space to rppd Cont, exact
    "Rppd.d": 0.18,   # EXTBlock enclosure of rppd GatPoly
    "Rppd.e": 0.50,   # rppd SalBlock length
}

# the least drawn device, from the kit's model card ranges for sg13_lv_nmos and sg13_lv_pmos
MIN_W = 0.15
MIN_L = 0.13

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}

# Every tail, sink and the VBN diode is a whole number of this finger, (w, l) in um. The PMOS unit
# repeats the NMOS geometry until the first p-type stage sizes its own tail.
TAIL_UNIT = {"nmos": (0.96, 2.0), "pmos": (0.96, 2.0)}


def snap(value):
    """Round a length in um to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 6)


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def dbu(value):
    """A length in um as integer database units."""
    return int(round(value / DBU))
