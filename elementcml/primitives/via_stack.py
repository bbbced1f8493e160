"""Via stack PCell"""

import math
from dataclasses import dataclass

import klayout.db as db

from elementcml import tech

ORDER = ["Metal1", "Metal2", "Metal3"]


class ViaError(ValueError):
    pass


@dataclass
class ViaStack:
    """Cuts from bottom to top metal, centred on the origin, in um."""

    bottom: str = "Metal1"
    top: str = "Metal2"
    rows: int = 1
    columns: int = 1
    enclosure_x: float = 0.05
    enclosure_y: float = 0.01
    grow: str = "x"

    def __post_init__(self):
        if self.bottom not in ORDER or self.top not in ORDER or ORDER.index(self.bottom) >= ORDER.index(self.top):
            raise ViaError(f"no via stack from {self.bottom} to {self.top}")
        if self.rows < 1 or self.columns < 1:
            raise ViaError("rows and columns must be at least 1")
        metals = len(self.levels()) + 1
        if len(self.grow) not in (1, metals) or set(self.grow) - set("xyn"):
            raise ViaError(f"grow {self.grow!r} is not one of x, y or n, once or for each of the {metals} metals")

    def direction(self, metal):
        """The axis along which a metal plate grows to its least area, or n for none."""
        if len(self.grow) == 1:
            return self.grow
        return self.grow[ORDER.index(metal) - ORDER.index(self.bottom)]

    def levels(self):
        low, high = ORDER.index(self.bottom), ORDER.index(self.top)
        return [(ORDER[k], ORDER[k + 1]) for k in range(low, high)]

    def shapes(self):
        out = []
        for lower, upper in self.levels():
            cut_name = tech.VIAS[(lower, upper)]
            if cut_name == "Via1":
                size, space, inner = tech.RULES["V1.a"], tech.RULES["V1.b"], tech.RULES["V1.c"]
            else:
                size, space, inner = tech.RULES["Vn.a"], tech.RULES["Vn.b"], tech.RULES["Vn.c"]
            # arrays over three by three keep the wider space in one direction
            row_space = tech.RULES["V1.b"] + 0.07 if self.rows > 3 and self.columns > 3 else space
            pitch_x, pitch_y = size + space, size + row_space
            span_x = size + (self.columns - 1) * pitch_x
            span_y = size + (self.rows - 1) * pitch_y
            x0, y0 = -span_x / 2, -span_y / 2
            for i in range(self.columns):
                for j in range(self.rows):
                    x, y = x0 + i * pitch_x, y0 + j * pitch_y
                    out.append((cut_name, tuple(tech.snap(v) for v in (x, y, x + size, y + size))))
            ex = max(self.enclosure_x, inner)
            ey = max(self.enclosure_y, inner)
            for metal in (lower, upper):
                out.append((metal, self.plate(metal, x0 - ex, y0 - ey, x0 + span_x + ex, y0 + span_y + ey)))
        return out

    def plate(self, metal, x1, y1, x2, y2):
        """A metal plate grown along its axis to the least area of its layer."""
        least = tech.RULES["M1.d"] if metal == "Metal1" else tech.RULES["Mn.d"]
        axis = self.direction(metal)
        if axis == "x" and (x2 - x1) * (y2 - y1) < least:
            grow = math.ceil((least / (y2 - y1) - (x2 - x1)) / 2 / tech.GRID - 1e-9) * tech.GRID
            x1, x2 = x1 - grow, x2 + grow
        if axis == "y" and (x2 - x1) * (y2 - y1) < least:
            grow = math.ceil((least / (x2 - x1) - (y2 - y1)) / 2 / tech.GRID - 1e-9) * tech.GRID
            y1, y2 = y1 - grow, y2 + grow
        return tuple(tech.snap(v) for v in (x1, y1, x2, y2))


def draw(cell, stack, x=0.0, y=0.0):
    layout = cell.layout()
    for name, (x1, y1, x2, y2) in stack.shapes():
        number, datatype = tech.LAYERS[name]
        cell.shapes(layout.layer(number, datatype)).insert(
            db.Box(tech.dbu(x1 + x), tech.dbu(y1 + y), tech.dbu(x2 + x), tech.dbu(y2 + y)))


class Via(db.PCellDeclarationHelper):
    """Via1 and Via2 arrays between Metal1, Metal2 and Metal3."""

    def __init__(self):
        super().__init__()
        choices = [[name, name] for name in ORDER]
        self.param("bottom", self.TypeString, "From layer", default="Metal1", choices=choices)
        self.param("top", self.TypeString, "To layer", default="Metal2", choices=choices)
        self.param("rows", self.TypeInt, "Rows", default=1)
        self.param("columns", self.TypeInt, "Columns", default=1)
        self.param("enclosure_x", self.TypeDouble, "Metal enclosure in x (um)", default=0.05)
        self.param("enclosure_y", self.TypeDouble, "Metal enclosure in y (um)", default=0.01)
        self.param("grow", self.TypeString, "Axis to grow each plate to its least area (x, y or n)", default="x")

    def display_text_impl(self):
        return f"via {self.bottom}-{self.top} {self.rows}x{self.columns}"

    def produce_impl(self):
        draw(self.cell, ViaStack(self.bottom, self.top, self.rows, self.columns, self.enclosure_x, self.enclosure_y,
                                 self.grow))
