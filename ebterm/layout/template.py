"""ebterm cell template: site, rails, wells, guard rings and the bias track."""

import math
import os

import klayout.db as db

# site and routing grid
SITE_WIDTH = 0.48
SITE_HEIGHT = 7.56
TRACK = 0.42
M2_PITCH = 0.48
M3_PITCH = 0.42

# supply rails on Metal1
RAIL_WIDTH = 0.44
VSS_RAILS = (0.0, SITE_HEIGHT)
VDD_RAIL = SITE_HEIGHT / 2
RAIL_MA_PER_UM = 1.0
VIA1_MA_PER_CUT = 0.4

# NWell band centred on the VDD rail, as two of the kit's rows give it
NWELL_HALF_HEIGHT = 2.03

# Metal3 track kept free for IBIAS in every cell
BIAS_TRACK_Y = 4 * TRACK

# tap strips under the VSS rails
TAP_STRIP_HALF = 0.15

DBU = 0.001

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "SalBlock": (28, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "EXTBlock": (111, 0),
    "PolyRes": (128, 0),
    "prBoundary": (189, 4),
}

# cut rules: size, space, enclosure by the lower and the upper layer
CONT = {"size": 0.16, "space": 0.18, "below": 0.07, "above": 0.05}
VIA1 = {"size": 0.19, "space": 0.22, "below": 0.05, "above": 0.05}
VIA2 = {"size": 0.19, "space": 0.22, "below": 0.05, "above": 0.05}
PSD_OVER_ACTIV = 0.03


class TemplateError(ValueError):
    pass


def finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TemplateError(f"{what} {value!r} is not a number")
    return value


def on_grid(value, pitch, tolerance=1e-6):
    steps = value / pitch
    return abs(steps - round(steps)) * pitch < tolerance


def check_width(width):
    """Cell widths are whole sites."""
    finite(width, "cell width")
    if width <= 0 or not on_grid(width, SITE_WIDTH):
        raise TemplateError(f"cell width {width:g} um is not a positive multiple of {SITE_WIDTH} um")
    return round(width / SITE_WIDTH)


def check_height(height):
    """Cell heights are whole template heights."""
    finite(height, "cell height")
    if height <= 0 or not on_grid(height, SITE_HEIGHT):
        raise TemplateError(f"cell height {height:g} um is not a positive multiple of {SITE_HEIGHT} um")
    return round(height / SITE_HEIGHT)


def rail_limit_ma(rail_width=RAIL_WIDTH):
    return RAIL_MA_PER_UM * rail_width


def check_rail_current(current_ma, rail_width=RAIL_WIDTH, via1_cuts=None):
    """Raise when a rail, or the Via1 cuts that feed it, carry more than the kit allows.

    current_ma is the largest current one rail end carries.
    """
    if finite(current_ma, "rail current") < 0:
        raise TemplateError(f"rail current {current_ma!r} is negative")
    if finite(rail_width, "rail width") <= 0:
        raise TemplateError(f"rail width {rail_width!r} is not positive")
    limit = rail_limit_ma(rail_width)
    if current_ma > limit + 1e-12:
        raise TemplateError(
            f"{current_ma:g} mA on a {rail_width:g} um Metal1 rail is above its {limit:g} mA; "
            "give the block Metal5 supply pins")
    if via1_cuts is not None:
        if finite(via1_cuts, "Via1 cut count") < 1 or via1_cuts != int(via1_cuts):
            raise TemplateError("a rail fed through Via1 needs at least one cut")
        if current_ma > VIA1_MA_PER_CUT * via1_cuts + 1e-12:
            raise TemplateError(f"{current_ma:g} mA through {via1_cuts} Via1 cuts is above "
                                f"{VIA1_MA_PER_CUT * via1_cuts:g} mA")
    return limit


def check_pin(layer, box):
    """Block pins sit on Metal2 tracks (x on 0.48 um) or Metal3 tracks (y on 0.42 um)."""
    centre = box.center()
    if layer == "Metal2":
        if not on_grid(centre.x, M2_PITCH):
            raise TemplateError(f"Metal2 pin centred at x = {centre.x:g} um is off the {M2_PITCH} um grid")
    elif layer == "Metal3":
        if not on_grid(centre.y, M3_PITCH):
            raise TemplateError(f"Metal3 pin centred at y = {centre.y:g} um is off the {M3_PITCH} um grid")
    else:
        raise TemplateError(f"block pins go on Metal2 or Metal3, not {layer}")


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    layout.technology_name = "sg13g2"
    return layout


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def box(x1, y1, x2, y2):
    return db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def add_box(cell, name, shape):
    cell.shapes(layer(cell.layout(), name)).insert(shape)


def cut_array(cell, name, area, rule):
    """Fill area with as many cuts as fit at the rule's pitch, centred."""
    size, space = rule["size"], rule["space"]
    pitch = size + space
    columns = int((area.width() - size) / pitch + 1e-9) + 1
    rows = int((area.height() - size) / pitch + 1e-9) + 1
    if area.width() < size - 1e-9 or area.height() < size - 1e-9:
        raise TemplateError(f"{name} area {area} is smaller than one cut")
    # centre the array, then move it up onto the kit's 5 nm grid; drop a
    # column or row where that move would push the last cut out
    grid = 0.005

    def start(low, span, count):
        first = math.ceil((low + (span - (count - 1) * pitch - size) / 2) / grid - 1e-6) * grid
        while count > 1 and first + (count - 1) * pitch + size > low + span + 1e-9:
            count -= 1
            first = math.ceil((low + (span - (count - 1) * pitch - size) / 2) / grid - 1e-6) * grid
        if first + size > low + span + 1e-9:
            raise TemplateError(f"{name} area {area} holds no cut on the {grid} um grid")
        return first, count

    x0, columns = start(area.left, area.width(), columns)
    y0, rows = start(area.bottom, area.height(), rows)
    for column in range(columns):
        for row in range(rows):
            x = x0 + column * pitch
            y = y0 + row * pitch
            add_box(cell, name, db.DBox(x, y, x + size, y + size))
    return columns * rows


def via_stack(cell, area, top="Metal2"):
    """Via1 (and Via2 for Metal3) over area, with the metals enclosing them."""
    cut_array(cell, "Via1", area.enlarged(-VIA1["below"], -VIA1["below"]), VIA1)
    add_box(cell, "Metal1", area)
    add_box(cell, "Metal2", area)
    if top == "Metal3":
        cut_array(cell, "Via2", area.enlarged(-VIA2["below"], -VIA2["below"]), VIA2)
        add_box(cell, "Metal3", area)


def add_pin(cell, name, shape, net):
    """Pin shape, drawing and label for a net on any metal up to Metal5."""
    add_box(cell, name, shape)
    add_box(cell, name + ".pin", shape)
    text = db.DText(net, db.DTrans(shape.center().x, shape.center().y))
    cell.shapes(layer(cell.layout(), name + ".text")).insert(text)


def ptap_strip(cell, area, contacts=True):
    """Activ in pSD tied through Cont to Metal1, a piece of the ptap1 ring."""
    add_box(cell, "Activ", area)
    add_box(cell, "pSD", area.enlarged(PSD_OVER_ACTIV, PSD_OVER_ACTIV))
    if contacts:
        inner = area.enlarged(-CONT["below"], -CONT["below"])
        cut_array(cell, "Cont", inner, CONT)


def draw_frame(cell, width, heights=1, rail_taps=True):
    """Boundary, Metal1 rails with their labels, and ptap strips under the VSS rails."""
    check_width(width)
    height = heights * SITE_HEIGHT
    check_height(height)
    add_box(cell, "prBoundary", box(0, 0, width, height))

    # rails: VSS on every template edge, VDD in every middle
    half = RAIL_WIDTH / 2
    for row in range(heights + 1):
        y = row * SITE_HEIGHT
        add_pin(cell, "Metal1", box(0, y - half, width, y + half), "VSS")
        if rail_taps:
            ptap_strip(cell, box(0, y - TAP_STRIP_HALF, width, y + TAP_STRIP_HALF))
    for row in range(heights):
        y = row * SITE_HEIGHT + VDD_RAIL
        add_pin(cell, "Metal1", box(0, y - half, width, y + half), "VDD")
    return height


def site_contacts(cell, area):
    """Contacts centred on the site grid (x = 0.24 um + k x 0.48 um) inside area.

    A row cell's taps are cut on this grid so that the contacts of abutted and
    flipped neighbours land on the same places.
    """
    size = CONT["size"]
    first = math.ceil((area.left + CONT["below"] + size / 2 - SITE_WIDTH / 2) / SITE_WIDTH - 1e-9)
    count = 0
    x = SITE_WIDTH / 2 + first * SITE_WIDTH
    y = area.center().y
    while x + size / 2 + CONT["below"] <= area.right + 1e-9:
        add_box(cell, "Cont", db.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2))
        count += 1
        x += SITE_WIDTH
    return count


def draw_row_taps(cell, width):
    """ptap strips under both VSS rails and an ntap strip under the VDD rail of a row cell.

    The ntap strip keeps 0.24 um inside the NWell band, which ends at the
    cell's sides, so draw_nwell_bands must be called as well.
    """
    for y in VSS_RAILS:
        strip = box(0, y - TAP_STRIP_HALF, width, y + TAP_STRIP_HALF)
        add_box(cell, "Activ", strip)
        add_box(cell, "pSD", strip.enlarged(PSD_OVER_ACTIV, PSD_OVER_ACTIV))
        site_contacts(cell, strip)
    strip = box(0.24, VDD_RAIL - TAP_STRIP_HALF, width - 0.24, VDD_RAIL + TAP_STRIP_HALF)
    add_box(cell, "Activ", strip)
    site_contacts(cell, strip)


def draw_nwell_bands(cell, width, heights=1):
    """NWell band around each VDD rail, for cells with PMOS."""
    for row in range(heights):
        y = row * SITE_HEIGHT + VDD_RAIL
        add_box(cell, "NWell", box(0, y - NWELL_HALF_HEIGHT, width, y + NWELL_HALF_HEIGHT))


def draw_ptap_ring(cell, outer, strip=0.36, gaps=(), rail_sides=False):
    """ptap1 guard ring inside outer, tied to VSS on Metal1.

    Activ is one closed loop.  On the left and right sides, Metal1 and
    contacts are left out over each (y_low, y_high) band in gaps, where a
    rail crosses the ring.  With rail_sides the bottom and top of the ring
    are the tap strips that draw_frame puts under the VSS rails.
    """
    tap_ring(cell, outer, strip, gaps, rail_sides, implant="pSD")


def draw_ntap_ring(cell, outer, strip=0.36, gaps=()):
    """ntap1 guard ring inside outer, tied to VDD on Metal1.

    The ring is Activ without pSD, so it must lie at least 0.24 um inside
    NWell (NW.e).  It carries no nBuLay, unlike the kit's ntap1 PCell, which
    must be at least 1 um wide for NBL.a.  gaps works as in draw_ptap_ring.
    """
    tap_ring(cell, outer, strip, gaps, rail_sides=False, implant=None)


def tap_ring(cell, outer, strip, gaps, rail_sides, implant):
    left = box(outer.left, outer.bottom, outer.left + strip, outer.top)
    right = box(outer.right - strip, outer.bottom, outer.right, outer.top)
    bottom = box(outer.left, outer.bottom, outer.right, outer.bottom + strip)
    top = box(outer.left, outer.top - strip, outer.right, outer.top)
    for side in (bottom, top):
        if rail_sides:
            continue
        add_box(cell, "Activ", side)
        if implant:
            add_box(cell, implant, side.enlarged(PSD_OVER_ACTIV, PSD_OVER_ACTIV))
        cut_array(cell, "Cont", side.enlarged(-CONT["below"], -CONT["below"]), CONT)
        add_box(cell, "Metal1", side)
    # keep side contacts a contact space away from those of the bottom and top strips
    clear = 0.0 if rail_sides else strip + CONT["space"] - CONT["below"]
    for side in (left, right):
        add_box(cell, "Activ", side)
        if implant:
            add_box(cell, implant, side.enlarged(PSD_OVER_ACTIV, PSD_OVER_ACTIV))
        pieces = [(side.bottom, side.top)]
        for low, high in sorted(gaps):
            piece_low, piece_high = pieces.pop()
            pieces.append((piece_low, low))
            pieces.append((high, piece_high))
        for low, high in pieces:
            contacts = (max(low, side.bottom + clear), min(high, side.top - clear))
            if contacts[1] - contacts[0] < CONT["size"] + 2 * CONT["below"]:
                continue
            area = box(side.left, contacts[0], side.right, contacts[1])
            cut_array(cell, "Cont", area.enlarged(-CONT["below"], -CONT["below"]), CONT)
            add_box(cell, "Metal1", box(side.left, low, side.right, high))


def write_gds(layout, name, out=None):
    """Write a cell's GDS where the build asks for it, by default build/gds/NAME.gds."""
    path = out or os.environ.get("EBTERM_GDS") or os.path.join("build", "gds", name + ".gds")
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)
    return path
