"""Placement report of a routed block"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from elementcml import template
from elementcml.views.liberty import REPOSITORY

DEFAULT_COMMAND = "python -m elementcml.placement"
BIAS_NETS = ("VBN", "VBP", "VBPT")

# DEF orientations, and whether each mirrors about the x and the y axis
MIRRORS = {"N": (False, False), "S": (True, True), "FN": (False, True), "FS": (True, False)}


class PlacementError(Exception):
    pass


@dataclass(frozen=True)
class Macro:
    name: str
    width: float
    height: float
    site: str
    signal: bool


@dataclass(frozen=True)
class Placed:
    name: str
    macro: Macro
    x: float
    y: float
    orient: str

    @property
    def right(self):
        return self.x + self.macro.width

    @property
    def top(self):
        return self.y + self.macro.height


def read_macros(paths):
    """Size and site of every MACRO in the LEF files."""
    macros = {}
    for path in paths:
        text = Path(path).read_text()
        for match in re.finditer(r"^MACRO\s+(\S+)(.*?)^END\s+\1\b", text, re.M | re.S):
            name, body = match.group(1), match.group(2)
            size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", body, re.M)
            site = re.search(r"^\s*SITE\s+(\S+)\s*;", body, re.M)
            if size is None:
                raise PlacementError(f"{path}: MACRO {name} has no SIZE")

            # a macro whose every pin is a supply is fill, a tap or a decap
            uses = re.findall(r"^\s*PIN\s+(\S+)(.*?)^\s*END\s+\1\b", body, re.M | re.S)
            signal = any(not re.search(r"^\s*USE\s+(POWER|GROUND)\s*;", pin_body, re.M) for _, pin_body in uses)
            macros[name] = Macro(name, float(size.group(1)), float(size.group(2)), site.group(1) if site else "", signal)
    if not macros:
        raise PlacementError("no MACRO in the LEF files")
    return macros


def section(text, name):
    match = re.search(rf"^{name}\s+(\d+)\s*;(.*?)^END\s+{name}\s*$", text, re.M | re.S)
    if match is None:
        raise PlacementError(f"the DEF has no {name} section")
    return int(match.group(1)), match.group(2)


def read_def(text, macros):
    """Units, rows, placed components and the routed bias nets of a DEF."""
    units = re.search(r"^UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text, re.M)
    if units is None:
        raise PlacementError("the DEF has no UNITS DISTANCE MICRONS")
    scale = int(units.group(1))

    rows = [(site, int(x) / scale, int(y) / scale, orient, int(count) * int(step) / scale)
            for site, x, y, orient, count, step in re.findall(
                r"^ROW\s+\S+\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+(\S+)\s+DO\s+(\d+)\s+BY\s+1\s+STEP\s+(\d+)\s+0\s*;", text, re.M)]
    if not rows:
        raise PlacementError("the DEF has no ROW")

    # placed components
    count, body = section(text, "COMPONENTS")
    entries = [entry.strip() for entry in body.split(";") if entry.strip()]
    if len(entries) != count:
        raise PlacementError(f"COMPONENTS says {count} and holds {len(entries)}")
    placed = []
    for entry in entries:
        match = re.fullmatch(r"-\s+(\S+)\s+(\S+)\s+.*\+\s+(?:PLACED|FIXED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)",
                             " ".join(entry.split()))
        if match is None:
            raise PlacementError(f"unplaced or unread component: {entry[:60]}")
        name, master, x, y, orient = match.groups()
        if master not in macros:
            raise PlacementError(f"{name}: no LEF MACRO {master}")
        if orient not in MIRRORS:
            raise PlacementError(f"{name}: orientation {orient} in no row of a row cell")
        placed.append(Placed(name, macros[master], int(x) / scale, int(y) / scale, orient))

    # routed bias nets
    _, nets = section(text, "NETS")
    routes = {}
    for net in BIAS_NETS:
        match = re.search(rf"^\s*-\s+{net}\s+(.*?);\s*$", nets, re.M | re.S)
        if match is None:
            raise PlacementError(f"the DEF has no net {net}")
        routes[net] = bias_route(match.group(1), scale)
    return rows, placed, routes


def bias_route(body, scale):
    """Cell pins, wire length by layer and vias of one routed net."""
    connections, _, routing = body.partition("+ ROUTED")
    pins = len(re.findall(r"\(\s*(?!PIN\b)\S+\s+\S+\s*\)", connections))
    length = {}
    vias = 0
    for piece in re.split(r"\bNEW\b", routing.split("+ USE")[0]):
        tokens = re.findall(r"\([^)]*\)|\S+", piece)
        if not tokens:
            continue
        layer = tokens[0]
        previous = None
        patch = False
        for token in tokens[1:]:
            # a RECT patch adds metal at the last point, no length
            if token == "RECT":
                patch = True
                continue
            if patch:
                patch = False
                continue
            if not token.startswith("("):
                vias += 1
                continue
            values = token.strip("()").split()
            if len(values) not in (2, 3):
                raise PlacementError(f"unread point {token} on {layer}")
            x = previous[0] if values[0] == "*" else int(values[0])
            y = previous[1] if values[1] == "*" else int(values[1])
            if previous is not None:
                length[layer] = length.get(layer, 0) + (abs(x - previous[0]) + abs(y - previous[1])) / scale
            previous = (x, y)
    return pins, length, vias


def close(a, b):
    return abs(a - b) < 1e-6


def neighbours(placed):
    """Row cells that touch side by side, and row cells stacked on a shared VSS rail."""
    cml = sorted((cell for cell in placed if cell.macro.site == template.SITE and not is_fill(cell)),
                 key=lambda c: (c.y, c.x))
    beside = []
    stacked = []
    for index, left in enumerate(cml):
        for right in cml[index + 1:]:
            if close(left.y, right.y) and (close(left.right, right.x) or close(right.right, left.x)):
                beside.append((left, right))
            elif close(left.top, right.y) and left.x < right.right - 1e-6 and right.x < left.right - 1e-6:
                stacked.append((left, right))
    return beside, stacked


def kit_beside(placed):
    """Kit cells that touch the side of a row cell, fill included, within its rows."""
    cml = [cell for cell in placed if cell.macro.site == template.SITE]
    kit = [cell for cell in placed if cell.macro.site != template.SITE and not is_fill(cell)]
    pairs = []
    for row_cell in cml:
        for cell in kit:
            inside = row_cell.y - 1e-6 <= cell.y and cell.top <= row_cell.top + 1e-6
            touching = close(cell.right, row_cell.x) or close(row_cell.right, cell.x)
            if inside and touching:
                pairs.append((row_cell, cell))
    return pairs


def is_fill(cell):
    return not cell.macro.signal


def flipped(first, second, axis):
    """True when exactly one of the two is mirrored about the axis (0 for x, 1 for y)."""
    return MIRRORS[first.orient][axis] != MIRRORS[second.orient][axis]


def report(def_path, lef_paths, command):
    macros = read_macros(lef_paths)
    rows, placed, routes = read_def(Path(def_path).read_text(), macros)

    # core and utilisation from the rows
    left = min(x for _, x, _, _, _ in rows)
    right = max(x + width for _, x, _, _, width in rows)
    bottom = min(y for _, _, y, _, _ in rows)
    top = max(y + (template.HEIGHT if site == template.SITE else template.ROW_HEIGHT)
              for site, _, y, _, _ in rows)
    core = (right - left) * (top - bottom)
    logic = [cell for cell in placed if not is_fill(cell)]
    used = sum(cell.macro.width * cell.macro.height for cell in logic)
    cml = [cell for cell in logic if cell.macro.site == template.SITE]
    kit = [cell for cell in logic if cell.macro.site != template.SITE]
    fills = {}
    for cell in placed:
        if is_fill(cell):
            fills[cell.macro.name] = fills.get(cell.macro.name, 0) + 1

    beside, stacked = neighbours(placed)
    mirrored_y = [(a, b) for a, b in beside if flipped(a, b, 1)]
    mirrored_x = [(a, b) for a, b in stacked if flipped(a, b, 0)]
    lines = [
        f"Placement of {Path(def_path).name}, written by {command}",
        "",
        f"core {right - left:.2f} by {top - bottom:.2f} um ({core:.1f} um2), "
        f"{sum(1 for row in rows if row[0] == template.SITE)} {template.SITE} rows",
        f"cells {len(cml)} CML and {len(kit)} kit, {used:.1f} um2, utilisation {100 * used / core:.1f} %",
        "fill " + ", ".join(f"{count} {name}" for name, count in sorted(fills.items())),
        "",
        "row cells",
    ]
    lines += [f"  {cell.name:<12} {cell.macro.name:<18} x {cell.x:7.2f}  y {cell.y:6.2f}  {cell.orient}"
              for cell in sorted(cml, key=lambda c: (c.y, c.x))]
    lines += ["", f"side by side, {len(beside)} pairs, {len(mirrored_y)} with one mirrored about y"]
    lines += [f"  {a.name} {a.orient} | {b.name} {b.orient}" for a, b in beside]
    lines += ["", f"stacked on a shared VSS rail, {len(stacked)} pairs, {len(mirrored_x)} with one mirrored about x"]
    lines += [f"  {a.name} {a.orient} under {b.name} {b.orient}" for a, b in stacked]
    pairs = kit_beside(placed)
    lines += ["", f"kit cells beside a row cell, {len(pairs)}"]
    lines += [f"  {a.name} {a.orient} | {b.name} ({b.macro.name}) {b.orient}" for a, b in pairs]
    lines += ["", "bias nets"]
    for net, (pins, length, vias) in routes.items():
        wires = ", ".join(f"{layer} {value:.2f} um" for layer, value in sorted(length.items())) or "no wire"
        lines.append(f"  {net}: {pins} cell pins, {wires}, {vias} vias")

    if not mirrored_x:
        raise PlacementError("no row cell sits on a shared VSS rail under one mirrored about x")
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog=DEFAULT_COMMAND)
    parser.add_argument("--def", dest="def_path", type=Path, default=REPOSITORY / "build" / "block" / "6_final.def")
    parser.add_argument("--lef", type=Path, nargs="+", required=True)
    parser.add_argument("--out", type=Path, default=REPOSITORY / "build" / "block" / "placement.rpt")
    parser.add_argument("--command", default=DEFAULT_COMMAND)
    options = parser.parse_args(arguments)

    try:
        for path in [options.def_path, *options.lef]:
            if not path.is_file():
                raise PlacementError(f"no file {path}")
        text = report(options.def_path, options.lef, options.command)
    except PlacementError as error:
        print(f"FAIL: {error}", file=sys.stderr)
        return 1
    options.out.parent.mkdir(parents=True, exist_ok=True)
    options.out.write_text(text)
    print(text, end="")
    print(f"wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
