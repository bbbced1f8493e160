"""Library cells"""

from elementcml.cells import buf, tapfill

CELLS = {module.NAME: module for module in (buf, tapfill)}
