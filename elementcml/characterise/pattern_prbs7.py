"""CML_BUF_X1 PRBS7 release data"""

import argparse
import sys
import textwrap
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from elementcml.characterise import library, pattern, schematic
from elementcml.characterise.schematic import CharacterisationError

REPOSITORY = schematic.REPOSITORY
CONFIGURATION = REPOSITORY / "signoff" / "elementcml.toml"
EXTRACTED = REPOSITORY / "build" / "extracted" / "CML_BUF_X1.spice"
REPORT = REPOSITORY / "doc" / "reports" / "pattern_prbs7.rst"
RUNS = REPOSITORY / "build" / "release-data"
COMMAND = "make release-data"

RATES = (1e9, 2e9)
CORNERS = ("tt", "ss")
ORDER = 7

# spec rows of the pattern bench and the figure each one bounds
ROWS = {"pattern_ddj": "ddj_ps", "pattern_high0": "high0_mv", "pattern_low1": "low1_mv"}


@dataclass(frozen=True)
class Case:
    corner: schematic.Corner
    rate: float

    @property
    def name(self):
        return f"prbs7_{self.rate / 1e9:g}g_{self.corner.name}"

    def stimulus(self):
        return pattern.cyclic(pattern.prbs7(), ORDER, 1.0 / self.rate)


@dataclass(frozen=True)
class Outcome:
    case: Case
    measurement: pattern.Measurement
    folder: Path

    def edge_delays(self, rising):
        bits = self.case.stimulus().bits
        return [delay for k, delay in self.measurement.delays if bits[k] == rising]

    @property
    def figures(self):
        measurement = self.measurement
        return {"ddj_ps": 1e12 * measurement.ddj, "high0_mv": 1e3 * measurement.high0,
                "low1_mv": 1e3 * measurement.low1}


# limits

def read_bounds(configuration_text):
    """Minimum and maximum of each pattern figure from the bench's spec rows."""
    bounds = {}
    for spec in tomllib.loads(configuration_text).get("spec", []):
        if spec.get("name") in ROWS:
            if spec.get("figure") != f"pattern.{ROWS[spec['name']]}":
                raise CharacterisationError(f"spec row {spec['name']} does not bound pattern.{ROWS[spec['name']]}")
            bounds[ROWS[spec["name"]]] = (spec.get("min"), spec.get("max"))
    missing = sorted(set(ROWS.values()) - set(bounds))
    if missing:
        raise CharacterisationError(f"no spec row bounds {', '.join(missing)}")
    return bounds


def verdict(value, bounds):
    low, high = bounds
    if low is not None and value < low:
        return "miss"
    if high is not None and value > high:
        return "miss"
    return "meets"


# runs

def run_case(case, netlist, root):
    title = (f"CML_BUF_X1 PRBS7 at {case.rate / 1e9:g} Gb/s into FO{pattern.FANOUT}, "
             "written by python -m elementcml.characterise.pattern_prbs7")
    folder = Path(root) / case.name
    measurement = pattern.run(title, case.stimulus(), case.corner, netlist, folder, pattern.input_levels())
    write_eye(folder, case.stimulus())
    return Outcome(case, measurement, folder)


def write_eye(folder, stimulus):
    """Differential output of every measured bit over two unit intervals, for eye diagrams."""
    wave = pattern.read_waveform((folder / pattern.DATA).read_text())
    interval = stimulus.unit_interval
    differential = wave["v(y_p)"] - wave["v(y_n)"]
    lines = ["bit,time_ps,differential_mv"]
    for k in range(stimulus.lead, len(stimulus.bits) - 1):
        inside = (wave["time"] >= k * interval) & (wave["time"] <= (k + 2) * interval)
        for time, value in zip(wave["time"][inside], differential[inside]):
            lines.append(f"{k},{1e12 * (time - k * interval):.3f},{1e3 * value:.3f}")
    (folder / "eye.csv").write_text("\n".join(lines) + "\n")


# report

def render_report(outcomes, bounds, netlist_name, command):
    title = "PRBS7 on CML_BUF_X1"
    rows = []
    for outcome in outcomes:
        figures = outcome.figures
        rows.append([
            outcome.case.corner.name,
            f"{outcome.case.rate / 1e9:g}",
            *(f"{figures[name]:.2f} ({verdict(figures[name], bounds[name])})" for name in ROWS.values()),
            f"``{outcome.folder.relative_to(REPOSITORY)}``",
        ])
    edge_rows = [
        [outcome.case.corner.name, f"{outcome.case.rate / 1e9:g}",
         *(f"{1e12 * min(delays):.2f} to {1e12 * max(delays):.2f}"
           for delays in (outcome.edge_delays(1), outcome.edge_delays(0)))]
        for outcome in outcomes
    ]
    limits = ", ".join(
        f"{name} at least {low:g}" if low is not None else f"{name} at most {high:g}"
        for name, (low, high) in bounds.items()
    )
    paragraphs = [
        f"This report is written by ``{command}`` on the netlist ``{netlist_name}``. Run it again after "
        "you change the cell, the fixture or the bench.",
        "The bench is signoff's ``pattern`` bench with PRBS7 (x^7 + x^6 + 1, 127 bits) in place of its de "
        "Bruijn sequence. A CML_BUF_X1 drives four CML_BUF_X1 loads, biased by ``benches/fixture.sp`` on a "
        "supply of its own. The input is driven from ideal sources at the weakest legal levels with "
        f"{1e12 * pattern.EDGE:g} ps edges, after a lead-in of the last {ORDER} bits of the sequence. The "
        "runner includes the kit's models by corner (mos, res and temperature).",
        "The delay of every edge is taken from the input pair's zero crossing to the output pair's zero "
        "crossing, and the data-dependent jitter (DDJ) is its peak-to-peak spread. The levels are read at "
        "the end of every bit, where the next input edge starts, and are given in mV below VDD.",
    ]
    lines = [title, "=" * len(title), ""]
    for paragraph in paragraphs[:1]:
        lines += textwrap.wrap(paragraph, 100) + [""]
    lines += ["Testbench", "---------", ""]
    for paragraph in paragraphs[1:]:
        lines += textwrap.wrap(paragraph, 100) + [""]
    lines += ["Results", "-------", ""]
    lines += textwrap.wrap(f"The limits are those of the spec rows of the de Bruijn bench ({limits}).", 100)
    lines += [
        "",
        schematic.rst_table(["Corner", "Rate (Gb/s)", "DDJ (ps)", "Highest 0 (mV)", "Lowest 1 (mV)", "Run"], rows),
        "",
    ]
    lines += textwrap.wrap(
        "The DDJ holds both the spread of each edge over the sequence and the offset between rising and "
        "falling edges (A_P rising or falling), which the table separates.", 100)
    lines += [
        "",
        schematic.rst_table(["Corner", "Rate (Gb/s)", "Rising edges (ps)", "Falling edges (ps)"], edge_rows),
        "",
    ]
    lines += textwrap.wrap(
        "Each run folder keeps ``pattern.txt`` (the waveforms) and ``eye.csv`` (the differential output of "
        "every bit over two unit intervals), from which the datasheet's eye diagrams are drawn.", 100)
    lines.append("")
    return "\n".join(lines)


def main(arguments):
    parser = argparse.ArgumentParser(prog="python -m elementcml.characterise.pattern_prbs7")
    parser.add_argument("--netlist", type=Path, default=EXTRACTED, help="extracted CML_BUF_X1 netlist")
    parser.add_argument("--schematic", action="store_true", help="run the CDL instead of an extracted netlist")
    options = parser.parse_args(arguments)

    if options.schematic:
        netlist, netlist_name = schematic.cdl_to_ngspice(schematic.CDL.read_text()), "cells/CML_BUF_X1.cdl"
    else:
        path = options.netlist.resolve()
        if not path.is_file():
            raise CharacterisationError(f"{path} is missing: run make extract first")
        netlist = path.read_text()
        netlist_name = str(path.relative_to(REPOSITORY) if path.is_relative_to(REPOSITORY) else path)

    bounds = read_bounds(CONFIGURATION.read_text())
    corners = schematic.read_corners(schematic.LIMITS.read_text())
    cases = [Case(corners[name], rate) for rate in RATES for name in CORNERS]

    # one ngspice run on each worker
    print(f"running {len(cases)} cases on {netlist_name} in {RUNS.relative_to(REPOSITORY)}", flush=True)
    with ProcessPoolExecutor(max_workers=min(len(cases), library.workers())) as pool:
        futures = [pool.submit(run_case, case, netlist, RUNS) for case in cases]
        outcomes = []
        for future in futures:
            outcome = future.result()
            figures = outcome.figures
            print(f"{outcome.case.name}: " + ", ".join(
                f"{name} {value:.2f} ({verdict(value, bounds[name])})" for name, value in figures.items()), flush=True)
            outcomes.append(outcome)

    command = COMMAND if not arguments else f"python -m elementcml.characterise.pattern_prbs7 {' '.join(arguments)}"
    REPORT.write_text(render_report(outcomes, bounds, netlist_name, command))
    print(f"wrote {REPORT.relative_to(REPOSITORY)}")
    return 0


if __name__ == "__main__":
    sys.exit(schematic.run_command(main, sys.argv[1:]))
