"""resistor PCell tests"""

import klayout.db as kdb
import pytest

import elementcml  # registers the KLayout library
from elementcml import tech
from elementcml.primitives import LIBRARY
from elementcml.primitives.resistor import TYPES, ResistorError, ResistorGeometry
from elementcml.primitives.via_stack import ViaStack
from test_primitives import fresh_layout, layers_unlike, nm, shape_count
from test_primitives import regions as primitive_regions

RULES = tech.RULES
LAYERS = ("GatPoly", "PolyRes", "SalBlock", "pSD", "nSD", "EXTBlock", "Cont", "Metal1")

# grid points of each type, named for the device they stand for
SIZES = {
    "least": dict(w=0.5, l=0.5),
    "load": dict(w=0.5, l=8.0),
    "wide_short": dict(w=1.0, l=0.5),
    "wide_long": dict(w=1.0, l=8.0),
}
POINTS = {f"{kind}_{name}": dict(type=kind, **size) for kind in TYPES for name, size in SIZES.items()}

# the kit's rule of each check, by type
RULE_NAMES = {
    "rhigh": dict(width="Rhi.a", implant="Rhi.c", contact="Rhi.d", extblock="Rhi.e", length="Rhi.f"),
    "rppd": dict(width="Rppd.a", implant="Rppd.b", contact="Rppd.c", extblock="Rppd.d", length="Rppd.e"),
}


def regions(cell):
    return primitive_regions(cell, LAYERS)


def box(rect):
    x1, y1, x2, y2 = rect
    return kdb.Box(nm(x1), nm(y1), nm(x2), nm(y2))


def geometry(point):
    return ResistorGeometry(kind=point["type"], w=point["w"], l=point["l"])


def rule(point, name):
    return RULES[RULE_NAMES[point["type"]][name]]


@pytest.fixture(params=list(POINTS))
def resistor(request):
    """The resistor PCell at one point, through the KLayout library, with the layout that owns it."""
    layout = fresh_layout()
    point = POINTS[request.param]
    cell = layout.create_cell("resistor", LIBRARY, point)
    assert cell is not None and shape_count(cell), f"resistor PCell drew nothing at {point}"
    return layout, point, cell, geometry(point)


# rules and library
def test_kit_rule_values():
    assert {name: RULES[name] for name in ("Rppd.a", "Rppd.b", "Rppd.c", "Rppd.d", "Rppd.e")} == \
        {"Rppd.a": 0.50, "Rppd.b": 0.18, "Rppd.c": 0.20, "Rppd.d": 0.18, "Rppd.e": 0.50}


def test_library_registered():
    names = kdb.Library.library_by_name(LIBRARY).layout().pcell_names()
    assert "resistor" in names
    assert "rhigh" not in names


def test_type_choices():
    library = kdb.Library.library_by_name(LIBRARY).layout()
    declaration = library.pcell_declaration("resistor")
    parameter = next(p for p in declaration.get_parameters() if p.name == "type")
    assert [value for value in parameter.choice_values()] == ["rhigh", "rppd"]
    assert parameter.default == "rhigh"


def test_pcell_matches_geometry(resistor):
    _, _, cell, shapes = resistor
    differing = layers_unlike(cell, shapes.shapes(), LAYERS)
    assert not differing, f"{', '.join(differing)} differ from ResistorGeometry"


def test_extents_match_drawing(resistor):
    _, point, cell, shapes = resistor
    drawn = regions(cell)
    for name in LAYERS:
        if drawn[name].is_empty():
            with pytest.raises(ResistorError, match=f"draws no {name}"):
                shapes.extent(name)
            continue
        assert drawn[name].bbox() == box(shapes.extent(name)), f"extent of {name} differs from the drawing"
    assert cell.bbox() == box(shapes.outline)


# device dimensions
def test_body_is_l_by_w(resistor):
    _, point, cell, _ = resistor
    shapes = regions(cell)
    body = shapes["PolyRes"]
    assert body.count() == 1 and body[0].is_box()
    assert body.bbox() == box((0, 0, point["l"], point["w"]))
    assert body.bbox().height() >= nm(rule(point, "width"))
    assert (body - shapes["GatPoly"]).is_empty(), "GatPoly does not cover the body"

    # the unsalicided length is the SalBlock's length along the body
    salblock = shapes["SalBlock"].bbox()
    assert salblock.left == 0 and salblock.right == nm(point["l"])
    assert salblock.width() >= nm(rule(point, "length"))
    assert (body - shapes["SalBlock"] - shapes["pSD"] - shapes["EXTBlock"]).is_empty()


def test_contacts_are_squares(resistor):
    _, _, cell, shapes = resistor
    layout = cell.layout()
    contacts = list(cell.shapes(layout.layer(*tech.LAYERS["Cont"])).each())
    assert len(contacts) == 2 * len(shapes.contact_rows())
    for shape in contacts:
        assert shape.is_box()
        assert shape.box.width() == nm(RULES["Cnt.a"]) and shape.box.height() == nm(RULES["Cnt.a"])
    drawn = regions(cell)
    assert drawn["Cont"].count() == len(contacts), "contacts overlap or touch"
    assert drawn["Cont"].space_check(nm(RULES["Cnt.b"])).is_empty()
    assert drawn["GatPoly"].enclosing_check(drawn["Cont"], nm(RULES["Cnt.d"])).is_empty()
    assert drawn["Metal1"].enclosing_check(drawn["Cont"], nm(RULES["M1.c1"])).is_empty()


def test_salblock_to_contact_exact(resistor):
    _, point, cell, _ = resistor
    shapes = regions(cell)
    salblock = shapes["SalBlock"].bbox()
    for contact in shapes["Cont"].each():
        edge = contact.bbox()
        gap = salblock.left - edge.right if edge.right < salblock.left else edge.left - salblock.right
        name = RULE_NAMES[point["type"]]["contact"]
        assert gap == nm(rule(point, "contact")), f"contact {edge} is {gap} nm from SalBlock ({name})"


def test_implants_enclose_poly(resistor):
    _, point, cell, _ = resistor
    shapes = regions(cell)
    for name, check in (("pSD", "implant"), ("EXTBlock", "extblock")):
        short = shapes[name].enclosing_check(shapes["GatPoly"], nm(rule(point, check)))
        assert short.is_empty(), f"{name} encloses GatPoly by less than {rule(point, check)} um"
    salblock = shapes["SalBlock"].bbox()
    margin = nm(RULES["Sal.c"])
    assert salblock.bottom == -margin and salblock.top == nm(point["w"]) + margin, "SalBlock short of Sal.c"


def test_nsd_by_type(resistor):
    _, point, cell, _ = resistor
    shapes = regions(cell)
    if point["type"] == "rhigh":
        assert not shapes["nSD"].is_empty()
        assert (shapes["pSD"] ^ shapes["nSD"]).is_empty(), "pSD and nSD differ (Rhi.b)"
    else:
        assert shapes["nSD"].is_empty(), "an rppd carries nSD"


def test_magic_reads_the_type(resistor):
    """Magic's cifin rules: pres without nSD, xres with it, each exactly the body."""
    _, point, cell, _ = resistor
    shapes = regions(cell)
    under = shapes["EXTBlock"] & shapes["SalBlock"] & shapes["pSD"]
    pres = ((shapes["PolyRes"] + shapes["GatPoly"]) & under) - shapes["nSD"]
    xres = shapes["PolyRes"] & under & shapes["nSD"]
    found = {"rppd": pres, "rhigh": xres}
    body = kdb.Region(box((0, 0, point["l"], point["w"])))
    for kind, region in found.items():
        if kind == point["type"]:
            assert (region.merged() ^ body).is_empty(), f"Magic's {kind} is not exactly the body"
        else:
            assert region.is_empty(), f"Magic would also read an {kind}"


# terminals
def test_terminals_are_the_head_pads(resistor):
    _, point, cell, shapes = resistor
    terminals = shapes.terminals()
    assert list(terminals) == ["1", "2"]
    metal = regions(cell)["Metal1"]
    for index, name in enumerate(terminals):
        layer, rect = terminals[name]
        assert layer == "Metal1"
        pad = kdb.Region(box(rect))
        assert (metal.interacting(pad) ^ pad).is_empty(), f"terminal {name} is not exactly one Metal1 pad"
        contacts = kdb.Region([box(contact) for contact in shapes.contacts(index)])
        assert (contacts - pad).is_empty(), f"terminal {name} does not cover its head's contacts"
    assert terminals["1"][1][2] < 0, "terminal 1 is not on the left head"
    assert terminals["2"][1][0] > point["l"], "terminal 2 is not on the right head"


@pytest.mark.parametrize("name", ["1", "2"])
def test_terminal_lands_via1(resistor, name):
    _, _, cell, shapes = resistor
    metal = regions(cell)["Metal1"]
    _, (x1, y1, x2, y2) = shapes.terminals()[name]
    x, y = (x1 + x2) / 2, (y1 + y2) / 2
    inner, cap = RULES["V1.c"], RULES["V1.c1"]
    for enclosure in ((cap, inner), (inner, cap)):
        plates = [rect for layer, rect in ViaStack(enclosure_x=enclosure[0], enclosure_y=enclosure[1], grow="n").shapes()
                  if layer == "Metal1"]
        landing = kdb.Region(box(plates[0]).moved(nm(x), nm(y)))
        assert (landing - metal).is_empty(), f"terminal {name} cannot land a Via1 with end caps {enclosure}"


# parameter errors, each a step past its limit
BAD_POINTS = {
    "rhigh w below Rhi.a": dict(type="rhigh", w=0.495, l=8.0),
    "rppd w below Rppd.a": dict(type="rppd", w=0.495, l=8.0),
    "rhigh l below Rhi.f": dict(type="rhigh", w=0.5, l=0.495),
    "rppd l below Rppd.e": dict(type="rppd", w=0.5, l=0.495),
    "w off the grid": dict(type="rppd", w=0.502, l=8.0),
    "l off the grid": dict(type="rhigh", w=0.5, l=8.001),
    "unknown type": dict(type="rsil", w=0.5, l=8.0),
    "type not a string": dict(type=1, w=0.5, l=8.0),
    "w a word": dict(type="rppd", w="wide", l=8.0),
    "l missing": dict(type="rhigh", w=0.5, l=None),
    "w not finite": dict(type="rhigh", w=float("inf"), l=8.0),
    "w a flag": dict(type="rhigh", w=True, l=8.0),
}


@pytest.mark.parametrize("case", list(BAD_POINTS))
def test_bad_parameters_raise(case):
    print(f"checking {case}")
    with pytest.raises(ResistorError):
        geometry(BAD_POINTS[case])


@pytest.mark.parametrize("case", list(BAD_POINTS))
def test_bad_parameters_draw_nothing(case):
    layout = fresh_layout()
    cell = layout.create_cell("resistor", LIBRARY, BAD_POINTS[case])
    assert shape_count(cell) == 0


def test_pcell_error_names_the_parameter():
    with pytest.raises(ResistorError, match="w = 'wide'"):
        geometry(BAD_POINTS["w a word"])
