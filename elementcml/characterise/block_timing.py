"""Routed block timing beside the Liberty"""

import dataclasses
import re
import shutil
import subprocess
import sys
import textwrap
from bisect import bisect_right
from dataclasses import dataclass
from pathlib import Path

from elementcml.characterise import schematic
from elementcml.characterise.schematic import CharacterisationError
from elementcml.views import liberty
from elementcml.views.liberty import LibertyError

REPOSITORY = schematic.REPOSITORY
BLOCK = REPOSITORY / "build" / "block"
RUNS = REPOSITORY / "build" / "block_timing"
REPORT = REPOSITORY / "doc" / "reports" / "block_timing.rst"
PROJECT_LIBERTY = REPOSITORY / "lib" / "elementcml_tt.lib"
KIT_LIBERTY = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
COMMAND = "python -m elementcml.characterise.block_timing"
SCRIPT = "block_timing.tcl"
LOG = "sta.log"

DESIGN = "cml_block"
NETLIST = "6_final.v"
CONSTRAINTS = "6_final.sdc"
PARASITICS = "6_final.spef"
CELL = "CML_BUF_X1"
STAGES = 10
TOOLS = ("sta", "openroad")
DELAY_CALCULATOR = "dmp_ceff_elmore"

# OpenSTA 3.1.0 knows the field net, and warns of nets as an unknown field
FIELDS = "slew cap input_pins net fanout"
DIGITS = 4
FINE_DIGITS = 6

# start port, edge at the end, end port
PATHS = (("A_P", "rise", "YA_P"), ("A_P", "fall", "YA_P"), ("A_N", "rise", "YA_N"), ("A_N", "fall", "YA_N"))
CMOS_INPUTS = ("C", "D")
CMOS_OUTPUT = "Z"
REFERENCE = ("A_P", "rise", "YA_P")

THRESHOLDS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)

# slew thresholds of the probe runs, in percent
PROBE_LOWER = 10
PROBE_UPPER = 90

# a probe's slew ratio agrees with the ratio of the spans within this share
PROBE_TOLERANCE = 0.01

EDGES = {"^": "rise", "v": "fall"}
MARKER = "@@ "


# Liberty

@dataclass(frozen=True)
class Table:
    slews: tuple
    loads: tuple
    values: tuple

    def lookup(self, slew, load):
        """Bilinear value at SLEW and LOAD, extrapolated linearly from the end segments beyond the index."""
        i = segment(self.slews, slew)
        j = segment(self.loads, load)
        return liberty.bilinear(self.slews, self.loads, self.values, i, j, slew, load)

    def inside(self, slew, load):
        return self.slews[0] <= slew <= self.slews[-1] and self.loads[0] <= load <= self.loads[-1]


@dataclass(frozen=True)
class Arc:
    related: str
    delay: dict
    transition: dict


@dataclass(frozen=True)
class Library:
    name: str
    thresholds: dict
    arcs: dict


def segment(index, value):
    """First point of the index segment that holds VALUE, or of the end segment beyond either end."""
    if len(index) < 2 or any(b <= a for a, b in zip(index, index[1:])):
        raise CharacterisationError(f"table index {index} does not rise through two or more points")
    return max(0, min(bisect_right(index, value) - 1, len(index) - 2))


def read_table(timing, kind):
    slews, loads, rows = liberty.table(liberty.find(timing, kind))
    return Table(tuple(slews), tuple(loads), tuple(tuple(row) for row in rows))


def read_library(text, name, cell=None):
    """Thresholds of a Liberty, and the arcs of CELL's output pins when CELL is given."""
    try:
        library = liberty.parse(text)
        attributes = library["attributes"]
        if attributes.get("time_unit") != "1ns" or attributes.get("capacitive_load_unit") != ["1", "pf"]:
            raise CharacterisationError(f"{name} is not in ns and pF")
        missing = [key for key in THRESHOLDS if key not in attributes]
        if missing:
            raise CharacterisationError(f"{name} gives no {', '.join(missing)}")
        thresholds = {key: float(attributes[key]) for key in THRESHOLDS}

        arcs = {}
        if cell:
            body = liberty.find(library, "cell", cell)
            for pin in body["groups"]:
                if pin["type"] != "pin" or pin["attributes"].get("direction") != "output":
                    continue
                timing = liberty.find(pin, "timing")
                if timing["attributes"].get("timing_sense") != "positive_unate":
                    raise CharacterisationError(f"{cell}/{pin['name']} in {name} is not positive unate")
                arcs[pin["name"]] = Arc(
                    timing["attributes"]["related_pin"],
                    {edge: read_table(timing, f"cell_{edge}") for edge in ("rise", "fall")},
                    {edge: read_table(timing, f"{edge}_transition") for edge in ("rise", "fall")},
                )
            if not arcs:
                raise CharacterisationError(f"{cell} in {name} has no output pin")
        return Library(name, thresholds, arcs)
    except (LibertyError, KeyError, ValueError) as error:
        raise CharacterisationError(f"Liberty {name}: {error}") from None


def probe_liberty(text):
    """TEXT with its library slew thresholds moved to PROBE_LOWER and PROBE_UPPER percent."""
    for bound, value in (("lower", PROBE_LOWER), ("upper", PROBE_UPPER)):
        pattern = re.compile(rf"^(\s*slew_{bound}_threshold_pct_(?:rise|fall)\s*:\s*)[-+0-9.eE]+(\s*;)", re.M)
        text, count = pattern.subn(rf"\g<1>{value}\g<2>", text)
        if count != 2:
            raise CharacterisationError(f"a probe Liberty needs 2 slew_{bound}_threshold_pct lines, found {count}")
    return text


def span_text(thresholds, edge):
    return (f"{thresholds[f'slew_lower_threshold_pct_{edge}']:g} to "
            f"{thresholds[f'slew_upper_threshold_pct_{edge}']:g}")


def span(thresholds, edge):
    return (thresholds[f"slew_upper_threshold_pct_{edge}"] - thresholds[f"slew_lower_threshold_pct_{edge}"]) \
        / thresholds["slew_derate_from_library"]


# OpenSTA output

@dataclass(frozen=True)
class Point:
    pin: str
    owner: str
    edge: str
    slew: float
    delay: float
    time: float
    fanout: int | None = None
    load: float | None = None
    net: str | None = None

    @property
    def instance(self):
        return self.pin.rsplit("/", 1)[0] if "/" in self.pin else ""

    @property
    def cell_pin(self):
        return self.pin.rsplit("/", 1)[-1]

    @property
    def driver(self):
        return self.load is not None


@dataclass(frozen=True)
class TimingPath:
    startpoint: str
    endpoint: str
    points: tuple
    arrival: float
    required: float
    slack: float
    resolution: float

    @property
    def edge(self):
        return self.points[-1].edge


@dataclass(frozen=True)
class Stage:
    instance: str
    input: Point
    output: Point


@dataclass(frozen=True)
class Net:
    pin: float
    wire: float
    total: float


@dataclass(frozen=True)
class Calculation:
    input_slew: float
    ceff: float
    delay: float
    slew: float
    waveform_slew: float | None


ISSUE_LINE = re.compile(r"^\s*\[?(?:error|warning)\b.*$", re.I | re.M)
HEADER = ["Fanout", "Cap", "Slew", "Delay", "Time", "Description"]
NUMBER = r"-?\d+\.\d+"
POINT_LINE = re.compile(rf"^\s*(?P<numbers>(?:{NUMBER}\s+|\d+\s+)+)(?P<edge>[\^v]) (?P<pin>\S+) \((?P<owner>[^()]+)\)$")
NET_LINE = re.compile(r"^\s+(?P<net>\S+) \(net\)$")
TIMING_LINE = re.compile(
    rf"^\s*(?:{NUMBER}\s+)+(?:[\^v] )?(?:clock \S+ \((?:rise|fall) edge\)|clock network delay \((?:ideal|propagated)\)"
    r"|input external delay|output external delay|clock reconvergence pessimism|clock uncertainty|library setup time)$")
TOTAL_LINE = re.compile(
    rf"^\s*(?P<value>{NUMBER})\s+(?P<what>data arrival time|data required time|slack \((?:MET|VIOLATED)\))$")
RULE_LINE = re.compile(r"^-+$")
END_LINE = re.compile(r"^(Startpoint|Endpoint): (\S+) ")
ARC_LINE = re.compile(r"^(\S+) ([\^v]) -> (\S+) ([\^v])$")
NET_HEADER = re.compile(r"^Net (\S+)$")
CAPACITANCE_LINE = re.compile(rf"^\s*(Pin|Wire|Total) capacitance: ({NUMBER})(?:-({NUMBER}))?$")


def check_output(text, where):
    """Fail on any error or warning that OpenSTA printed."""
    issue = ISSUE_LINE.search(text)
    if issue:
        raise CharacterisationError(f"OpenSTA reported in {where}: {issue.group(0).strip()}")


def split_sections(text):
    """Text of each section that the script opens with a marker line, by name."""
    sections = {}
    name = None
    for line in text.splitlines():
        if line.startswith(MARKER):
            name = line[len(MARKER):].strip()
            if name in sections:
                raise CharacterisationError(f"OpenSTA output holds section {name!r} twice")
            sections[name] = []
        elif name is not None:
            sections[name].append(line)
    return {key: "\n".join(lines) for key, lines in sections.items()}


def section(sections, name):
    if name not in sections:
        raise CharacterisationError(f"OpenSTA output has no section {name!r}")
    return sections[name]


def parse_point(line, match):
    numbers = match.group("numbers").split()
    edge = EDGES[match.group("edge")]
    pin, owner = match.group("pin"), match.group("owner")
    if len(numbers) == 5 and numbers[0].isdigit():
        fanout, load, slew, delay, time = numbers
        return Point(pin, owner, edge, float(slew), float(delay), float(time), int(fanout), float(load))
    if len(numbers) == 3:
        slew, delay, time = numbers
        return Point(pin, owner, edge, float(slew), float(delay), float(time))
    raise CharacterisationError(f"unparsed path line {line.strip()!r}")


def parse_path(text):
    """The one path of a report_checks report with the fields FIELDS."""
    lines = [line.rstrip() for line in text.splitlines()]
    if any("No paths found" in line for line in lines):
        raise CharacterisationError("OpenSTA found no path")
    ends = {}
    for line in lines:
        match = END_LINE.match(line)
        if match:
            if match.group(1) in ends:
                raise CharacterisationError(f"the report holds more than one path ({line.strip()})")
            ends[match.group(1)] = match.group(2)
    if set(ends) != {"Startpoint", "Endpoint"}:
        raise CharacterisationError("the path report names no startpoint or no endpoint")
    headers = [n for n, line in enumerate(lines) if line.split() == HEADER]
    if len(headers) != 1 or headers[0] + 1 >= len(lines) or not RULE_LINE.match(lines[headers[0] + 1]):
        raise CharacterisationError(f"the path report has no column header {' '.join(HEADER)}")

    # launch half, up to the arrival
    points = []
    arrival = None
    position = headers[0] + 2
    while position < len(lines) and arrival is None:
        line = lines[position]
        position += 1
        total = TOTAL_LINE.match(line)
        point = POINT_LINE.match(line)
        net = NET_LINE.match(line)
        if not line.strip():
            continue
        if total and total.group("what") == "data arrival time":
            arrival = total.group("value")
        elif point:
            points.append(parse_point(line, point))
        elif net:
            if not points or not points[-1].driver or points[-1].net:
                raise CharacterisationError(f"net line {line.strip()!r} follows no driver")
            points[-1] = dataclasses.replace(points[-1], net=net.group("net"))
        elif not TIMING_LINE.match(line):
            raise CharacterisationError(f"unparsed path line {line.strip()!r}")
    if arrival is None or not points:
        raise CharacterisationError("the path report has no data arrival time")

    # required half
    values = {}
    for line in lines[position:]:
        total = TOTAL_LINE.match(line)
        if total:
            values.setdefault(total.group("what").split(" (")[0], total.group("value"))
        elif line.strip() and not (TIMING_LINE.match(line) or RULE_LINE.match(line)):
            raise CharacterisationError(f"unparsed path line {line.strip()!r}")
    if "data required time" not in values or "slack" not in values:
        raise CharacterisationError("the path report has no required time or no slack")

    resolution = 10.0 ** -len(arrival.split(".")[1])
    path = TimingPath(ends["Startpoint"], ends["Endpoint"], tuple(points), float(arrival),
                float(values["data required time"]), float(values["slack"]), resolution)
    if abs(points[-1].time - path.arrival) > resolution / 2:
        raise CharacterisationError(f"the last point of the path is at {points[-1].time}, not at the arrival")
    if abs(path.required - path.arrival - path.slack) > resolution:
        raise CharacterisationError("the slack of the path is not its required time less its arrival")
    launch = points[0].time - points[0].delay
    if abs(launch + sum(point.delay for point in points) - path.arrival) > len(points) * resolution / 2:
        raise CharacterisationError("the delays of the path do not add up to its arrival")
    return path


def chain_stages(path, cell=CELL, count=STAGES):
    """Stages of CELL on a path that runs from an input port through COUNT of them to an output port."""
    points = path.points
    if len(points) < 2 or points[0].owner != "in" or points[-1].owner != "out":
        raise CharacterisationError(f"path {path.startpoint} to {path.endpoint} does not run from port to port")
    inner = points[1:-1]
    stages = []
    position = 0
    while position < len(inner):
        first = inner[position]
        if first.owner != cell or first.driver:
            raise CharacterisationError(f"{first.pin} on the path is not an input pin of {cell}")
        second = inner[position + 1] if position + 1 < len(inner) else None
        if second is None or second.instance != first.instance or not second.driver:
            raise CharacterisationError(f"stage {first.instance} has no output line")
        if second.edge != first.edge:
            raise CharacterisationError(f"stage {first.instance} inverts, but {cell} is positive unate")
        if second.net is None:
            raise CharacterisationError(f"the output of stage {first.instance} names no net")
        stages.append(Stage(first.instance, first, second))
        position += 2
    if len(stages) != count:
        raise CharacterisationError(f"path {path.startpoint} to {path.endpoint} has {len(stages)} stages of "
                                    f"{cell}, not {count}")
    if len({stage.instance for stage in stages}) != count:
        raise CharacterisationError(f"path {path.startpoint} to {path.endpoint} passes a stage twice")
    return stages


def parse_nets(text):
    """Pin, wire and total capacitance of each net of report_net, the mean of rise and fall."""
    found = {}
    current = None
    for line in text.splitlines():
        header = NET_HEADER.match(line)
        capacitance = CAPACITANCE_LINE.match(line)
        if header:
            current = header.group(1)
            if current in found:
                raise CharacterisationError(f"report_net gives net {current} twice")
            found[current] = {}
        elif capacitance and current:
            low = float(capacitance.group(2))
            high = float(capacitance.group(3) or capacitance.group(2))
            found[current][capacitance.group(1)] = (low + high) / 2
    nets = {}
    for name, values in found.items():
        if set(values) != {"Pin", "Wire", "Total"}:
            raise CharacterisationError(f"report_net gives no pin, wire or total capacitance of net {name}")
        if abs(values["Pin"] + values["Wire"] - values["Total"]) > 2e-6:
            raise CharacterisationError(f"the capacitances of net {name} do not add up")
        nets[name] = Net(values["Pin"], values["Wire"], values["Total"])
    if not nets:
        raise CharacterisationError("report_net gives no net")
    return nets


def figure(block, pattern, what):
    match = re.search(pattern, block, re.M)
    if not match:
        raise CharacterisationError(f"report_dcalc gives no {what}")
    return float(match.group(1))


def parse_dcalc(instance, text):
    """Ceff, delay and slews of each arc of report_dcalc, by instance, pins and edges."""
    calculations = {}
    lines = text.splitlines()
    starts = [n for n, line in enumerate(lines) if ARC_LINE.match(line)]
    if not starts:
        raise CharacterisationError(f"report_dcalc of {instance} gives no arc")
    for start, end in zip(starts, starts[1:] + [len(lines)]):
        source, into, target, out = ARC_LINE.match(lines[start]).groups()
        block = "\n".join(lines[start + 1:end])
        where = f"{instance} {source} {into} -> {target} {out}"
        waveform = re.search(rf"^Driver waveform slew = ({NUMBER})$", block, re.M)
        calculations[(instance, source, EDGES[into], target, EDGES[out])] = Calculation(
            figure(block, rf"input_net_transition = ({NUMBER})", f"input slew of {where}"),
            figure(block, rf"Ceff=({NUMBER})", f"Ceff of {where}"),
            figure(block, rf"^Delay = ({NUMBER})$", f"delay of {where}"),
            figure(block, rf"^Slew = ({NUMBER})$", f"slew of {where}"),
            float(waveform.group(1)) if waveform else None,
        )
    return calculations


LIMIT_CHECKS = ("max slew", "max capacitance", "max fanout")
LIMIT_LINE = re.compile(r"^(\S+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+\((VIOLATED|MET)\)$")


def parse_limits(text):
    """The violations that report_check_types -violators lists, as (check, pin, limit, value, slack)."""
    found = []
    check = None
    for line in (line.strip() for line in text.splitlines()):
        if not line or set(line) == {"-"}:
            continue
        if line in LIMIT_CHECKS:
            check = line
            continue
        if line.split()[0] == "Pin" and check is not None:
            continue
        match = LIMIT_LINE.match(line)
        if match is None or check is None:
            raise CharacterisationError(f"report_check_types gives a line that is not read: {line!r}")
        pin, limit, value, slack, verdict = match.groups()
        if verdict != "VIOLATED" or float(slack) >= 0:
            raise CharacterisationError(f"report_check_types -violators lists {pin}, which meets its limit")
        found.append((check, pin, float(limit), float(value), float(slack)))
    return found


def parse_annotation(text):
    counts = {}
    for kind in ("unannotated", "partially unannotated"):
        match = re.search(rf"^Found (\d+) {kind} drivers\.$", text, re.M)
        if not match:
            raise CharacterisationError(f"report_parasitic_annotation gives no count of {kind} drivers")
        counts[kind] = int(match.group(1))
    if any(counts.values()):
        raise CharacterisationError(f"the SPEF leaves {counts['unannotated']} drivers unannotated and "
                                    f"{counts['partially unannotated']} partially unannotated")
    return counts


def parse_units(text):
    units = dict(line.split() for line in text.splitlines() if len(line.split()) == 2)
    if units.get("time") != "1ns" or units.get("capacitance") != "1pF":
        raise CharacterisationError(f"OpenSTA reports in {units.get('time')} and {units.get('capacitance')}, "
                                    "not in ns and pF")
    return units


def read_period(text):
    found = re.findall(r"^\s*create_clock\s+-name\s+(\S+)\s+-period\s+(\S+)", text, re.M)
    if len(found) != 1:
        raise CharacterisationError(f"the constraints create {len(found)} clocks, not one")
    return found[0][0], float(found[0][1])


# comparison

@dataclass(frozen=True)
class Row:
    stage: Stage
    calculation: Calculation
    net: Net
    liberty: float
    at_ceff: float
    carried_slew: float
    carried: float
    extrapolated: bool

    @property
    def difference(self):
        return self.calculation.delay - self.liberty


@dataclass(frozen=True)
class Summary:
    name: str
    path: Path
    rows: tuple

    @property
    def gates(self):
        return sum(row.calculation.delay for row in self.rows)

    @property
    def wires(self):
        return self.path.arrival - self.gates

    @property
    def hand(self):
        return sum(row.liberty for row in self.rows)

    @property
    def carried(self):
        return sum(row.carried for row in self.rows)

    @property
    def ceff_error(self):
        return max(abs(row.at_ceff - row.calculation.delay) for row in self.rows)

    @property
    def largest(self):
        return max((row for row in self.rows), key=lambda row: abs(row.difference))


def compare(path, stages, library, nets, calculations):
    """Liberty delay of each stage at OpenSTA's input slew and the total load of its output net."""
    rows = []
    slew = path.points[0].slew
    resolution = path.resolution / 2 + 1e-6
    for stage in stages:
        source, target = stage.input.cell_pin, stage.output.cell_pin
        edge = stage.output.edge
        if target not in library.arcs or library.arcs[target].related != source:
            raise CharacterisationError(f"{library.name} has no arc from {source} to {target}")
        arc = library.arcs[target]
        key = (stage.instance, source, stage.input.edge, target, edge)
        if key not in calculations:
            raise CharacterisationError(f"report_dcalc gives no arc {' '.join(key)}")
        calculation = calculations[key]
        if stage.output.net not in nets:
            raise CharacterisationError(f"report_net gives no net {stage.output.net}")
        net = nets[stage.output.net]

        # the path, report_dcalc and report_net must agree
        for what, fine, coarse in (("input slew", calculation.input_slew, stage.input.slew),
                                   ("delay", calculation.delay, stage.output.delay),
                                   ("load", net.total, stage.output.load)):
            if abs(fine - coarse) > resolution:
                raise CharacterisationError(f"stage {stage.instance}: the {what} of the path ({coarse}) is not "
                                            f"that of report_dcalc or report_net ({fine})")

        table = arc.delay[edge]
        rows.append(Row(stage, calculation, net,
                        table.lookup(calculation.input_slew, net.total),
                        table.lookup(calculation.input_slew, calculation.ceff),
                        slew, table.lookup(slew, net.total),
                        not table.inside(calculation.input_slew, net.total)))
        slew = arc.transition[edge].lookup(slew, net.total)
    return tuple(rows)


def latest(summaries):
    """The summary whose path arrives last, the first of equals."""
    if not summaries:
        raise CharacterisationError("no path to compare")
    best = summaries[0]
    for summary in summaries[1:]:
        if summary.path.arrival > best.path.arrival:
            best = summary
    return best


def path_name(start, edge, end):
    return f"{start} to {end} {edge}"


def chain_path(text, start, edge, end, count=STAGES):
    """The path of a report from START to END with EDGE at the end, and its stages."""
    path = parse_path(text)
    if (path.startpoint, path.endpoint, path.edge) != (start, end, edge):
        raise CharacterisationError(f"OpenSTA reported {path.startpoint} to {path.endpoint} {path.edge} "
                                    f"for {path_name(start, edge, end)}")
    return path, chain_stages(path, count=count)


def analyse(sections, library, paths=PATHS, count=STAGES):
    """OpenSTA's version, the summaries of the chain's paths, the worst path and the CMOS path."""
    parse_units(section(sections, "units"))
    parse_annotation(section(sections, "annotation"))
    version = section(sections, "version").strip()
    if not version or "\n" in version:
        raise CharacterisationError(f"OpenSTA gives no version line ({version!r})")
    nets = parse_nets(section(sections, "nets"))
    calculations = {}
    for name, text in sections.items():
        if name.startswith("dcalc "):
            calculations.update(parse_dcalc(name.split()[1], text))

    summaries = []
    for start, edge, end in paths:
        path, stages = chain_path(section(sections, f"path {start} {edge} {end}"), start, edge, end, count)
        summaries.append(Summary(path_name(start, edge, end), path,
                                 compare(path, stages, library, nets, calculations)))

    worst = parse_path(section(sections, "worst"))
    for summary in summaries:
        if worst.slack > summary.path.slack + worst.resolution:
            raise CharacterisationError(f"the worst path has more slack than {summary.name}")
    cmos = parse_path(section(sections, "cmos"))
    return version, tuple(summaries), worst, cmos


# runs

def find_tool():
    for name in TOOLS:
        found = shutil.which(name)
        if found:
            return name, found
    raise CharacterisationError(f"neither {' nor '.join(TOOLS)} is on PATH")


def marker(name):
    return f'puts "{MARKER}{name}"'


def path_command(start, edge, end, digits=DIGITS):
    return (f"report_checks -path_delay max -from [get_ports {start}] -{edge}_to [get_ports {end}] "
            f"-fields {{{FIELDS}}} -digits {digits}")


def render_script(kit, project, block, probe=False):
    lines = [
        f"# {DESIGN} at tt, written by {COMMAND}",
        f"read_liberty {{{kit}}}",
        f"read_liberty {{{project}}}",
        f"read_verilog {{{block / NETLIST}}}",
        f"link_design {DESIGN}",
        f"read_sdc {{{block / CONSTRAINTS}}}",
        f"read_spef {{{block / PARASITICS}}}",
        f"set_delay_calculator {DELAY_CALCULATOR}",
        "",
        marker("version"),
        "puts [sta::version]",
        marker("annotation"),
        "report_parasitic_annotation",
        marker("reference"),
        path_command(*REFERENCE, digits=FINE_DIGITS),
    ]
    if probe:
        return "\n".join(lines) + "\n"

    lines += [
        marker("units"),
        "report_units",
        marker("worst"),
        f"report_checks -path_delay max -fields {{{FIELDS}}} -digits {DIGITS}",
    ]
    for start, edge, end in PATHS:
        lines += [marker(f"path {start} {edge} {end}"), path_command(start, edge, end)]
    lines += [
        marker("cmos"),
        f"report_checks -path_delay max -from [get_ports {{{' '.join(CMOS_INPUTS)}}}] -to [get_ports {CMOS_OUTPUT}] "
        f"-fields {{{FIELDS}}} -digits {DIGITS}",
        "",
        marker("limits"),
        f"report_check_types -max_slew -max_capacitance -max_fanout -violators -digits {DIGITS}",
        "",
        "# loads and effective capacitances",
        marker("nets"),
        "foreach net [get_nets *] {",
        f"  report_net -digits {FINE_DIGITS} [get_full_name $net]",
        "}",
        f'foreach cell [get_cells -filter "ref_name == {CELL}" *] {{',
        "  set name [get_full_name $cell]",
        "  foreach {input output} {A_P Y_P A_N Y_N} {",
        f'    puts "{MARKER}dcalc $name $input $output"',
        f"    report_dcalc -from $name/$input -to $name/$output -digits {FINE_DIGITS}",
        "  }",
        "}",
    ]
    return "\n".join(lines) + "\n"


def run_sta(tool, script, folder):
    """Run SCRIPT in a fresh FOLDER and return OpenSTA's output by section."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / SCRIPT).write_text(script)
    process = subprocess.run([tool, "-no_init", "-no_splash", "-exit", SCRIPT], cwd=folder, capture_output=True,
                             text=True, stdin=subprocess.DEVNULL)
    (folder / LOG).write_text(process.stdout + process.stderr)
    check_output(process.stdout + "\n" + process.stderr, folder / LOG)
    if process.returncode != 0:
        raise CharacterisationError(f"OpenSTA exited with {process.returncode}, see {folder / LOG}")
    return split_sections(process.stdout)


@dataclass(frozen=True)
class Probe:
    name: str
    kit: str
    project: str
    folder: Path
    path: TimingPath

    @property
    def first_input(self):
        return next(point for point in self.path.points if point.owner == CELL)

    @property
    def last_driver(self):
        return self.path.points[-2]

    @property
    def output(self):
        return self.path.points[-1]


def run_probe(tool, name, kit_text, project_text, kit_label, project_label, block, root):
    folder = Path(root) / name
    if folder.exists():
        shutil.rmtree(folder)
    libraries = folder / "liberty"
    libraries.mkdir(parents=True)
    kit = libraries / KIT_LIBERTY.name
    project = libraries / PROJECT_LIBERTY.name
    kit.write_text(kit_text)
    project.write_text(project_text)
    script = render_script(kit, project, block, probe=True)

    # run_sta empties its folder, so the run goes beside the copies
    run = folder / "run"
    sections = run_sta(tool, script, run)
    parse_annotation(section(sections, "annotation"))
    return Probe(name, kit_label, project_label, run, chain_path(section(sections, "reference"), *REFERENCE)[0])


# report

def ps(value):
    return f"{1e3 * value:.1f}"


def fine_ps(value):
    return f"{1e3 * value:.2f}"


def ff(value):
    return f"{1e3 * value:.2f}"


def relative(path):
    path = Path(path)
    return path.relative_to(REPOSITORY) if path.is_relative_to(REPOSITORY) else path


def wrap(text):
    return textwrap.wrap(text, 100, break_on_hyphens=False, break_long_words=False) + [""]


def and_list(items):
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


def threshold_text(value):
    return f"{value:g}"


def render_report(facts):
    version, tool = facts["version"], facts["tool"]
    summaries, worst, cmos = facts["summaries"], facts["worst"], facts["cmos"]
    project, kit = facts["project"], facts["kit"]
    clock, period = facts["clock"]
    reference, probes = facts["reference"], facts["probes"]
    run = relative(facts["run"])
    shown = latest(summaries)
    title = f"Timing of the routed {DESIGN}"

    lines = [f".. written by {COMMAND}", "", title, "=" * len(title), ""]
    lines += wrap(
        f"This report is written by ``{COMMAND}`` (``make block-timing``). Its figures come from the "
        f"OpenSTA run in ``{run}`` and the two threshold probes in "
        f"``{relative(probes[0].folder)}`` and ``{relative(probes[1].folder)}``, each with its script and its "
        f"log ``{LOG}``. The runs used OpenSTA {version} (the ``{tool}`` command). Run the command again after "
        "``make block`` or a change of either Liberty.")

    lines += ["Set-up", "------", ""]
    lines += wrap(
        f"OpenSTA reads the kit's {kit.name}.lib and the project's ``lib/{project.name}.lib``, the routed netlist "
        f"``build/block/{NETLIST}``, its constraints ``build/block/{CONSTRAINTS}`` and the OpenRCX parasitics "
        f"``build/block/{PARASITICS}``. report_parasitic_annotation finds no driver that the SPEF leaves "
        f"unannotated. The constraints time every path from an input pin to an output pin against the virtual "
        f"clock {clock} of {period:g} ns. The script sets the delay calculator {DELAY_CALCULATOR}, which "
        "reduces each routed net to a pi model and looks the driver's delay up at an effective capacitance "
        "(Ceff).")

    lines += ["Worst path", "----------", ""]
    cells = []
    for point in cmos.points:
        if point.owner not in ("in", "out") and point.owner not in cells:
            cells.append(point.owner)
    lines += [schematic.rst_table(
        ["Path", "Start", "End", "Edge at the end", "Arrival (ps)", "Required (ps)", "Slack (ps)"],
        [["worst of the block", worst.startpoint, worst.endpoint, worst.edge, ps(worst.arrival), ps(worst.required),
          ps(worst.slack)],
         ["CMOS", cmos.startpoint, cmos.endpoint, cmos.edge, ps(cmos.arrival), ps(cmos.required), ps(cmos.slack)]]),
        ""]
    verdict = "meets" if worst.slack >= 0 else "misses"
    lines += wrap(
        f"The worst path of the block runs from {worst.startpoint} to {worst.endpoint} and {verdict} the "
        f"{period:g} ns period with {ps(worst.slack)} ps of slack. The CMOS path from {cmos.startpoint} to "
        f"{cmos.endpoint} through {and_list(cells)} arrives after {ps(cmos.arrival)} ps.")

    lines += ["Limits", "------", ""]
    limits = facts["limits"]
    if limits:
        units = {"max slew": "ns", "max capacitance": "pF", "max fanout": ""}
        lines += wrap(f"``report_check_types -max_slew -max_capacitance -max_fanout -violators`` lists "
                      f"{len(limits)} pins past a limit of the Liberty:")
        lines += [schematic.rst_table(["Check", "Pin", "Limit", "Value", "Slack"],
                                      [[check, pin, f"{limit:g} {units[check]}".strip(),
                                        f"{value:g} {units[check]}".strip(), f"{slack:g} {units[check]}".strip()]
                                       for check, pin, limit, value, slack in limits]), ""]
        lines += wrap("The Liberty's max_transition of each CML_BUF_X1 input is the largest input slew of its "
                      "tables, so a slew past it is also timed from a table extrapolated beyond its index. "
                      "``signoff/pending`` holds each violation as a miss of the block.")
    else:
        lines += wrap("``report_check_types -max_slew -max_capacitance -max_fanout -violators`` lists no pin "
                      "past a limit of the Liberty.")

    lines += ["Chain against the Liberty", "-------------------------", ""]
    lines += wrap(
        f"Each path from A_P to YA_P and from A_N to YA_N passes the ten stages u_a0 to u_a9, and is reported "
        f"with ``report_checks -fields {{{FIELDS}}} -digits {DIGITS}``. For each stage the table gives the "
        "input slew that OpenSTA reports at the CML_BUF_X1 input, the total capacitance of the output net "
        f"(the input pins of its fanout plus the SPEF's wire capacitance, from ``report_net -digits "
        f"{FINE_DIGITS}``), OpenSTA's Ceff and arc delay (from ``report_dcalc -digits {FINE_DIGITS}``), and the "
        "delay of the Liberty's cell_rise or cell_fall table at that input slew and load. The table value is "
        "interpolated bilinearly, and extrapolated linearly from the end segments beyond the index, as "
        "OpenSTA does. The difference is OpenSTA's delay less the table's. The hand sum adds the ten table "
        "values and takes OpenSTA's input slew at each stage.")
    rows = [[str(n), row.stage.instance, ps(row.calculation.input_slew), ff(row.net.total), ff(row.calculation.ceff),
             fine_ps(row.calculation.delay), fine_ps(row.liberty), f"{1e3 * row.difference:+.2f}"]
            for n, row in enumerate(shown.rows)]
    lines += [f"The stages of {shown.name}, the latest of the four paths, are:", ""]
    lines += [schematic.rst_table(["Stage", "Instance", "Input slew (ps)", "Load (fF)", "Ceff (fF)",
                                   "OpenSTA (ps)", "Liberty (ps)", "Difference (ps)"], rows), ""]

    total_rows = [[s.name, ps(s.path.arrival), ps(s.hand), ps(s.path.arrival - s.hand), ps(s.wires),
                   f"{1e3 * (s.gates - s.hand):+.2f}", f"{s.largest.stage.instance} {1e3 * s.largest.difference:+.2f}",
                   ps(s.carried)] for s in summaries]
    lines += [schematic.rst_table(["Path", "Arrival (ps)", "Hand sum (ps)", "Arrival less hand (ps)",
                                   "Wires (ps)", "Gates less hand (ps)", "Largest stage (ps)",
                                   "Carried slews (ps)"], total_rows), ""]
    every = [(s, row) for s in summaries for row in s.rows]
    wires = [s.wires for s in summaries]
    gates = [s.gates - s.hand for s in summaries]
    below = max(1 - row.calculation.ceff / row.net.total for _, row in every)
    lines += wrap(
        f"The arrival less the hand sum is the delay of the {len(shown.rows) + 1} wires on the path, which "
        f"OpenSTA computes from the SPEF ({ps(min(wires))} to {ps(max(wires))} ps, the arrival less OpenSTA's "
        f"gate delays), and a change of {1e3 * min(gates):+.2f} to {1e3 * max(gates):+.2f} ps in the gates, "
        f"because OpenSTA looks each delay up at its Ceff, which lies up to {100 * below:.2f} % below the net's "
        "total capacitance.")
    ceff_error = max(s.ceff_error for s in summaries)
    outside = [f"{row.stage.instance} of {s.name}" for s, row in every if row.extrapolated]
    lines += wrap(
        f"Looked up at OpenSTA's Ceff instead, the tables give OpenSTA's arc delay within "
        f"{1e3 * ceff_error:.3f} ps on every one of the {len(every)} stages of the four paths. "
        + (f"{len(outside)} of these stages ({and_list(outside)}) lie outside the table index, so the "
           "extrapolation agrees with OpenSTA's too." if outside else "No stage lies outside the table index."))
    waveform = [(s, row) for s, row in every if row.calculation.waveform_slew is not None]
    carried = [s.carried - s.hand for s in summaries]
    text = ("The last column of the totals carries each stage's slew from the previous stage's rise_transition or "
            f"fall_transition table at the total load, starting from the {ps(summaries[0].path.points[0].slew)} "
            f"ps input transition of the constraints, and gives {1e3 * min(carried):+.1f} to "
            f"{1e3 * max(carried):+.1f} ps against the hand sum.")
    if waveform:
        path, widest = max(waveform, key=lambda pair: abs(pair[1].calculation.slew - pair[1].calculation.waveform_slew))
        text += (" OpenSTA passes on the slew of the driver waveform that it fits at Ceff, which differs from the "
                 f"table (at {widest.stage.output.pin} on {path.name}, {fine_ps(widest.calculation.waveform_slew)} "
                 f"ps against {fine_ps(widest.calculation.slew)} ps from the table at Ceff).")
    lines += wrap(text)

    lines += ["Thresholds", "----------", ""]
    lines += wrap("The two Liberty files give these thresholds, which OpenSTA reads with the tables:")
    lines += [schematic.rst_table(["Attribute", f"{project.name}.lib", f"{kit.name}.lib"],
                                  [[key, threshold_text(project.thresholds[key]), threshold_text(kit.thresholds[key])]
                                   for key in THRESHOLDS]), ""]
    same = project.thresholds == kit.thresholds
    lines += wrap(
        "OpenSTA takes every cell delay and slew from the Liberty tables and simulates no circuit. The tables of "
        "CML_BUF_X1 already hold the delay from the zero crossing of the input pair to that of the output pair "
        "and the 20 to 80 % time of the differential swing, as the characteriser measured them, so the 50 % "
        "delay thresholds of the project's Liberty stand for the pair's crossing, and its slew thresholds for "
        "20 and 80 % of the differential swing. "
        + ("Both files give the same thresholds, so no slew is scaled on this block."
           if same else "The two files give different thresholds.")
        + " OpenSTA reads the thresholds in two places, as the probes below show. It scales a slew where a net "
        "joins pins of two libraries, and it turns a table slew into a driver waveform for Ceff and the wire "
        "delays.")

    lines += wrap(
        f"Two probe runs show where OpenSTA reads the thresholds. Each reads copies of the two Liberty files, "
        f"with the slew thresholds of one or both moved to {PROBE_LOWER} and {PROBE_UPPER} % and the tables left "
        f"as they are, and reports {path_name(*REFERENCE)} with {FINE_DIGITS} digits. The main run's report of "
        "the same path with the same digits is the reference.")
    probe_rows = []
    for probe in (reference, *probes):
        probe_rows.append([probe.name, probe.kit, probe.project, fine_ps(probe.first_input.slew),
                           fine_ps(probe.last_driver.slew), fine_ps(probe.output.slew), fine_ps(probe.path.arrival)])
    lines += [schematic.rst_table(["Run", "Kit slew (%)", "Project slew (%)",
                                   f"Slew at {reference.first_input.pin} (ps)",
                                   f"Slew at {reference.last_driver.pin} (ps)",
                                   f"Slew at {reference.output.pin} (ps)", "Arrival (ps)"], probe_rows), ""]
    lines += wrap(facts["crossing"])
    lines += wrap(facts["inside"])
    return "\n".join(line.rstrip() for line in lines).rstrip() + "\n"


def slew_ratios(probe, reference):
    """Slew at the first CML input, and at the output port over its driver's, each against the reference."""
    entry = probe.first_input.slew / reference.first_input.slew
    leaving = (probe.output.slew / probe.last_driver.slew) / (reference.output.slew / reference.last_driver.slew)
    return entry, leaving


def crossing_text(probe, reference, kit, project, edge):
    """What the probe with only the project's thresholds moved shows, in a sentence or two."""
    entry, leaving = slew_ratios(probe, reference)
    into = span(project, edge) / span(kit, edge)
    out = span(kit, edge) / span(project, edge)
    if abs(entry / into - 1) <= PROBE_TOLERANCE and abs(leaving / out - 1) <= PROBE_TOLERANCE:
        return (
            f"Where a net joins a pin of one library to a pin of another, OpenSTA scales the slew by the ratio of "
            f"the two slew spans. With only the project's thresholds moved, the slew at "
            f"{reference.first_input.pin} is {entry:.3f} times that of the reference (the spans give "
            f"{into:.3f}), and the slew at the port {reference.output.pin} is {leaving:.3f} times its driver's, "
            f"relative to the reference (the spans give {out:.3f}). The block's ports therefore do not count as "
            "the project's library. OpenSTA's source (thresholdLibrary in dcalc/DelayCalcBase.cc) gives them the "
            "library read first, here the kit's.")
    return (
        f"With only the project's thresholds moved, the slew at {reference.first_input.pin} is {entry:.3f} times "
        f"that of the reference and the slew at {reference.output.pin} {leaving:.3f} times, where the ratio of the "
        f"slew spans gives {into:.3f} and {out:.3f}. OpenSTA therefore does not scale slews between the two "
        "libraries by the ratio of their spans alone.")


def inside_text(probe, reference):
    """What the probe with both libraries' thresholds moved shows."""
    entry, leaving = slew_ratios(probe, reference)
    moved = probe.path.arrival - reference.path.arrival
    scaled = abs(entry - 1) > PROBE_TOLERANCE or abs(leaving - 1) > PROBE_TOLERANCE
    return (
        f"With both libraries' thresholds moved, the slews at {reference.first_input.pin} and "
        f"{reference.output.pin} change by factors of {entry:.3f} and {leaving:.3f}"
        + (", so OpenSTA still scales them. " if scaled else ", so no slew is scaled. ")
        + f"The arrival still moves by {1e3 * moved:+.2f} ps, because the tables are unchanged but the delay "
        "calculator reads the slew thresholds of the driving library when it fits the driver's waveform to the "
        "table slew for Ceff and the wire delays (DmpAlg in OpenSTA's dcalc/DmpCeff.cc divides the table slew by "
        "the span between the thresholds).")


def main(block=BLOCK, runs=RUNS, report=REPORT):
    block, runs, report = Path(block), Path(runs), Path(report)

    # inputs
    for name in (NETLIST, CONSTRAINTS, PARASITICS):
        if not (block / name).is_file():
            raise CharacterisationError(f"{relative(block / name)} is missing, run make block first")
    kit_path = schematic.kit_file(KIT_LIBERTY)
    if not PROJECT_LIBERTY.is_file():
        raise CharacterisationError(f"{relative(PROJECT_LIBERTY)} is missing")
    tool, executable = find_tool()
    clock = read_period((block / CONSTRAINTS).read_text())

    # main run
    folder = runs / "run"
    print(f"running {tool} in {relative(folder)}", flush=True)
    sections = run_sta(executable, render_script(kit_path, PROJECT_LIBERTY, block), folder)
    project_text = PROJECT_LIBERTY.read_text()
    kit_text = kit_path.read_text()
    project = read_library(project_text, PROJECT_LIBERTY.stem, CELL)
    kit = read_library(kit_text, kit_path.stem)
    version, summaries, worst, cmos = analyse(sections, project)
    print(f"OpenSTA {version}: every driver annotated from {PARASITICS}", flush=True)
    for summary in summaries:
        for n, row in enumerate(summary.rows):
            print(f"{summary.name}: stage {n} {row.stage.instance}: input slew {fine_ps(row.calculation.input_slew)} "
                  f"ps, load {ff(row.net.total)} fF, Ceff {ff(row.calculation.ceff)} fF, OpenSTA "
                  f"{fine_ps(row.calculation.delay)} ps, Liberty {fine_ps(row.liberty)} ps", flush=True)
        print(f"{summary.name}: arrival {ps(summary.path.arrival)} ps, hand sum {ps(summary.hand)} ps, "
              f"difference {ps(summary.path.arrival - summary.hand)} ps, wires {ps(summary.wires)} ps", flush=True)
    limits = parse_limits(section(sections, "limits"))
    for check, pin, limit, value, slack in limits:
        print(f"{check} at {pin}: {value:g} against a limit of {limit:g}, slack {slack:g}", flush=True)
    print(f"worst: {worst.startpoint} to {worst.endpoint}, slack {ps(worst.slack)} ps; "
          f"CMOS {cmos.startpoint} to {cmos.endpoint}: {ps(cmos.arrival)} ps", flush=True)

    # threshold probes
    edge = REFERENCE[1]
    kit_span, project_span = (span_text(library.thresholds, edge) for library in (kit, project))
    reference = Probe("reference", kit_span, project_span, folder,
                      chain_path(section(sections, "reference"), *REFERENCE)[0])
    moved = f"{PROBE_LOWER} to {PROBE_UPPER}"
    probes = []
    for name, kit_copy, project_copy, kit_label, project_label in (
            ("probe_project", kit_text, probe_liberty(project_text), kit_span, moved),
            ("probe_both", probe_liberty(kit_text), probe_liberty(project_text), moved, moved)):
        print(f"running {tool} in {relative(runs / name / 'run')}", flush=True)
        probe = run_probe(executable, name, kit_copy, project_copy, kit_label, project_label, block, runs)
        print(f"{name}: slew at {probe.first_input.pin} {fine_ps(probe.first_input.slew)} ps, at "
              f"{probe.output.pin} {fine_ps(probe.output.slew)} ps, arrival {fine_ps(probe.path.arrival)} ps",
              flush=True)
        probes.append(probe)
    moved_project = read_library(probe_liberty(project_text), "probe").thresholds

    facts = {
        "version": version, "tool": tool, "summaries": summaries, "worst": worst, "cmos": cmos,
        "project": project, "kit": kit, "clock": clock, "run": folder, "reference": reference, "probes": probes,
        "limits": limits,
        "crossing": crossing_text(probes[0], reference, kit.thresholds, moved_project, edge),
        "inside": inside_text(probes[1], reference),
    }
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(render_report(facts))
    print(f"wrote {relative(report)}")
    return 0


if __name__ == "__main__":
    sys.exit(schematic.run_command(main))
