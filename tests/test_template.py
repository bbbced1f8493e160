"""Row template tests"""

import klayout.db as kdb
import pytest

from elementcml import build, tech, template
from elementcml.cells import CELLS
from elementcml.primitives import LIBRARY
from elementcml.template import TemplateError

METAL3_PITCH = 0.42
STRAPS = {"VBN": 1.44, "VBP": 2.40, "VBPT": 8.64}
WIDTH = 10.56


def near(a, b):
    return abs(a - b) < 1e-9


def fresh_layout():
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    return layout


def region(cell, name):
    return kdb.Region(cell.begin_shapes_rec(template.layer(cell.layout(), name))).merged()


def boxes(cell, name):
    return sorted((b.left, b.bottom, b.right, b.top) for b in (p.bbox() for p in region(cell, name).each()))


def nm(*values):
    return tuple(tech.dbu(v) for v in values)


def hand_frame(width=WIDTH, rail_widths=None, tracks=None):
    """Boundary, Metal1 rails and Metal3 tracks drawn without draw_frame, with the layout that owns them."""
    rail_widths = rail_widths or {}
    tracks = template.BIAS_TRACKS if tracks is None else tracks
    layout = fresh_layout()
    cell = layout.create_cell("FRAME")
    cell.shapes(template.layer(layout, "prBoundary")).insert(template.box(0, 0, width, template.HEIGHT))
    for net, centres in template.RAILS.items():
        for y in centres:
            half = rail_widths.get((net, y), template.RAIL_WIDTH) / 2
            cell.shapes(template.layer(layout, "Metal1")).insert(template.box(0, y - half, width, y + half))
            tap = template.TAP_ACTIV_HALF
            cell.shapes(template.layer(layout, "Activ")).insert(template.box(0, y - tap, width, y + tap))
            if net == "VSS":
                implant, overhang = template.TAP_PSD_HALF, template.PSD_OVERHANG
                cell.shapes(template.layer(layout, "pSD")).insert(
                    template.box(-overhang, y - implant, width + overhang, y + implant))
    template.draw_wells(cell, width)
    for net, centres in tracks.items():
        for y in centres:
            half = template.TRACK_WIDTH / 2
            cell.shapes(template.layer(layout, "Metal3")).insert(template.box(0, y - half, width, y + half))
    return layout, cell


def drawn_frame(width=WIDTH, straps=STRAPS):
    layout = fresh_layout()
    cell = layout.create_cell("FRAME")
    template.draw_frame(cell, width, straps)
    return layout, cell


# template numbers
def test_frame_numbers():
    assert template.HEIGHT == 7.56
    assert template.ROW_HEIGHT * 2 == template.HEIGHT
    assert template.SITE_WIDTH == 0.48
    assert template.RAIL_WIDTH == 0.44
    assert template.RAILS == {"VSS": (0.0, 7.56), "VDD": (3.78,)}
    assert template.NWELL == (1.75, 5.81)
    assert template.PSD_PMOS == ((1.76, 3.60), (3.96, 5.80))


def test_bias_tracks_on_metal3_pitch():
    assert template.BIAS_TRACKS == {"VBN": (0.84, 6.72), "VBPT": (2.52, 5.04), "VBP": (2.94, 4.62)}
    for net, (low, high) in template.BIAS_TRACKS.items():
        print(f"{net}: {low} and {high} um")
        for y in (low, high):
            tracks = y / METAL3_PITCH
            assert near(tracks, round(tracks)), f"{net} at {y} um is off the {METAL3_PITCH} um pitch"
        assert near(low + high, template.HEIGHT), f"{net} pair is not symmetric about {template.ROW_HEIGHT} um"


def test_bands_keep_kit_spacings():
    rules = tech.RULES
    nwell_low, nwell_high = template.NWELL
    for low, high in template.PMOS_BANDS:
        assert low - nwell_low >= rules["NW.c"] - 1e-9 and nwell_high - high >= rules["NW.c"] - 1e-9
        psd = next(band for band in template.PSD_PMOS if band[0] <= low and high <= band[1])
        assert low - psd[0] >= rules["pSD.i"] - 1e-9 and psd[1] - high >= rules["pSD.i"] - 1e-9
    for low, high in template.NMOS_BANDS:
        assert high <= nwell_low - rules["NW.d"] + 1e-9 or low >= nwell_high + rules["NW.d"] - 1e-9
        for psd_low, psd_high in template.PSD_PMOS + ((-1.0, template.TAP_PSD_HALF),
                                                      (template.HEIGHT - template.TAP_PSD_HALF, 9.0)):
            assert high <= psd_low - rules["pSD.j"] + 1e-9 or low >= psd_high + rules["pSD.j"] - 1e-9

    # pSD bands clear the VDD tap, which sits in NWell
    tap_low = template.ROW_HEIGHT - template.TAP_ACTIV_HALF
    tap_high = template.ROW_HEIGHT + template.TAP_ACTIV_HALF
    assert tap_low - template.PSD_PMOS[0][1] >= rules["pSD.d1"] - 1e-9
    assert template.PSD_PMOS[1][0] - tap_high >= rules["pSD.d1"] - 1e-9


# drawn frame
def test_drawn_rails_on_metal1():
    _, cell = drawn_frame()
    half = template.RAIL_WIDTH / 2
    expected = [nm(0, y - half, WIDTH, y + half) for y in (0.0, 3.78, 7.56)]
    assert boxes(cell, "Metal1") == sorted(expected)
    assert boxes(cell, "Metal1.pin") == sorted(expected)
    assert boxes(cell, "prBoundary") == [nm(0, 0, WIDTH, 7.56)]


def test_drawn_wells_and_implants():
    _, cell = drawn_frame()
    overhang = template.NWELL_OVERHANG
    assert boxes(cell, "NWell") == [nm(-overhang, 1.75, WIDTH + overhang, 5.81)]

    # two pMOS bands and the substrate taps under the VSS rails
    edge = template.PSD_OVERHANG
    tap = template.TAP_PSD_HALF
    expected = [nm(-edge, y1, WIDTH + edge, y2) for y1, y2 in ((1.76, 3.60), (3.96, 5.80))]
    expected += [nm(-edge, y - tap, WIDTH + edge, y + tap) for y in (0.0, 7.56)]
    assert boxes(cell, "pSD") == sorted(expected)


def test_drawn_bias_tracks():
    _, cell = drawn_frame()
    half = template.TRACK_WIDTH / 2
    expected = [nm(0, y - half, WIDTH, y + half) for pair in template.BIAS_TRACKS.values() for y in pair]
    assert boxes(cell, "Metal3") == sorted(expected)
    straps = boxes(cell, "Metal2")
    assert len(straps) == 3
    for net, x in STRAPS.items():
        low, high = template.BIAS_TRACKS[net]
        assert any(left < tech.dbu(x) < right and bottom < tech.dbu(low) and tech.dbu(high) < top
                   for left, bottom, right, top in straps), f"{net} strap missing at x = {x} um"
    assert len(boxes(cell, "Via2")) == 6


def test_drawn_bias_pins_centre_on_the_straps():
    _, cell = drawn_frame()
    half = template.TRACK_WIDTH / 2
    reach = template.BIAS_PIN_HALF
    expected = [nm(STRAPS[net] - reach, y - half, STRAPS[net] + reach, y + half)
                for net, pair in template.BIAS_TRACKS.items() for y in pair]
    assert boxes(cell, "Metal3.pin") == sorted(expected)
    assert template.check_cell(cell) == WIDTH


def test_bias_pin_of_a_strap_near_a_side_is_clipped():
    layout = fresh_layout()
    cell = layout.create_cell("FRAME")
    template.draw_frame(cell, WIDTH, dict(STRAPS, VBN=0.48, VBP=WIDTH - 0.48))
    pins = boxes(cell, "Metal3.pin")
    assert min(left for left, _, _, _ in pins) == tech.dbu(template.BIAS_PIN_INSET)
    assert max(right for _, _, right, _ in pins) == tech.dbu(WIDTH - template.BIAS_PIN_INSET)
    assert template.check_cell(cell) == WIDTH


# site width
@pytest.mark.parametrize("width, sites", [(0.48, 1), (10.56, 22)])
def test_width_on_site_grid(width, sites):
    assert template.check_width(width) == sites


@pytest.mark.parametrize("width", [0.50, 10.57, 0.0, -0.48])
def test_width_off_site_grid_raises(width):
    with pytest.raises(TemplateError):
        template.check_width(width)


def test_draw_frame_off_grid_width_raises():
    layout = fresh_layout()
    with pytest.raises(TemplateError):
        template.draw_frame(layout.create_cell("FRAME"), 0.50)


# built cells
@pytest.mark.parametrize("name, bias, width", [("CML_BUF_X1", True, 11.52), ("CML_TAPFILL", False, 0.48)])
def test_built_cells_pass(name, bias, width):
    _, cell = build.draw(name)
    print(f"checking {name}")
    assert near(template.check_cell(cell, bias=bias, psd_bands=CELLS[name].PSD_BANDS), width)


@pytest.mark.parametrize("name, bias", [("CML_BUF_X1", True), ("CML_TAPFILL", False)])
def test_wider_boundary_raises(name, bias):
    _, cell = build.draw(name)
    shapes = cell.shapes(template.layer(cell.layout(), "prBoundary"))
    outline = cell.bbox_per_layer(template.layer(cell.layout(), "prBoundary"))
    shapes.clear()
    shapes.insert(kdb.Box(outline.left, outline.bottom, outline.right + tech.dbu(0.02), outline.top))
    with pytest.raises(TemplateError, match="multiple of"):
        template.check_cell(cell, bias=bias, psd_bands=CELLS[name].PSD_BANDS)


def test_fill_with_metal3_raises():
    _, cell = build.draw("CML_TAPFILL")
    cell.shapes(template.layer(cell.layout(), "Metal3")).insert(template.box(0, 0.74, 0.48, 0.94))
    with pytest.raises(TemplateError, match="Metal3"):
        template.check_cell(cell, bias=False)


# hand-drawn frames
def test_hand_frame_passes():
    _, cell = hand_frame()
    assert near(template.check_cell(cell), WIDTH)


@pytest.mark.parametrize("rail", [0.40, 0.48])
def test_vdd_rail_width_raises(rail):
    _, cell = hand_frame(rail_widths={("VDD", 3.78): rail})
    with pytest.raises(TemplateError, match="VDD rail"):
        template.check_cell(cell)


@pytest.mark.parametrize("rail", [0.40, 0.48])
def test_vss_rail_width_raises(rail):
    _, cell = hand_frame(rail_widths={("VSS", 7.56): rail})
    with pytest.raises(TemplateError, match="VSS rail"):
        template.check_cell(cell)


@pytest.mark.parametrize("net, y", [(net, y) for net, pair in template.BIAS_TRACKS.items() for y in pair])
def test_missing_bias_track_raises(net, y):
    tracks = {name: tuple(v for v in pair if not (name == net and v == y))
              for name, pair in template.BIAS_TRACKS.items()}
    _, cell = hand_frame(tracks=tracks)
    with pytest.raises(TemplateError, match=f"{net} track"):
        template.check_cell(cell)


# straps
@pytest.mark.parametrize("x", [1.45, 1.68, 0.0, template.BIAS_PIN_INSET, WIDTH, 11.04])
def test_strap_off_grid_raises(x):
    layout = fresh_layout()
    with pytest.raises(TemplateError, match="VBN strap"):
        template.draw_frame(layout.create_cell("FRAME"), WIDTH, dict(STRAPS, VBN=x))


# bias pins clear of the sides, at the inset and 10 nm past it on either side
def bias_pin(cell, left, right):
    y = template.BIAS_TRACKS["VBN"][0]
    half = template.TRACK_WIDTH / 2
    cell.shapes(template.layer(cell.layout(), "Metal3.pin")).insert(template.box(left, y - half, right, y + half))


def test_bias_pin_at_the_inset_passes():
    _, cell = hand_frame()
    bias_pin(cell, template.BIAS_PIN_INSET, WIDTH - template.BIAS_PIN_INSET)
    assert template.check_cell(cell) == WIDTH


@pytest.mark.parametrize("left, right", [(template.BIAS_PIN_INSET - 0.01, WIDTH - template.BIAS_PIN_INSET),
                                         (template.BIAS_PIN_INSET, WIDTH - template.BIAS_PIN_INSET + 0.01),
                                         (0, WIDTH)])
def test_bias_pin_near_a_side_raises(left, right):
    _, cell = hand_frame()
    bias_pin(cell, left, right)
    with pytest.raises(TemplateError, match="bias pin"):
        template.check_cell(cell)


# gaps the template check closes
def test_hand_frame_passes():
    _, cell = hand_frame()
    assert template.check_cell(cell) == WIDTH


def test_wider_track_raises():
    _, cell = hand_frame()
    y = template.BIAS_TRACKS["VBP"][0]
    cell.shapes(template.layer(cell.layout(), "Metal3")).insert(template.box(0, y - 0.12, WIDTH, y + 0.12))
    with pytest.raises(template.TemplateError, match="Metal3 outside"):
        template.check_cell(cell)


def test_stray_metal3_raises():
    _, cell = hand_frame()
    cell.shapes(template.layer(cell.layout(), "Metal3")).insert(template.box(1.0, 3.5, 1.4, 3.9))
    with pytest.raises(template.TemplateError, match="Metal3 outside"):
        template.check_cell(cell)


def test_rail_widened_over_most_of_the_cell_raises():
    _, cell = hand_frame()
    y = template.RAILS["VDD"][0]
    cell.shapes(template.layer(cell.layout(), "Metal1")).insert(
        template.box(0.48, y - 0.25, WIDTH - 0.48, y + 0.25))
    with pytest.raises(template.TemplateError, match="VDD rail .* wider"):
        template.check_cell(cell)


def test_stripe_onto_a_rail_passes():
    _, cell = hand_frame()
    cell.shapes(template.layer(cell.layout(), "Metal1")).insert(template.box(1.0, 0.1, 1.21, 1.2))
    assert template.check_cell(cell) == WIDTH


def test_nwell_off_template_raises():
    _, cell = hand_frame()
    cell.shapes(template.layer(cell.layout(), "NWell")).insert(template.box(0, 5.5, WIDTH, 6.0))
    with pytest.raises(template.TemplateError, match="NWell departs"):
        template.check_cell(cell)


def test_missing_tap_raises():
    _, cell = hand_frame()
    activ = cell.shapes(template.layer(cell.layout(), "Activ"))
    activ.clear()
    with pytest.raises(template.TemplateError, match="tap under"):
        template.check_cell(cell)


@pytest.mark.parametrize("left, passes", [(1.31, True), (1.30, False)])
def test_signal_pin_grid(left, passes):
    _, cell = hand_frame()
    layout = cell.layout()
    for name in ("Metal1", "Metal1.pin"):
        cell.shapes(template.layer(layout, name)).insert(template.box(left, 1.5, left + 0.26, 2.0))
    if passes:
        assert template.check_cell(cell) == WIDTH
    else:
        with pytest.raises(template.TemplateError, match="off the 0.48 um grid"):
            template.check_cell(cell)


# pSD bands left out for resistors
LOWER, UPPER = template.PSD_PMOS


def frame_with_bands(bands):
    layout = fresh_layout()
    cell = layout.create_cell("FRAME")
    template.draw_frame(cell, WIDTH, STRAPS, bands)
    return layout, cell


def add_implant(cell, names, box):
    for name in names:
        cell.shapes(template.layer(cell.layout(), name)).insert(template.box(*box))


def test_band_left_out_passes_with_its_bands():
    _, cell = frame_with_bands((UPPER,))
    assert template.check_cell(cell, psd_bands=(UPPER,)) == WIDTH


@pytest.mark.parametrize("drawn, declared", [((UPPER,), template.PSD_PMOS), (template.PSD_PMOS, (UPPER,))])
def test_bands_unlike_the_declared_raise(drawn, declared):
    _, cell = frame_with_bands(drawn)
    with pytest.raises(TemplateError, match="pSD departs"):
        template.check_cell(cell, psd_bands=declared)


def test_band_not_of_the_template_raises():
    with pytest.raises(TemplateError, match="not bands of the template"):
        frame_with_bands(((1.70, 3.60),))


# resistors where a band is left out, placed as CML_BUF_X1 places its loads
RESISTOR = dict(w=0.5, l=8.0)
RESISTOR_X = 1.24
RESISTOR_Y = 1.95
IMPLANT = (0.63, 1.75, 9.85, 2.65)   # pSD and EXTBlock of that resistor


def add_resistor(cell, kind):
    master = cell.layout().create_cell("resistor", LIBRARY, dict(RESISTOR, type=kind))
    assert master is not None and not master.bbox().empty(), f"the {kind} resistor PCell drew nothing"
    place = kdb.Trans(tech.dbu(RESISTOR_X), tech.dbu(RESISTOR_Y))
    cell.insert(kdb.CellInstArray(master.cell_index(), place))
    implant = master.bbox_per_layer(template.layer(cell.layout(), "pSD")).transformed(place)
    assert implant == template.box(*IMPLANT), f"the resistor's pSD {implant} is not where the tests expect it"


@pytest.mark.parametrize("kind", ["rhigh", "rppd"])
def test_resistor_in_a_left_out_band_passes(kind):
    _, cell = frame_with_bands((UPPER,))
    add_resistor(cell, kind)
    assert template.check_cell(cell, psd_bands=(UPPER,)) == WIDTH


@pytest.mark.parametrize("kind", ["rhigh", "rppd"])
def test_resistor_over_a_kept_band_raises(kind):
    _, cell = frame_with_bands(template.PSD_PMOS)
    add_resistor(cell, kind)
    with pytest.raises(TemplateError, match="pSD departs"):
        template.check_cell(cell)


# stray implants, each the size of a resistor's but without its EXTBlock over a PolyRes body
@pytest.mark.parametrize("names, message", [(("pSD",), "pSD departs"),
                                            (("pSD", "EXTBlock"), "pSD departs"),
                                            (("pSD", "PolyRes"), "pSD departs"),
                                            (("pSD", "nSD"), "nSD drawn outside a resistor"),
                                            (("pSD", "nSD", "PolyRes"), "nSD drawn outside a resistor")])
def test_stray_implant_in_a_left_out_band_raises(names, message):
    _, cell = frame_with_bands((UPPER,))
    add_implant(cell, names, IMPLANT)
    with pytest.raises(TemplateError, match=message):
        template.check_cell(cell, psd_bands=(UPPER,))


@pytest.mark.parametrize("kind", ["rhigh", "rppd"])
def test_stray_psd_touching_a_resistor_raises(kind):
    _, cell = frame_with_bands((UPPER,))
    add_resistor(cell, kind)
    x1, y1, x2, y2 = IMPLANT
    add_implant(cell, ("pSD",), (x2, y1, x2 + 0.40, y2))
    with pytest.raises(TemplateError, match="pSD departs"):
        template.check_cell(cell, psd_bands=(UPPER,))


def test_nsd_outside_psd_raises():
    _, cell = frame_with_bands((UPPER,))
    add_implant(cell, ("nSD",), IMPLANT)
    with pytest.raises(TemplateError, match="nSD drawn outside pSD"):
        template.check_cell(cell, psd_bands=(UPPER,))


def test_nsd_in_a_kept_band_raises():
    _, cell = frame_with_bands((UPPER,))
    add_implant(cell, ("nSD",), (0.63, 4.30, 9.85, 5.20))
    with pytest.raises(TemplateError, match="nSD drawn outside a resistor"):
        template.check_cell(cell, psd_bands=(UPPER,))
