"""Fingered MOS PCell"""

import math
from dataclasses import dataclass, field

import klayout.db as db

from elementcml import tech

CONT = tech.RULES["Cnt.a"]
STRIPE = 0.21          # Metal1 over each column, wide enough to land a Via1
END = CONT / 2 + tech.RULES["Cnt.c"]
PAD = CONT / 2 + tech.RULES["Cnt.d"]
LANDING = CONT + 2 * tech.RULES["Cnt.c"]   # least Activ height around a contact


class MosError(ValueError):
    pass


@dataclass
class MosGeometry:
    """Device coordinates in um: column 0 at x = 0, the channel from y = 0 to the finger width.

    A finger narrower than a contact's Activ landing gets a landing pad of
    Activ at each source and drain column (a dog bone), and its columns move
    apart so that the gates keep their space to the pads.
    """

    kind: str = "nmos"
    w: float = 1.0
    l: float = 0.13
    fingers: int = 1
    dummies: int = 0
    pitch: float = 0.0
    gate_side: str = "top"
    gate_contact: str = "each"
    sd_contacts: int = 0
    implants: bool = True
    finger_width: float = field(init=False)
    columns: list = field(init=False)
    gates: list = field(init=False)

    def __post_init__(self):
        if self.kind not in tech.MODELS:
            raise MosError(f"type {self.kind!r} is neither nmos nor pmos")
        if self.fingers < 1 or self.dummies < 0:
            raise MosError("fingers must be at least 1 and dummies not negative")
        if self.gate_side not in ("top", "bottom"):
            raise MosError(f"gate side {self.gate_side!r} is neither top nor bottom")
        if self.gate_contact not in ("each", "first", "last", "none"):
            raise MosError(f"gate contact {self.gate_contact!r} is not each, first, last or none")
        if self.sd_contacts < 0:
            raise MosError("sd_contacts must not be negative")
        self.finger_width = tech.snap(self.w / self.fingers)
        if abs(self.finger_width * self.fingers - self.w) > 1e-6:
            raise MosError(f"w = {self.w} um does not divide into {self.fingers} fingers on the {tech.GRID} um grid")
        if self.finger_width < tech.MIN_W - 1e-9 or self.l < tech.MIN_L - 1e-9:
            raise MosError(f"finger {self.finger_width} um by {self.l} um is below the least device")
        if not (tech.on_grid(self.l) and tech.on_grid(self.pitch)):
            raise MosError("l and pitch must lie on the manufacturing grid")
        least = self.least_pitch()
        if self.pitch == 0:
            self.pitch = least
        if self.pitch < least - 1e-9:
            raise MosError(f"pitch {self.pitch} um is below {least} um for l = {self.l} um")
        if self.dummies and self.gate_contact in ("first", "last") and \
                (self.pitch - self.l) / 2 - PAD < tech.RULES["Gat.b"] - 1e-9:
            raise MosError("an end gate contact beside a dummy needs a wider pitch")
        total = self.fingers + 2 * self.dummies
        self.columns = [tech.snap(k * self.pitch) for k in range(total + 1)]
        self.gates = [(tech.snap(c + (self.pitch - self.l) / 2), tech.snap(c + (self.pitch + self.l) / 2))
                      for c in self.columns[:-1]]

    @property
    def narrow(self):
        return self.finger_width < LANDING - 1e-9

    def least_pitch(self):
        pitch = CONT + 2 * tech.RULES["Cnt.f"] + self.l
        if self.narrow:
            pitch = max(pitch, 2 * (END + tech.RULES["Gat.d"]) + self.l)
        return tech.snap(pitch)

    # device parts
    @property
    def active(self):
        """The channel strip, grown at its ends where it would fall below the least Activ area."""
        x1, x2 = -END, self.columns[-1] + END
        short = tech.RULES["Act.d"] - (x2 - x1) * self.finger_width - sum(
            (b[2] - b[0]) * (b[3] - b[1]) - (b[2] - b[0]) * self.finger_width for b in self.landing_pads())
        if short > 1e-9:
            grow = math.ceil(short / self.finger_width / 2 / tech.GRID - 1e-9) * tech.GRID
            x1, x2 = x1 - grow, x2 + grow
        return (tech.snap(x1), 0.0, tech.snap(x2), self.finger_width)

    def landing_pads(self):
        """Activ pads under the contacts of a narrow finger."""
        if not self.narrow:
            return []
        middle = self.finger_width / 2
        return [(tech.snap(x - END), tech.snap(middle - LANDING / 2), tech.snap(x + END), tech.snap(middle + LANDING / 2))
                for x in self.columns]

    @property
    def driven_gates(self):
        return self.gates[self.dummies:len(self.gates) - self.dummies]

    def contact_rows(self):
        """y of the contact centres in each source and drain column."""
        if self.narrow:
            return [tech.snap(self.finger_width / 2)]
        low, high = tech.RULES["Cnt.c"], self.finger_width - tech.RULES["Cnt.c"]
        if self.gate_contact != "none":
            # keep the column's Metal1 a full space away from the gate's Metal1
            margin = tech.RULES["M1.b"] - tech.RULES["Cnt.e"] + 2 * tech.RULES["M1.c1"]
            if self.gate_side == "top":
                high = max(self.finger_width - margin, low + CONT)
            else:
                low = min(margin, high - CONT)
        step = CONT + tech.RULES["Cnt.b"]
        count = int(math.floor((high - low - CONT) / step + 1e-9)) + 1
        if self.sd_contacts:
            count = min(count, self.sd_contacts)
        span = (count - 1) * step
        first = tech.snap((low + high) / 2 - span / 2)
        return [tech.snap(first + k * step) for k in range(count)]

    def stripe(self):
        """y extent of the Metal1 stripe over a column, grown away from the gate to the least area."""
        rows = self.contact_rows()
        y1 = rows[0] - CONT / 2 - tech.RULES["M1.c1"]
        y2 = rows[-1] + CONT / 2 + tech.RULES["M1.c1"]
        least = tech.RULES["M1.d"] / STRIPE
        if y2 - y1 < least:
            grow = math.ceil((least - (y2 - y1)) / tech.GRID - 1e-9) * tech.GRID
            if self.gate_side == "top":
                y1 -= grow
            else:
                y2 += grow
        return tech.snap(y1), tech.snap(y2)

    def _outward(self, distance):
        """y at a distance outward from the gate side edge of the channel."""
        if self.gate_side == "top":
            return tech.snap(self.finger_width + distance)
        return tech.snap(-distance)

    def _gate_contact_offset(self):
        """Distance from the gate side edge of the channel to the near edge of a gate contact."""
        reach = 0.0
        pads = self.landing_pads()
        if pads:
            reach = pads[0][3] - self.finger_width
        stripe = self.stripe()
        beyond = stripe[1] - self.finger_width if self.gate_side == "top" else -stripe[0]
        offset = max(tech.RULES["Cnt.e"], reach + tech.RULES["Cnt.e"],
                     beyond + tech.RULES["M1.b"] + tech.RULES["M1.c1"])
        return tech.snap(offset)

    def gate_contacts(self):
        """Centres of the gate contacts."""
        if self.gate_contact == "none":
            return []
        offset = self._gate_contact_offset()
        y = self._outward(offset + CONT / 2)
        if self.gate_contact == "each":
            return [(tech.snap((a + b) / 2), y) for a, b in self.driven_gates]
        index = self.dummies if self.gate_contact == "first" else len(self.columns) - 1 - self.dummies
        return [(self.columns[index], y)]

    def poly_bar(self):
        """The GatPoly bar that joins the driven gates on the gate side."""
        if self.gate_contact == "none":
            return None
        offset = self._gate_contact_offset()
        near = offset + CONT / 2 - PAD
        far = offset + CONT / 2 + PAD
        y1, y2 = sorted((self._outward(near), self._outward(far)))
        xs = [x for x, _ in self.gate_contacts()]
        x1 = min([self.driven_gates[0][0]] + [x - PAD for x in xs])
        x2 = max([self.driven_gates[-1][1]] + [x + PAD for x in xs])
        return (tech.snap(x1), y1, tech.snap(x2), y2)

    def gate_metal(self):
        """Metal1 over the gate contacts, grown away from the active to the least area."""
        contacts = self.gate_contacts()
        if not contacts:
            return None
        cap = tech.RULES["M1.c1"]
        x1 = contacts[0][0] - CONT / 2 - cap
        x2 = contacts[-1][0] + CONT / 2 + cap
        y = contacts[0][1]
        height = CONT + 2 * cap
        height = max(height, tech.RULES["M1.d"] / (x2 - x1))
        height = math.ceil(height / tech.GRID - 1e-9) * tech.GRID
        if self.gate_side == "top":
            y1, y2 = y - CONT / 2 - cap, y - CONT / 2 - cap + height
        else:
            y1, y2 = y + CONT / 2 + cap - height, y + CONT / 2 + cap
        return (tech.snap(x1), tech.snap(y1), tech.snap(x2), tech.snap(y2))

    def gate_poly(self, index):
        """y extent of gate index: end caps, and on the gate side up to the bar."""
        cap = tech.RULES["Gat.c"]
        y1, y2 = -cap, self.finger_width + cap
        driven = self.dummies <= index < len(self.gates) - self.dummies
        bar = self.poly_bar()
        if driven and bar is not None:
            y1, y2 = min(y1, bar[1]), max(y2, bar[3])
        return tech.snap(y1), tech.snap(y2)

    def implant_boxes(self):
        """pSD and NWell around a pmos, or nothing for an nmos."""
        if self.kind != "pmos" or not self.implants:
            return {}
        boxes = [self.active] + self.landing_pads()
        x1 = min(b[0] for b in boxes)
        y1 = min(b[1] for b in boxes)
        x2 = max(b[2] for b in boxes)
        y2 = max(b[3] for b in boxes)
        psd = (x1 - tech.RULES["pSD.c"], y1 - tech.RULES["pSD.i"], x2 + tech.RULES["pSD.c"], y2 + tech.RULES["pSD.i"])
        grow = tech.RULES["NW.c"]
        nwell = (x1 - grow, y1 - grow, x2 + grow, y2 + grow)
        return {"pSD": tuple(tech.snap(v) for v in psd), "NWell": tuple(tech.snap(v) for v in nwell)}

    def shapes(self):
        """Every shape as (layer name, (x1, y1, x2, y2))."""
        out = [("Activ", self.active)]
        out += [("Activ", pad) for pad in self.landing_pads()]
        for index, (a, b) in enumerate(self.gates):
            y1, y2 = self.gate_poly(index)
            out.append(("GatPoly", (a, y1, b, y2)))
        bar = self.poly_bar()
        if bar is not None:
            out.append(("GatPoly", bar))
            for x, y in self.gate_contacts():
                out.append(("GatPoly", (tech.snap(x - PAD), tech.snap(y - PAD), tech.snap(x + PAD), tech.snap(y + PAD))))
                out.append(("Cont", (tech.snap(x - CONT / 2), tech.snap(y - CONT / 2),
                                     tech.snap(x + CONT / 2), tech.snap(y + CONT / 2))))
            out.append(("Metal1", self.gate_metal()))
        stripe = self.stripe()
        for x in self.columns:
            for y in self.contact_rows():
                out.append(("Cont", (tech.snap(x - CONT / 2), tech.snap(y - CONT / 2),
                                     tech.snap(x + CONT / 2), tech.snap(y + CONT / 2))))
            out.append(("Metal1", (tech.snap(x - STRIPE / 2), stripe[0], tech.snap(x + STRIPE / 2), stripe[1])))
        for name, rect in self.implant_boxes().items():
            out.append((name, rect))
        return out


def draw(cell, geometry, trans=None):
    """Draw a MosGeometry into cell, moved by an optional db.Trans in database units."""
    layout = cell.layout()
    for name, (x1, y1, x2, y2) in geometry.shapes():
        number, datatype = tech.LAYERS[name]
        shape = db.Box(tech.dbu(x1), tech.dbu(y1), tech.dbu(x2), tech.dbu(y2))
        if trans is not None:
            shape = shape.transformed(trans)
        cell.shapes(layout.layer(number, datatype)).insert(shape)


class Mos(db.PCellDeclarationHelper):
    """sg13_lv_nmos or sg13_lv_pmos with fingers, dummies and contact rows."""

    def __init__(self):
        super().__init__()
        self.param("type", self.TypeString, "Device type", default="nmos",
                   choices=[["nmos", "nmos"], ["pmos", "pmos"]])
        self.param("w", self.TypeDouble, "Total width (um)", default=1.0)
        self.param("l", self.TypeDouble, "Length (um)", default=0.13)
        self.param("fingers", self.TypeInt, "Fingers", default=1)
        self.param("dummies", self.TypeInt, "Dummy fingers at each end", default=0)
        self.param("pitch", self.TypeDouble, "Column pitch (um), 0 for the least", default=0.0)
        self.param("gate_side", self.TypeString, "Gate contact side", default="top",
                   choices=[["top", "top"], ["bottom", "bottom"]])
        self.param("gate_contact", self.TypeString, "Gate contacts", default="each",
                   choices=[["each", "each"], ["first", "first"], ["last", "last"], ["none", "none"]])
        self.param("sd_contacts", self.TypeInt, "Contacts in each source and drain column, 0 for all", default=0)
        self.param("implants", self.TypeBoolean, "Draw pSD and NWell of a pmos", default=True)

    def display_text_impl(self):
        return f"{self.type} w={self.w} l={self.l} nf={self.fingers}"

    def geometry(self):
        return MosGeometry(kind=self.type, w=self.w, l=self.l, fingers=self.fingers, dummies=self.dummies,
                           pitch=self.pitch, gate_side=self.gate_side, gate_contact=self.gate_contact,
                           sd_contacts=self.sd_contacts, implants=self.implants)

    def produce_impl(self):
        draw(self.cell, self.geometry())
