"""Kit LVS deck runner"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from elementcml.cells import CELLS

REPOSITORY = Path(__file__).resolve().parents[1]
CDL_FOLDER = REPOSITORY / "cells"
DECK = Path("ihp-sg13g2") / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"
PDK = "ihp-sg13g2"

MATCH_LINE = "Congratulations! Netlists match."
MISMATCH_LINE = "ERROR : Netlists don't match"
DEVICE_LINE = re.compile(r"^\s*M\S*\s", re.IGNORECASE)


class KitLvsError(RuntimeError):
    pass


@dataclass(frozen=True)
class Run:
    cell: str
    outcome: str
    seconds: float
    folder: Path


# log and netlist reading

def outcome(log_text):
    """'match' or 'mismatch' from the text of the deck's CELL.log."""
    lines = log_text.splitlines()
    matched = any(MATCH_LINE in line for line in lines)
    mismatched = any(MISMATCH_LINE in line for line in lines)
    if matched and mismatched:
        raise KitLvsError("the log reports both a match and a mismatch")
    if matched:
        return "match"
    if mismatched:
        return "mismatch"
    raise KitLvsError("the log has no outcome line")


def read_outcome(log_path):
    log_path = Path(log_path)
    if not log_path.is_file():
        raise KitLvsError(f"no log {log_path}")
    try:
        return outcome(log_path.read_text(errors="replace"))
    except KitLvsError as error:
        raise KitLvsError(f"{error} ({log_path})") from None


def has_devices(cdl_text):
    """True when the CDL holds at least one M line."""
    return any(DEVICE_LINE.match(line) for line in cdl_text.splitlines())


# environment

def deck_command():
    """The kit's Python and LVS script, checked to exist."""
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise KitLvsError("PYTHON_EXE is not set")
    if not (Path(python).is_file() and os.access(python, os.X_OK)):
        raise KitLvsError(f"PYTHON_EXE is not an executable file ({python})")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitLvsError("PDK_ROOT is not set")
    if not Path(pdk_root).is_dir():
        raise KitLvsError(f"PDK_ROOT is not a folder ({pdk_root})")
    script = Path(pdk_root) / DECK
    if not script.is_file():
        raise KitLvsError(f"the kit's LVS script is missing under PDK_ROOT ({DECK})")
    return python, pdk_root, script


# one cell

def run_cell(cell, gds_folder, out_folder, cdl_folder=CDL_FOLDER):
    python, pdk_root, script = deck_command()
    gds = Path(gds_folder).resolve() / f"{cell}.gds"
    cdl = Path(cdl_folder).resolve() / f"{cell}.cdl"
    for path in (gds, cdl):
        if not path.is_file():
            raise KitLvsError(f"{cell}: missing {path}")

    # lay out the run folder afresh
    folder = Path(out_folder).resolve() / cell
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # run the deck
    command = [
        python,
        str(script),
        f"--layout={gds}",
        f"--netlist={cdl}",
        f"--run_dir={folder}",
        f"--topcell={cell}",
        "--run_mode=deep",
    ]
    environment = dict(os.environ, PDK=PDK, PDK_ROOT=pdk_root)
    start = time.monotonic()
    process = subprocess.run(
        command,
        cwd=folder,
        env=environment,
        capture_output=True,
        text=True,
        stdin=subprocess.DEVNULL,
    )
    seconds = time.monotonic() - start
    (folder / "deck.out").write_text(process.stdout)
    (folder / "deck.err").write_text(process.stderr)
    if process.returncode != 0:
        raise KitLvsError(f"{cell}: the deck exited with {process.returncode}, see {folder}")

    return Run(cell, read_outcome(folder / f"{cell}.log"), seconds, folder)


# cell selection

def select(names, cdl_folder=CDL_FOLDER):
    """Cells to run and the cells left out, each with its reason."""
    chosen, left_out = [], []
    for name in names:
        cdl = Path(cdl_folder) / f"{name}.cdl"
        if not cdl.is_file():
            left_out.append((name, f"no schematic {cdl.name}"))
        elif not has_devices(cdl.read_text()):
            left_out.append((name, f"{cdl.name} has no M line, so the deck would extract an empty netlist that never matches"))
        else:
            chosen.append(name)
    return chosen, left_out


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m elementcml.kit_lvs", description="Run the kit's KLayout LVS deck on the cells.")
    parser.add_argument("--gds", default="build/gds", help="directory holding CELL.gds files")
    parser.add_argument("--out", default="build/kit_lvs", help="directory for the run folders")
    parser.add_argument("cells", nargs="*", help="cells to check, every cell with devices when none")
    options = parser.parse_args(arguments)

    unknown = [name for name in options.cells if name not in CELLS]
    if unknown:
        print(f"error: unknown cells {' '.join(unknown)}", file=sys.stderr)
        return 2

    try:
        deck_command()
    except KitLvsError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # choose the cells
    chosen, left_out = select(options.cells or list(CELLS))
    for name, reason in left_out:
        print(f"left out {name}: {reason}")
    if options.cells and left_out:
        print("error: a named cell cannot be checked by the kit's deck", file=sys.stderr)
        return 1
    if not chosen:
        print("error: no cell to check", file=sys.stderr)
        return 1

    # run the deck on each cell
    failures = 0
    for name in chosen:
        print(f"running the kit's LVS deck on {name}", flush=True)
        try:
            run = run_cell(name, options.gds, options.out)
        except KitLvsError as error:
            print(f"{name}: error: {error}", flush=True)
            failures += 1
            continue
        print(f"{name}: {run.outcome} in {run.seconds:.1f} s, see {run.folder}", flush=True)
        if run.outcome != "match":
            failures += 1

    if failures:
        print(f"{failures} of {len(chosen)} cells failed the kit's LVS")
        return 1
    print(f"{len(chosen)} of {len(chosen)} cells match")
    return 0


if __name__ == "__main__":
    sys.exit(main())
