"""Grid cells of the primitives"""

import argparse
import math
import os
import pathlib
import re
import sys
import tomllib

import klayout.db as db

import elementcml  # registers the KLayout library
from elementcml import tech
from elementcml.build import save
from elementcml.characterise.schematic import FIGURE_LINE, CharacterisationError, parse_figures
from elementcml.primitives import LIBRARY
from elementcml.primitives.group import MirrorGeometry, PairGeometry, TailGeometry
from elementcml.primitives.mos import STRIPE, MosError, MosGeometry
from elementcml.primitives.resistor import ResistorGeometry

TABLE = "cells/primitives/grid.toml"
COMMAND = "make grid"

# room between points and from the bulk spines
POINT_SPACE = 2.0
SPINE_X = {"VSS": -3.0, "VDD": -4.0}
SPINE_WIDTH = 0.40

# Metal2 bars of the grid's own wiring of a mos point
VIA = tech.RULES["V1.a"]
CAP = VIA / 2 + tech.RULES["V1.c1"]
BAR = tech.RULES["Mn.a"]
BAR_PITCH = BAR + tech.RULES["Mn.b"] + 0.02
BAR_LENGTH = 1.0

# body tie strip
TIE_HEIGHT = tech.RULES["Cnt.a"] + 2 * tech.RULES["Cnt.c"]
TIE_SPACE = 0.90

NAME = re.compile(r"[a-z][a-z0-9_]*$")


class GridError(ValueError):
    pass


def cell_name(pcell):
    return f"GRID_{pcell.upper()}"


def read_table(path=TABLE):
    """The parameter table: {pcell: {point: {parameter: value}}}, checked against each PCell's parameters."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise GridError(f"no parameter table at {path}")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise GridError(f"{path}: {error}") from None
    if not table:
        raise GridError(f"{path} holds no points")
    for pcell, points in table.items():
        if pcell not in KINDS:
            raise GridError(f"{path}: no PCell {pcell!r} in the grid, only {', '.join(KINDS)}")
        if not isinstance(points, dict) or not points:
            raise GridError(f"{path}: {pcell} holds no points")
        known = KINDS[pcell].parameters
        for point, parameters in points.items():
            if not NAME.match(point):
                raise GridError(f"{path}: point name {point!r} is not lower case letters, digits and _")
            if not isinstance(parameters, dict):
                raise GridError(f"{path}: {pcell}.{point} is not a table of parameters")
            unknown = set(parameters) - set(known)
            if unknown:
                raise GridError(f"{path}: {pcell}.{point} has unknown parameters {sorted(unknown)}")
            missing = [name for name, default in known.items() if default is None and name not in parameters]
            if missing:
                raise GridError(f"{path}: {pcell}.{point} lacks {missing}")
            KINDS[pcell].geometry(full(pcell, parameters))
    return table


def full(pcell, parameters):
    """A point's parameters with the table's defaults filled in."""
    defaults = {k: v for k, v in KINDS[pcell].parameters.items() if v is not None}
    return {**defaults, **parameters}


# CDL, written from the table alone
def size(value):
    return f"{value:.3f}u"


def mos_line(name, drain, gate, source, bulk, kind, w, l, fingers):
    return (f"M{name} {drain} {gate} {source} {bulk} {tech.MODELS[kind]} m=1 w={size(w)} l={size(l)} "
            f"ng={fingers}")


def bulk_net(kind):
    return "VDD" if kind == "pmos" else "VSS"


def supplies(pcell, points):
    """VSS, and VDD where a point has an NWell."""
    wells = any(full(pcell, parameters).get("type") == "pmos" for parameters in points.values())
    return ["VSS", "VDD"] if wells else ["VSS"]


def write_cdl(pcell, points, table_path=TABLE):
    """The grid cell's CDL: one device group for each point, ports named POINT_TERMINAL."""
    kind = KINDS[pcell]
    ports, lines = supplies(pcell, points), []
    for point, parameters in points.items():
        parameters = full(pcell, parameters)
        terminals, devices = kind.netlist(point, parameters)
        ports += [f"{point}_{terminal}" for terminal in terminals]
        lines.append(f"* {point}")
        lines += devices
    name = cell_name(pcell)
    head = [f"* {name}: written by {COMMAND} from {table_path}, one group of devices for each point",
            f".SUBCKT {name} {' '.join(ports)}"]
    return "\n".join(head + lines + [".ENDS", ""])


def mos_netlist(point, parameters):
    p = parameters
    devices = [mos_line(point, f"{point}_D", f"{point}_G", f"{point}_S", bulk_net(p["type"]), p["type"], p["w"], p["l"],
                        p["fingers"])]
    return ["S", "D", "G"], devices


def pair_netlist(point, p):
    bulk = bulk_net(p["type"])
    devices = [mos_line(f"{point}_a", f"{point}_DA", f"{point}_GA", f"{point}_S", bulk, p["type"], p["w"], p["l"],
                        p["fingers"]),
               mos_line(f"{point}_b", f"{point}_DB", f"{point}_GB", f"{point}_S", bulk, p["type"], p["w"], p["l"],
                        p["fingers"])]
    return ["S", "DA", "DB", "GA", "GB"], devices


def mirror_fingers(p):
    """Fingers of device b, ratio times a's; None where that is no whole number."""
    count = p["ratio"] * p["fingers"]
    return int(round(count)) if abs(count - round(count)) < 1e-6 and round(count) >= 1 else None


def mirror_netlist(point, p):
    bulk = bulk_net(p["type"])
    gate, other = f"{point}_G", f"{point}_D"
    drains = (gate, other) if p["diode"] == "a" else (other, gate)
    fingers = mirror_fingers(p)
    if fingers is None:
        raise GridError(f"mirror {point}: ratio {p['ratio']} of {p['fingers']} fingers is no whole number of fingers")
    devices = [mos_line(f"{point}_a", drains[0], gate, f"{point}_S", bulk, p["type"], p["w"], p["l"], p["fingers"]),
               mos_line(f"{point}_b", drains[1], gate, f"{point}_S", bulk, p["type"], p["w"] * p["ratio"], p["l"],
                        fingers)]
    return ["S", "G", "D"], devices


# the tail unit of the plan (Bias): one finger of 0.96 um by 2 um
TAIL_UNIT = (0.96, 2.0)


def tail_netlist(point, p):
    width, length = TAIL_UNIT
    devices = [mos_line(point, f"{point}_D", f"{point}_G", f"{point}_S", bulk_net(p["type"]), p["type"],
                        p["units"] * width, length, p["units"])]
    return ["S", "D", "G"], devices


def resistor_netlist(point, p):
    return ["1", "2"], [f"XR{point} {point}_1 {point}_2 VSS {p['type']} w={size(p['w'])} l={size(p['l'])}"]


# layout
def rect(cell, name, box):
    x1, y1, x2, y2 = box
    number, datatype = tech.LAYERS[name]
    cell.shapes(cell.layout().layer(number, datatype)).insert(
        db.Box(tech.dbu(x1), tech.dbu(y1), tech.dbu(x2), tech.dbu(y2)))


def label(cell, layer, text, box):
    """A pin's text at the middle of its box, on the text purpose of its metal."""
    number, datatype = tech.LAYERS[f"{layer}.text"]
    middle = db.Trans(tech.dbu((box[0] + box[2]) / 2), tech.dbu((box[1] + box[3]) / 2))
    cell.shapes(cell.layout().layer(number, datatype)).insert(db.Text(text, middle))


def moved(box, x, y):
    return (tech.snap(box[0] + x), tech.snap(box[1] + y), tech.snap(box[2] + x), tech.snap(box[3] + y))


def bounds(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def via1(x, y):
    half = VIA / 2
    return ("Via1", (tech.snap(x - half), tech.snap(y - half), tech.snap(x + half), tech.snap(y + half)))


def tie(kind, x1, x2, y):
    """A body tie strip from x1 to x2 with its bottom at y: Activ, contacts, Metal1, and pSD for the substrate."""
    shapes = []
    edge = tech.RULES["Cnt.c"]
    cut = tech.RULES["Cnt.a"]
    shapes.append(("Activ", (x1, y, x2, tech.snap(y + TIE_HEIGHT))))
    x = x1 + edge
    while x + cut <= x2 - edge + 1e-9:
        shapes.append(("Cont", (tech.snap(x), tech.snap(y + edge), tech.snap(x + cut), tech.snap(y + edge + cut))))
        x += cut + tech.RULES["Cnt.b"]
    metal = (x1, y, x2, tech.snap(y + TIE_HEIGHT))
    shapes.append(("Metal1", metal))
    if kind == "nmos":
        grow = tech.RULES["pSD.c1"]
        shapes.append(("pSD", (tech.snap(x1 - grow), tech.snap(y - grow), tech.snap(x2 + grow),
                               tech.snap(y + TIE_HEIGHT + grow))))
    return shapes, metal


class MosPoint:
    """A mos point wired by the grid: sources and drains to Metal2 bars on the side away from the gates."""

    parameters = {"type": None, "w": None, "l": None, "fingers": None, "dummies": 0, "pitch": 0.0,
                  "gate_side": "top", "gate_contact": "each", "sd_contacts": 0}
    netlist = staticmethod(mos_netlist)

    @staticmethod
    def geometry(p):
        if p["gate_contact"] == "none":
            raise GridError("a grid point needs a gate contact")
        return MosGeometry(kind=p["type"], w=p["w"], l=p["l"], fingers=p["fingers"], dummies=p["dummies"],
                           pitch=p["pitch"], gate_side=p["gate_side"], gate_contact=p["gate_contact"],
                           sd_contacts=p["sd_contacts"])

    @staticmethod
    def pcell(p):
        return "mos", {"type": p["type"], "w": p["w"], "l": p["l"], "fingers": p["fingers"], "dummies": p["dummies"],
                       "pitch": p["pitch"], "gate_side": p["gate_side"], "gate_contact": p["gate_contact"],
                       "sd_contacts": p["sd_contacts"]}

    @staticmethod
    def wiring(p, geometry):
        """Shapes of the grid's own wiring and the terminals, in the device's coordinates.

        A device with its gates below is the mirror image of one with its gates on top about the
        middle of its channel, so its wiring is the top one's mirrored.
        """
        if geometry.gate_side == "bottom":
            twin = MosPoint.geometry({**p, "gate_side": "top"})
            shapes, terminals = MosPoint.wiring({**p, "gate_side": "top"}, twin)
            height = geometry.finger_width

            def flip(box):
                return (box[0], tech.snap(height - box[3]), box[2], tech.snap(height - box[1]))

            return ([(layer, flip(box)) for layer, box in shapes],
                    {name: (layer, flip(box)) for name, (layer, box) in terminals.items()})
        shapes, terminals = [], {}
        stripe_low = geometry.stripe()[0]
        driven = geometry.columns[geometry.dummies:geometry.dummies + geometry.fingers + 1]
        nets = {x: ("S" if k % 2 == 0 else "D") for k, x in enumerate(driven)}

        # dummy columns join the driven column beside them, so each dummy is shorted
        for x in geometry.columns[:geometry.dummies]:
            nets[x] = nets[driven[0]]
        for x in geometry.columns[geometry.dummies + geometry.fingers + 1:]:
            nets[x] = nets[driven[-1]]

        low_edge = min(stripe_low, 0.0)
        bar_y = {"S": tech.snap(low_edge - 0.45), "D": tech.snap(low_edge - 0.45 - BAR_PITCH)}
        for net, y in bar_y.items():
            xs = [x for x, n in nets.items() if n == net]
            for x in xs:
                shapes.append(("Metal1", (tech.snap(x - STRIPE / 2), tech.snap(y - CAP), tech.snap(x + STRIPE / 2),
                                          tech.snap(stripe_low + 0.05))))
                shapes.append(via1(x, y))
            x1 = min(xs) - CAP
            x2 = max(max(xs) + CAP, x1 + BAR_LENGTH)
            bar = (tech.snap(x1), tech.snap(y - BAR / 2), tech.snap(x2), tech.snap(y + BAR / 2))
            shapes.append(("Metal2", bar))
            terminals[net] = ("Metal2", bar)

        # gate bar over the gate metal
        metal = geometry.gate_metal()
        x, y = tech.snap((metal[0] + metal[2]) / 2), tech.snap((metal[1] + metal[3]) / 2)
        shapes.append(via1(x, y))
        bar = (tech.snap(x - BAR_LENGTH / 2), tech.snap(y - BAR / 2), tech.snap(x + BAR_LENGTH / 2),
               tech.snap(y + BAR / 2))
        shapes.append(("Metal2", bar))
        terminals["G"] = ("Metal2", bar)

        # body tie below the bars
        device = bounds([box for _, box in geometry.shapes()] + [box for _, box in shapes])
        tie_y = tech.snap(bar_y["D"] - BAR / 2 - TIE_SPACE - TIE_HEIGHT)
        tie_shapes, tie_metal = tie(p["type"], device[0], device[2], tie_y)
        shapes += tie_shapes
        if p["type"] == "pmos":
            grow = tech.RULES["NW.e"]
            well = geometry.implant_boxes()["NWell"]
            shapes.append(("NWell", bounds([well, (tech.snap(device[0] - grow), tech.snap(tie_y - grow),
                                                   tech.snap(device[2] + grow), well[3])])))
        terminals["B"] = ("Metal1", tie_metal)

        # Each dummy gate runs down past the bars to a contact and joins the bar of the column beside it,
        # so the dummy's gate, source and drain share one net and LVS drops it.
        half = tech.RULES["Cnt.a"] / 2
        pad = half + tech.RULES["Cnt.d"]
        cap = half + tech.RULES["M1.c1"]
        contact_y = tech.snap(tie_y + TIE_HEIGHT + tech.RULES["M1.b"] + cap)
        count = geometry.dummies
        ends = [(gate, -1) for gate in geometry.gates[:count]] + \
               [(gate, 1) for gate in geometry.gates[len(geometry.gates) - count:]]
        for (a, b), side in ends:
            x = tech.snap((a + b) / 2)
            net = nets[driven[0]] if side < 0 else nets[driven[-1]]
            outer = (geometry.columns[0] if side < 0 else geometry.columns[-1]) + side * 0.6
            shapes.append(("GatPoly", (a, tech.snap(contact_y - pad), b, 0.0)))
            shapes.append(("GatPoly", (tech.snap(x - pad), tech.snap(contact_y - pad), tech.snap(x + pad),
                                       tech.snap(contact_y + pad))))
            shapes.append(("Cont", (tech.snap(x - half), tech.snap(contact_y - half), tech.snap(x + half),
                                    tech.snap(contact_y + half))))
            x1, x2 = sorted((x, outer))
            shapes.append(("Metal1", (tech.snap(x1 - cap), tech.snap(contact_y - cap), tech.snap(x2 + cap),
                                      tech.snap(contact_y + cap))))
            shapes.append(("Metal1", (tech.snap(outer - cap), tech.snap(contact_y - cap), tech.snap(outer + cap),
                                      tech.snap(bar_y[net] + CAP))))
            shapes.append(via1(outer, bar_y[net]))
            layer, bar = terminals[net]
            terminals[net] = (layer, (min(bar[0], tech.snap(outer - CAP)), bar[1], max(bar[2], tech.snap(outer + CAP)),
                                      bar[3]))
            shapes.append(terminals[net])
        return shapes, terminals


class ResistorPoint:
    """A resistor point: its heads are the pins, and a substrate tie lies below it."""

    parameters = {"type": None, "w": None, "l": None}
    netlist = staticmethod(resistor_netlist)

    @staticmethod
    def geometry(p):
        return ResistorGeometry(kind=p["type"], w=p["w"], l=p["l"])

    @staticmethod
    def pcell(p):
        return "resistor", {"type": p["type"], "w": p["w"], "l": p["l"]}

    @staticmethod
    def wiring(p, geometry):
        terminals = dict(geometry.terminals())
        outline = geometry.outline
        tie_y = tech.snap(outline[1] - TIE_SPACE - TIE_HEIGHT)
        shapes, metal = tie("nmos", outline[0], outline[2], tie_y)
        terminals["B"] = ("Metal1", metal)
        return shapes, terminals


class GroupPoint:
    """A pair, mirror or tail point: its own Metal2 bars are the pins, and its bulk bar joins a spine.

    A point without its own tie has its bulk tied through the substrate by the other points, which
    only an nmos can be.
    """

    def __init__(self, pcell, geometry_class, parameters, netlist):
        self.name = pcell
        self.geometry_class = geometry_class
        self.parameters = parameters
        self.netlist = netlist

    def geometry(self, p):
        if p.get("type") == "pmos" and not p.get("tap"):
            raise GridError(f"a pmos {self.name} point needs its own tie (tap = true)")
        # the grid pins one source stripe, so the others must meet it on the bulk bar
        if p.get("source_bar") is False and not (p.get("tap") or p.get("dummies")):
            raise GridError(f"a {self.name} point without a source bar needs a bulk bar (tap or dummies) "
                            "to join its sources")
        values = {key: value for key, value in p.items() if key != "type"}
        return self.geometry_class(kind=p["type"], **values)

    def pcell(self, p):
        return self.name, dict(p)

    @staticmethod
    def wiring(p, geometry):
        return [], dict(geometry.terminals())


def group_source(point, p):
    """The source net: the bulk where a point's source has no bar of its own and lies on its bulk bar."""
    if not p.get("source_bar", True) and (p["tap"] or p["dummies"]):
        return bulk_net(p["type"])
    return f"{point}_S"


def with_source(netlist):
    """A group's netlist with its source on the bulk where the layout ties it there."""
    def written(point, p):
        terminals, devices = netlist(point, p)
        source = group_source(point, p)
        if source == f"{point}_S":
            return terminals, devices
        return ([t for t in terminals if t != "S"],
                [line.replace(f" {point}_S ", f" {source} ") for line in devices])
    return written


def group_kinds():
    return {
        "pair": GroupPoint("pair", PairGeometry, {"type": None, "w": None, "l": None, "fingers": None,
                                                  "pattern": None, "dummies": 0, "tap": False, "gate_join": "bar",
                                                  "source_bar": True}, with_source(pair_netlist)),
        "mirror": GroupPoint("mirror", MirrorGeometry, {"type": None, "w": None, "l": None, "fingers": None,
                                                        "ratio": None, "dummies": 0, "diode": "a", "tap": False,
                                                        "source_bar": True}, with_source(mirror_netlist)),
        "tail": GroupPoint("tail", TailGeometry, {"type": None, "units": None, "dummies": 0, "tap": False,
                                                  "source_bar": True, "gate_join": "bar"},
                           with_source(tail_netlist)),
    }


KINDS = {"mos": MosPoint, **group_kinds(), "resistor": ResistorPoint}


def draw_grid(layout, pcell, points):
    """The grid cell of one PCell: its points stacked upward, each terminal a pin, bulks joined to two spines."""
    kind = KINDS[pcell]
    cell = layout.create_cell(cell_name(pcell))
    y = 0.0
    spine_ends = {}
    for point, parameters in points.items():
        parameters = full(pcell, parameters)
        geometry = kind.geometry(parameters)
        shapes, terminals = kind.wiring(parameters, geometry)
        outline = bounds([box for _, box in geometry.shapes()] + [box for _, box in shapes])
        x0, y0 = -outline[0], tech.snap(y - outline[1])
        name, values = kind.pcell(parameters)
        master = layout.create_cell(name, LIBRARY, values)
        if master is None or master.bbox().empty():
            raise GridError(f"the {name} PCell drew nothing for {pcell}.{point}")
        cell.insert(db.CellInstArray(master.cell_index(), db.Trans(tech.dbu(x0), tech.dbu(y0))))
        for layer, box in shapes:
            rect(cell, layer, moved(box, x0, y0))
        print(f"{cell.name}: placed {point} at y = {y0:.2f} um")

        # pins, and the bulk out to its spine
        named, _ = kind.netlist(point, parameters)
        missing = set(named) - set(terminals)
        if missing:
            raise GridError(f"{pcell}.{point} draws no terminal {sorted(missing)}")
        for terminal, (layer, box) in terminals.items():
            box = moved(box, x0, y0)
            if terminal not in named and terminal != "B":
                continue
            if terminal == "B":
                net = bulk_net(parameters.get("type", "nmos"))
                spine = SPINE_X[net]
                rect(cell, "Metal1", (tech.snap(spine - SPINE_WIDTH / 2), box[1], box[0] + 0.01, box[3]))
                middle = tech.snap((box[1] + box[3]) / 2)
                rect(cell, *via1(spine, middle))
                low, high = spine_ends.get(net, (middle, middle))
                spine_ends[net] = (min(low, middle), max(high, middle))
                continue
            rect(cell, f"{layer}.pin", box)
            label(cell, layer, f"{point}_{terminal}", box)
        y = tech.snap(y0 + outline[3] + POINT_SPACE)

    # spines in Metal2, each with its pin
    for net in ("VSS", "VDD"):
        if net not in spine_ends:
            continue
        low, high = spine_ends[net]
        x = SPINE_X[net]
        spine = (tech.snap(x - SPINE_WIDTH / 2), tech.snap(low - CAP), tech.snap(x + SPINE_WIDTH / 2),
                 tech.snap(max(high + CAP, low + 1.0)))
        rect(cell, "Metal2", spine)
        rect(cell, "Metal2.pin", spine)
        label(cell, "Metal2", net, spine)
    return cell


# benches on the grid cells, written from the table
def ports(pcell, points):
    """The grid cell's ports in the CDL's order, each with the bench net that ties it off."""
    out = [(net, "0" if net == "VSS" else "vdd") for net in supplies(pcell, points)]
    for point, parameters in points.items():
        parameters = full(pcell, parameters)
        terminals, _ = KINDS[pcell].netlist(point, parameters)
        rest = "vdd" if parameters.get("type") == "pmos" else "0"
        out += [(f"{point}_{terminal}", rest) for terminal in terminals]
    return out


def instance(pcell, points, nets):
    """The grid cell's instance line, with nets[port] in place of the tie-off where given."""
    names = [nets.get(port, tie) for port, tie in ports(pcell, points)]
    return f"Xgrid {' '.join(names)} {cell_name(pcell)}"


def deck_head(title, table_path):
    return [f"{title}, written by {COMMAND} from {table_path}", "", "Vvdd vdd 0 {vdd}"]


def tail_deck(points, table_path=TABLE):
    """The X1 tail at V_DS of 0.3 and 0.6 V, its gate on a diode of the same units fed with 25 uA."""
    for role in ("x1", "diode"):
        if role not in points:
            raise GridError(f"the tail bench needs a tail point named {role}")
        point = full("tail", points[role])
        if point["type"] != "nmos":
            raise GridError(f"the tail bench needs an nmos {role}")
    if points["x1"]["units"] != points["diode"]["units"]:
        raise GridError("the tail bench needs x1 and diode of the same units")
    nets = {"diode_D": "vbn", "diode_G": "vbn", "x1_G": "vbn", "x1_D": "drain"}
    lines = deck_head("Tail copy of the X1 tail", table_path)
    lines += ["Iref vdd vbn 25u", "Vds drain 0 0.3", instance("tail", points, nets), "",
              ".control", "op", "let iss_low_ua = -1e6*i(Vds)", "print iss_low_ua",
              "alter Vds dc = 0.6", "op", "let iss_high_ua = -1e6*i(Vds)", "print iss_high_ua", ".endc", "", ".end", ""]
    return "\n".join(lines)


def point_deck(title, pcell, points, nets, sources, measures, table_path):
    """A deck that prints one figure for each point after the count of points."""
    lines = deck_head(title, table_path)
    lines += sources + [instance(pcell, points, nets), "", ".control", "op",
                        f"echo {pcell}_points = {len(points)}"] + measures + [".endc", "", ".end", ""]
    return "\n".join(lines)


# current into each mirror's diode for every um of its width
MIRROR_DENSITY_UA = 10.0


def mirror_deck(points, table_path=TABLE):
    """Each mirror fed at its diode, its other drain held at the diode's voltage, and its ratio error printed."""
    nets, sources, measures = {}, [], []
    for point, parameters in points.items():
        p = full("mirror", parameters)
        width = p["w"] if p["diode"] == "a" else p["w"] * p["ratio"]
        current = MIRROR_DENSITY_UA * width
        expected = p["ratio"] if p["diode"] == "a" else 1 / p["ratio"]
        nets.update({f"{point}_G": f"{point}_g", f"{point}_D": f"{point}_d"})
        if p["type"] == "nmos":
            sources += [f"I{point} vdd {point}_g {current:.4f}u", f"E{point} {point}_x 0 {point}_g 0 1",
                        f"V{point} {point}_x {point}_d 0"]
            sign = 1
        else:
            sources += [f"I{point} {point}_g 0 {current:.4f}u", f"E{point} {point}_x 0 {point}_g 0 1",
                        f"V{point} {point}_x {point}_d 0"]
            sign = -1
        measures += [f"let {point}_ratio_error_pct = 100*({sign}*i(V{point})/({expected:.6g}*{current:.4f}e-6) - 1)",
                     f"print {point}_ratio_error_pct"]
    return point_deck("Ratio error of every mirror point", "mirror", points, nets, sources, measures, table_path)


RESISTOR_VOLTS = 0.1


def resistor_deck(points, table_path=TABLE):
    """Each resistor against the kit's model of its drawn w and l, both at 0.1 V."""
    nets, sources, measures = {}, [], []
    for point, parameters in points.items():
        p = full("resistor", parameters)
        nets[f"{point}_1"] = f"{point}_1"
        sources += [f"V{point} {point}_1 0 {RESISTOR_VOLTS}", f"Vref{point} {point}_ref 0 {RESISTOR_VOLTS}",
                    f"Xref{point} {point}_ref 0 0 {p['type']} w={size(p['w'])} l={size(p['l'])}"]
        measures += [f"let {point}_resistance_error_pct = 100*(i(Vref{point})/i(V{point}) - 1)",
                     f"print {point}_resistance_error_pct"]
    return point_deck("Extracted resistance of every resistor point against the kit's model", "resistor", points,
                      nets, sources, measures, table_path)


DECKS = {"tail": tail_deck, "mirror": mirror_deck, "resistor": resistor_deck}


# post of the mirror and resistor benches
def worst(text, suffix, count_name):
    """The largest magnitude among the figures NAME_SUFFIX, which must number count_name's value."""
    names = [match.group(1).lower() for match in map(FIGURE_LINE.match, text.splitlines())
             if match and match.group(1).lower().endswith(f"_{suffix}")]
    try:
        figures = parse_figures(text, [count_name] + sorted(set(names)))
    except CharacterisationError as error:
        raise GridError(str(error)) from None
    count = figures.pop(count_name)
    if count < 1 or len(figures) != count:
        raise GridError(f"the run printed {len(figures)} values of {suffix} for {count_name} = {count:g}")
    name = max(figures, key=lambda key: abs(figures[key]))
    return abs(figures[name]), name


POSTS = {"ratio_error_pct": "mirror_points", "resistance_error_pct": "resistor_points"}


def post(figure, folder):
    log = pathlib.Path(folder) / "run.log"
    if not log.is_file():
        raise GridError(f"no run.log in {folder}")
    value, name = worst(log.read_text(), figure, POSTS[figure])
    print(f"worst point: {name}")
    print(f"{figure} = {value:.4f}")


def write_gds(pcell, points, folder):
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = draw_grid(layout, pcell, points)
    cell.flatten(True)
    return save(layout, cell, folder)


def build(table_path, gds, out):
    table = read_table(table_path)
    for pcell, points in table.items():
        path = write_gds(pcell, points, gds)
        print(f"drew {path}")
        cdl = pathlib.Path(out) / f"{cell_name(pcell)}.cdl"
        cdl.parent.mkdir(parents=True, exist_ok=True)
        cdl.write_text(write_cdl(pcell, points, table_path))
        print(f"wrote {cdl}")
        if pcell in DECKS:
            deck = pathlib.Path(out) / f"{pcell}.sp"
            deck.write_text(DECKS[pcell](points, table_path))
            print(f"wrote {deck}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command")
    draw = commands.add_parser("build", help="draw the grid cells and write their CDL and benches")
    draw.add_argument("--table", default=TABLE)
    draw.add_argument("--gds", default="build/gds/primitives")
    draw.add_argument("--out", default="build/primitives")
    measure = commands.add_parser("post", help="print a bench's worst figure from $SIGNOFF_DIR/run.log")
    measure.add_argument("figure", choices=sorted(POSTS))
    args = parser.parse_args(argv)
    try:
        if args.command == "build":
            build(args.table, args.gds, args.out)
        elif args.command == "post":
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise GridError("SIGNOFF_DIR is not set")
            post(args.figure, folder)
        else:
            parser.print_help()
            return 2
    except (GridError, MosError, ValueError) as error:
        print(f"grid: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
