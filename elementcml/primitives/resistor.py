"""Unsalicided poly resistor PCell"""

import math
from dataclasses import dataclass

import klayout.db as db

from elementcml import tech
from elementcml.primitives.mos import draw

CONT = tech.RULES["Cnt.a"]
PAD = max(CONT + 2 * tech.RULES["M1.c1"], tech.RULES["V1.a"] + 2 * tech.RULES["V1.c1"])

# Implants and EXTBlock reach as far as SalBlock across the body, 0.20 um rather than the least 0.18 um,
# so that two resistors stacked 0.40 um apart or closer merge every one of these layers at once.
MARGIN = tech.RULES["Sal.c"]

# the kit's rule names of each type, and the implants it draws
TYPES = {
    "rhigh": dict(width="Rhi.a", implant="Rhi.c", contact="Rhi.d", extblock="Rhi.e", length="Rhi.f",
                  implants=("pSD", "nSD", "EXTBlock")),
    "rppd": dict(width="Rppd.a", implant="Rppd.b", contact="Rppd.c", extblock="Rppd.d", length="Rppd.e",
                 implants=("pSD", "EXTBlock")),
}


class ResistorError(ValueError):
    pass


def bounds(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def length(name, value):
    """value as a float, or a ResistorError naming the parameter."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ResistorError(f"{name} = {value!r} is not a length in um")
    return float(value)


@dataclass
class ResistorGeometry:
    """Device coordinates in um: the body from x = 0 to l and y = 0 to w, a contacted head at each end.

    l is the kit's l, the unsalicided length between the two salicide edges.
    """

    kind: str = "rhigh"
    w: float = 0.5
    l: float = 0.96

    def __post_init__(self):
        if not isinstance(self.kind, str) or self.kind not in TYPES:
            raise ResistorError(f"type {self.kind!r} is neither {' nor '.join(TYPES)}")
        self.w = length("w", self.w)
        self.l = length("l", self.l)
        if not (tech.on_grid(self.w) and tech.on_grid(self.l)):
            raise ResistorError(f"w and l must lie on the {tech.GRID} um grid")
        for name, value, rule in (("w", self.w, "width"), ("l", self.l, "length")):
            least = self.rule(rule)
            if value < least - 1e-9:
                raise ResistorError(f"{self.kind} {name} = {value} um is below {least} um "
                                    f"({TYPES[self.kind][rule]})")

    def rule(self, name):
        """The kit's value of rule name (width, implant, contact, extblock or length) for this type."""
        return tech.RULES[TYPES[self.kind][name]]

    @property
    def implants(self):
        return TYPES[self.kind]["implants"]

    @property
    def head(self):
        """Poly from the salicide edge to the head's end."""
        return self.rule("contact") + CONT + tech.RULES["Cnt.d"]

    # device parts
    @property
    def poly(self):
        return (tech.snap(-self.head), 0.0, tech.snap(self.l + self.head), self.w)

    @property
    def body(self):
        """The PolyRes marker, exactly the unsalicided body."""
        return (0.0, 0.0, self.l, self.w)

    @property
    def salblock(self):
        return (0.0, tech.snap(-MARGIN), self.l, tech.snap(self.w + MARGIN))

    @property
    def implant(self):
        """pSD, nSD of an rhigh and EXTBlock, one box over the whole resistor."""
        x1, _, x2, _ = self.poly
        grow = max(self.rule("implant"), self.rule("extblock"))
        return (tech.snap(x1 - grow), tech.snap(-MARGIN), tech.snap(x2 + grow), tech.snap(self.w + MARGIN))

    def head_x(self, index):
        """x of the contact column in head 0 (left) or head 1 (right)."""
        if index not in (0, 1):
            raise ResistorError(f"head {index} is neither 0 nor 1")
        reach = self.rule("contact") + CONT / 2
        return tech.snap(-reach if index == 0 else self.l + reach)

    def contact_rows(self):
        """y of the contact centres, one row across the width, centred."""
        inner = tech.RULES["Cnt.d"]
        step = CONT + tech.RULES["Cnt.b"]
        count = int(math.floor((self.w - 2 * inner - CONT) / step + 1e-9)) + 1
        first = tech.snap((self.w - (count - 1) * step) / 2)
        return [tech.snap(first + k * step) for k in range(count)]

    def contacts(self, index):
        x = self.head_x(index)
        return [(tech.snap(x - CONT / 2), tech.snap(y - CONT / 2), tech.snap(x + CONT / 2), tech.snap(y + CONT / 2))
                for y in self.contact_rows()]

    def terminal_metal(self, index):
        """Metal1 pad over the contacts of head index, wide enough to land a Via1 with end caps either way."""
        x = self.head_x(index)
        inset = tech.RULES["Cnt.d"] - tech.RULES["M1.c1"]
        return (tech.snap(x - PAD / 2), tech.snap(inset), tech.snap(x + PAD / 2), tech.snap(self.w - inset))

    def terminals(self):
        """Terminal name of the kit's subcircuit: (layer name, (x1, y1, x2, y2)), "1" on the left head."""
        return {"1": ("Metal1", self.terminal_metal(0)), "2": ("Metal1", self.terminal_metal(1))}

    def extent(self, name):
        """Bounding box of one layer."""
        boxes = [rect for layer, rect in self.shapes() if layer == name]
        if not boxes:
            raise ResistorError(f"the {self.kind} resistor draws no {name}")
        return bounds(boxes)

    @property
    def outline(self):
        """Bounding box of every layer."""
        return bounds([rect for _, rect in self.shapes()])

    def shapes(self):
        """Every shape as (layer name, (x1, y1, x2, y2))."""
        out = [("GatPoly", self.poly), ("PolyRes", self.body), ("SalBlock", self.salblock)]
        out += [(name, self.implant) for name in self.implants]
        for index in (0, 1):
            out += [("Cont", contact) for contact in self.contacts(index)]
            out.append(("Metal1", self.terminal_metal(index)))
        return out


class Resistor(db.PCellDeclarationHelper):
    """Straight rhigh or rppd resistor, body along x."""

    def __init__(self):
        super().__init__()
        self.param("type", self.TypeString, "Resistor type", default="rhigh",
                   choices=[[name, name] for name in TYPES])
        self.param("w", self.TypeDouble, "Width (um)", default=0.5)
        self.param("l", self.TypeDouble, "Length between the salicide edges (um)", default=0.96)

    def display_text_impl(self):
        return f"{self.type} w={self.w} l={self.l}"

    def geometry(self):
        return ResistorGeometry(kind=self.type, w=self.w, l=self.l)

    def produce_impl(self):
        draw(self.cell, self.geometry())
