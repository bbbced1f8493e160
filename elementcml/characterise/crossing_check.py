"""CML_BUF_X1 crossing check"""

import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from elementcml.characterise import schematic
from elementcml.characterise.schematic import CharacterisationError

REPOSITORY = schematic.REPOSITORY
DECK = REPOSITORY / "benches" / "crossing_check.sp"
LIBERTY = "lib/elementcml_{corner}.lib"
COMMAND = "python -m elementcml.characterise.crossing_check"
LOG = "run.log"
CELL = "CML_BUF_X1"

# grid point of the deck
INPUT_SLEW_NS = 0.02
LOAD_PF = 0.006

# the driven input slew must hit the grid point this closely
INPUT_SLEW_TOLERANCE = 0.005

# Each level must hold still over the last 2 ns before the next edge to this
# share of the swing, because the slew thresholds are taken from it.
DRIFT_TOLERANCE = 0.001

FIGURES = (
    "input_slew_ps",
    "delay_rise_ps",
    "delay_fall_ps",
    "slew_rise_ps",
    "slew_fall_ps",
    "swing_rise_mv",
    "swing_fall_mv",
    "rise_drift_uv",
    "fall_drift_uv",
)

# figure name, output pin, related pin, Liberty table, simulated figure
# Y_N rises where the output pair falls, so its tables face the other edge.
COMPARISONS = (
    ("delay_rise", "Y_P", "A_P", "cell_rise", "delay_rise_ps"),
    ("delay_fall", "Y_P", "A_P", "cell_fall", "delay_fall_ps"),
    ("slew_rise", "Y_P", "A_P", "rise_transition", "slew_rise_ps"),
    ("slew_fall", "Y_P", "A_P", "fall_transition", "slew_fall_ps"),
    ("yn_delay_rise", "Y_N", "A_N", "cell_rise", "delay_fall_ps"),
    ("yn_delay_fall", "Y_N", "A_N", "cell_fall", "delay_rise_ps"),
    ("yn_slew_rise", "Y_N", "A_N", "rise_transition", "slew_fall_ps"),
    ("yn_slew_fall", "Y_N", "A_N", "fall_transition", "slew_rise_ps"),
)

# thresholds that the deck measures by, with Liberty's defaults
THRESHOLDS = {
    "input_threshold_pct_rise": 50.0,
    "input_threshold_pct_fall": 50.0,
    "output_threshold_pct_rise": 50.0,
    "output_threshold_pct_fall": 50.0,
    "slew_lower_threshold_pct_rise": 20.0,
    "slew_lower_threshold_pct_fall": 20.0,
    "slew_upper_threshold_pct_rise": 80.0,
    "slew_upper_threshold_pct_fall": 80.0,
    "slew_derate_from_library": 1.0,
}

SLEW_VARIABLE = "input_net_transition"
LOAD_VARIABLE = "total_output_net_capacitance"

TIME_PS = {"ps": 1.0, "ns": 1e3, "us": 1e6}
CAPACITANCE_PF = {"ff": 1e-3, "pf": 1.0, "nf": 1e3}
SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

FIGURE_LINE = re.compile(r"^\s*([a-z_]\w*)\s*=(.*)$", re.IGNORECASE)
DECK_POINT = re.compile(r"(?im)^\.param\s+input_slew\s*=\s*(\S+)\s+load\s*=\s*(\S+)\s*$")


# Liberty reading

@dataclass
class Group:
    kind: str
    arguments: list
    line: int
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def attribute(self, name):
        values = self.attributes.get(name)
        if not values:
            return None
        if len(values) > 1:
            raise CharacterisationError(f"{self.describe()} has {name} {len(values)} times")
        return values[0]

    def children(self, kind, *arguments):
        return [
            group for group in self.groups
            if group.kind == kind and (not arguments or group.arguments == list(arguments))
        ]

    def child(self, kind, *arguments):
        found = self.children(kind, *arguments)
        label = f"{kind} ({', '.join(arguments)})"
        if not found:
            raise CharacterisationError(f"{self.describe()} has no {label}")
        if len(found) > 1:
            raise CharacterisationError(f"{self.describe()} has {len(found)} groups {label}")
        return found[0]

    def describe(self):
        return f"{self.kind} ({', '.join(self.arguments)}) of line {self.line}"


TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?:[^"\\\n]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+', re.DOTALL)


def tokens(text):
    """Words, strings and marks of a Liberty text, each with its line."""
    position, line = 0, 1
    found = []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise CharacterisationError(f"Liberty line {line}: cannot read {text[position:position + 20]!r}")
        word = match.group()
        if not (word.isspace() or word.startswith("/*") or word == "\\\n"):
            found.append((word, line))
        line += word.count("\n")
        position = match.end()
    return found


def unquote(word):
    return word[1:-1] if word.startswith('"') else word


def parse_liberty(text):
    """The library group of a Liberty text."""
    words = tokens(text)
    position = 0

    def peek():
        return words[position] if position < len(words) else ("", words[-1][1] if words else 1)

    def take(expected=None):
        nonlocal position
        word, line = peek()
        if not word:
            raise CharacterisationError(f"Liberty ends early after line {line}")
        if expected and word != expected:
            raise CharacterisationError(f"Liberty line {line}: {expected!r} expected, found {word!r}")
        position += 1
        return word, line

    def name():
        word, line = take()
        if word in "(){}:;,":
            raise CharacterisationError(f"Liberty line {line}: a name expected, found {word!r}")
        return word, line

    def arguments():
        take("(")
        found = []
        while peek()[0] != ")":
            if found:
                take(",")
            word, line = take()
            if word in "(){}:;,":
                raise CharacterisationError(f"Liberty line {line}: {word!r} inside an argument list")
            found.append(unquote(word))
        take(")")
        return found

    def statement(group):
        kind, line = name()
        word = peek()[0]
        if word == ":":
            take(":")
            value, value_line = take()
            if value in "(){}:;,":
                raise CharacterisationError(f"Liberty line {value_line}: a value expected after {kind}")
            # a simple attribute ends at its semicolon or, as tools allow, at the line's end
            if peek()[0] == ";":
                take(";")
            elif peek()[1] == value_line and peek()[0] != "}":
                raise CharacterisationError(f"Liberty line {value_line}: {kind} has more than one value")
            group.attributes.setdefault(kind, []).append(unquote(value))
        elif word == "(":
            values = arguments()
            if peek()[0] == "{":
                take("{")
                inner = Group(kind, values, line)
                while peek()[0] != "}":
                    statement(inner)
                take("}")
                group.groups.append(inner)
            else:
                take(";")
                group.attributes.setdefault(kind, []).append(values)
        else:
            raise CharacterisationError(f"Liberty line {line}: {kind} is neither an attribute nor a group")

    top = Group("file", [], 1)
    while position < len(words):
        statement(top)
    return top.child("library")


def number(word, what):
    try:
        value = float(word)
    except (TypeError, ValueError):
        raise CharacterisationError(f"{what} is {word!r}, not a number") from None
    if not math.isfinite(value):
        raise CharacterisationError(f"{what} is {word}")
    return value


def numbers(arguments, what):
    """Floats of a Liberty list such as index_1 ("0.02, 0.1, 0.4")."""
    if not isinstance(arguments, list):
        raise CharacterisationError(f"{what} is not a list")
    words = [word.strip() for argument in arguments for word in argument.split(",")]
    if not words or any(len(word.split()) != 1 for word in words):
        raise CharacterisationError(f"{what} is not a list of numbers with commas: {arguments}")
    return [number(word, what) for word in words]


# Liberty units and tables

@dataclass(frozen=True)
class Units:
    time_ps: float
    capacitance_pf: float


def library_units(library):
    time = library.attribute("time_unit")
    match = re.fullmatch(r"\s*([0-9.]+)\s*(ps|ns|us)\s*", time or "", re.IGNORECASE)
    if not match:
        raise CharacterisationError(f"library time_unit is {time!r}, not one of ps, ns or us")
    capacitance = library.attribute("capacitive_load_unit")
    if not isinstance(capacitance, list) or len(capacitance) != 2 or capacitance[1].lower() not in CAPACITANCE_PF:
        raise CharacterisationError(f"library capacitive_load_unit is {capacitance!r}, not (N, ff|pf|nf)")
    return Units(
        number(match[1], "time_unit") * TIME_PS[match[2].lower()],
        number(capacitance[0], "capacitive_load_unit") * CAPACITANCE_PF[capacitance[1].lower()],
    )


def check_library(library, vdd, temperature):
    """The library must be of this corner and measure by the deck's thresholds."""
    for name, expected in (("nom_voltage", vdd), ("nom_temperature", temperature)):
        stated = library.attribute(name)
        if stated is None:
            raise CharacterisationError(f"library states no {name}")
        if not math.isclose(number(stated, name), expected, abs_tol=1e-6):
            raise CharacterisationError(f"library {name} is {stated} where this corner has {expected:g}")
    for name, default in THRESHOLDS.items():
        stated = library.attribute(name)
        if stated is not None and not math.isclose(number(stated, name), default, abs_tol=1e-9):
            raise CharacterisationError(f"library {name} is {stated} where the deck measures at {default:g}")


@dataclass(frozen=True)
class Table:
    slews_ns: list
    loads_pf: list
    values_ps: list


def read_table(library, group, units):
    """A two-dimensional table with its index in ns and pF and its values in ps."""
    if len(group.arguments) != 1:
        raise CharacterisationError(f"{group.describe()} names no template")
    template = library.child("lu_table_template", group.arguments[0])
    variables = (template.attribute("variable_1"), template.attribute("variable_2"))
    indices = []
    for n in (1, 2):
        stated = group.attribute(f"index_{n}") or template.attribute(f"index_{n}")
        if stated is None:
            raise CharacterisationError(f"{group.describe()} and its template have no index_{n}")
        indices.append(numbers(stated, f"index_{n} of {group.describe()}"))
    rows = group.attribute("values")
    if rows is None:
        raise CharacterisationError(f"{group.describe()} has no values")
    values = [numbers([row], f"values of {group.describe()}") for row in rows]
    if len(values) != len(indices[0]) or any(len(row) != len(indices[1]) for row in values):
        raise CharacterisationError(
            f"{group.describe()} holds rows of {', '.join(str(len(row)) for row in values)} values "
            f"where index_1 has {len(indices[0])} points and index_2 {len(indices[1])}"
        )

    # rows follow variable_1
    if variables == (SLEW_VARIABLE, LOAD_VARIABLE):
        slews, loads = indices
    elif variables == (LOAD_VARIABLE, SLEW_VARIABLE):
        loads, slews = indices
        values = [list(column) for column in zip(*values)]
    else:
        raise CharacterisationError(
            f"template {template.arguments[0]} has variables {variables}, not {SLEW_VARIABLE} and {LOAD_VARIABLE}"
        )
    return Table(
        [units.time_ps * slew / 1e3 for slew in slews],
        [units.capacitance_pf * load for load in loads],
        [[units.time_ps * value for value in row] for row in values],
    )


def grid_position(points, target, what, unit):
    found = [k for k, point in enumerate(points) if math.isclose(point, target, rel_tol=1e-6)]
    if not found:
        listed = ", ".join(f"{point:g}" for point in points)
        raise CharacterisationError(f"{target:g} {unit} is not a point of the {what} ({listed} {unit})")
    return found[0]


def table_value(library, units, pin, related, table):
    """The value in ps of one table of CELL at the deck's grid point."""
    cell = library.child("cell", CELL)
    output = cell.child("pin", pin)
    arcs = [timing for timing in output.children("timing") if timing.attribute("related_pin") == related]
    if len(arcs) != 1:
        raise CharacterisationError(f"pin {pin} of {CELL} has {len(arcs)} timing groups related to {related}, not one")
    where = f"{table} of {pin} from {related}"
    found = read_table(library, arcs[0].child(table), units)
    row = grid_position(found.slews_ns, INPUT_SLEW_NS, f"input slews of {where}", "ns")
    column = grid_position(found.loads_pf, LOAD_PF, f"loads of {where}", "pF")
    value = found.values_ps[row][column]
    if value <= 0:
        raise CharacterisationError(f"{where} is {value:g} ps at the grid point")
    return value


def liberty_values(text, vdd, temperature):
    library = parse_liberty(text)
    check_library(library, vdd, temperature)
    units = library_units(library)
    return {
        name: table_value(library, units, pin, related, table)
        for name, pin, related, table, _ in COMPARISONS
    }


# simulation figures

def read_figures(text):
    """The deck's figures from its ngspice log, each printed exactly once."""
    found = {}
    for number_of_line, line in enumerate(text.splitlines(), 1):
        match = FIGURE_LINE.match(line)
        if not match or match[1].lower() not in FIGURES:
            continue
        name = match[1].lower()
        if name in found:
            raise CharacterisationError(f"{LOG} line {number_of_line}: {name} is printed twice")
        words = match[2].split()
        if len(words) != 1:
            raise CharacterisationError(f"{LOG} line {number_of_line}: {name} is not one number: {line.strip()!r}")
        found[name] = number(words[0], f"{LOG} line {number_of_line}: {name}")
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise CharacterisationError(f"{LOG} holds no {', '.join(missing)}")
    return found


def check_figures(figures):
    slew = figures["input_slew_ps"]
    if not math.isclose(slew, 1e3 * INPUT_SLEW_NS, rel_tol=INPUT_SLEW_TOLERANCE):
        raise CharacterisationError(f"the deck drove a {slew:g} ps input slew, not the grid point's {1e3 * INPUT_SLEW_NS:g} ps")
    for name in ("delay_rise_ps", "delay_fall_ps", "slew_rise_ps", "slew_fall_ps", "swing_rise_mv", "swing_fall_mv"):
        if figures[name] <= 0:
            raise CharacterisationError(f"{name} is {figures[name]:g}, so the output did not switch as driven")
    for edge in ("rise", "fall"):
        drift = 1e-3 * abs(figures[f"{edge}_drift_uv"])
        if drift > DRIFT_TOLERANCE * figures[f"swing_{edge}_mv"]:
            raise CharacterisationError(f"the output still moved {drift:g} mV before the {edge} edge's next level")


def check_deck(text):
    """The deck must drive the grid point that the tables are read at."""
    match = DECK_POINT.search(text)
    if not match:
        raise CharacterisationError(f"{DECK.name} has no line .param input_slew=... load=...")
    slew, load = (spice_number(word) for word in match.groups())
    if not math.isclose(slew, 1e-9 * INPUT_SLEW_NS, rel_tol=1e-9) or not math.isclose(load, 1e-12 * LOAD_PF, rel_tol=1e-9):
        raise CharacterisationError(
            f"{DECK.name} drives {match[1]} into {match[2]}, not {INPUT_SLEW_NS:g} ns into {LOAD_PF:g} pF"
        )


def spice_number(word):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", word.lower())
    if not match:
        raise CharacterisationError(f"{word!r} is not a plain SPICE number")
    return number(match[1], word) * SPICE_SCALE.get(match[2], 1.0)


# comparison

def compare(figures, liberty):
    """Liberty values in ps and their signed errors in % against the simulation."""
    lines = [f"liberty_{name}_ps = {liberty[name]:.3f}" for name, *_ in COMPARISONS]
    for name, _, _, _, simulated in COMPARISONS:
        error = 100.0 * (liberty[name] - figures[simulated]) / figures[simulated]
        lines.append(f"{name}_error_pct = {error:.3f}")
    return lines


def check(folder, liberty_path, vdd, temperature):
    """Figure lines of one run in FOLDER against the Liberty at LIBERTY_PATH."""
    check_deck(DECK.read_text())
    log = Path(folder) / LOG
    if not log.is_file():
        raise CharacterisationError(f"no {LOG} in {folder}")
    figures = read_figures(log.read_text(errors="replace"))
    check_figures(figures)
    liberty_path = Path(liberty_path)
    if not liberty_path.is_file():
        raise CharacterisationError(f"no Liberty {liberty_path}")
    liberty = liberty_values(liberty_path.read_text(), vdd, temperature)
    return compare(figures, liberty)


# commands

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise CharacterisationError(f"{name} is not set, so this is not a signoff run")
    return value


def post():
    """Errors of the Liberty against one signoff run of benches/crossing_check.sp."""
    folder = environment("SIGNOFF_DIR")
    corner = environment("SIGNOFF_CORNER")
    vdd = number(environment("SIGNOFF_VDD"), "SIGNOFF_VDD")
    temperature = number(environment("SIGNOFF_TEMP"), "SIGNOFF_TEMP")
    liberty_path = LIBERTY.format(corner=corner)
    print(f"crossing check of {CELL} at {corner}, {liberty_path} against {LOG}")
    for line in check(folder, REPOSITORY / liberty_path, vdd, temperature):
        print(line)


def main(arguments):
    return schematic.dispatch(COMMAND, {"post": post}, arguments)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
