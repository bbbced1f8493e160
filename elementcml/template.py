"""Double-height CML row template"""

import klayout.db as db

from elementcml import tech

# frame
SITE = "CMLSite"
SITE_WIDTH = 0.48
ROW_HEIGHT = 3.78
HEIGHT = 7.56

# Metal1 rails, centred on their y
RAIL_WIDTH = 0.44
RAILS = {"VSS": (0.0, HEIGHT), "VDD": (ROW_HEIGHT,)}

# taps under every rail, as sg13g2_stdcell draws them
TAP_ACTIV_HALF = 0.15
TAP_PSD_HALF = 0.18
TAP_PSD_OVERHANG = 0.07
TAP_CONT_PITCH = 0.48
TAP_CONT_OFFSET = 0.24

# wells and implants
NWELL = (1.75, 5.81)
NWELL_OVERHANG = 0.24
PSD_PMOS = ((1.76, 3.60), (3.96, 5.80))
PSD_OVERHANG = 0.07

# device bands, largest active extent in y
NMOS_BANDS = ((0.48, 1.44), (6.12, 7.08))
PMOS_BANDS = ((2.06, 3.30), (4.26, 5.50))

# Metal3 bias tracks, two pieces a net, joined in the cell by a Metal2 strap
TRACK_WIDTH = 0.20
BIAS_TRACKS = {"VBN": (0.84, 6.72), "VBPT": (2.52, 5.04), "VBP": (2.94, 4.62)}

# Each bias pin is a piece of its track centred on the strap, over three Metal4 tracks, while the drawn
# track runs on to both sides and joins by abutment. OpenROAD's detailed router takes touching pins of
# one net as joined and its own connectivity check then fails, so a pin keeps clear of both sides.
# Short pins also keep OpenROAD's pin access to seconds.
BIAS_PIN_HALF = 0.72
BIAS_PIN_INSET = 0.24

# the longest run of Metal1 that may touch a rail's edge (M1.e parallel run)
RAIL_RUN = 1.0

# signal pins sit on the Metal2 track grid
PIN_GRID = 0.48


class TemplateError(Exception):
    pass


def check_width(width):
    """Raise unless width is a positive whole number of sites."""
    sites = width / SITE_WIDTH
    if width <= 0 or abs(sites - round(sites)) > 1e-6:
        raise TemplateError(f"width {width} um is not a multiple of the {SITE_WIDTH} um site")
    return int(round(sites))


def on_pin_grid(x):
    return abs(x / PIN_GRID - round(x / PIN_GRID)) < 1e-6


def box(x1, y1, x2, y2):
    return db.Box(tech.dbu(x1), tech.dbu(y1), tech.dbu(x2), tech.dbu(y2))


def layer(layout, name):
    number, datatype = tech.LAYERS[name]
    return layout.layer(number, datatype)


def label(cell, name, text, x, y):
    cell.shapes(layer(cell.layout(), name)).insert(db.Text(text, db.Trans(tech.dbu(x), tech.dbu(y))))


def draw_rails(cell, width):
    """Rails, taps and their pins and labels."""
    layout = cell.layout()
    for net, centres in RAILS.items():
        for y in centres:
            rail = box(0, y - RAIL_WIDTH / 2, width, y + RAIL_WIDTH / 2)
            cell.shapes(layer(layout, "Metal1")).insert(rail)
            cell.shapes(layer(layout, "Metal1.pin")).insert(rail)
            label(cell, "Metal1.text", net, width / 2, y)

            # tap diffusion and contacts
            cell.shapes(layer(layout, "Activ")).insert(box(0, y - TAP_ACTIV_HALF, width, y + TAP_ACTIV_HALF))
            half = tech.RULES["Cnt.a"] / 2
            x = TAP_CONT_OFFSET
            while x + half <= width:
                cell.shapes(layer(layout, "Cont")).insert(box(x - half, y - half, x + half, y + half))
                x += TAP_CONT_PITCH
            if net == "VSS":
                cell.shapes(layer(layout, "pSD")).insert(
                    box(-PSD_OVERHANG, y - TAP_PSD_HALF, width + PSD_OVERHANG, y + TAP_PSD_HALF))


def draw_wells(cell, width, psd_bands=PSD_PMOS):
    layout = cell.layout()
    cell.shapes(layer(layout, "NWell")).insert(
        box(-NWELL_OVERHANG, NWELL[0], width + NWELL_OVERHANG, NWELL[1]))
    for y1, y2 in psd_bands:
        cell.shapes(layer(layout, "pSD")).insert(box(-PSD_OVERHANG, y1, width + PSD_OVERHANG, y2))


def draw_bias_tracks(cell, width, straps):
    """Metal3 tracks across the cell, each pair joined by a Metal2 strap at straps[net]."""
    layout = cell.layout()
    via = tech.RULES["Vn.a"]
    cap = tech.RULES["Vn.c1"]
    strap_width = tech.RULES["Mn.a"]
    for net, (y_low, y_high) in BIAS_TRACKS.items():
        x = straps[net]
        if not on_pin_grid(x) or not BIAS_PIN_INSET < x < width - BIAS_PIN_INSET:
            raise TemplateError(f"{net} strap at x = {x} um is off the {PIN_GRID} um grid or outside its pin")
        for y in (y_low, y_high):
            cell.shapes(layer(layout, "Metal3")).insert(box(0, y - TRACK_WIDTH / 2, width, y + TRACK_WIDTH / 2))
            left = max(BIAS_PIN_INSET, x - BIAS_PIN_HALF)
            right = min(width - BIAS_PIN_INSET, x + BIAS_PIN_HALF)
            cell.shapes(layer(layout, "Metal3.pin")).insert(box(left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2))
            label(cell, "Metal3.text", net, x, y)
            cell.shapes(layer(layout, "Via2")).insert(box(x - via / 2, y - via / 2, x + via / 2, y + via / 2))
        cell.shapes(layer(layout, "Metal2")).insert(
            box(x - strap_width / 2, y_low - via / 2 - cap, x + strap_width / 2, y_high + via / 2 + cap))


def draw_frame(cell, width, straps=None, psd_bands=PSD_PMOS):
    """Boundary, rails, taps, wells and implants; bias tracks where straps are given.

    A cell that holds resistors in a PMOS band leaves that band's pSD out,
    because an rhigh resistor's pSD must be exactly its nSD.
    """
    check_width(width)
    if not set(psd_bands) <= set(PSD_PMOS):
        raise TemplateError(f"pSD bands {psd_bands} are not bands of the template")
    cell.shapes(layer(cell.layout(), "prBoundary")).insert(box(0, 0, width, HEIGHT))
    draw_rails(cell, width)
    draw_wells(cell, width, psd_bands)
    if straps is not None:
        draw_bias_tracks(cell, width, straps)


def _region(cell, name):
    return db.Region(cell.begin_shapes_rec(layer(cell.layout(), name))).merged()


def check_cell(cell, bias=True, psd_bands=PSD_PMOS):
    """Raise TemplateError where a drawn cell departs from the template."""
    boundary = _region(cell, "prBoundary")
    if boundary.count() != 1 or not boundary[0].is_box():
        raise TemplateError(f"{cell.name}: the boundary is not one rectangle")
    outline = boundary.bbox()
    um = tech.DBU
    if outline.left != 0 or outline.bottom != 0:
        raise TemplateError(f"{cell.name}: the boundary does not start at the origin")
    if abs(outline.height() * um - HEIGHT) > 1e-6:
        raise TemplateError(f"{cell.name}: height {outline.height() * um} um, the template has {HEIGHT} um")
    width = outline.width() * um
    check_width(width)

    # each rail spans the cell at its centre with the template's width
    metal1 = _region(cell, "Metal1")
    for net, centres in RAILS.items():
        for y in centres:
            rail = db.Region(box(0, y - RAIL_WIDTH / 2, width, y + RAIL_WIDTH / 2))
            if not (rail - metal1).is_empty():
                raise TemplateError(f"{cell.name}: {net} rail at y = {y} um is not {RAIL_WIDTH} um wide across the cell")
            # a rail drawn wider runs along a strip beside its edge
            for edge in (box(0, y + RAIL_WIDTH / 2, width, y + RAIL_WIDTH / 2 + tech.GRID),
                         box(0, y - RAIL_WIDTH / 2 - tech.GRID, width, y - RAIL_WIDTH / 2)):
                for piece in (db.Region(edge) & metal1).each():
                    if piece.bbox().width() * um > RAIL_RUN:
                        raise TemplateError(f"{cell.name}: {net} rail at y = {y} um is wider than {RAIL_WIDTH} um "
                                            f"over {piece.bbox().width() * um:.2f} um")

            # taps under the rail across the cell
            tap = db.Region(box(0, y - TAP_ACTIV_HALF, width, y + TAP_ACTIV_HALF))
            if not (tap - _region(cell, "Activ")).is_empty():
                raise TemplateError(f"{cell.name}: the tap under {net} at y = {y} um does not span the cell")

    # wells and implants exactly as the template draws them
    expected = db.Layout()
    expected.dbu = tech.DBU
    frame = expected.create_cell("FRAME")
    draw_rails(frame, width)
    draw_wells(frame, width, psd_bands)
    # Resistors are found by their EXTBlock over a PolyRes body, which rhigh and rppd both draw.
    # pSD merged with a resistor's own would hide a stray box that touches it, so pSD is not the mark.
    resistors = _region(cell, "EXTBlock").interacting(_region(cell, "PolyRes"))
    nsd = _region(cell, "nSD")
    if not (nsd - _region(cell, "pSD")).is_empty():
        raise TemplateError(f"{cell.name}: nSD drawn outside pSD")
    if not (nsd - resistors).is_empty():
        raise TemplateError(f"{cell.name}: nSD drawn outside a resistor")
    drawn = {"NWell": _region(cell, "NWell"), "pSD": _region(cell, "pSD") - resistors}
    for name, region in drawn.items():
        if not (region ^ _region(frame, name)).is_empty():
            raise TemplateError(f"{cell.name}: {name} departs from the template")

    # signal pins centred on the Metal2 track grid
    for pin in _region(cell, "Metal1.pin").each():
        if pin.bbox().width() * um >= width - 1e-6:
            continue
        centre = pin.bbox().center().x * um
        if not on_pin_grid(centre):
            raise TemplateError(f"{cell.name}: a signal pin at x = {centre:.3f} um is off the {PIN_GRID} um grid")

    # bias tracks on Metal3, present in logic cells and absent in fill
    metal3 = _region(cell, "Metal3")
    if not bias and not metal3.is_empty():
        raise TemplateError(f"{cell.name}: fill carries Metal3")
    if bias:
        tracks = db.Region()
        for net, centres in BIAS_TRACKS.items():
            for y in centres:
                track = db.Region(box(0, y - TRACK_WIDTH / 2, width, y + TRACK_WIDTH / 2))
                if not (track - metal3).is_empty():
                    raise TemplateError(f"{cell.name}: {net} track at y = {y} um is missing")
                tracks += track
        if not (metal3 - tracks).is_empty():
            raise TemplateError(f"{cell.name}: Metal3 outside the bias tracks, or a track wider than {TRACK_WIDTH} um")

        # bias pins clear of both sides
        inset = round(BIAS_PIN_INSET / um)
        for pin in _region(cell, "Metal3.pin").each():
            if pin.bbox().left < inset or pin.bbox().right > outline.right - inset:
                raise TemplateError(f"{cell.name}: a bias pin at y = {pin.bbox().center().y * um:.2f} um comes "
                                    f"closer than {BIAS_PIN_INSET} um to a side")
    return width
