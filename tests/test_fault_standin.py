"""Tail contact fault stand-in"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb

from elementcml import kit_lvs
from elementcml.build import write_gds
from elementcml.tech import LAYERS

REPOSITORY = Path(__file__).resolve().parents[1]
SOURCES = ("elementcml", "cells", "tests/faults")
PATCH = Path("tests") / "faults" / "tail_contact_removed.patch"
CELL = "CML_BUF_X1"
REMOVED_CONTACTS = 6


def tracked_files():
    process = subprocess.run(
        ["git", "-C", str(REPOSITORY), "ls-files", "-z", "--", *SOURCES],
        capture_output=True,
        text=True,
        check=True,
    )
    return [Path(name) for name in process.stdout.split("\0") if name]


def copy_sources(destination):
    files = tracked_files()
    assert PATCH in files, f"{PATCH} is not tracked"
    for name in files:
        target = destination / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(REPOSITORY / name, target)
    return files


def contact_count(gds):
    layout = kdb.Layout()
    layout.read(str(gds))
    layer = layout.find_layer(*LAYERS["Cont"])
    assert layer is not None, f"no Cont layer in {gds}"
    top = layout.cell(CELL)
    assert top is not None, f"no cell {CELL} in {gds}"
    return sum(1 for _ in top.begin_shapes_rec(layer))


def test_tail_contact_removed(tmp_path):
    copy = tmp_path / "project"

    # copy the tracked sources
    files = copy_sources(copy)
    print(f"copied {len(files)} tracked files to {copy}")

    # draw the clean cell
    clean_gds = write_gds(CELL, tmp_path / "clean")
    clean_contacts = contact_count(clean_gds)
    print(f"clean {CELL}: {clean_contacts} Cont shapes")

    # apply the fault
    process = subprocess.run(
        ["patch", "-p1", "--batch", "--forward", "--fuzz=0", "-i", str(PATCH)],
        cwd=copy,
        capture_output=True,
        text=True,
        stdin=subprocess.DEVNULL,
    )
    print(process.stdout.strip())
    assert process.returncode == 0, f"the patch does not apply cleanly:\n{process.stdout}{process.stderr}"
    assert not list(copy.rglob("*.rej")), "the patch left rejects"

    # rebuild the cell with the copy's own code
    environment = dict(os.environ, PYTHONPATH=str(copy))
    process = subprocess.run(
        [sys.executable, "-m", "elementcml.build", "--out", "build/gds", CELL],
        cwd=copy,
        env=environment,
        capture_output=True,
        text=True,
        stdin=subprocess.DEVNULL,
    )
    print(process.stdout.strip())
    assert process.returncode == 0, f"the build of the faulty copy failed:\n{process.stderr}"
    faulty_gds = copy / "build" / "gds" / f"{CELL}.gds"
    assert faulty_gds.is_file()

    # check that the tail source lost its contacts
    faulty_contacts = contact_count(faulty_gds)
    print(f"faulty {CELL}: {faulty_contacts} Cont shapes")
    assert clean_contacts - faulty_contacts == REMOVED_CONTACTS

    # run the kit's deck on both
    print(f"running the kit's LVS deck on the clean {CELL}", flush=True)
    clean = kit_lvs.run_cell(CELL, clean_gds.parent, tmp_path / "runs" / "clean", copy / "cells")
    print(f"clean {CELL}: {clean.outcome} in {clean.seconds:.1f} s")
    print(f"running the kit's LVS deck on the faulty {CELL}", flush=True)
    faulty = kit_lvs.run_cell(CELL, faulty_gds.parent, tmp_path / "runs" / "faulty", copy / "cells")
    print(f"faulty {CELL}: {faulty.outcome} in {faulty.seconds:.1f} s")
    assert clean.outcome == "match"
    assert faulty.outcome == "mismatch"
