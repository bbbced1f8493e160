"""CML_BUF_X1 layout tests"""

import klayout.db as kdb
import pytest

import elementcml  # registers the KLayout library
from elementcml import build, tech, template
from elementcml.cells import buf

# layers drawn by the cell, its PCells and its frame
LAYERS = ("Activ", "GatPoly", "Cont", "nSD", "pSD", "NWell", "SalBlock", "EXTBlock", "PolyRes",
          "Metal1", "Metal1.pin", "Via1", "Metal2", "Via2", "Metal3")

# the budget of the plan, in sites
BUDGET = 24


def region(cell, name):
    return kdb.Region(cell.begin_shapes_rec(template.layer(cell.layout(), name))).merged()


def width_of(cell):
    return region(cell, "prBoundary").bbox().width()


def unlike(cell, name):
    """Where a layer differs from its mirror image about the cell's vertical centre line."""
    drawn = region(cell, name)
    mirrored = drawn.transformed(kdb.Trans(kdb.Trans.M90, width_of(cell), 0))
    return (drawn ^ mirrored).merged()


def bias_wiring(cell):
    """The bias straps at both of their mirror places, and the row where the tail's gate pad runs to VBN."""
    width = width_of(cell) * tech.DBU
    reach = buf.CAP
    allowed = kdb.Region()
    for x in buf.STRAPS.values():
        for place in (x, width - x):
            allowed.insert(template.box(place - reach, 0, place + reach, template.HEIGHT))
    _, gate = buf.TailGeometry(**buf.TAIL).terminals()["G"]
    _, y1, _, y2 = buf.down(gate, 0, buf.TAIL_TOP)
    allowed.insert(template.box(0, y1, width, y2))
    return allowed


def asymmetry(cell):
    """Layer name and boxes in um of every shape that has no mirror image, outside the bias wiring."""
    allowed = bias_wiring(cell)
    found = {}
    for name in LAYERS:
        left = unlike(cell, name) - allowed
        if not left.is_empty():
            found[name] = [tuple(round(v * tech.DBU, 3) for v in (p.bbox().left, p.bbox().bottom,
                                                                   p.bbox().right, p.bbox().top))
                           for p in left.each()]
    return found


@pytest.fixture(scope="module")
def drawn():
    # the cell lives only as long as its layout
    layout, cell = build.draw(buf.NAME)
    yield cell
    del layout


def test_width_within_budget(drawn):
    sites = width_of(drawn) * tech.DBU / template.SITE_WIDTH
    print(f"{buf.NAME} is {sites:g} sites wide")
    assert sites == pytest.approx(buf.SITES) and buf.SITES <= BUDGET


def test_halves_are_mirror_images(drawn):
    found = asymmetry(drawn)
    print(f"shapes without a mirror image: {found or 'none'}")
    assert not found


def test_every_layer_is_drawn(drawn):
    for name in LAYERS:
        assert not region(drawn, name).is_empty(), f"{name} is missing"


@pytest.mark.parametrize("name, box", [
    ("Metal1", (4.0, 3.1, 4.3, 3.3)),
    ("PolyRes", (2.0, 3.3, 2.4, 3.5)),
    ("Metal2", (3.0, 1.0, 3.2, 1.6)),
])
def test_shape_on_one_side_is_found(name, box):
    layout, cell = build.draw(buf.NAME)
    cell.shapes(template.layer(cell.layout(), name)).insert(template.box(*box))
    found = asymmetry(cell)
    print(f"found {found}")
    assert list(found) == [name]


def test_resistors_split_each_load_in_two(drawn):
    bodies = list(region(drawn, "PolyRes").each())
    print(f"{len(bodies)} resistor bodies")
    assert len(bodies) == 4
    for body in bodies:
        box = body.bbox()
        assert box.width() * tech.DBU == pytest.approx(buf.RESISTOR["l"])
        assert box.height() * tech.DBU == pytest.approx(buf.RESISTOR["w"])
