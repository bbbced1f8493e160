"""pair, mirror and tail PCell tests"""

import itertools

import klayout.db as kdb
import pytest

import elementcml  # registers the KLayout library
from elementcml import tech, template
from elementcml.primitives import LIBRARY
from elementcml.primitives.group import GroupError, MirrorGeometry, PairGeometry, TailGeometry, mirror_labels
from test_primitives import RULE_CHECKS, enclosure_shortfall, fresh_layout, layers_unlike, nm, regions, \
    shape_count, small_polygons, violations

RULES = tech.RULES
LAYERS = ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "pSD", "NWell")
GEOMETRIES = {"pair": PairGeometry, "mirror": MirrorGeometry, "tail": TailGeometry}

# parameter points, named for what they stand for
POINTS = {
    "buf_pair": ("pair", dict(type="nmos", w=1.0, l=0.13, fingers=2, pattern="side")),
    "abba": ("pair", dict(type="nmos", w=1.0, l=0.13, fingers=2, pattern="abba")),
    "quad": ("pair", dict(type="nmos", w=1.0, l=0.13, fingers=2, pattern="rows")),
    "pair_least": ("pair", dict(type="nmos", w=0.15, l=0.13, fingers=1, pattern="side")),
    "abba_narrow_dummies": ("pair", dict(type="nmos", w=0.4, l=0.13, fingers=2, pattern="abba", dummies=1)),
    "quad_tap_dummies": ("pair", dict(type="nmos", w=2.0, l=0.13, fingers=4, pattern="rows", dummies=1, tap=True)),
    "pmos_side_tap": ("pair", dict(type="pmos", w=2.48, l=0.3, fingers=2, pattern="side", tap=True)),
    "pmos_abba_dummies": ("pair", dict(type="pmos", w=2.0, l=0.13, fingers=2, pattern="abba", dummies=2)),
    "pmos_quad_tap": ("pair", dict(type="pmos", w=1.0, l=0.13, fingers=2, pattern="rows", dummies=1, tap=True)),
    "side_odd_long": ("pair", dict(type="nmos", w=1.5, l=1.0, fingers=3, pattern="side", dummies=1, tap=True)),
    "abba_long": ("pair", dict(type="nmos", w=3.84, l=2.0, fingers=4, pattern="abba", tap=True)),
    "pmos_quad_narrow": ("pair", dict(type="pmos", w=0.3, l=0.13, fingers=2, pattern="rows")),
    "abba_eight_tap": ("pair", dict(type="nmos", w=4.0, l=0.13, fingers=8, pattern="abba", dummies=2, tap=True)),
    "buf_pair_metal1": ("pair", dict(type="nmos", w=1.0, l=0.13, fingers=2, pattern="side", gate_join="metal1")),
    "buf_pair_poly": ("pair", dict(type="nmos", w=1.0, l=0.13, fingers=2, pattern="side", gate_join="poly")),
    "metal1_least": ("pair", dict(type="nmos", w=0.15, l=0.13, fingers=1, pattern="side", gate_join="metal1")),
    "poly_narrow": ("pair", dict(type="nmos", w=0.4, l=0.13, fingers=2, pattern="side", gate_join="poly")),
    "metal1_odd_dummies": ("pair", dict(type="nmos", w=1.5, l=0.13, fingers=3, pattern="side", gate_join="metal1",
                                        dummies=1, tap=True)),
    "poly_long_dummies": ("pair", dict(type="nmos", w=2.0, l=1.0, fingers=4, pattern="side", gate_join="poly",
                                       dummies=2)),
    "pmos_metal1_tap": ("pair", dict(type="pmos", w=2.48, l=0.3, fingers=2, pattern="side", gate_join="metal1",
                                     tap=True)),
    "pmos_poly_dummies": ("pair", dict(type="pmos", w=1.5, l=0.13, fingers=3, pattern="side", gate_join="poly",
                                       dummies=1, tap=True)),
    "pair_source_open": ("pair", dict(type="nmos", w=1.0, l=0.13, fingers=2, pattern="side", source_bar=False)),
    "pair_source_tied": ("pair", dict(type="nmos", w=1.0, l=0.13, fingers=2, pattern="side", source_bar=False,
                                      gate_join="metal1", tap=True)),
    "abba_source_dummies": ("pair", dict(type="nmos", w=2.0, l=0.13, fingers=4, pattern="abba", source_bar=False,
                                         dummies=1)),
    "pmos_pair_source_tied": ("pair", dict(type="pmos", w=1.0, l=0.13, fingers=2, pattern="side", source_bar=False,
                                           gate_join="poly", dummies=1, tap=True)),
    "mirror_unit": ("mirror", dict(type="nmos", w=0.96, l=2.0, fingers=1, ratio=1.0, diode="a")),
    "mirror_double": ("mirror", dict(type="nmos", w=1.92, l=2.0, fingers=2, ratio=2.0, diode="b", tap=True,
                                     dummies=1)),
    "mirror_half": ("mirror", dict(type="nmos", w=1.0, l=0.5, fingers=2, ratio=0.5)),
    "mirror_rail": ("mirror", dict(type="nmos", w=0.96, l=2.0, fingers=1, ratio=3.0, source_bar=False)),
    "mirror_tied": ("mirror", dict(type="nmos", w=0.96, l=1.0, fingers=1, ratio=2.0, source_bar=False, tap=True,
                                   dummies=1)),
    "pmos_mirror_tap": ("mirror", dict(type="pmos", w=0.96, l=2.0, fingers=1, ratio=4.0, tap=True)),
    "pmos_mirror_odd": ("mirror", dict(type="pmos", w=1.5, l=0.5, fingers=3, ratio=1.0, dummies=1)),
    "mirror_least": ("mirror", dict(type="nmos", w=0.15, l=0.13, fingers=1, ratio=1.0)),
    "mirror_third": ("mirror", dict(type="nmos", w=0.6, l=0.13, fingers=3, ratio=1 / 3, diode="b")),
    "mirror_quadruple": ("mirror", dict(type="nmos", w=1.92, l=2.0, fingers=2, ratio=4.0, dummies=1, tap=True)),
    "mirror_narrow_tap": ("mirror", dict(type="nmos", w=0.2, l=0.13, fingers=1, ratio=2.0, diode="b", dummies=1,
                                         tap=True)),
    "buf_tail": ("tail", dict(type="nmos", units=4, source_bar=False)),
    "tail_unit": ("tail", dict(type="nmos", units=1)),
    "tail_tap_dummies": ("tail", dict(type="nmos", units=5, tap=True, dummies=1)),
    "pmos_tail_tap": ("tail", dict(type="pmos", units=4, tap=True)),
    "pmos_tail_dummies": ("tail", dict(type="pmos", units=2, dummies=2)),
    "tail_tied": ("tail", dict(type="nmos", units=4, source_bar=False, tap=True)),
    "pmos_tail_rail": ("tail", dict(type="pmos", units=3, source_bar=False, dummies=1)),
    "pmos_tail_eight": ("tail", dict(type="pmos", units=8, tap=True, dummies=1)),
    "buf_tail_metal1": ("tail", dict(type="nmos", units=4, source_bar=False, gate_join="metal1")),
    "buf_tail_poly": ("tail", dict(type="nmos", units=4, source_bar=False, gate_join="poly")),
    "tail_unit_metal1": ("tail", dict(type="nmos", units=1, gate_join="metal1")),
    "tail_poly_dummies": ("tail", dict(type="nmos", units=3, gate_join="poly", tap=True, dummies=1)),
    "pmos_tail_metal1_dummies": ("tail", dict(type="pmos", units=2, gate_join="metal1", tap=True, dummies=2)),
    "pmos_tail_poly": ("tail", dict(type="pmos", units=4, gate_join="poly", tap=True)),
}


def geometry(pcell, point):
    options = {("kind" if key == "type" else key): value for key, value in point.items()}
    return GEOMETRIES[pcell](**options)


class Case(tuple):
    """(pcell, point, cell, geometry), holding the layout that owns the cell."""

    def __new__(cls, name):
        pcell, point = POINTS[name]
        layout = fresh_layout()
        cell = layout.create_cell(pcell, LIBRARY, point)
        assert cell is not None and shape_count(cell), f"{pcell} drew nothing at {point}"
        case = super().__new__(cls, (pcell, point, cell, geometry(pcell, point)))
        case.layout = layout
        return case


def drawn(pcell, point):
    """A layout and the PCell drawn in it."""
    layout = fresh_layout()
    return layout, layout.create_cell(pcell, LIBRARY, point)


@pytest.fixture(params=list(POINTS))
def group(request):
    """The PCell at one point through the KLayout library, with its geometry."""
    return Case(request.param)


# library
def test_library_registered():
    assert {"pair", "mirror", "tail"} <= set(kdb.Library.library_by_name(LIBRARY).layout().pcell_names())


def test_pcell_matches_geometry(group):
    _, _, cell, shapes = group
    differing = layers_unlike(cell, shapes.shapes(), LAYERS)
    assert not differing, f"{', '.join(differing)} differ from the geometry"


def test_shapes_on_grid(group):
    _, _, _, shapes = group
    off = [(name, box) for name, box in shapes.shapes() if not all(tech.on_grid(v) for v in box)]
    assert not off, f"off the {tech.GRID} um grid: {off[:4]}"
    assert all(name in tech.LAYERS for name, _ in shapes.shapes())


def test_tail_unit_in_one_place():
    for kind in tech.MODELS:
        tail = TailGeometry(kind=kind, units=3)
        assert (tail.finger_width, tail.l) == tech.TAIL_UNIT[kind]
        assert tail.w == pytest.approx(3 * tech.TAIL_UNIT[kind][0])


# kit rules on the drawn shapes
def enclosed(outer, inner, distance):
    return list(outer.enclosing_check(inner, nm(distance)).each()) + list((inner - outer).each())


def apart(first, second, distance):
    return list(first.separation_check(second, nm(distance)).each()) + list((first & second).each())


def wide_space(s):
    """Metal1 closer than M1.e to a part wider than 0.3 um over a run of more than 1 um, as the kit's deck finds it."""
    wide = s["Metal1"].sized(-nm(0.15)).sized(nm(0.15))
    return s["Metal1"].separation_check(wide, nm(RULES["M1.e"]), False, kdb.Metrics.Euclidian, None,
                                        nm(1.0) + 1, None)


def via_sizes(s):
    size = nm(RULES["V1.a"])
    return [via for via in s["Via1"].each() if not (via.is_box() and via.bbox().width() == size
                                                    and via.bbox().height() == size)]


GROUP_CHECKS = dict(RULE_CHECKS, **{
    "Act.b": lambda s: s["Activ"].space_check(nm(RULES["Act.b"])),
    "M1.e": wide_space,
    "Mn.a": lambda s: s["Metal2"].width_check(nm(RULES["Mn.a"])),
    "Mn.b": lambda s: s["Metal2"].space_check(nm(RULES["Mn.b"])),
    "Mn.d": lambda s: small_polygons(s["Metal2"], RULES["Mn.d"]),
    "V1.a": via_sizes,
    "V1.b": lambda s: s["Via1"].space_check(nm(RULES["V1.b"])),
    "V1.c": lambda s: enclosure_shortfall(s["Metal1"], s["Via1"], RULES["V1.c"], RULES["V1.c1"]),
    "Mn.c": lambda s: enclosure_shortfall(s["Metal2"], s["Via1"], RULES["Mn.c"], RULES["Mn.c1"]),
})


@pytest.mark.parametrize("rule", list(GROUP_CHECKS))
def test_kit_rule(group, rule):
    _, point, cell, _ = group
    found = violations(GROUP_CHECKS[rule](regions(cell, LAYERS)))
    assert not found, f"{rule} ({RULES[rule]}) broken at {point}: {[str(v) for v in found[:4]]}"


def implant_regions(cell):
    s = regions(cell, LAYERS)
    s["P+"] = s["Activ"] & s["pSD"]
    s["N+"] = s["Activ"] - s["pSD"]
    s["gate"] = s["Activ"] & s["GatPoly"]
    s["cont N+"] = s["Cont"] & s["N+"]
    s["cont P+"] = s["Cont"] & s["P+"]
    return s


# the substrate tie of an nmos, and the pmos in its well beside its well tie
NMOS_TIE_CHECKS = {
    "pSD.c1": lambda s: enclosed(s["pSD"], s["P+"], RULES["pSD.c1"]),
    "pSD.d": lambda s: apart(s["pSD"], s["N+"], RULES["pSD.d"]),
    "pSD.j": lambda s: apart(s["pSD"], s["gate"], RULES["pSD.j"]),
    "pSD.a": lambda s: s["pSD"].width_check(nm(RULES["pSD.a"])),
    "pSD.k": lambda s: small_polygons(s["pSD"], RULES["pSD.k"]),
    "Cnt.g2": lambda s: enclosed(s["pSD"], s["cont P+"], 0.09),
}
PMOS_CHECKS = {
    "pSD.c": lambda s: enclosed(s["pSD"], s["P+"], RULES["pSD.c"]),
    "pSD.i": lambda s: enclosed(s["pSD"], s["gate"], RULES["pSD.i"]),
    "pSD.d1": lambda s: apart(s["pSD"], s["N+"], RULES["pSD.d1"]),
    "Cnt.g1": lambda s: apart(s["pSD"], s["cont N+"], 0.09),
    "NW.c": lambda s: enclosed(s["NWell"], s["P+"], RULES["NW.c"]),
    "NW.e": lambda s: enclosed(s["NWell"], s["N+"], RULES["NW.e"]),
    "pSD.b": lambda s: s["pSD"].space_check(nm(RULES["pSD.b"])),
}


def implant_points(kind, tie=None):
    return [name for name, (_, point) in POINTS.items()
            if point["type"] == kind and (tie is None or point.get("tap", False) == tie)]


@pytest.mark.parametrize("name", implant_points("nmos", tie=True))
@pytest.mark.parametrize("rule", list(NMOS_TIE_CHECKS))
def test_substrate_tie_rule(name, rule):
    pcell, point = POINTS[name]
    _, cell = drawn(pcell, point)
    found = violations(NMOS_TIE_CHECKS[rule](implant_regions(cell)))
    assert not found, f"{rule} broken at {point}: {[str(v) for v in found[:4]]}"


@pytest.mark.parametrize("name", implant_points("pmos"))
@pytest.mark.parametrize("rule", list(PMOS_CHECKS))
def test_pmos_implant_rule(name, rule):
    pcell, point = POINTS[name]
    _, cell = drawn(pcell, point)
    s = implant_regions(cell)
    assert not s["pSD"].is_empty() and not s["NWell"].is_empty()
    if not point.get("tap"):
        assert s["N+"].is_empty(), "a pmos without its tie has Activ outside pSD"
    found = violations(PMOS_CHECKS[rule](s))
    assert not found, f"{rule} broken at {point}: {[str(v) for v in found[:4]]}"


def test_implants_follow_type_and_tie():
    for pcell, point in (("tail", dict(type="nmos", units=2)),
                         ("pair", dict(type="pmos", w=1.0, fingers=2, implants=False))):
        _, cell = drawn(pcell, point)
        implants = regions(cell, ("pSD", "NWell"))
        assert implants["pSD"].is_empty() and implants["NWell"].is_empty(), f"implants drawn at {point}"


# the drawn devices and their nets
def extract(cell):
    """Every finger as (gate x, gate y, W, L, {source and drain nets}, gate net) and a probe for nets."""
    layout = cell.layout()
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    drawn = {name: l2n.make_layer(layout.layer(*tech.LAYERS[name]), name)
             for name in ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2")}
    gate = drawn["Activ"] & drawn["GatPoly"]
    diffusion = drawn["Activ"] - drawn["GatPoly"]
    l2n.register(gate, "gate")
    l2n.register(diffusion, "diffusion")
    l2n.extract_devices(kdb.DeviceExtractorMOS3Transistor("MOS"),
                        {"SD": diffusion, "G": gate, "P": drawn["GatPoly"]})
    stack = [diffusion, drawn["GatPoly"], drawn["Cont"], drawn["Metal1"], drawn["Via1"], drawn["Metal2"]]
    for layer in stack:
        l2n.connect(layer)
    for lower, upper in ((diffusion, drawn["Cont"]), (drawn["GatPoly"], drawn["Cont"]), (drawn["Cont"], drawn["Metal1"]),
                         (drawn["Metal1"], drawn["Via1"]), (drawn["Via1"], drawn["Metal2"])):
        l2n.connect(lower, upper)
    l2n.extract_netlist()
    circuit = l2n.netlist().top_circuit()
    fingers = []
    for device in circuit.each_device():
        at = device.trans.disp
        fingers.append((round(at.x, 4), round(at.y, 4), device.parameter("W"), device.parameter("L"),
                        {device.net_for_terminal("S").cluster_id, device.net_for_terminal("D").cluster_id},
                        device.net_for_terminal("G").cluster_id))

    def probe(layer, box):
        net = l2n.probe_net(drawn[layer], kdb.DPoint((box[0] + box[2]) / 2, (box[1] + box[3]) / 2))
        assert net is not None, f"no net on {layer} at {box}"
        return net.cluster_id

    return fingers, probe


def terminal_nets(shapes, probe):
    """Terminal name of each net id; a source left to the caller names every one of its stripes."""
    named = {}
    for name, (layer, box) in shapes.terminals().items():
        named.setdefault(probe(layer, box), set()).add(name)
    for box in shapes.stripes("S"):
        named.setdefault(probe("Metal1", box), set()).add("S")
    return named


def expected_nets(pcell, point, label):
    """Source and drain terminals and the gate terminal of a finger of device label."""
    if pcell == "pair":
        return {"S", "D" + label}, "G" + label
    if pcell == "tail":
        return {"S", "D"}, "G"
    diode = point.get("diode", "a").upper()
    return {"S", "G" if label == diode else "D"}, "G"


def device_fingers(group_case):
    """Each finger as (label, x, y, W, L) with its nets checked, and the dummies checked tied to B."""
    pcell, point, cell, shapes = group_case
    fingers, probe = extract(cell)
    named = terminal_nets(shapes, probe)
    devices = {x for row in shapes.finger_rows for _, x, _ in row}
    found = []
    for x, y, width, length, pair, gate in fingers:
        if x not in {round(v, 4) for v in devices}:
            assert pair == {gate} and gate in named and "B" in named[gate], \
                f"dummy at x = {x} um is not tied to the bulk bar"
            continue
        gate_names = named.get(gate, set())
        label = "A" if pcell == "pair" and "GA" in gate_names else "B" if pcell == "pair" else None
        if pcell == "mirror":
            drains = set().union(*(named.get(net, set()) for net in pair)) - {"S", "B"}
            label = "A" if drains == ({"G"} if point.get("diode", "a") == "a" else {"D"}) else "B"
        if pcell == "tail":
            label = "T"
        sd, want_gate = expected_nets(pcell, point, label)
        got = [named.get(net, set()) for net in pair]
        assert want_gate in gate_names, f"finger at x = {x} um has its gate on {gate_names}, not {want_gate}"
        assert all(got) and {name for names in got for name in names if name in sd} == sd, \
            f"finger at x = {x} um joins {got}, not {sd}"
        found.append((label, x, y, width, length))
    return found


def test_every_finger_wired(group):
    pcell, point, _, shapes = group
    found = device_fingers(group)
    expected = sum(len(row) for row in shapes.finger_rows)
    assert len(found) == expected, f"{len(found)} fingers found, {expected} drawn"
    for _, _, _, width, length in found:
        assert width == pytest.approx(shapes.finger_width) and length == pytest.approx(shapes.l)


def test_terminals_are_distinct_nets(group):
    _, point, cell, shapes = group
    _, probe = extract(cell)
    nets = {}
    for name, (layer, box) in shapes.terminals().items():
        nets.setdefault(probe(layer, box), []).append(name)
    shared = [names for names in nets.values() if len(names) > 1]
    allowed = [["S", "B"], ["B", "S"]] if point.get("source_bar") is False and "B" in shapes.terminals() else []
    assert all(sorted(names) in [sorted(a) for a in allowed] for names in shared), f"terminals shorted: {shared}"


def test_terminals_on_their_layers(group):
    pcell, point, cell, shapes = group
    drawn = regions(cell, LAYERS)
    outline = shapes.outline
    names = {"pair": {"S", "DA", "DB", "GA", "GB"}, "mirror": {"S", "D", "G"}, "tail": {"S", "D", "G"}}[pcell]
    terminals = shapes.terminals()
    assert names <= set(terminals)
    assert ("B" in terminals) == (point.get("tap", False) or point.get("dummies", 0) > 0)
    for name, (layer, box) in terminals.items():
        tied = name == "S" and point.get("source_bar") is False
        joined = name.startswith("G") and point.get("gate_join", "bar") != "bar"
        assert layer == ("Metal1" if name == "B" or tied or joined else "Metal2"), f"{name} on {layer}"
        x1, y1, x2, y2 = box
        assert (kdb.Region(kdb.Box(nm(x1), nm(y1), nm(x2), nm(y2))) - drawn[layer]).is_empty(), \
            f"{name} is not on drawn {layer}"
        assert outline[0] <= x1 and outline[1] <= y1 and x2 <= outline[2] and y2 <= outline[3]
        if layer == "Metal2":
            # room for a pin and a Via2 with its end caps
            assert x2 - x1 >= RULES["Vn.a"] + 2 * RULES["Vn.c1"] - 1e-9
            assert y2 - y1 >= RULES["Vn.a"] + 2 * RULES["Vn.c"] - 1e-9


# gates joined without bars
JOINED = [name for name, (_, point) in POINTS.items() if point.get("gate_join", "bar") != "bar"]


def gate_side_contacts(case):
    """x of each contact on GatPoly over the driven fingers, beyond the channel."""
    _, _, _, shapes = case
    columns = [x for row in shapes.finger_rows for _, x, _ in row]
    low, high = min(columns), max(columns)
    poly = [box for name, box in shapes.shapes() if name == "GatPoly"]
    found = []
    for name, (x1, y1, x2, y2) in shapes.shapes():
        on_poly = any(p[0] <= x1 and x2 <= p[2] and p[1] <= y1 and y2 <= p[3] for p in poly)
        if name == "Cont" and on_poly and low - 0.2 <= x1 and x2 <= high + 0.2 and y1 > shapes.finger_width:
            found.append(round((x1 + x2) / 2, 4))
    return sorted(found)


@pytest.mark.parametrize("name", JOINED)
def test_joined_gates_have_no_bars(name):
    case = Case(name)
    _, point, _, shapes = case
    metal2 = [box for layer, box in shapes.shapes() if layer == "Metal2"]
    gates = [box for terminal, (_, box) in shapes.terminals().items() if terminal.startswith("G")]
    high = [box for box in metal2 if box[3] > min(gate[1] for gate in gates) + 1e-9]
    print(f"{name}: {len(metal2)} Metal2 bars, gate terminals {gates}")
    assert not high, f"Metal2 on the gate side: {high}"

    # a contact on every gate with metal1, one for each device at its outer end with poly
    fingers = [x for row in shapes.finger_rows for _, x, _ in row]
    contacts = gate_side_contacts(case)
    if point["gate_join"] == "metal1":
        assert contacts == sorted(fingers)
    else:
        ends = [min(fingers)] if shapes.NETS == TailGeometry.NETS else [min(fingers), max(fingers)]
        assert contacts == ends, f"gate contacts at {contacts}, not at the outer ends {ends}"


@pytest.mark.parametrize("name", JOINED)
def test_joined_gate_terminal_covers_its_contacts(name):
    case = Case(name)
    _, point, cell, shapes = case
    fingers, probe = extract(cell)
    named = terminal_nets(shapes, probe)
    gates = {gate for *_, gate in fingers}
    for net in gates:
        names = named.get(net, set())
        assert names & {"G", "GA", "GB", "B"}, f"a gate net carries no terminal, only {names}"


# patterns, centroids and ratios
def order(found, y=None):
    return "".join(label for label, x, row_y, _, _ in sorted(found, key=lambda f: f[1]) if y is None or row_y == y)


def centroid(found, label):
    points = [(x, y) for name, x, y, _, _ in found if name == label]
    return (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))


@pytest.mark.parametrize("name", [name for name, (pcell, _) in POINTS.items() if pcell == "pair"])
def test_pair_pattern(name):
    case = Case(name)
    pcell, point = POINTS[name]
    found = device_fingers(case)
    count = point["fingers"]
    if point["pattern"] == "side":
        assert order(found) == "A" * count + "B" * count
    elif point["pattern"] == "abba":
        assert order(found) == "ABBA" * (count // 2)
    else:
        rows = sorted({y for _, _, y, _, _ in found})
        assert len(rows) == 2
        half = count // 2
        assert order(found, rows[0]) == "A" * half + "B" * half, "the first row is not A then B"
        assert order(found, rows[1]) == "B" * half + "A" * half, "the second row is not B then A"
    if point["pattern"] != "side":
        assert centroid(found, "A") == pytest.approx(centroid(found, "B"), abs=1e-6), "centroids differ"


def drain_rule_holds(labels, start):
    for k in range(len(labels) + 1):
        if (k % 2 == 0) == (start == "D"):
            if len({labels[f] for f in (k - 1, k) if 0 <= f < len(labels)}) != 1:
                return False
    return True


def centroid_gap(labels):
    a = [f + 0.5 for f, label in enumerate(labels) if label == "A"]
    b = [f + 0.5 for f, label in enumerate(labels) if label == "B"]
    return abs(sum(a) / len(a) - sum(b) / len(b))


def least_gap(count_a, count_b):
    """The closest centroids of any row that keeps every drain column to one device."""
    best = None
    for places in itertools.combinations(range(count_a + count_b), count_a):
        labels = ["A" if f in places else "B" for f in range(count_a + count_b)]
        if drain_rule_holds(labels, "S") or drain_rule_holds(labels, "D"):
            gap = centroid_gap(labels)
            best = gap if best is None else min(best, gap)
    return best


@pytest.mark.parametrize("count_a, count_b", [(1, 1), (1, 2), (2, 1), (1, 3), (2, 2), (2, 4), (2, 6), (3, 3),
                                              (3, 5), (4, 4), (3, 9), (5, 2), (4, 8)])
def test_mirror_centroids_as_close_as_counts_allow(count_a, count_b):
    labels, start = mirror_labels(count_a, count_b)
    print(f"A {count_a}, B {count_b}: {''.join(labels)} from a {start} column")
    assert labels.count("A") == count_a and labels.count("B") == count_b
    assert drain_rule_holds(labels, start), "a drain column is shared by A and B"
    assert centroid_gap(labels) == pytest.approx(least_gap(count_a, count_b), abs=1e-9)


@pytest.mark.parametrize("name", [name for name, (pcell, _) in POINTS.items() if pcell == "mirror"])
def test_mirror_ratio_and_centroids(name):
    case = Case(name)
    pcell, point = POINTS[name]
    found = device_fingers(case)
    count_a = sum(1 for f in found if f[0] == "A")
    count_b = sum(1 for f in found if f[0] == "B")
    assert count_a == point["fingers"]
    assert count_b == round(point["ratio"] * point["fingers"]), "B's finger count is not ratio x fingers"
    pitch = case[3].finger_rows[0][1][1] - case[3].finger_rows[0][0][1]
    gap = abs(centroid(found, "A")[0] - centroid(found, "B")[0]) / pitch
    assert gap == pytest.approx(least_gap(count_a, count_b), abs=1e-6)


@pytest.mark.parametrize("name", [name for name, (pcell, _) in POINTS.items() if pcell == "tail"])
def test_tail_units(name):
    case = Case(name)
    pcell, point = POINTS[name]
    found = device_fingers(case)
    assert len(found) == point["units"]
    width, length = tech.TAIL_UNIT[point["type"]]
    assert all(f[3] == pytest.approx(width) and f[4] == pytest.approx(length) for f in found)


# the forms CML_BUF_X1 places
SITES = 24


def test_buf_pair_fits_lower_band():
    pair = PairGeometry(kind="nmos", w=1.0, l=0.13, fingers=2, pattern="side")
    low, high = template.NMOS_BANDS[0]
    active = pair.extent("Activ")
    metal_low = min(box[1] for name, box in pair.shapes() if name == "Metal1")
    # the channel as low as the rail's Metal1 space allows, inside the band
    bottom = max(low, template.RAIL_WIDTH / 2 + RULES["M1.b"] + active[1] - metal_low)
    print(f"pair channel from {bottom:.3f} um, band top {high} um, width {pair.outline[2] - pair.outline[0]:.2f} um")
    assert bottom + active[3] - active[1] <= high + 1e-9
    assert pair.outline[2] - pair.outline[0] <= SITES * template.SITE_WIDTH


def test_buf_tail_fits_upper_band():
    tail = TailGeometry(kind="nmos", units=4, source_bar=False)
    low, high = template.NMOS_BANDS[1]
    active = tail.extent("Activ")
    assert active[3] - active[1] <= high - low + 1e-9

    # flipped with its channel at the band's top, the Metal1 below the channel keeps its space to
    # the rail at y = 7.56 um, except the source stripes, which run on into it
    room = template.HEIGHT - template.RAIL_WIDTH / 2 - RULES["M1.b"] - high
    sources = tail.stripes("S")
    others = [box for name, box in tail.shapes() if name == "Metal1" and box not in sources]
    assert min(box[1] for box in others) >= active[1] - room - 1e-9
    assert not [name for name, box in tail.shapes() if name == "Metal2" and box[1] < active[1]]
    print(f"tail width {tail.outline[2] - tail.outline[0]:.2f} um")
    assert tail.outline[2] - tail.outline[0] <= SITES * template.SITE_WIDTH


# parameter errors, each with the parameter its message must name
BAD_POINTS = {
    "pair w below the least finger": ("pair", dict(w=0.29, fingers=2), "w"),
    "pair w off the finger grid": ("pair", dict(w=1.0, fingers=3), "w"),
    "pair w not a number": ("pair", dict(w="wide"), "w"),
    "pair l below 0.13 um": ("pair", dict(l=0.125), "l"),
    "pair no fingers": ("pair", dict(fingers=0), "fingers"),
    "pair fingers not whole": ("pair", dict(fingers=2.0), "fingers"),
    "pair unknown pattern": ("pair", dict(pattern="abab"), "pattern"),
    "pair odd abba": ("pair", dict(w=1.5, fingers=3, pattern="abba"), "fingers"),
    "pair odd rows": ("pair", dict(w=0.5, fingers=1, pattern="rows"), "fingers"),
    "pair unknown type": ("pair", dict(kind="cmos"), "type"),
    "pair negative dummies": ("pair", dict(dummies=-1), "dummies"),
    "pair tap not a flag": ("pair", dict(tap="yes"), "tap"),
    "mirror ratio short of a finger": ("mirror", dict(fingers=2, w=1.92, ratio=0.25), "ratio"),
    "mirror ratio off whole fingers": ("mirror", dict(fingers=1, ratio=1.5), "ratio"),
    "mirror zero ratio": ("mirror", dict(ratio=0.0), "ratio"),
    "mirror negative ratio": ("mirror", dict(ratio=-1.0), "ratio"),
    "mirror ratio not a number": ("mirror", dict(ratio="two"), "ratio"),
    "mirror unknown diode": ("mirror", dict(diode="c"), "diode"),
    "mirror no fingers": ("mirror", dict(fingers=0), "fingers"),
    "mirror w below the least finger": ("mirror", dict(w=0.145), "w"),
    "mirror source_bar not a flag": ("mirror", dict(source_bar=1), "source_bar"),
    "tail no units": ("tail", dict(units=0), "units"),
    "tail negative units": ("tail", dict(units=-2), "units"),
    "tail units not whole": ("tail", dict(units=2.5), "units"),
    "tail units not a number": ("tail", dict(units="four"), "units"),
    "tail unknown type": ("tail", dict(kind="cmos"), "type"),
    "tail negative dummies": ("tail", dict(dummies=-1), "dummies"),
    "pair unknown gate_join": ("pair", dict(gate_join="metal2"), "gate_join"),
    "pair metal1 gates with abba": ("pair", dict(pattern="abba", gate_join="metal1"), "gate_join"),
    "pair poly gates with abba": ("pair", dict(pattern="abba", gate_join="poly"), "gate_join"),
    "pair metal1 gates in rows": ("pair", dict(pattern="rows", gate_join="metal1"), "gate_join"),
    "pair poly gates in rows": ("pair", dict(pattern="rows", gate_join="poly"), "gate_join"),
    "pair no source bar in rows": ("pair", dict(pattern="rows", source_bar=False), "source_bar"),
    "pair source_bar not a flag": ("pair", dict(source_bar="no"), "source_bar"),
    "tail unknown gate_join": ("tail", dict(gate_join="metal3"), "gate_join"),
    "tail gate_join not a string": ("tail", dict(gate_join=False), "gate_join"),
}


@pytest.mark.parametrize("case", list(BAD_POINTS))
def test_bad_parameters_raise(case):
    pcell, options, parameter = BAD_POINTS[case]
    with pytest.raises(GroupError) as error:
        GEOMETRIES[pcell](**options)
    print(f"{case}: {error.value}")
    assert str(error.value).startswith(f"{parameter} = "), f"the message does not name {parameter}"


@pytest.mark.parametrize("pcell, point", [("pair", dict(w=0.29, fingers=2)), ("mirror", dict(ratio=1.5)),
                                          ("tail", dict(units=0)), ("pair", dict(pattern="abba", gate_join="metal1")),
                                          ("pair", dict(pattern="rows", source_bar=False)),
                                          ("tail", dict(gate_join="metal3"))])
def test_bad_parameters_draw_nothing(pcell, point):
    _, cell = drawn(pcell, point)
    assert shape_count(cell) == 0
