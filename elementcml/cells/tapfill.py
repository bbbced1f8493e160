"""CML_TAPFILL layout"""

from elementcml import template

NAME = "CML_TAPFILL"
SITES = 1
PINS = {"VDD": "INOUT", "VSS": "INOUT"}
PSD_BANDS = template.PSD_PMOS


def build(layout):
    cell = layout.create_cell(NAME)
    template.draw_frame(cell, SITES * template.SITE_WIDTH)
    return cell
