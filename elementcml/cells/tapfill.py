"""CML_TAPFILL layout"""

from elementcml import template

NAME = "CML_TAPFILL"
SITES = 1
PINS = {"VDD": "INOUT", "VSS": "INOUT"}


def build(layout):
    cell = layout.create_cell(NAME)
    template.draw_frame(cell, SITES * template.SITE_WIDTH)
    return cell
