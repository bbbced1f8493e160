"""MOS and via stack PCell tests"""

import klayout.db as kdb
import pytest

import elementcml  # registers the KLayout library
from elementcml import tech
from elementcml.primitives import LIBRARY
from elementcml.primitives.mos import LANDING, MosError, MosGeometry
from elementcml.primitives.via_stack import ViaError, ViaStack

RULES = tech.RULES

# parameter points of the mos PCell, named for the device they stand for
POINTS = {
    "least": dict(type="nmos", w=0.15, l=0.13, fingers=1),
    "pair_first": dict(type="nmos", w=1.92, l=0.13, fingers=2, pitch=0.72, gate_contact="first"),
    "pair_last": dict(type="nmos", w=1.92, l=0.13, fingers=2, pitch=0.72, gate_contact="last"),
    "long_tail": dict(type="nmos", w=3.84, l=2.0, fingers=4, gate_side="bottom"),
    "pmos_odd": dict(type="pmos", w=1.24, l=0.3, fingers=1),
    "pmos_even": dict(type="pmos", w=2.48, l=0.3, fingers=2),
    "dummies": dict(type="nmos", w=1.92, l=0.13, fingers=2, dummies=1),
}
PMOS_POINTS = [name for name, point in POINTS.items() if point["type"] == "pmos"]


def nm(value):
    return tech.dbu(value)


def fresh_layout():
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    return layout


def geometry(point):
    options = {key: value for key, value in point.items() if key != "type"}
    return MosGeometry(kind=point["type"], **options)


def shape_count(cell):
    layout = cell.layout()
    return sum(cell.shapes(layout.layer(*layer)).size() for layer in tech.LAYERS.values())


MOS_LAYERS = ("Activ", "GatPoly", "Cont", "Metal1", "pSD", "NWell")


def regions(cell, names=MOS_LAYERS):
    layout = cell.layout()
    return {name: kdb.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).merged() for name in names}


def layers_unlike(cell, shapes, names):
    """Layers among names where cell departs from shapes, a list of (layer, (x1, y1, x2, y2)) in um."""
    expected = fresh_layout()
    reference = expected.create_cell("REFERENCE")
    for name, (x1, y1, x2, y2) in shapes:
        reference.shapes(expected.layer(*tech.LAYERS[name])).insert(kdb.Box(nm(x1), nm(y1), nm(x2), nm(y2)))
    drawn, wanted = regions(cell, names), regions(reference, names)
    return [name for name in names if not (drawn[name] ^ wanted[name]).is_empty()]


@pytest.fixture(params=list(POINTS))
def device(request):
    """The mos PCell at one point, through the KLayout library."""
    layout = fresh_layout()
    point = POINTS[request.param]
    cell = layout.create_cell("mos", LIBRARY, point)
    assert cell is not None and shape_count(cell), f"mos PCell drew nothing at {point}"
    return layout, cell, point


# library
def test_library_registered():
    library = kdb.Library.library_by_name(LIBRARY)
    assert library is not None
    assert {"mos", "via_stack"} <= set(library.layout().pcell_names())


def test_pcell_matches_geometry(device):
    _, cell, point = device
    differing = layers_unlike(cell, geometry(point).shapes(), MOS_LAYERS)
    assert not differing, f"{', '.join(differing)} differ from MosGeometry"


# device dimensions
def test_gate_length_and_finger_width(device):
    _, cell, point = device
    shapes = regions(cell)
    finger = point["w"] / point["fingers"]
    active = shapes["Activ"]
    assert active.count() == 1
    if finger >= LANDING:
        assert active[0].is_box()
        assert active.bbox().height() == nm(finger)
    else:
        # a narrow finger carries Activ landing pads at its contacts
        assert active.bbox().height() == nm(LANDING)

    gates = shapes["GatPoly"] & active
    assert gates.count() == point["fingers"] + 2 * point.get("dummies", 0)
    for gate in gates.each():
        assert gate.is_box()
        assert gate.bbox().width() == nm(point["l"]), "gate length on Activ differs from l"
        assert gate.bbox().height() == nm(finger)


def test_contacts_are_squares(device):
    layout, cell, _ = device
    contacts = list(cell.shapes(layout.layer(*tech.LAYERS["Cont"])).each())
    assert contacts
    for shape in contacts:
        assert shape.is_box()
        assert shape.box.width() == nm(RULES["Cnt.a"]) and shape.box.height() == nm(RULES["Cnt.a"])
    assert regions(cell)["Cont"].count() == len(contacts), "contacts overlap or touch"


def test_source_and_drain_contacted(device):
    _, cell, point = device
    shapes = regions(cell)
    on_active = shapes["Cont"] & shapes["Activ"]
    centres = {contact.bbox().center().x for contact in on_active.each()}
    columns = geometry(point).columns
    missing = [x for x in columns if nm(x) not in centres]
    assert not missing, f"source and drain columns at x = {missing} um carry no contact"


def test_implants_only_on_pmos(device):
    layout = fresh_layout()
    _, cell, point = device
    shapes = regions(cell)
    if point["type"] == "nmos":
        assert shapes["pSD"].is_empty() and shapes["NWell"].is_empty()
        return
    assert not shapes["pSD"].is_empty() and not shapes["NWell"].is_empty()
    bare = layout.create_cell("mos", LIBRARY, dict(point, implants=False))
    assert regions(bare)["pSD"].is_empty() and regions(bare)["NWell"].is_empty()


# kit rules on the drawn shapes
def end_cap_shortfall(shapes):
    gates = shapes["GatPoly"] & shapes["Activ"]
    cap = nm(RULES["Gat.c"])
    return kdb.Region([gate.bbox().enlarged(0, cap) for gate in gates.each()]) - shapes["GatPoly"]


def small_polygons(region, least):
    return [polygon for polygon in region.each() if polygon.area() * tech.DBU ** 2 < least - 1e-9]


RULE_CHECKS = {
    "Cnt.b": lambda s: s["Cont"].space_check(nm(RULES["Cnt.b"])),
    "Cnt.c": lambda s: list(s["Activ"].enclosing_check(s["Cont"] & s["Activ"], nm(RULES["Cnt.c"])).each())
    + list((s["Cont"].interacting(s["Activ"]) - s["Activ"]).each()),
    "Cnt.f": lambda s: list((s["Cont"] & s["Activ"]).separation_check(s["GatPoly"], nm(RULES["Cnt.f"])).each())
    + list((s["Cont"] & s["Activ"] & s["GatPoly"]).each()),
    "Gat.b": lambda s: s["GatPoly"].space_check(nm(RULES["Gat.b"])),
    "Gat.c": end_cap_shortfall,
    "Gat.d": lambda s: s["GatPoly"].separation_check(s["Activ"], nm(RULES["Gat.d"])),
    "Cnt.e": lambda s: (s["Cont"] - s["Activ"]).separation_check(s["Activ"], nm(RULES["Cnt.e"])),
    "M1.a": lambda s: s["Metal1"].width_check(nm(RULES["M1.a"])),
    "M1.b": lambda s: s["Metal1"].space_check(nm(RULES["M1.b"])),
    "M1.d": lambda s: small_polygons(s["Metal1"], RULES["M1.d"]),
    "Act.d": lambda s: small_polygons(s["Activ"], RULES["Act.d"]),
}

IMPLANT_CHECKS = {
    "pSD.c": lambda s: list(s["pSD"].enclosing_check(s["Activ"], nm(RULES["pSD.c"])).each())
    + list((s["Activ"] - s["pSD"]).each()),
    "NW.c": lambda s: list(s["NWell"].enclosing_check(s["Activ"], nm(RULES["NW.c"])).each())
    + list((s["Activ"] - s["NWell"]).each()),
}


def violations(found):
    return list(found.each()) if hasattr(found, "each") else list(found)


@pytest.mark.parametrize("rule", list(RULE_CHECKS))
def test_kit_rule(device, rule):
    _, cell, point = device
    found = violations(RULE_CHECKS[rule](regions(cell)))
    assert not found, f"{rule} ({RULES[rule]}) broken at {point}: {[str(v) for v in found[:4]]}"


@pytest.mark.parametrize("name", PMOS_POINTS)
@pytest.mark.parametrize("rule", list(IMPLANT_CHECKS))
def test_implant_rule(name, rule):
    layout = fresh_layout()
    cell = layout.create_cell("mos", LIBRARY, POINTS[name])
    found = violations(IMPLANT_CHECKS[rule](regions(cell)))
    assert not found, f"{rule} ({RULES[rule]}) broken at {POINTS[name]}: {[str(v) for v in found[:4]]}"


# parameter errors
BAD_POINTS = {
    "unknown type": dict(kind="cmos", w=1.0),
    "w off the finger grid": dict(w=1.0, fingers=3),
    "finger below 0.15 um": dict(w=0.28, fingers=2),
    "l below 0.13 um": dict(w=1.0, l=0.12),
    "pitch below the least": dict(w=1.92, fingers=2, pitch=0.50),
    "no fingers": dict(w=1.0, fingers=0),
    "end gate contact beside a dummy": dict(w=1.92, fingers=2, dummies=1, pitch=0.72, gate_contact="first"),
}


@pytest.mark.parametrize("case", list(BAD_POINTS))
def test_bad_parameters_raise(case):
    with pytest.raises(MosError):
        MosGeometry(**BAD_POINTS[case])


def test_bad_parameters_draw_nothing():
    layout = fresh_layout()
    cell = layout.create_cell("mos", LIBRARY, dict(type="nmos", w=0.28, l=0.13, fingers=2))
    assert shape_count(cell) == 0


# via stacks
def via_regions(cell):
    layout = cell.layout()
    return {name: kdb.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).merged()
            for name in ("Metal1", "Via1", "Metal2", "Via2", "Metal3")}


def enclosure_shortfall(metal, cuts, inner, cap):
    """Cuts the metal does not cover by inner on every side and by cap on two opposite sides."""
    short = []
    for cut in cuts.each():
        box = cut.bbox()
        x_cap = kdb.Region(box.enlarged(nm(cap), nm(inner))) - metal
        y_cap = kdb.Region(box.enlarged(nm(inner), nm(cap))) - metal
        if not x_cap.is_empty() and not y_cap.is_empty():
            short.append(box)
    return short


@pytest.fixture(params=[(1, 1), (2, 2)], ids=["one cut", "2x2"])
def stack(request):
    rows, columns = request.param
    layout = fresh_layout()
    cell = layout.create_cell("via_stack", LIBRARY,
                              dict(bottom="Metal1", top="Metal3", rows=rows, columns=columns))
    assert cell is not None and shape_count(cell)
    return layout, cell, rows * columns


def test_via_cut_sizes_and_spaces(stack):
    _, cell, count = stack
    shapes = via_regions(cell)
    for cut, size, space in (("Via1", "V1.a", "V1.b"), ("Via2", "Vn.a", "Vn.b")):
        assert shapes[cut].count() == count
        for polygon in shapes[cut].each():
            assert polygon.is_box()
            assert polygon.bbox().width() == nm(RULES[size]) and polygon.bbox().height() == nm(RULES[size])
        assert shapes[cut].space_check(nm(RULES[space])).is_empty(), f"{cut} closer than {RULES[space]} um"


def test_via_enclosures(stack):
    _, cell, _ = stack
    shapes = via_regions(cell)
    cases = (("Metal1", "Via1", "V1.c", "V1.c1"), ("Metal2", "Via1", "Mn.c", "Mn.c1"),
             ("Metal2", "Via2", "Vn.c", "Vn.c1"), ("Metal3", "Via2", "Mn.c", "Mn.c1"))
    for metal, cut, inner, cap in cases:
        short = enclosure_shortfall(shapes[metal], shapes[cut], RULES[inner], RULES[cap])
        assert not short, f"{metal} encloses {cut} by less than {inner} and {cap}: {short}"


def test_via_metal_width(stack):
    _, cell, _ = stack
    shapes = via_regions(cell)
    assert shapes["Metal1"].width_check(nm(RULES["M1.a"])).is_empty()
    for metal in ("Metal2", "Metal3"):
        assert shapes[metal].width_check(nm(RULES["Mn.a"])).is_empty()


@pytest.mark.parametrize("bottom, top", [("Metal3", "Metal1"), ("Metal2", "Metal1"), ("Metal2", "Metal2"),
                                         ("Metal1", "Metal4")])
def test_via_bad_order_raises(bottom, top):
    with pytest.raises(ViaError):
        ViaStack(bottom, top)


# via plates at their least area
def test_via_plates_reach_least_area():
    stack = ViaStack("Metal1", "Metal3")
    for name, (x1, y1, x2, y2) in stack.shapes():
        if name.startswith("Metal"):
            least = RULES["M1.d"] if name == "Metal1" else RULES["Mn.d"]
            assert (x2 - x1) * (y2 - y1) >= least - 1e-9, f"{name} plate below its least area"


def test_via_plates_grow_along_their_axis():
    plates = {name: rect for name, rect in ViaStack("Metal1", "Metal2", grow="xy").shapes() if name.startswith("Metal")}
    x1, y1, x2, y2 = plates["Metal1"]
    assert x2 - x1 > y2 - y1, "Metal1 should grow along x"
    x1, y1, x2, y2 = plates["Metal2"]
    assert y2 - y1 > x2 - x1, "Metal2 should grow along y"


@pytest.mark.parametrize("grow", ["z", "xyx", ""])
def test_via_bad_grow_raises(grow):
    with pytest.raises(ViaError):
        ViaStack("Metal1", "Metal2", grow=grow)
