"""Unsalicided poly resistor PCell"""

import math
from dataclasses import dataclass

import klayout.db as db

from elementcml import tech
from elementcml.primitives.mos import draw

CONT = tech.RULES["Cnt.a"]
HEAD = tech.RULES["Rhi.d"] + CONT + tech.RULES["Cnt.d"]   # poly from the salicide edge to the head's end
PAD = max(CONT + 2 * tech.RULES["M1.c1"], tech.RULES["V1.a"] + 2 * tech.RULES["V1.c1"])

# Implants and EXTBlock reach as far as SalBlock across the body, 0.20 um rather than the least 0.18 um,
# so that two resistors stacked 0.40 um apart or closer merge every one of these layers at once.
MARGIN = tech.RULES["Sal.c"]

IMPLANTS = ("pSD", "nSD", "EXTBlock")


class ResistorError(ValueError):
    pass


def bounds(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


@dataclass
class RhighGeometry:
    """Device coordinates in um: the body from x = 0 to l and y = 0 to w, a contacted head at each end.

    l is the kit's l, the unsalicided length between the two salicide edges.
    """

    w: float = 0.5
    l: float = 0.96

    def __post_init__(self):
        if not (tech.on_grid(self.w) and tech.on_grid(self.l)):
            raise ResistorError(f"w and l must lie on the {tech.GRID} um grid")
        if self.w < tech.RULES["Rhi.a"] - 1e-9:
            raise ResistorError(f"w = {self.w} um is below {tech.RULES['Rhi.a']} um (Rhi.a)")
        if self.l < tech.RULES["Rhi.f"] - 1e-9:
            raise ResistorError(f"l = {self.l} um is below {tech.RULES['Rhi.f']} um (Rhi.f)")

    # device parts
    @property
    def poly(self):
        return (tech.snap(-HEAD), 0.0, tech.snap(self.l + HEAD), self.w)

    @property
    def body(self):
        """The PolyRes marker, exactly the unsalicided body."""
        return (0.0, 0.0, self.l, self.w)

    @property
    def salblock(self):
        return (0.0, tech.snap(-MARGIN), self.l, tech.snap(self.w + MARGIN))

    @property
    def implant(self):
        """pSD, nSD and EXTBlock, one box over the whole resistor."""
        x1, _, x2, _ = self.poly
        grow = max(tech.RULES["Rhi.c"], tech.RULES["Rhi.e"])
        return (tech.snap(x1 - grow), tech.snap(-MARGIN), tech.snap(x2 + grow), tech.snap(self.w + MARGIN))

    def head_x(self, index):
        """x of the contact column in head 0 (left) or head 1 (right)."""
        if index not in (0, 1):
            raise ResistorError(f"head {index} is neither 0 nor 1")
        reach = tech.RULES["Rhi.d"] + CONT / 2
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

    def extent(self, name):
        """Bounding box of one layer."""
        boxes = [rect for layer, rect in self.shapes() if layer == name]
        if not boxes:
            raise ResistorError(f"the resistor draws no {name}")
        return bounds(boxes)

    @property
    def outline(self):
        """Bounding box of every layer."""
        return bounds([rect for _, rect in self.shapes()])

    def shapes(self):
        """Every shape as (layer name, (x1, y1, x2, y2))."""
        out = [("GatPoly", self.poly), ("PolyRes", self.body), ("SalBlock", self.salblock)]
        out += [(name, self.implant) for name in IMPLANTS]
        for index in (0, 1):
            out += [("Cont", contact) for contact in self.contacts(index)]
            out.append(("Metal1", self.terminal_metal(index)))
        return out


class Rhigh(db.PCellDeclarationHelper):
    """Straight rhigh resistor, body along x."""

    def __init__(self):
        super().__init__()
        self.param("w", self.TypeDouble, "Width (um)", default=0.5)
        self.param("l", self.TypeDouble, "Length between the salicide edges (um)", default=0.96)

    def display_text_impl(self):
        return f"rhigh w={self.w} l={self.l}"

    def produce_impl(self):
        draw(self.cell, RhighGeometry(w=self.w, l=self.l))
