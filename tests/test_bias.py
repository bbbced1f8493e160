"""CML_BIAS layout tests"""

import re
from collections import Counter
from pathlib import Path

import klayout.db as kdb
import pytest

import elementcml  # registers the KLayout library
from elementcml import build, tech, template
from elementcml.cells import bias

CDL = Path(__file__).resolve().parent.parent / "cells" / "CML_BIAS.cdl"
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
SIZE = re.compile(r"\b(w|l|ng)=([0-9.]+)(u|n)?", re.IGNORECASE)


def region(cell, name):
    return kdb.Region(cell.begin_shapes_rec(template.layer(cell.layout(), name))).merged()


def size(value, unit):
    return round(float(value) * (1e-3 if unit and unit.lower() == "n" else 1.0), 3)


def schematic(text):
    """Ports, and the gate fingers and resistor bodies of the CDL as Counters of (kind, x, y) in um."""
    ports, gates, bodies = None, Counter(), Counter()
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].upper() == ".SUBCKT":
            ports = words[2:]
            continue
        if words[0][0].upper() not in "MX":
            continue
        sizes = {name.lower(): size(value, unit) for name, value, unit in SIZE.findall(line)}
        if words[0][0].upper() == "M":
            if len(words) < 6 or words[5] not in MODELS or not {"w", "l"} <= set(sizes):
                raise ValueError(f"unreadable transistor line: {line}")
            fingers = int(sizes.get("ng", 1))
            gates[(MODELS[words[5]], sizes["l"], round(sizes["w"] / fingers, 3))] += fingers
        else:
            if len(words) < 5 or words[4] not in ("rhigh", "rppd") or not {"w", "l"} <= set(sizes):
                raise ValueError(f"unreadable resistor line: {line}")
            bodies[(words[4], sizes["l"], sizes["w"])] += 1
    if ports is None:
        raise ValueError("the CDL has no .SUBCKT line")
    return ports, gates, bodies


def drawn(cell):
    """Gate fingers and resistor bodies of a drawn cell as Counters of (kind, x, y) in um."""
    gates = Counter()
    pmos = region(cell, "pSD")
    for gate in (region(cell, "GatPoly") & region(cell, "Activ")).each():
        box = gate.bbox()
        kind = "pmos" if not (kdb.Region(box) & pmos).is_empty() else "nmos"
        gates[(kind, round(box.width() * tech.DBU, 3), round(box.height() * tech.DBU, 3))] += 1
    bodies = Counter()
    implants = region(cell, "nSD")
    for body in region(cell, "PolyRes").each():
        box = body.bbox()
        kind = "rhigh" if not (kdb.Region(box) & implants).is_empty() else "rppd"
        bodies[(kind, round(box.width() * tech.DBU, 3), round(box.height() * tech.DBU, 3))] += 1
    return gates, bodies


@pytest.fixture(scope="module")
def cell():
    # the cell lives only as long as its layout
    layout, cell = build.draw(bias.NAME)
    yield cell
    del layout


def test_width_and_template(cell):
    width = template.check_cell(cell, psd_bands=bias.PSD_BANDS)
    print(f"{bias.NAME} is {width / template.SITE_WIDTH:g} sites wide")
    assert width == pytest.approx(bias.SITES * template.SITE_WIDTH)


def test_pins_follow_the_schematic():
    ports, _, _ = schematic(CDL.read_text())
    print(f"CDL ports {ports}, layout pins {list(bias.PINS)}")
    assert list(bias.PINS) == ports


@pytest.mark.parametrize("net, layer", [("IREF", "Metal1"), ("VDD", "Metal1"), ("VSS", "Metal1"),
                                        ("VBN", "Metal3"), ("VBP", "Metal3"), ("VBPT", "Metal3")])
def test_every_pin_is_labelled_on_its_pin_shape(cell, net, layer):
    labels = [shape.text for shape in cell.each_shape(template.layer(cell.layout(), f"{layer}.text"))
              if shape.is_text() and shape.text.string == net]
    pins = region(cell, f"{layer}.pin")
    print(f"{net}: {len(labels)} labels on {layer}")
    assert labels
    for label in labels:
        assert pins.interacting(kdb.Region(kdb.Box(label.x - 1, label.y - 1, label.x + 1, label.y + 1))).count() == 1


def test_iref_pin_on_the_track_grid(cell):
    shapes = [pin.bbox() for pin in region(cell, "Metal1.pin").each()
              if pin.bbox().width() * tech.DBU < template.SITE_WIDTH]
    print(f"signal pins at x = {[shape.center().x * tech.DBU for shape in shapes]} um")
    assert len(shapes) == 1
    assert template.on_pin_grid(shapes[0].center().x * tech.DBU)


def test_every_device_of_the_schematic_is_drawn(cell):
    _, gates, bodies = schematic(CDL.read_text())
    found_gates, found_bodies = drawn(cell)
    print(f"{sum(gates.values())} gate fingers and {sum(bodies.values())} resistor bodies in the CDL")
    assert found_gates == gates
    assert found_bodies == bodies


def test_an_extra_gate_is_found():
    layout, extra = build.draw(bias.NAME)
    extra.shapes(template.layer(layout, "Activ")).insert(template.box(30.0, 3.0, 30.5, 3.2))
    extra.shapes(template.layer(layout, "GatPoly")).insert(template.box(30.2, 2.9, 30.33, 3.3))
    _, gates, _ = schematic(CDL.read_text())
    found, _ = drawn(extra)
    print(f"gate fingers beyond the CDL: {found - gates}")
    assert found != gates


@pytest.mark.parametrize("text", ["MN1 IREF IREF VSS VSS sg13_lv_nmos m=1 l=2.00u ng=4\n",
                                  ".SUBCKT CML_BIAS IREF\nXR1 IREF VBN VDD rhigh w=0.50u\n",
                                  "MN1 IREF IREF VSS VSS sg13_lv_nmos m=1 w=3.84u l=2.00u ng=4\n"])
def test_garbled_schematic_is_refused(text):
    with pytest.raises(ValueError) as error:
        schematic(text)
    print(f"refused: {error.value}")
