"""CML_TAPFILL layout

One site of rails, substrate and well taps, NWell and pSD, with no Metal3.
The flow places it after detailed routing, so it must not carry bias tracks
that would land on the router's wires in a gap.
"""

from elementcml import template

NAME = "CML_TAPFILL"
SITES = 1
PINS = {"VDD": "INOUT", "VSS": "INOUT"}


def build(layout):
    cell = layout.create_cell(NAME)
    template.draw_frame(cell, SITES * template.SITE_WIDTH)
    return cell
