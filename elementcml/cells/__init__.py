"""Library cells"""

from elementcml.cells import bias, buf, tapfill

CELLS = {module.NAME: module for module in (buf, tapfill, bias)}
