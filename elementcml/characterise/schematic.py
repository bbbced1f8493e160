"""CML_BUF_X1 schematic levels"""

import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from elementcml.characterise.fixture import FIXTURE, REPLICA

REPOSITORY = Path(__file__).resolve().parents[2]
DECK = REPOSITORY / "benches" / "CML_BUF_X1_schematic.sp"
CDL = REPOSITORY / "cells" / "CML_BUF_X1.cdl"
LIMITS = REPOSITORY / "signoff" / "elementcml.limits.toml"
REPORT = REPOSITORY / "doc" / "reports" / "CML_BUF_X1_schematic.rst"
RUNS = REPOSITORY / "build" / "schematic"
COMMAND = "python -m elementcml.characterise.schematic"
SPICEINIT = Path("ihp-sg13g2") / "libs.tech" / "ngspice" / ".spiceinit"

# reference point of eq. 1
I_SS = 25e-6
R_P = 16e3

CORNERS = ("tt", "ss")

# the replica output must settle this close to the rppd reference
REPLICA_TOLERANCE = 0.002

FIGURES = (
    "vdd",
    "vbn",
    "vbp",
    "vreplica",
    "vreference",
    "yp_a1",
    "yn_a1",
    "yp_a0",
    "yn_a0",
    "itail_ua",
    "idd_ua",
    "vsw_mv",
    "load_r_kohm",
    "load_rinc_kohm",
    "load_ratio",
)

# figure, input state, output, logic value
LEVELS = (
    ("yp_a1", "A=1", "Y_P", 1),
    ("yn_a1", "A=1", "Y_N", 0),
    ("yp_a0", "A=0", "Y_P", 0),
    ("yn_a0", "A=0", "Y_N", 1),
)

ROLES = {
    "MN1": "pair",
    "MN2": "pair",
    "XR1": "load",
    "XR2": "load",
    "XR3": "load",
    "XR4": "load",
    "MP1": "load",
    "MP2": "load",
    "MN3": "tail",
}

ERROR_LINE = re.compile(
    r"\berror\b|\bfatal\b|\babort|\binterrupted\b|could not find|singular matrix"
    r"|timestep too small|no convergence|\bcannot\b|\bunknown\b",
    re.IGNORECASE,
)
FIGURE_LINE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.IGNORECASE)
TEMPERATURE_LINE = re.compile(r"Doing analysis at TEMP = (\S+)")


class CharacterisationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    models: str
    resistors: str
    vdd: float
    temperature: float


@dataclass(frozen=True)
class Levels:
    zero_below_vdd: float
    one_below_vdd: float


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    width: float
    length: float
    fingers: int


@dataclass(frozen=True)
class Check:
    corner: str
    state: str
    output: str
    logic: int
    level: float
    limit: float
    margin: float

    @property
    def passed(self):
        return self.margin >= 0.0


@dataclass(frozen=True)
class Result:
    corner: Corner
    figures: dict
    temperature: float
    folder: Path


# limits

def read_corners(limits_text):
    limits = tomllib.loads(limits_text)
    corners = {}
    for entry in limits.get("corner", []):
        name = entry["name"]
        if name not in CORNERS:
            continue
        corners[name] = Corner(
            name=name,
            models=f"mos_{entry['process']}",
            resistors=f"res_{entry.get('res', 'typ')}",
            vdd=float(entry["vdd"]),
            temperature=float(entry["temp"]),
        )
    missing = sorted(set(CORNERS) - set(corners))
    if missing:
        raise CharacterisationError(f"limits name no corner {', '.join(missing)}")
    return corners


def below_vdd(expression):
    match = re.fullmatch(r"\s*vdd\s*-\s*([0-9.]+)\s*", str(expression))
    if not match:
        raise CharacterisationError(f"stated level {expression!r} is not of the form 'vdd - X'")
    return float(match.group(1))


def read_levels(limits_text, pins=("Y_P", "Y_N")):
    table = tomllib.loads(limits_text).get("library", {}).get("levels", {})
    found = set()
    for pin in pins:
        if pin not in table:
            raise CharacterisationError(f"limits state no levels for {pin}")
        zero, one = table[pin]
        found.add(Levels(below_vdd(zero), below_vdd(one)))
    if len(found) != 1:
        raise CharacterisationError(f"pins {', '.join(pins)} have different stated levels")
    return found.pop()


def read_swing_window(limits_text, name="swing_eq1"):
    for spec in tomllib.loads(limits_text).get("spec", []):
        if spec.get("name") == name:
            return float(spec["min"]), float(spec["max"])
    raise CharacterisationError(f"limits have no row {name}")


# netlists

def cdl_to_ngspice(cdl_text):
    # The kit's MOS models are subcircuits, so ngspice needs X instances
    # where the CDL has M instances.
    lines = []
    for line in cdl_text.splitlines():
        if line[:1] in ("M", "m"):
            line = "X" + line
        lines.append(line)
    return "\n".join(lines) + "\n"


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise CharacterisationError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def parse_devices(netlist_text):
    devices = {}
    for line in netlist_text.splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "MmXx":
            continue
        parameters = dict(field.lower().split("=", 1) for field in fields if "=" in field)
        if not {"w", "l"} <= set(parameters):
            continue
        positional = [field for field in fields if "=" not in field]
        model = positional[-1]
        devices[fields[0]] = Device(
            name=fields[0],
            model=model,
            width=spice_number(parameters["w"]),
            length=spice_number(parameters["l"]),
            fingers=int(parameters.get("ng", "1")),
        )
    return devices


def check_replica(fixture_text, cdl_text, copies=REPLICA):
    bias = parse_devices(fixture_text)
    cell = parse_devices(cdl_text)
    for name, source in copies.items():
        if name not in bias or source not in cell:
            raise CharacterisationError(f"bias device {name} or cell device {source} is missing")
        copy, original = bias[name], cell[source]
        same = (
            copy.model == original.model
            and math.isclose(copy.width, original.width, rel_tol=1e-9)
            and math.isclose(copy.length, original.length, rel_tol=1e-9)
            and copy.fingers == original.fingers
        )
        if not same:
            raise CharacterisationError(f"{name} of the copy does not match {source} of the cell")


def corner_include(corner):
    return (
        f"* corner {corner.name}\n"
        f".lib cornerMOSlv.lib {corner.models}\n"
        f".lib cornerRES.lib {corner.resistors}\n"
        f".temp {corner.temperature:g}\n"
        f".param supply={corner.vdd:g}\n"
    )


# ngspice output

def check_output(text):
    for line in text.splitlines():
        if ERROR_LINE.search(line):
            raise CharacterisationError(f"ngspice reported: {line.strip()}")


def parse_figures(text, names=FIGURES):
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1).lower() not in names:
            continue
        name, value = match.group(1).lower(), match.group(2)
        if name in figures:
            raise CharacterisationError(f"figure {name} is printed twice")
        try:
            number = float(value)
        except ValueError:
            raise CharacterisationError(f"figure {name} = {value!r} is not a number") from None
        if not math.isfinite(number):
            raise CharacterisationError(f"figure {name} = {value} is not finite")
        figures[name] = number
    missing = [name for name in names if name not in figures]
    if missing:
        raise CharacterisationError(f"figures missing from ngspice output: {', '.join(missing)}")
    return figures


def parse_temperature(text):
    found = {float(value) for value in TEMPERATURE_LINE.findall(text)}
    if len(found) != 1:
        raise CharacterisationError("ngspice output does not give one analysis temperature")
    return found.pop()


# judges

def level_limit(logic, vdd, levels):
    return vdd - (levels.one_below_vdd if logic else levels.zero_below_vdd)


def judge_level(level, logic, vdd, levels):
    limit = level_limit(logic, vdd, levels)
    return level - limit if logic else limit - level


def judge_levels(figures, vdd, levels, corner=""):
    return [
        Check(corner, state, output, logic, figures[name], level_limit(logic, vdd, levels),
              judge_level(figures[name], logic, vdd, levels))
        for name, state, output, logic in LEVELS
    ]


def worst_levels(figures):
    zeros = [(figures[name], name) for name, _, _, logic in LEVELS if logic == 0]
    ones = [(figures[name], name) for name, _, _, logic in LEVELS if logic == 1]
    highest_zero = max(zeros)
    lowest_one = min(ones)
    return {0: (highest_zero[1], highest_zero[0]), 1: (lowest_one[1], lowest_one[0])}


def eq1_swing(i_ss=I_SS, r_p=R_P):
    return 2.0 * i_ss * r_p


def replica_error(figures):
    return figures["vreplica"] - figures["vreference"]


def check_run(figures, temperature, corner):
    if not math.isclose(figures["vdd"], corner.vdd, abs_tol=1e-6):
        raise CharacterisationError(f"{corner.name}: ngspice ran at VDD {figures['vdd']} V, not {corner.vdd} V")
    if not math.isclose(temperature, corner.temperature, abs_tol=1e-6):
        raise CharacterisationError(f"{corner.name}: ngspice ran at {temperature} C, not {corner.temperature} C")
    error = replica_error(figures)
    if abs(error) > REPLICA_TOLERANCE:
        raise CharacterisationError(
            f"{corner.name}: replica output is {1e3 * error:+.1f} mV off the rppd reference, so VBP is not valid"
        )


def check_load(figures, corner):
    for name in ("load_r_kohm", "load_rinc_kohm"):
        if figures[name] <= 0:
            raise CharacterisationError(f"{corner.name}: the load's {name} is {figures[name]}, not positive")


# runs

def run_deck(deck, corner, include, root):
    """Run one ngspice deck on the CDL in a fresh folder root/CORNER and return the folder and its output."""
    deck = Path(deck)
    netlist = cdl_to_ngspice(CDL.read_text())
    return run_text(deck.name, deck.read_text(), corner, include, Path(root) / corner.name, netlist)


def kit_file(relative):
    """A file of the kit under PDK_ROOT."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CharacterisationError("PDK_ROOT is not set")
    path = Path(pdk_root) / relative
    if not path.is_file():
        raise CharacterisationError(f"the kit's {relative} is missing under PDK_ROOT")
    return path


def write_spiceinit(folder, spiceinit=None):
    """The kit's .spiceinit in folder, for one ngspice thread."""
    spiceinit = spiceinit or kit_file(SPICEINIT)
    # ngspice runs two OpenMP threads whatever OMP_NUM_THREADS says, and
    # only its own num_threads variable brings it down to one
    (Path(folder) / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")


def run_text(name, deck_text, corner, include, folder, netlist, netlist_name="CML_BUF_X1.spice"):
    """Run deck_text as NAME in a fresh folder beside the fixture, corner.inc and the netlist."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise CharacterisationError("ngspice is not on PATH")
    spiceinit = kit_file(SPICEINIT)
    pdk_root = os.environ["PDK_ROOT"]
    fixture_text = FIXTURE.read_text()
    check_replica(fixture_text, CDL.read_text())

    # lay out the run folder
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / name).write_text(deck_text)
    write_spiceinit(folder, spiceinit)
    (folder / netlist_name).write_text(netlist)
    (folder / FIXTURE.name).write_text(fixture_text)
    (folder / "corner.inc").write_text(include)

    # run ngspice on one thread
    environment = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2", PDK_ROOT=pdk_root)
    process = subprocess.run(
        [ngspice, "-b", name],
        cwd=folder,
        env=environment,
        capture_output=True,
        text=True,
        stdin=subprocess.DEVNULL,
    )
    (folder / "ngspice.out").write_text(process.stdout)
    (folder / "ngspice.err").write_text(process.stderr)
    if process.returncode != 0:
        raise CharacterisationError(f"{corner.name}: ngspice exited with {process.returncode}, see {folder}")
    check_output(process.stdout + "\n" + process.stderr)
    return folder, process.stdout, process.stderr


def run_corner(corner, root=RUNS):
    folder, stdout, _ = run_deck(DECK, corner, corner_include(corner), root)
    figures = parse_figures(stdout)
    temperature = parse_temperature(stdout)
    check_run(figures, temperature, corner)
    check_load(figures, corner)
    return Result(corner, figures, temperature, folder)


# tables

def level_rows(results, levels):
    rows = []
    for result in results:
        for check in judge_levels(result.figures, result.corner.vdd, levels, result.corner.name):
            rows.append([
                check.corner,
                check.state,
                check.output,
                str(check.logic),
                f"{check.level:.4f}",
                f"{'>=' if check.logic else '<='} {check.limit:.4f}",
                f"{1e3 * check.margin:+.1f}",
                "pass" if check.passed else "FAIL",
            ])
    return rows


LEVEL_HEADER = ["Corner", "Input", "Output", "Logic", "Level (V)", "Limit (V)", "Margin (mV)", "Result"]


def text_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    lines = ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()
             for row in [header, ["-" * width for width in widths], *rows]]
    return "\n".join(lines)


def rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    body = ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    head = "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip()
    return "\n".join([rule, head, rule, *body, rule])


def swing_verdict(vsw_mv, window):
    low, high = window
    return low <= vsw_mv <= high


# report

def render_report(results, levels, window, devices):
    by_name = {result.corner.name: result for result in results}
    typical = by_name["tt"]
    title = "CML_BUF_X1 schematic levels"

    device_rows = [
        [device.name, ROLES.get(device.name, ""), device.model, f"{1e6 * device.width:.2f}",
         f"{1e6 * device.length:.2f}", str(device.fingers)]
        for device in devices.values()
    ]
    corner_rows = [
        [r.corner.name, f"{r.corner.models}, {r.corner.resistors}", f"{r.corner.vdd:.2f}",
         f"{r.corner.temperature:g}", f"{r.figures['vdd'] - r.figures['vreference']:.4f}"]
        for r in results
    ]
    bias_rows = [
        [r.corner.name, f"{r.figures['vbn']:.4f}", f"{r.figures['vbp']:.4f}",
         f"{r.figures['vreference']:.4f}", f"{r.figures['vreplica']:.4f}",
         f"{1e3 * replica_error(r.figures):+.2f}", f"{r.figures['itail_ua']:.2f}", f"{r.figures['idd_ua']:.2f}"]
        for r in results
    ]
    worst_rows = []
    for r in results:
        worst = worst_levels(r.figures)
        vdd = r.corner.vdd
        worst_rows.append([
            r.corner.name,
            f"{worst[0][1]:.4f}",
            f"{1e3 * judge_level(worst[0][1], 0, vdd, levels):+.1f}",
            f"{worst[1][1]:.4f}",
            f"{1e3 * judge_level(worst[1][1], 1, vdd, levels):+.1f}",
            f"{r.figures['vsw_mv']:.1f}",
        ])
    load_rows = [
        [r.corner.name, f"{r.figures['load_r_kohm']:.2f}", f"{r.figures['load_rinc_kohm']:.2f}",
         f"{r.figures['load_ratio']:.2f}"]
        for r in results
    ]
    low, high = window
    swing = typical.figures["vsw_mv"]
    swing_rows = [
        ["eq. 1 by hand (2 x 25 uA x 16 kOhm)", f"{1e3 * eq1_swing():.1f} mV"],
        ["schematic at tt, full inputs", f"{swing:.1f} mV"],
        ["schematic over eq. 1", f"{swing / (1e3 * eq1_swing()):.3f}"],
        ["locked window at tt", f"{low:g} to {high:g} mV"],
        ["result", "pass" if swing_verdict(swing, window) else "FAIL"],
    ]

    lines = [
        title,
        "=" * len(title),
        "",
        f"This report is written by ``{COMMAND}``. The figures in it come from that",
        "command's ngspice runs of ``benches/CML_BUF_X1_schematic.sp`` in ``build/schematic/tt`` and",
        "``build/schematic/ss``. Run the command again to refresh it after you change the cell or the deck.",
        "",
        "Testbench",
        "---------",
        "",
        "The buffer netlist is ``cells/CML_BUF_X1.cdl``. The runner copies it into each run folder with",
        "its M instances renamed to X instances, because the kit's MOS models are subcircuits.",
        "The bias fixture ``benches/fixture.sp`` stands for CML_BIAS on a supply of its own. VBN is set by",
        "25 uA into a diode-connected NMOS of the tail's size. VBP is set by a replica half buffer (one pair",
        "device with its gate at VDD - 0.05 V, one load and one tail on VBN) whose PMOS gate is driven by an",
        "ideal high-gain loop, so the replica output sits at the reference VDD - I_SS R. The reference is a",
        "16 kOhm rppd resistor (at res_typ and 25 C) over a copy of the replica's pair device and tail. VBPT",
        "is not used by this cell and is held at VDD.",
        "",
        "The n-type inputs are driven at the weakest legal levels. For A = 1, A_P is at VDD - 0.05 V and A_N",
        "at VDD - 0.30 V, and for A = 0 the two are swapped. The differential swing is taken with full inputs",
        "(VDD and VDD - 0.40 V) as 2 (Y_P - Y_N).",
        "",
        "Devices",
        "-------",
        "",
        rst_table(["Device", "Role", "Model", "W (um)", "L (um)", "Fingers"], device_rows),
        "",
        "Corners",
        "-------",
        "",
        "The reference drop is I_SS R across the rppd resistor, which the replica loop holds across the",
        "load. It follows the resistor corner and the temperature.",
        "",
        rst_table(["Corner", "Models", "VDD (V)", "Temperature (C)", "Reference drop (V)"], corner_rows),
        "",
        "Bias",
        "----",
        "",
        "Replica error is the replica output less the reference. Tail and supply currents are those of the",
        "buffer at A = 1 with the weakest inputs.",
        "",
        rst_table(["Corner", "VBN (V)", "VBP (V)", "Reference (V)", "Replica (V)", "Replica error (mV)",
                   "Tail (uA)", "Supply (uA)"], bias_rows),
        "",
        "Levels",
        "------",
        "",
        f"An output 0 must be at most VDD - {levels.zero_below_vdd:.2f} V and an output 1 at least",
        f"VDD - {levels.one_below_vdd:.2f} V (the stated levels). A positive margin passes.",
        "",
        rst_table(LEVEL_HEADER, level_rows(results, levels)),
        "",
        "The worst levels at each corner are the highest 0 and the lowest 1 of both outputs and both inputs.",
        "",
        rst_table(["Corner", "Highest 0 (V)", "Margin (mV)", "Lowest 1 (V)", "Margin (mV)",
                   "Full swing (mV)"], worst_rows),
        "",
        "Swing against eq. 1",
        "-------------------",
        "",
        "Eq. 1 of \"A Novel Very Low Voltage Topology to implement MCML XOR Gates\" (section II.A) gives the",
        "differential swing of a conventional MCML gate as V_SWING = 2 I_SS R_P. The table sets it beside the",
        "schematic's differential swing at tt.",
        "",
        rst_table(["Quantity", "Value"], swing_rows),
        "",
        "Load at the low level",
        "---------------------",
        "",
        "With full inputs Y_N is low and its load carries the supply current. The large-signal resistance",
        "is the load's drop over that current. The incremental resistance is the rise of Y_N when a second",
        "buffer, alike in every other way, has 0.5 uA fed into Y_N past its load.",
        "",
        rst_table(["Corner", "Large-signal (kOhm)", "Incremental (kOhm)", "Incremental over large-signal"],
                  load_rows),
        "",
    ]
    return "\n".join(lines)


def main():
    limits_text = LIMITS.read_text()
    corners = read_corners(limits_text)
    levels = read_levels(limits_text)
    window = read_swing_window(limits_text)

    results = []
    for name in ("tt", "ss"):
        corner = corners[name]
        print(f"{name}: running ngspice in {(RUNS / name).relative_to(REPOSITORY)}", flush=True)
        result = run_corner(corner)
        print(f"{name}: VBN {result.figures['vbn']:.4f} V, VBP {result.figures['vbp']:.4f} V, "
              f"tail {result.figures['itail_ua']:.2f} uA, swing {result.figures['vsw_mv']:.1f} mV", flush=True)
        results.append(result)

    # judge and report
    rows = level_rows(results, levels)
    print()
    print(text_table(LEVEL_HEADER, rows))
    swing = results[0].figures["vsw_mv"]
    swing_passed = swing_verdict(swing, window)
    print(f"\neq. 1: {1e3 * eq1_swing():.1f} mV by hand, {swing:.1f} mV at tt, "
          f"{'pass' if swing_passed else 'FAIL'} ({window[0]:g} to {window[1]:g} mV)")

    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text(render_report(results, levels, window, parse_devices(CDL.read_text())))
    print(f"wrote {REPORT.relative_to(REPOSITORY)}")

    failures = [row for row in rows if row[-1] != "pass"]
    if failures or not swing_passed:
        print(f"{len(failures)} level(s) failed" + ("" if swing_passed else ", eq. 1 swing failed"),
              file=sys.stderr)
        return 1
    return 0


def dispatch(command, commands, arguments):
    """Run the one of COMMANDS that ARGUMENTS name, with its exit status."""
    if len(arguments) != 1 or arguments[0] not in commands:
        print(f"usage: {command} {{{','.join(commands)}}}", file=sys.stderr)
        return 2
    return run_command(commands[arguments[0]]) or 0


def run_command(main, *arguments):
    """Exit status of a command's main, with one FAIL line where a run cannot be judged."""
    try:
        return main(*arguments)
    except CharacterisationError as error:
        print(f"FAIL: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(run_command(main))
