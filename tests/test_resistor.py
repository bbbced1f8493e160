"""rhigh PCell tests"""

import klayout.db as kdb
import pytest

import elementcml  # registers the KLayout library
from elementcml import tech
from elementcml.primitives import LIBRARY
from elementcml.primitives.mos import MosGeometry
from elementcml.primitives.resistor import ResistorError, RhighGeometry
from elementcml.primitives.via_stack import ViaStack
from test_primitives import add_tap, assert_kit_drc_clean, fresh_layout, layers_unlike, nm, shape_count
from test_primitives import regions as primitive_regions

RULES = tech.RULES
LAYERS = ("GatPoly", "PolyRes", "SalBlock", "pSD", "nSD", "EXTBlock", "Cont", "Metal1")

# grid points of the rhigh PCell
POINTS = {
    "least": dict(w=0.5, l=0.5),
    "load": dict(w=0.5, l=8.0),
    "wide_short": dict(w=1.0, l=0.5),
    "wide_long": dict(w=1.0, l=8.0),
}

# least poly gap of two stacked resistors that share SalBlock and implants, and of two that do not
MERGED = RULES["Gat.b"]
APART = 2 * RULES["Sal.c"] + RULES["Sal.b"]

# the NWells of two arrangements keep 1.8 um apart (NW.b1)
DEVICE_SPACE = 4.0

# the Activ of a well tie from test_primitives
TAP_WIDTH = RULES["Cnt.a"] + 2 * RULES["Cnt.c"]
TAP_HEIGHT = 2 * RULES["Cnt.a"] + RULES["Cnt.b"] + 2 * RULES["Cnt.c"]


def regions(cell):
    return primitive_regions(cell, LAYERS)


def box(rect):
    x1, y1, x2, y2 = rect
    return kdb.Box(nm(x1), nm(y1), nm(x2), nm(y2))


@pytest.fixture(params=list(POINTS))
def resistor(request):
    """The rhigh PCell at one point, through the KLayout library."""
    layout = fresh_layout()
    point = POINTS[request.param]
    cell = layout.create_cell("rhigh", LIBRARY, point)
    assert cell is not None and shape_count(cell), f"rhigh PCell drew nothing at {point}"
    return layout, cell, RhighGeometry(**point)


# library
def test_library_registered():
    assert "rhigh" in kdb.Library.library_by_name(LIBRARY).layout().pcell_names()


def test_pcell_matches_geometry(resistor):
    _, cell, geometry = resistor
    differing = layers_unlike(cell, geometry.shapes(), LAYERS)
    assert not differing, f"{', '.join(differing)} differ from RhighGeometry"


def test_extents_match_drawing(resistor):
    _, cell, geometry = resistor
    drawn = regions(cell)
    for name in LAYERS:
        assert drawn[name].bbox() == box(geometry.extent(name)), f"extent of {name} differs from the drawing"
    assert cell.bbox() == box(geometry.outline)


# device dimensions
def test_body_is_l_by_w(resistor):
    _, cell, geometry = resistor
    shapes = regions(cell)
    body = shapes["PolyRes"]
    assert body.count() == 1 and body[0].is_box()
    assert body.bbox() == box((0, 0, geometry.l, geometry.w))
    assert (body - shapes["GatPoly"]).is_empty(), "GatPoly does not cover the body"

    # the unsalicided length is the SalBlock's length along the body
    salblock = shapes["SalBlock"].bbox()
    assert salblock.left == 0 and salblock.right == nm(geometry.l)
    assert (body - shapes["SalBlock"] - shapes["pSD"] - shapes["nSD"] - shapes["EXTBlock"]).is_empty()


def test_contacts_are_squares(resistor):
    _, cell, geometry = resistor
    layout = cell.layout()
    contacts = list(cell.shapes(layout.layer(*tech.LAYERS["Cont"])).each())
    assert len(contacts) == 2 * len(geometry.contact_rows())
    for shape in contacts:
        assert shape.is_box()
        assert shape.box.width() == nm(RULES["Cnt.a"]) and shape.box.height() == nm(RULES["Cnt.a"])
    shapes = regions(cell)
    assert shapes["Cont"].count() == len(contacts), "contacts overlap or touch"
    assert shapes["Cont"].space_check(nm(RULES["Cnt.b"])).is_empty()
    assert shapes["GatPoly"].enclosing_check(shapes["Cont"], nm(RULES["Cnt.d"])).is_empty()
    assert shapes["Metal1"].enclosing_check(shapes["Cont"], nm(RULES["M1.c1"])).is_empty()


def test_salblock_to_contact_exact(resistor):
    _, cell, _ = resistor
    shapes = regions(cell)
    salblock = shapes["SalBlock"].bbox()
    for contact in shapes["Cont"].each():
        edge = contact.bbox()
        gap = salblock.left - edge.right if edge.right < salblock.left else edge.left - salblock.right
        assert gap == nm(RULES["Rhi.d"]), f"contact {edge} is {gap} nm from SalBlock (Rhi.d)"


def test_implants_identical_and_enclose_poly(resistor):
    _, cell, geometry = resistor
    shapes = regions(cell)
    assert (shapes["pSD"] ^ shapes["nSD"]).is_empty(), "pSD and nSD differ (Rhi.b)"
    for name, rule in (("pSD", "Rhi.c"), ("EXTBlock", "Rhi.e")):
        short = shapes[name].enclosing_check(shapes["GatPoly"], nm(RULES[rule]))
        assert short.is_empty(), f"{name} encloses GatPoly by less than {RULES[rule]} um ({rule})"
    salblock = shapes["SalBlock"].bbox()
    margin = nm(RULES["Sal.c"])
    assert salblock.bottom == -margin and salblock.top == nm(geometry.w) + margin, "SalBlock short of Sal.c"


@pytest.mark.parametrize("index", [0, 1])
def test_terminal_metal_lands_via1(resistor, index):
    _, cell, geometry = resistor
    metal = regions(cell)["Metal1"]
    x1, y1, x2, y2 = geometry.terminal_metal(index)
    x, y = (x1 + x2) / 2, (y1 + y2) / 2
    inner, cap = RULES["V1.c"], RULES["V1.c1"]
    for enclosure in ((cap, inner), (inner, cap)):
        plates = [rect for name, rect in ViaStack(enclosure_x=enclosure[0], enclosure_y=enclosure[1], grow="n").shapes()
                  if name == "Metal1"]
        landing = kdb.Region(box(plates[0]).moved(nm(x), nm(y)))
        assert (landing - metal).is_empty(), f"head {index} cannot land a Via1 with end caps {enclosure}"
    contacts = kdb.Region([box(rect) for rect in geometry.contacts(index)])
    assert (contacts - kdb.Region(box((x1, y1, x2, y2)))).is_empty()


# parameter errors
BAD_POINTS = {
    "w below 0.5 um": dict(w=0.45, l=8.0),
    "w off the grid": dict(w=0.502, l=8.0),
    "l off the grid": dict(w=0.5, l=8.001),
    "l below Rhi.f": dict(w=0.5, l=0.45),
}


@pytest.mark.parametrize("case", list(BAD_POINTS))
def test_bad_parameters_raise(case):
    with pytest.raises(ResistorError):
        RhighGeometry(**BAD_POINTS[case])


@pytest.mark.parametrize("case", list(BAD_POINTS))
def test_bad_parameters_draw_nothing(case):
    layout = fresh_layout()
    cell = layout.create_cell("rhigh", LIBRARY, BAD_POINTS[case])
    assert shape_count(cell) == 0


# kit DRC deck on the grid points
def place(top, point, x, y):
    layout = top.layout()
    variant = layout.create_cell("rhigh", LIBRARY, point)
    top.insert(kdb.CellInstArray(variant.cell_index(), kdb.Trans(nm(x), nm(y))))
    x1, y1, x2, y2 = RhighGeometry(**point).implant
    return (x1 + x, y1 + y, x2 + x, y2 + y)


def arrange(top, y, resistors, neighbours=False):
    """Resistors at (0, y + offset) over one NWell, a well tie at the least space left of the first."""
    layout = top.layout()
    implants = [place(top, point, 0.0, y + offset) for point, offset in resistors]
    first = RhighGeometry(**resistors[0][0])
    bottom = y + resistors[0][1]
    outline = add_tap(top, implants[0][0] - RULES["pSD.d1"] - TAP_WIDTH, bottom + (first.w - TAP_HEIGHT) / 2, "pmos")
    for x1, y1, x2, y2 in implants:
        outline += box((x1, y1, x2, y2))

    # a pmos whose pSD keeps the least space to the EXTBlock, and a tie the least space below SalBlock
    if neighbours:
        device = MosGeometry(kind="pmos", w=1.24, l=0.30)
        left = implants[0][2] + RULES["EXTB.c"] - device.implant_boxes()["pSD"][0]
        variant = layout.create_cell("mos", LIBRARY, dict(type="pmos", w=1.24, l=0.30))
        top.insert(kdb.CellInstArray(variant.cell_index(), kdb.Trans(nm(left), nm(y))))
        outline += variant.bbox().moved(nm(left), nm(y))
        below = bottom + first.salblock[1] - RULES["Sal.d"] - TAP_HEIGHT
        outline += add_tap(top, first.l / 2, below, "pmos")
    top.shapes(layout.layer(*tech.LAYERS["NWell"])).insert(outline.enlarged(nm(RULES["NW.c"])))
    return outline.top * tech.DBU


def write_arrangements(path):
    """Each grid point alone, two stacks and one load between neighbours, under the top cell TOP."""
    layout = fresh_layout()
    top = layout.create_cell("TOP")
    load = POINTS["load"]
    cases = {name: [(point, 0.0)] for name, point in POINTS.items()}
    cases["stacked_merged"] = [(load, 0.0), (load, load["w"] + MERGED)]
    cases["stacked_apart"] = [(load, 0.0), (load, load["w"] + APART)]
    y = 0.0
    for name, resistors in cases.items():
        print(f"placed {name} at y = {y:.2f} um")
        y = arrange(top, y, resistors) + DEVICE_SPACE
    print(f"placed neighbours at y = {y:.2f} um")
    arrange(top, y, [(load, 0.0)], neighbours=True)

    options = kdb.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(path), options)
    return path


def test_kit_drc_on_grid_points(tmp_path):
    assert_kit_drc_clean(write_arrangements(tmp_path / "resistors.gds"), tmp_path / "drc")
