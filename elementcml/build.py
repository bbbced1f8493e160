"""Draw the library cells to GDS"""

import argparse
import pathlib
import sys

import klayout.db as db

import elementcml
from elementcml import tech, template
from elementcml.cells import CELLS


def draw(name):
    """A fresh layout holding the named cell, flattened, and the cell."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = CELLS[name].build(layout)
    cell.flatten(True)
    template.check_cell(cell, bias="VBN" in CELLS[name].PINS, psd_bands=CELLS[name].PSD_BANDS)
    return layout, cell


def save(layout, cell, folder):
    """Write cell alone to FOLDER/CELL.gds, without KLayout's PCell context."""
    path = pathlib.Path(folder) / f"{cell.name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    options.add_cell(cell.cell_index())
    layout.write(str(path), options)
    return path


def write_gds(name, folder):
    layout, cell = draw(name)
    return save(layout, cell, folder)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("cells", nargs="*", help="cells to draw, every cell when none")
    args = parser.parse_args(argv)
    names = args.cells or list(CELLS)
    for name in names:
        if name not in CELLS:
            print(f"unknown cell {name}", file=sys.stderr)
            return 2
        path = write_gds(name, args.out)
        print(f"drew {name} to {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
