"""elementcml: MOS current-mode logic cells for IHP SG13G2"""

from elementcml.primitives import library

library()
