"""FO4 delay beside the kit's buffer"""

import math
import os
import re
import sys
import textwrap
import time as clock
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy

from elementcml.characterise import fixture, library, pattern, schematic
from elementcml.characterise.schematic import CharacterisationError
from elementcml.views import liberty
from elementcml.views.liberty import LibertyError

REPOSITORY = schematic.REPOSITORY
EXTRACTED = REPOSITORY / "build" / "extracted"
REPORT = REPOSITORY / "doc" / "reports" / "fo4_kit.rst"
RUNS = REPOSITORY / "build" / "fo4_kit"
COMMAND = "python -m elementcml.characterise.fo4_kit"
DECK = "fo4.sp"
DATA = "fo4.txt"

STDCELL_LIBERTY = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "lib"
MOS_PARAMETERS = Path("ihp-sg13g2") / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_parm.lib"
LIBERTY = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib", "ss": "sg13g2_stdcell_slow_1p08V_125C.lib"}
CORNERS = ("tt", "ss")

# stimulus: A rises at 1 ns and falls at 3 ns
EDGES = ((1e-9, 1), (3e-9, -1))
STOP = 5e-9
RAMP = 30e-12
MAX_STEP = 1e-12
FANOUT = 4

# the ideal bias and the supply must not move by more than this
BIAS_TOLERANCE = 0.001
SUPPLY_TOLERANCE = 1e-6

# the hand check must land within this factor of the bench
HAND_FACTOR = 2.0
EPSILON_0 = 8.8541878128e-12


@dataclass(frozen=True)
class Cell:
    name: str
    differential: bool
    extract: str

    @property
    def netlist(self):
        return EXTRACTED / f"{self.name}.spice"

    @property
    def columns(self):
        if self.differential:
            return ("time", "v(vdd)", "v(mid_p)", "v(mid_n)", "v(out_p)", "v(out_n)", "v(vbn)", "v(vbp)")
        return ("time", "v(vdd)", "v(mid)", "v(out)")

    def instance(self, name, source, target):
        if self.differential:
            return (f"X{name} {source}_p {source}_n {target}_p {target}_n vbn vbp vbpt vdd 0 {self.name}")
        return f"X{name} {target} {source} vdd 0 {self.name}"

    def signal(self, wave, net):
        """The signal that is timed at zero: the pair's difference, or a single net less VDD/2."""
        if self.differential:
            return wave[f"v({net}_p)"] - wave[f"v({net}_n)"]
        return wave[f"v({net})"] - wave["v(vdd)"] / 2.0


CML = Cell("CML_BUF_X1", True, "signoff extract signoff/elementcml.toml")
KIT = Cell("sg13g2_buf_1", False, "signoff extract signoff/elementcml.toml sg13g2_buf_1")
CELLS = (CML, KIT)


@dataclass(frozen=True)
class Case:
    cell: Cell
    corner: schematic.Corner

    @property
    def name(self):
        return f"{self.cell.name}_{self.corner.name}"


@dataclass(frozen=True)
class Edge:
    direction: int
    input_time: float
    output_time: float
    transition: float
    swing: float

    @property
    def delay(self):
        return self.output_time - self.input_time


@dataclass(frozen=True)
class Measurement:
    rise: Edge
    fall: Edge

    @property
    def mean(self):
        return (self.rise.delay + self.fall.delay) / 2.0


@dataclass(frozen=True)
class Outcome:
    case: Case
    measurement: Measurement
    folder: Path


@dataclass(frozen=True)
class Table:
    slews: tuple
    loads: tuple
    values: tuple

    def lookup(self, slew, load):
        """Bilinear value at SLEW and LOAD and the grid cell used (row and column of its low corner)."""
        i = grid_cell(self.slews, slew, "input transition")
        j = grid_cell(self.loads, load, "load")
        return liberty.bilinear(self.slews, self.loads, self.values, i, j, slew, load), i, j


@dataclass(frozen=True)
class Liberty:
    name: str
    voltage: float
    temperature: float
    input_capacitance: float
    rise: Table
    fall: Table


# stimulus and deck

def windows():
    """Start, end and direction of the time in which each stimulus edge is measured."""
    starts = [start - RAMP / 2 for start, _ in EDGES]
    ends = starts[1:] + [STOP]
    return [(start, end, direction) for start, end, (_, direction) in zip(starts, ends, EDGES)]


def pwl(low, high):
    points = [f"0 {{{low}}}"]
    level = {1: high, -1: low}
    for crossing, direction in EDGES:
        points.append(f"{pattern.ps(crossing - RAMP / 2)} {{{level[-direction]}}}")
        points.append(f"{pattern.ps(crossing + RAMP / 2)} {{{level[direction]}}}")
    return "pwl(" + " ".join(points) + ")"


def render_deck(cell, levels):
    title = f"{cell.name} FO{FANOUT} bench, written by {COMMAND}"
    if cell.differential:
        includes = [".include corner.inc", f".include {cell.name}.spice", f".include {fixture.FIXTURE.name}"]
        supplies = fixture.supply_lines("vdd")
        one = f"vdd-{levels.one_below_vdd:g}"
        zero = f"vdd-{levels.zero_below_vdd:g}"
        source = [
            f"* weakest legal input levels, {1e12 * RAMP:g} ps edges",
            f"Vin_p in_p 0 {pwl(zero, one)}",
            f"Vin_n in_n 0 {pwl(one, zero)}",
        ]
    else:
        includes = [".include corner.inc", f".include {cell.name}.spice"]
        supplies = ["* supply", "Vsupply vdd 0 {vdd}"]
        source = [f"* rail to rail, {1e12 * RAMP:g} ps edges", f"Vin in 0 {pwl(0, 'vdd')}"]
    lines = [
        title,
        "",
        *includes,
        "",
        *supplies,
        "",
        *source,
        "",
        f"* driver into the cell under test and {FANOUT - 1} side loads",
        cell.instance("driver", "in", "mid"),
        *(cell.instance(f"side{n}", "mid", f"side{n}") for n in range(1, FANOUT)),
        "",
        f"* cell under test into FO{FANOUT}",
        cell.instance("dut", "mid", "out"),
        *(cell.instance(f"load{n}", "out", f"load{n}") for n in range(1, FANOUT + 1)),
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1p {pattern.ps(STOP)} 0 {pattern.ps(MAX_STEP)}",
        f"wrdata {DATA} {' '.join(cell.columns[1:])}",
        ".endc",
        "",
        ".end",
        "",
    ]
    return "\n".join(lines)


# measurement

def in_window(found, start, end):
    return [(time, sense) for time, sense in found if start <= time < end]


def one_crossing(found, start, end, direction, what):
    inside = in_window(found, start, end)
    if not inside:
        raise CharacterisationError(f"{what} has no crossing in the window {1e12 * start:.1f} to {1e12 * end:.1f} ps")
    if len(inside) > 1:
        raise CharacterisationError(f"{what} crosses {len(inside)} times in the window "
                                    f"{1e12 * start:.1f} to {1e12 * end:.1f} ps")
    time, sense = inside[0]
    if sense != direction:
        raise CharacterisationError(f"{what} crosses the wrong way at {1e12 * time:.1f} ps")
    return time


def transition(time, values, start, end, direction, what):
    """20 to 80 % time and size of the step from the level at START to the level at END."""
    before = float(numpy.interp(start, time, values))
    after = float(numpy.interp(end, time, values))
    if (after - before) * direction <= 0.0:
        raise CharacterisationError(f"{what} does not step the way of its edge")
    low = one_crossing(pattern.crossings(time, values - (before + 0.2 * (after - before))),
                       start, end, direction, f"{what} at 20 %")
    high = one_crossing(pattern.crossings(time, values - (before + 0.8 * (after - before))),
                        start, end, direction, f"{what} at 80 %")
    return high - low, after - before


def measure(wave, cell, vdd):
    """Rise and fall of the cell under test, from its input's crossing to its output's."""
    time = wave["time"]
    if time[-1] < STOP * (1 - 1e-9):
        raise CharacterisationError(f"waveform ends at {1e12 * time[-1]:.1f} ps, before {1e12 * STOP:.1f} ps")
    error = float(numpy.abs(wave["v(vdd)"] - vdd).max())
    if error > SUPPLY_TOLERANCE:
        raise CharacterisationError(f"VDD is {1e3 * error:.3f} mV off {vdd:g} V during the run")
    if cell.differential:
        for net in ("v(vbn)", "v(vbp)"):
            drift = float(wave[net].max() - wave[net].min())
            if drift > BIAS_TOLERANCE:
                raise CharacterisationError(f"{net} moved {1e3 * drift:.2f} mV during the run, so the bias is not ideal")

    source = cell.signal(wave, "mid")
    target = cell.signal(wave, "out")
    inputs = pattern.crossings(time, source)
    outputs = pattern.crossings(time, target)
    spans = windows()
    edges = {}
    for start, end, direction in spans:
        entered = one_crossing(inputs, start, end, direction, "input of the cell under test")
        left = one_crossing(outputs, start, end, direction, "output of the cell under test")
        if left <= entered:
            raise CharacterisationError(f"output crosses at {1e12 * left:.1f} ps, before its input at "
                                        f"{1e12 * entered:.1f} ps")
        slope, step = transition(time, source, start, end, direction, "input of the cell under test")
        edges[direction] = Edge(direction, entered, left, slope, abs(step))

    # no crossing may fall outside the measured windows
    for found, what in ((inputs, "input"), (outputs, "output")):
        counted = sum(len(in_window(found, start, end)) for start, end, _ in spans)
        if counted != len(found):
            raise CharacterisationError(f"{what} of the cell under test crosses outside the measured windows")
    return Measurement(edges[1], edges[-1])


def read_run(folder, cell, vdd):
    path = Path(folder) / DATA
    if not path.is_file():
        raise CharacterisationError(f"ngspice wrote no {DATA} in {folder}")
    return measure(pattern.read_waveform(path.read_text(), cell.columns), cell, vdd)


# runs

def read_netlist(cell, path=None):
    path = Path(path or cell.netlist)
    return library.read_netlist(path.parent, cell.name, cell.extract)


def run_case(case, netlist, root):
    """Run CASE on the NETLIST text in root/CASE and measure it."""
    cell, corner = case.cell, case.corner
    include = schematic.corner_include(corner) + f".param vdd={corner.vdd:g}\n"
    deck = render_deck(cell, pattern.input_levels())
    folder, stdout, _ = schematic.run_text(DECK, deck, corner, include, Path(root) / case.name, netlist,
                                           f"{cell.name}.spice")
    temperature = schematic.parse_temperature(stdout)
    if not math.isclose(temperature, corner.temperature, abs_tol=1e-6):
        raise CharacterisationError(f"{corner.name}: ngspice ran at {temperature} C, not {corner.temperature} C")
    return Outcome(case, read_run(folder, cell, corner.vdd), folder)


# Liberty

def read_table(timing, kind):
    """A delay table of the kit, from ns and pF to seconds and farads."""
    slews, loads, rows = liberty.table(liberty.find(timing, kind))
    return Table(tuple(1e-9 * s for s in slews), tuple(1e-12 * c for c in loads),
                 tuple(tuple(1e-9 * v for v in row) for row in rows))


def read_liberty(text, name, cell="sg13g2_buf_1", output="X", related="A"):
    try:
        library = liberty.parse(text)
        body = liberty.find(library, "cell", cell)
        timing = liberty.find(liberty.find(body, "pin", output), "timing")
        if timing["attributes"].get("related_pin") != related:
            raise CharacterisationError(f"the timing group of {cell}/{output} is not related to {related}")
        return Liberty(name, float(library["attributes"]["nom_voltage"]),
                       float(library["attributes"]["nom_temperature"]),
                       1e-12 * float(liberty.find(body, "pin", related)["attributes"]["capacitance"]),
                       read_table(timing, "cell_rise"), read_table(timing, "cell_fall"))
    except (LibertyError, KeyError, ValueError) as error:
        raise CharacterisationError(f"Liberty {name}: {error}") from None


def grid_cell(index, value, what):
    """Row of the grid cell that holds VALUE, which may sit on either end of the index."""
    below = value < index[0] and not math.isclose(value, index[0])
    above = value > index[-1] and not math.isclose(value, index[-1])
    if below or above:
        raise CharacterisationError(f"{what} {value:.4g} lies outside the Liberty grid")
    return max(0, min(int(numpy.searchsorted(index, value, side="right")) - 1, len(index) - 2))


def kit_liberty(corner):
    path = schematic.kit_file(STDCELL_LIBERTY / LIBERTY[corner.name])
    kit = read_liberty(path.read_text(), LIBERTY[corner.name])
    if not (math.isclose(kit.voltage, corner.vdd) and math.isclose(kit.temperature, corner.temperature)):
        raise CharacterisationError(f"{kit.name} is not at {corner.vdd} V and {corner.temperature} C")
    return kit


# hand check

def model_constant(text, name, device):
    """The one value that every bin of the kit's DEVICE gives parameter NAME."""
    found = set(re.findall(rf"\b{name}\s*=\s*'([-+0-9.eE]+)\*sg13g2_lv_{device}_{name}'", text))
    if len(found) != 1:
        raise CharacterisationError(f"the kit's {device} models give {len(found)} values of {name}")
    return float(found.pop())


def node_capacitance(netlist, node, partner, constants):
    """Wiring, junction and gate capacitance on NODE of an extracted netlist.

    Coupling to PARTNER counts twice, because the two nets of a pair swing
    opposite ways.
    """
    wiring = junction = gate = 0.0
    for line in netlist.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].startswith("Cw") and node in fields[1:3]:
            other = fields[2] if fields[1] == node else fields[1]
            wiring += (2.0 if other == partner else 1.0) * schematic.spice_number(fields[3])
        elif fields[0][0] in "Xx" and len(fields) > 5 and fields[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            device = "nmos" if fields[5] == "sg13_lv_nmos" else "pmos"
            parameters = dict(field.lower().split("=", 1) for field in fields[6:] if "=" in field)
            for terminal, area, perimeter in ((fields[1], "ad", "pd"), (fields[3], "as", "ps")):
                if terminal == node:
                    junction += (constants[f"cjorbot_{device}"] * schematic.spice_number(parameters[area])
                                 + constants[f"cjorsti_{device}"] * schematic.spice_number(parameters[perimeter]))
            if fields[2] == node:
                gate += (constants[f"cox_{device}"] * schematic.spice_number(parameters["w"])
                         * schematic.spice_number(parameters["l"]))
    return {"wiring": wiring, "junction": junction, "gate": gate}


def hand_check(netlist, parameters_text):
    constants = {}
    for device in ("nmos", "pmos"):
        constants[f"cox_{device}"] = 3.9 * EPSILON_0 / model_constant(parameters_text, "toxo", device)
        constants[f"cjorbot_{device}"] = model_constant(parameters_text, "cjorbot", device)
        constants[f"cjorsti_{device}"] = model_constant(parameters_text, "cjorsti", device)
    output = node_capacitance(netlist, "Y_P", "Y_N", constants)
    load = node_capacitance(netlist, "A_N", "A_P", constants)
    parts = {
        "output wiring": output["wiring"],
        "output junctions": output["junction"],
        f"{FANOUT} x input wiring": FANOUT * load["wiring"],
        f"{FANOUT} x input gates": FANOUT * load["gate"],
    }
    return parts, constants


def hand_delay(capacitance, resistance=schematic.R_P):
    return math.log(2.0) * resistance * capacitance


# report

def ps_text(seconds):
    return f"{1e12 * seconds:.1f}"


def render_report(outcomes, liberties, parts, constants, netlists, levels):
    by_case = {(o.case.cell.name, o.case.corner.name): o for o in outcomes}
    corners = [by_case[(CML.name, name)].case.corner for name in CORNERS]
    title = "FO4 delay of CML_BUF_X1 beside sg13g2_buf_1"

    corner_rows = [[c.name, f"{c.models}, {c.resistors}", f"{c.vdd:.2f}", f"{c.temperature:g}", LIBERTY[c.name]]
                   for c in corners]
    delay_rows = []
    for cell in CELLS:
        for name in CORNERS:
            m = by_case[(cell.name, name)].measurement
            delay_rows.append([cell.name, name, ps_text(m.rise.delay), ps_text(m.fall.delay), ps_text(m.mean),
                               ps_text(m.rise.transition), ps_text(m.fall.transition)])

    liberty_rows = []
    for name in CORNERS:
        kit = liberties[name]
        m = by_case[(KIT.name, name)].measurement
        load = FANOUT * kit.input_capacitance
        for kind, table, edge in (("cell_rise", kit.rise, m.rise), ("cell_fall", kit.fall, m.fall)):
            value, i, j = table.lookup(edge.transition, load)
            liberty_rows.append([
                name, kind, f"{i + 1}, {i + 2}", f"{1e12 * table.slews[i]:g} to {1e12 * table.slews[i + 1]:g}",
                f"{j + 1}, {j + 2}", f"{1e15 * table.loads[j]:g} to {1e15 * table.loads[j + 1]:g}",
                ps_text(edge.transition), f"{1e15 * load:.2f}", ps_text(value), ps_text(edge.delay),
            ])

    capacitance = sum(parts.values())
    typical = by_case[(CML.name, "tt")].measurement.mean
    estimate = hand_delay(capacitance)
    hand_rows = [[part, f"{1e15 * value:.2f}"] for part, value in parts.items()]
    hand_rows.append(["total C", f"{1e15 * capacitance:.2f}"])
    check_rows = [
        ["R (design load, kOhm)", f"{1e-3 * schematic.R_P:.0f}"],
        ["0.69 R C (ps)", ps_text(estimate)],
        ["bench mean at tt (ps)", ps_text(typical)],
        ["bench over hand", f"{typical / estimate:.2f}"],
    ]

    def wrap(text):
        return textwrap.wrap(text, 100) + [""]

    lines = [f".. written by {COMMAND}", "", title, "=" * len(title), ""]
    lines += wrap(f"This report is written by ``{COMMAND}`` from four ngspice runs in ``build/fo4_kit`` (each "
                  "cell at each corner). Run it again after you change either cell, the fixture or the bench.")
    lines += ["Testbench", "---------", ""]
    lines += wrap(
        f"Both cells sit on the same bench. An ideal source with {1e12 * RAMP:g} ps edges drives a copy of the "
        f"cell (the driver), which drives the cell under test and {FANOUT - 1} side loads, so its output edge is "
        f"that of a stage in an FO{FANOUT} chain. The cell under test drives {FANOUT} copies of itself, whose "
        "outputs are open. The bench joins the cells with ideal wires. A rises at 1 ns and falls at 3 ns, and "
        f"ngspice takes steps of at most {1e12 * MAX_STEP:g} ps.")
    lines += wrap(
        "CML_BUF_X1 is driven at the weakest legal input levels and biased by ``benches/fixture.sp`` on a "
        "supply of its own. Its delay is taken from the zero crossing of its input pair to the zero crossing "
        "of its output pair. sg13g2_buf_1 is driven rail to rail, and its delay is taken at 50 % of VDD.")
    lines += wrap(
        f"Both cells are the flat netlists that Magic extracts from their layouts, with wiring capacitance. "
        f"The netlists are ``{netlists[CML.name]}`` (written by ``{CML.extract}``) and ``{netlists[KIT.name]}`` "
        f"(written by ``{KIT.extract}`` from the kit's own layout in sg13g2_stdcell.gds).")
    lines += wrap("A rise is an edge on which A (A_P for CML_BUF_X1) rises. Both cells are buffers, so the "
                  "output rises with it. The input transition is the 20 to 80 % time of the cell under test's "
                  "input, that is the driver's output, between the levels it settles at before and after the "
                  "edge.")
    lines += wrap("The kit's models are included by corner (mos, res and temperature). Magic's wiring "
                  "capacitance is one value for every corner, so the wcs capacitance of the ss corner in "
                  "``signoff/elementcml.limits.toml`` is not applied to it.")
    lines += [schematic.rst_table(["Corner", "Models", "VDD (V)", "Temperature (C)", "Kit Liberty"], corner_rows), ""]
    lines += ["Results", "-------", ""]
    lines += [schematic.rst_table(["Cell", "Corner", "Rise (ps)", "Fall (ps)", "Mean (ps)",
                                   "Input rise (ps)", "Input fall (ps)"], delay_rows), ""]
    swing = by_case[(CML.name, "tt")].measurement.rise.swing
    legal = 2.0 * (levels.zero_below_vdd - levels.one_below_vdd)
    mean = {key: outcome.measurement.mean for key, outcome in by_case.items()}
    lines += wrap(
        f"CML_BUF_X1 takes {mean[(CML.name, 'tt')] / mean[(KIT.name, 'tt')]:.2f} times the delay of sg13g2_buf_1 "
        f"at tt and {mean[(CML.name, 'ss')] / mean[(KIT.name, 'ss')]:.2f} times at ss. From tt to ss its delay "
        f"grows by {100 * (mean[(CML.name, 'ss')] / mean[(CML.name, 'tt')] - 1):.0f} % and that of sg13g2_buf_1 "
        f"by {100 * (mean[(KIT.name, 'ss')] / mean[(KIT.name, 'tt')] - 1):.0f} %, because the bias holds the "
        "tail current and the load's drop of CML_BUF_X1 at every corner. The two delays are each cell's own "
        "measure of a stage and are not taken at the same threshold. CML_BUF_X1 is timed where its "
        "differential output crosses zero, and sg13g2_buf_1 at the middle of a full-swing edge.")
    lines += wrap(
        "The PRBS7 release data (``doc/reports/pattern_prbs7.rst``) time CML_BUF_X1 into the same FO4 from "
        f"ideal {1e12 * pattern.EDGE:g} ps edges at the weakest legal levels ({1e3 * legal:.0f} mV differential "
        "step), and give a shorter delay than this bench. Here the input of the cell under test is the "
        f"driver's output, a larger step ({1e3 * swing:.0f} mV at tt) with a 20 to 80 % time of "
        f"{ps_text(by_case[(CML.name, 'tt')].measurement.rise.transition)} ps. An RC output node crosses "
        "0.69 R C after a step but lags the middle of a slow ramp by up to R C, so the slower edge adds to "
        "the delay.")
    lines += ["Kit Liberty", "-----------", ""]
    lines += wrap(
        "The kit's Liberty gives sg13g2_buf_1's cell_rise and cell_fall (X from A) at 50 % thresholds, with "
        "the input transition taken between 20 and 80 % of VDD. Each table is read at the input transition "
        f"measured on the bench and at {FANOUT} times the Liberty capacitance of pin A, by bilinear "
        "interpolation between the index_1 and index_2 entries on either side of that point (counted from "
        "1).")
    lines += [schematic.rst_table(["Corner", "Table", "index_1", "Slew range (ps)", "index_2", "Load range (fF)",
                                   "Input (ps)", "Load (fF)", "Liberty (ps)", "Bench (ps)"], liberty_rows), ""]
    lines += ["Hand check", "----------", ""]
    lines += wrap(
        "An output of CML_BUF_X1 is a load resistance R against the capacitance C on its node, so its "
        "crossing comes about 0.69 R C after the pair switches. R is the 16 kOhm that the replica of the "
        f"bias holds the load to. C is read from the extracted netlist at Y_P, plus {FANOUT} times A_N (the "
        "input that Y_P's pair device takes). Coupling between the two nets of a pair counts twice. The "
        f"gate is the full Cox W L of the pair device (Cox = {1e3 * constants['cox_nmos']:.1f} fF/um2 from "
        "the kit's toxo), and the junctions are taken at zero bias from ad, as, pd and ps with the kit's "
        "cjorbot and cjorsti.")
    lines += [schematic.rst_table(["Part of C at Y_P", "C (fF)"], hand_rows), ""]
    lines += [schematic.rst_table(["Quantity", "Value"], check_rows), ""]
    lines += wrap(
        "The estimate leaves out the overlap capacitance and the rhigh body, which would raise it, and the "
        "pair's gate charges less than its full Cox W L because the tail node follows the inputs, which would "
        "lower it. The load is also not a plain resistor. Its incremental resistance is about 1.5 times its "
        "large-signal value at the low level (``doc/reports/CML_BUF_X1_schematic.rst``), and the bench's input "
        "is a slow edge and not the step that 0.69 R C assumes. Both make the bench slower than the estimate. "
        f"The check is there to catch an error of a factor of {HAND_FACTOR:g}, not to predict the delay.")
    return "\n".join(line.rstrip() for line in lines).rstrip() + "\n"


def main():
    started = clock.monotonic()
    corners = schematic.read_corners(schematic.LIMITS.read_text())
    netlists = {cell.name: read_netlist(cell) for cell in CELLS}
    cases = [Case(cell, corners[name]) for cell in CELLS for name in CORNERS]

    # one ngspice run on each worker
    print(f"running {len(cases)} cases in {RUNS.relative_to(REPOSITORY)}", flush=True)
    with ProcessPoolExecutor(max_workers=min(len(cases), library.workers())) as pool:
        futures = [pool.submit(run_case, case, netlists[case.cell.name], RUNS) for case in cases]
        outcomes = []
        for future in futures:
            outcome = future.result()
            m = outcome.measurement
            print(f"{outcome.case.name}: rise {ps_text(m.rise.delay)} ps, fall {ps_text(m.fall.delay)} ps, "
                  f"mean {ps_text(m.mean)} ps", flush=True)
            outcomes.append(outcome)

    # Liberty and hand check
    liberties = {name: kit_liberty(corners[name]) for name in CORNERS}
    parts, constants = hand_check(netlists[CML.name], schematic.kit_file(MOS_PARAMETERS).read_text())
    typical = next(o for o in outcomes if o.case.cell == CML and o.case.corner.name == "tt").measurement.mean
    estimate = hand_delay(sum(parts.values()))
    print(f"hand check: 0.69 R C = {ps_text(estimate)} ps against {ps_text(typical)} ps at tt", flush=True)

    names = {cell.name: str(cell.netlist.relative_to(REPOSITORY)) for cell in CELLS}
    REPORT.write_text(render_report(outcomes, liberties, parts, constants, names, pattern.input_levels()))
    print(f"wrote {REPORT.relative_to(REPOSITORY)} in {clock.monotonic() - started:.0f} s")

    if not 1.0 / HAND_FACTOR <= typical / estimate <= HAND_FACTOR:
        print(f"FAIL: the bench is {typical / estimate:.2f} times the hand check", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(schematic.run_command(main))
