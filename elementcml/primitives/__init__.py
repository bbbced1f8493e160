"""elementcml PCell library"""

import klayout.db as db

from elementcml.primitives.group import Mirror, MirrorGeometry, Pair, PairGeometry, Tail, TailGeometry
from elementcml.primitives.mos import Mos, MosGeometry
from elementcml.primitives.resistor import Resistor, ResistorGeometry
from elementcml.primitives.via_stack import Via, ViaStack

LIBRARY = "elementcml"


class ElementcmlLibrary(db.Library):

    def __init__(self):
        self.description = "MOS current-mode logic primitives for SG13G2"
        self.layout().register_pcell("mos", Mos())
        self.layout().register_pcell("via_stack", Via())
        self.layout().register_pcell("resistor", Resistor())
        self.layout().register_pcell("pair", Pair())
        self.layout().register_pcell("mirror", Mirror())
        self.layout().register_pcell("tail", Tail())
        self.register(LIBRARY)


def library():
    """The registered library, registering it on first use."""
    found = db.Library.library_by_name(LIBRARY)
    return found if found is not None else ElementcmlLibrary()
