"""Library characterisation at the locked corners"""

import argparse
import json
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

from elementcml.characterise import arcs, bias_bench, fixture, schematic
from elementcml.characterise.schematic import CharacterisationError

REPOSITORY = schematic.REPOSITORY
COMMAND = "python -m elementcml.characterise.library"
NETLISTS = REPOSITORY / "build" / "extracted"
RUNS = REPOSITORY / "build" / "characterise"

BUFFER = "CML_BUF_X1"
FILL = "CML_TAPFILL"
BIAS = "CML_BIAS"

BIAS_FIGURES = ("vbn", "vbp", "vbpt", "bias_vdd", "static_a1", "static_a0")
FILL_FIGURES = ("vdd", "idd")

# the fixture must hold VBPT at VDD within this until a VBPT diode exists
VBPT_TOLERANCE = 1e-3


@dataclass(frozen=True)
class Job:
    corner: schematic.Corner
    kind: str
    folder: Path
    point: arcs.Point | None = None
    bias: arcs.Bias | None = None


# decks

def header(cells):
    lines = ["* The runner writes corner.inc (model corners, .temp, vdd) and the",
             "* extracted netlist, and copies fixture.sp beside this deck.",
             ".include corner.inc"]
    lines += [f".include {cell}.spice" for cell in cells]
    return lines + [".include fixture.sp", ""]


def corner_include(corner):
    return schematic.corner_include(corner) + f".param vdd={corner.vdd:g}\n"


def read_netlist(folder, cell, extract="make extract"):
    """The extracted netlist FOLDER/CELL.spice, which EXTRACT writes."""
    path = Path(folder) / f"{cell}.spice"
    if not path.is_file():
        raise CharacterisationError(f"{path} is missing: run `{extract}` first")
    text = path.read_text()
    if not re.search(rf"^\.subckt\s+{re.escape(cell)}\s", text, re.IGNORECASE | re.MULTILINE):
        raise CharacterisationError(f"{path} holds no subcircuit {cell}")
    return text


# runs

def run_bias(job, netlists, levels):
    """Bias voltages of the fixture, and the cell's static power in both states."""
    title = f"Bias fixture operating point at {job.corner.name}, written by `{COMMAND}`"
    deck = arcs.bias_deck(title, header([BUFFER]), fixture.INSTANCE, levels)
    _, stdout, _ = schematic.run_text("bias.sp", deck, job.corner, corner_include(job.corner), job.folder,
                                      netlists[BUFFER])
    check_temperature(stdout, job.corner)
    figures = schematic.parse_figures(stdout, BIAS_FIGURES)
    if not math.isclose(figures["bias_vdd"], job.corner.vdd, abs_tol=1e-6):
        raise CharacterisationError(f"{job.corner.name}: the bias ran at {figures['bias_vdd']} V")
    if abs(figures["vbpt"] - job.corner.vdd) > VBPT_TOLERANCE:
        raise CharacterisationError(f"{job.corner.name}: VBPT is {figures['vbpt']} V where the fixture holds VDD")
    for state in ("static_a1", "static_a0"):
        if figures[state] <= 0:
            raise CharacterisationError(f"{job.corner.name}: the cell's {state} is {figures[state]} W")
    bias = arcs.Bias(figures["vbn"], figures["vbp"], figures["vbpt"])
    return bias, {"a1": figures["static_a1"], "a0": figures["static_a0"]}


def run_arc(job, netlists, levels):
    point = job.point
    title = (f"{BUFFER} arcs at {job.corner.name}, slew {1e12 * point.slew:g} ps, "
             f"load {1e15 * point.load:g} fF, written by `{COMMAND}`")
    deck = arcs.arc_deck(title, header([BUFFER]), point, job.bias, levels)
    folder, stdout, _ = schematic.run_text("arcs.sp", deck, job.corner, corner_include(job.corner), job.folder,
                                           netlists[BUFFER])
    check_temperature(stdout, job.corner)
    figures = arcs.read_run(folder / arcs.DATA, point)
    if not math.isclose(figures.vdd, job.corner.vdd, abs_tol=1e-6):
        raise CharacterisationError(f"{job.corner.name}: the cell ran at VDD {figures.vdd} V")
    return figures


def fill_deck(title):
    return "\n".join([
        title,
        "",
        *header([FILL]),
        "* supply",
        "Vsupply vdd 0 {vdd}",
        "Xcell vdd 0 CML_TAPFILL",
        "",
        ".control",
        "op",
        "let vdd = v(vdd)",
        "let idd = -i(vsupply)",
        "print vdd idd",
        ".endc",
        "",
        ".end",
        "",
    ])


def run_fill(job, netlists):
    title = f"{FILL} supply current at {job.corner.name}, written by `{COMMAND}`"
    _, stdout, _ = schematic.run_text("fill.sp", fill_deck(title), job.corner, corner_include(job.corner),
                                      job.folder, netlists[FILL], f"{FILL}.spice")
    check_temperature(stdout, job.corner)
    figures = schematic.parse_figures(stdout, FILL_FIGURES)
    return figures["vdd"] * figures["idd"]


def run_source(job, netlists):
    """Static power of CML_BIAS from VDD, besides IREF, at its operating point."""
    folder = Path(job.folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "corner.inc"
    header.write_text(corner_include(job.corner))
    netlist = folder / f"{BIAS}.spice"
    netlist.write_text(netlists[BIAS])
    figures = bias_bench.replica(folder, header, netlists[BIAS], netlist)
    return job.corner.vdd * 1e-6 * figures["current_ua"]


def check_temperature(stdout, corner):
    temperature = schematic.parse_temperature(stdout)
    if not math.isclose(temperature, corner.temperature, abs_tol=1e-6):
        raise CharacterisationError(f"{corner.name}: ngspice ran at {temperature} C, not {corner.temperature} C")


# pool

def workers():
    return max(1, len(os.sched_getaffinity(0)))


def run_pool(function, jobs, count):
    """FUNCTION over JOBS on COUNT threads, each running its own ngspice; the first failure stops all."""
    if not jobs:
        return []
    with ThreadPoolExecutor(max_workers=count) as pool:
        futures = [pool.submit(function, job) for job in jobs]
        results = []
        for job, future in zip(jobs, futures):
            try:
                results.append(future.result())
            except CharacterisationError as error:
                for other in futures:
                    other.cancel()
                raise CharacterisationError(f"{job.corner.name} {job.kind} in {job.folder}: {error}") from None
    return results


# tables

def grid(values, rows, columns):
    """VALUES in job order as a table of ROWS (slews) by COLUMNS (loads)."""
    if len(values) != len(rows) * len(columns):
        raise CharacterisationError(f"{len(values)} results for a {len(rows)} by {len(columns)} table")
    return [list(values[r * len(columns):(r + 1) * len(columns)]) for r in range(len(rows))]


def worst_edge(rise, fall):
    """Greatest delay of two tables, with its edge and grid position."""
    best = None
    for edge, table in (("rise", rise), ("fall", fall)):
        for r, row in enumerate(table):
            for c, value in enumerate(row):
                if not math.isfinite(value):
                    raise CharacterisationError(f"{edge} table holds {value} at row {r}, column {c}")
                if best is None or value > best[0]:
                    best = (value, edge, r, c)
    if best is None:
        raise CharacterisationError("no delays to compare")
    return best


def corner_data(corner, bias, statics, results, fill_power, source_power, levels):
    swing = levels.zero_below_vdd - levels.one_below_vdd
    rows, columns = arcs.SLEWS, arcs.LOADS

    def table(edge, field):
        return grid([getattr(getattr(r, edge), field) for r in results], rows, columns)

    capacitance = {}
    for pin, field in (("A_P", "charge_p"), ("A_N", "charge_n")):
        capacitance[pin] = {
            edge: [arcs.input_capacitance(getattr(getattr(r, edge), field), swing) for r in results]
            for edge in ("rise", "fall")
        }
    return {
        "corner": asdict(corner),
        "bias": asdict(bias),
        "slews_s": list(rows),
        "loads_f": list(columns),
        "cells": {
            BUFFER: {
                "delay_rise": table("rise", "delay"),
                "delay_fall": table("fall", "delay"),
                "slew_rise": table("rise", "slew"),
                "slew_fall": table("fall", "slew"),
                "energy_rise": table("rise", "energy"),
                "energy_fall": table("fall", "energy"),
                "supply_energy_rise": table("rise", "supply_energy"),
                "supply_energy_fall": table("fall", "supply_energy"),
                "swing_rise": table("rise", "swing"),
                "swing_fall": table("fall", "swing"),
                "capacitance": capacitance,
                "leakage_a0": statics["a0"],
                "leakage_a1": statics["a1"],
            },
            FILL: {"leakage": fill_power},
            BIAS: {"leakage": source_power},
        },
    }


# command

def characterise(corners, netlists, levels, root, count):
    started = time.monotonic()
    runs = 0

    # bias of each corner first, for the ideal sources of its transients
    bias_jobs = [Job(corner, "bias", root / corner.name / "bias") for corner in corners]
    operating_points = run_pool(lambda job: run_bias(job, netlists, levels), bias_jobs, count)
    biases = [bias for bias, _ in operating_points]
    runs += len(bias_jobs)
    for job, bias in zip(bias_jobs, biases):
        print(f"{job.corner.name}: VBN {bias.vbn:.4f} V, VBP {bias.vbp:.4f} V, VBPT {bias.vbpt:.4f} V", flush=True)

    # every arc point and the fill of both corners in one pool
    arc_jobs = []
    for corner, bias in zip(corners, biases):
        for s, slew in enumerate(arcs.SLEWS):
            for l, load in enumerate(arcs.LOADS):
                arc_jobs.append(Job(corner, "arcs", root / corner.name / f"arcs_s{s}_l{l}",
                                    arcs.Point(slew, load), bias))
    fill_jobs = [Job(corner, "fill", root / corner.name / "fill") for corner in corners]
    source_jobs = [Job(corner, "source", root / corner.name / "source") for corner in corners]

    def run(job):
        if job.kind == "fill":
            return run_fill(job, netlists)
        if job.kind == "source":
            return run_source(job, netlists)
        return run_arc(job, netlists, levels)

    results = run_pool(run, arc_jobs + fill_jobs + source_jobs, count)
    runs += len(arc_jobs) + len(fill_jobs) + len(source_jobs)

    data = {}
    per_corner = len(arcs.SLEWS) * len(arcs.LOADS)
    for n, (corner, (bias, statics)) in enumerate(zip(corners, operating_points)):
        corner_results = results[n * per_corner:(n + 1) * per_corner]
        fill_power = results[len(arc_jobs) + n]
        source_power = results[len(arc_jobs) + len(fill_jobs) + n]
        data[corner.name] = corner_data(corner, bias, statics, corner_results, fill_power, source_power, levels)
        cell = data[corner.name]["cells"][BUFFER]
        value, edge, r, c = worst_edge(cell["delay_rise"], cell["delay_fall"])
        print(f"{corner.name}: greatest delay {1e12 * value:.1f} ps ({edge}) at slew "
              f"{1e12 * arcs.SLEWS[r]:g} ps, load {1e15 * arcs.LOADS[c]:g} fF", flush=True)
    return data, runs, time.monotonic() - started


def main(arguments=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--netlists", type=Path, default=NETLISTS)
    parser.add_argument("--out", type=Path, default=RUNS)
    parser.add_argument("--workers", type=int, default=workers())
    options = parser.parse_args(arguments)

    limits = schematic.LIMITS.read_text()
    corners = list(schematic.read_corners(limits).values())
    levels = schematic.read_levels(limits, pins=("A_P", "A_N"))
    netlists = {cell: read_netlist(options.netlists, cell) for cell in (BUFFER, FILL, BIAS)}

    print(f"characterising {BUFFER}, {FILL} and {BIAS} at {', '.join(c.name for c in corners)} "
          f"on {options.workers} workers", flush=True)
    data, runs, seconds = characterise(corners, netlists, levels, options.out, options.workers)
    for name, corner_data_ in data.items():
        path = options.out / f"{name}.json"
        path.write_text(json.dumps(corner_data_, indent=1) + "\n")
        print(f"wrote {path}")
    summary = f"ngspice runs: {runs}\ncharacterisation time: {seconds:.1f} s on {options.workers} workers\n"
    (options.out / "summary.txt").write_text(summary)
    print(summary, end="")
    return 0


if __name__ == "__main__":
    sys.exit(schematic.run_command(main))
