"""Device rows, straps and supply stacks for ebterm blocks."""

import math

import klayout.db as db

from ebterm.layout import template as tp

LAYERS = tp.LAYERS

# PCell shapes left out when a device is copied in: pin shapes (only the
# block's ports carry pins), the bulk pin marker and the name text
DROPPED = {(8, 2), (5, 2), (40, 0), (63, 0)}

GRID = 0.005

# cut rules: size, space, enclosure, and the space that arrays larger
# than three by three need in one direction
CUTS = {
    "Cont": {"size": 0.16, "space": 0.18, "enclosure": 0.07, "array_space": 0.20, "array_limit": 4},
    "Via1": {"size": 0.19, "space": 0.22, "enclosure": 0.05, "array_space": 0.29, "array_limit": 3},
    "Via2": {"size": 0.19, "space": 0.22, "enclosure": 0.05, "array_space": 0.29, "array_limit": 3},
    "Via3": {"size": 0.19, "space": 0.22, "enclosure": 0.05, "array_space": 0.29, "array_limit": 3},
    "Via4": {"size": 0.19, "space": 0.22, "enclosure": 0.05, "array_space": 0.29, "array_limit": 3},
}
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
VIA_ABOVE = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}

# contacted tap strip and its spacing to MOS diffusion
TAP_WIDTH = 0.36
TAP_TO_ACTIV = 0.40

# gate bar above or below the fingers, measured from the diffusion edge:
# Metal1 keeps 0.18 um from the source and drain strips
BAR_METAL = (0.18, 0.47)
BAR_POLY = (0.175, 0.475)
BAR_TO_TAP = 0.70

# source and drain strips of the kit's nmos and pmos PCells
STRIP_WIDTH = 0.30
STRIP_METAL = (0.07, 0.23)
GATE_OFFSET = 0.34
PITCH_EXTRA = 0.38


class LayoutError(ValueError):
    pass


def snap(value):
    return round(round(value / GRID) * GRID, 4)


layer = tp.layer
add = tp.add_box
add_pin = tp.add_pin


def cuts(cell, name, area):
    """As many cuts as fit in area, centred on the 5 nm grid; returns the count."""
    rule = CUTS[name]
    size = rule["size"]
    if area.width() < size - 1e-9 or area.height() < size - 1e-9:
        raise LayoutError(f"{name} area {area} is smaller than one cut")

    def count(span, space):
        return int((span - size) / (size + space) + 1e-9) + 1

    columns = count(area.width(), rule["space"])
    rows = count(area.height(), rule["space"])
    x_space = y_space = rule["space"]

    # widen one direction when the array is too large for the plain space
    if columns > rule["array_limit"] and rows > rule["array_limit"]:
        if area.width() >= area.height():
            y_space = rule["array_space"]
            rows = count(area.height(), y_space)
        else:
            x_space = rule["array_space"]
            columns = count(area.width(), x_space)

    def start(low, span, number, space):
        pitch = size + space
        while True:
            first = math.ceil((low + (span - (number - 1) * pitch - size) / 2) / GRID - 1e-6) * GRID
            if number == 1 or first + (number - 1) * pitch + size <= low + span + 1e-9:
                return first, number
            number -= 1

    x0, columns = start(area.left, area.width(), columns, x_space)
    y0, rows = start(area.bottom, area.height(), rows, y_space)
    for column in range(columns):
        for row in range(rows):
            x = snap(x0 + column * (size + x_space))
            y = snap(y0 + row * (size + y_space))
            add(cell, name, db.DBox(x, y, x + size, y + size))
    return columns * rows


def via(cell, area, bottom="Metal1", top="Metal2"):
    """Metal pads from bottom to top over area, with cuts between each pair."""
    first, last = METALS.index(bottom), METALS.index(top)
    if last <= first:
        raise LayoutError(f"no via from {bottom} to {top}")
    total = None
    for metal in METALS[first:last + 1]:
        add(cell, metal, area)
    for metal in METALS[first:last]:
        name = VIA_ABOVE[metal]
        inner = area.enlarged(-CUTS[name]["enclosure"], -CUTS[name]["enclosure"])
        placed = cuts(cell, name, inner)
        total = placed if total is None else min(total, placed)
    return total


def copy_pcell(cell, name, params, x, y):
    """Place a SG13_dev PCell at (x, y) as plain shapes in cell."""
    layout = cell.layout()
    pcell = layout.create_cell(name, "SG13_dev", params)
    if pcell is None:
        raise LayoutError(f"SG13_dev {name} PCell not found: set KLAYOUT_PATH to the kit's klayout folder")
    trans = db.Trans(db.Vector(round(x / layout.dbu), round(y / layout.dbu)))
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) in DROPPED:
            continue
        shapes = pcell.shapes(index)
        if shapes.is_empty():
            continue
        cell.shapes(index).insert(shapes, trans)
    return pcell


class Mos:
    """One kit nmos or pmos PCell row of equal fingers, placed by its diffusion corner."""

    def __init__(self, cell, kind, x, y, length, finger, fingers):
        if kind not in ("nmos", "pmos"):
            raise LayoutError(f"unknown MOS kind {kind}")
        if finger > 10.0 + 1e-9:
            raise LayoutError(f"{finger:g} um fingers are wider than 10 um")
        self.kind = kind
        self.x = snap(x)
        self.y = snap(y)
        self.length = length
        self.finger = finger
        self.fingers = fingers
        self.pitch = snap(length + PITCH_EXTRA)
        params = {"w": f"{finger * fingers:.4g}u", "l": f"{length:.4g}u", "ng": fingers}
        pcell = copy_pcell(cell, kind, params, self.x, self.y)
        self.check(pcell)

    def check(self, pcell):
        """Stop when the PCell's diffusion is not where the strip arithmetic puts it."""
        layout = pcell.layout()
        activ = db.Region(pcell.begin_shapes_rec(layer(layout, "Activ"))).merged().bbox().to_dtype(layout.dbu)
        expected = db.DBox(0, 0, self.fingers * self.pitch + STRIP_WIDTH, self.finger)
        if abs(activ.width() - expected.width()) > 1e-6 or abs(activ.height() - expected.height()) > 1e-6:
            raise LayoutError(f"{self.kind} PCell diffusion {activ} differs from the expected {expected}")

    @property
    def width(self):
        return self.fingers * self.pitch + STRIP_WIDTH

    @property
    def bottom(self):
        return self.y

    @property
    def top(self):
        return snap(self.y + self.finger)

    @property
    def left(self):
        return self.x

    @property
    def right(self):
        return snap(self.x + self.width)

    def strip_x(self, k):
        return snap(self.x + k * self.pitch + STRIP_WIDTH / 2)

    def strip(self, k):
        return db.DBox(self.x + k * self.pitch + STRIP_METAL[0], self.bottom,
                       self.x + k * self.pitch + STRIP_METAL[1], self.top)

    def gate(self, k):
        left = snap(self.x + k * self.pitch + GATE_OFFSET)
        return db.DBox(left, self.bottom, snap(left + self.length), self.top)

    def bar_y(self, side, band):
        """A y range beside the fingers, band measured out from the diffusion edge."""
        if side == "top":
            return snap(self.top + band[0]), snap(self.top + band[1])
        return snap(self.bottom - band[1]), snap(self.bottom - band[0])


def gate_bar(cell, gates, side="top", metal_left=None, metal_right=None):
    """Poly bar joining the (mos, finger) gates, contacted onto a Metal1 bar."""
    reference = gates[0][0]
    poly_low, poly_high = reference.bar_y(side, BAR_POLY)
    metal_low, metal_high = reference.bar_y(side, BAR_METAL)
    boxes = [mos.gate(k) for mos, k in gates]
    left = min(gate.left for gate in boxes)
    right = max(gate.right for gate in boxes)
    for gate in boxes:
        if side == "top":
            add(cell, "GatPoly", db.DBox(gate.left, gate.top, gate.right, poly_high))
        else:
            add(cell, "GatPoly", db.DBox(gate.left, poly_low, gate.right, gate.bottom))
    add(cell, "GatPoly", db.DBox(left, poly_low, right, poly_high))
    cuts(cell, "Cont", db.DBox(left + 0.07, poly_low + 0.07, right - 0.07, poly_high - 0.07))
    bar = db.DBox(left if metal_left is None else metal_left, metal_low,
                  right if metal_right is None else metal_right, metal_high)
    add(cell, "Metal1", bar)
    return bar


def gates(mos, first, last):
    return [(mos, k) for k in range(first, last + 1)]


def gate_tie(cell, mos, k, side, reach):
    """Contact a single gate (a dummy) and run Metal1 from it to y = reach."""
    gate = mos.gate(k)
    poly_low, poly_high = mos.bar_y(side, BAR_POLY)
    if side == "top":
        add(cell, "GatPoly", db.DBox(gate.left, gate.top, gate.right, poly_high))
    else:
        add(cell, "GatPoly", db.DBox(gate.left, poly_low, gate.right, gate.bottom))
    add(cell, "GatPoly", db.DBox(gate.left, poly_low, gate.right, poly_high))
    centre = gate.center().x
    contact = db.DBox(snap(centre - 0.08), snap((poly_low + poly_high) / 2 - 0.08),
                      snap(centre + 0.08), snap((poly_low + poly_high) / 2 + 0.08))
    add(cell, "Cont", contact)
    metal_low, metal_high = mos.bar_y(side, BAR_METAL)
    if side == "top":
        add(cell, "Metal1", db.DBox(contact.left - 0.05, metal_low, contact.right + 0.05, reach))
    else:
        add(cell, "Metal1", db.DBox(contact.left - 0.05, reach, contact.right + 0.05, metal_high))


def strap(cell, xs, y, left=None, right=None, height=0.8, patch=0.26):
    """Metal2 strap centred on y, with Via1 onto the source or drain strips at xs."""
    low, high = snap(y - height / 2), snap(y + height / 2)
    for x in xs:
        pad = db.DBox(snap(x - patch / 2), snap(low + 0.05), snap(x + patch / 2), snap(high - 0.05))
        add(cell, "Metal1", pad)
        cuts(cell, "Via1", pad.enlarged(-0.01, -0.05))
    left = min(xs) - patch / 2 - 0.05 if left is None else left
    right = max(xs) + patch / 2 + 0.05 if right is None else right
    band = db.DBox(snap(left), low, snap(right), high)
    add(cell, "Metal2", band)
    return band


def tap_strip(cell, area, kind):
    """Contacted substrate (ptap) or well (ntap) strip with its Metal1."""
    add(cell, "Activ", area)
    if kind == "p":
        add(cell, "pSD", area.enlarged(tp.PSD_OVER_ACTIV, tp.PSD_OVER_ACTIV))
    cuts(cell, "Cont", area.enlarged(-CUTS["Cont"]["enclosure"], -CUTS["Cont"]["enclosure"]))
    add(cell, "Metal1", area)


def tap_ring(cell, outer, kind, strip=TAP_WIDTH, rows=(), bottom=True, top=True, skip=()):
    """Tap ring inside outer, with extra strips across it at the y ranges in rows.

    Contacts go into the sides only between the strips, and into the strips
    only between the sides, so that no two cuts overlap where they meet.
    The y ranges in skip are kept free of side contacts as well, for a
    strip that something else draws across the ring.
    """
    across = list(rows)
    if bottom:
        across.append((outer.bottom, outer.bottom + strip))
    if top:
        across.append((outer.top - strip, outer.top))
    clear = CUTS["Cont"]["space"]
    for left in (outer.left, outer.right - strip):
        side = db.DBox(left, outer.bottom, left + strip, outer.top)
        add(cell, "Activ", side)
        if kind == "p":
            add(cell, "pSD", side.enlarged(tp.PSD_OVER_ACTIV, tp.PSD_OVER_ACTIV))
        add(cell, "Metal1", side)
        low = outer.bottom
        for start, end in sorted(across + list(skip)) + [(outer.top, outer.top)]:
            high = start - clear
            if high - low >= CUTS["Cont"]["size"] + 2 * CUTS["Cont"]["enclosure"]:
                cuts(cell, "Cont", db.DBox(left, low, left + strip, high).enlarged(-0.07, -0.07))
            low = max(low, end + clear)
    for low, high in across:
        piece = db.DBox(outer.left, low, outer.right, high)
        add(cell, "Activ", piece)
        if kind == "p":
            add(cell, "pSD", piece.enlarged(tp.PSD_OVER_ACTIV, tp.PSD_OVER_ACTIV))
        add(cell, "Metal1", piece)
        inner = db.DBox(outer.left + strip + clear, low, outer.right - strip - clear, high)
        cuts(cell, "Cont", inner.enlarged(-0.07, -0.07))


def rppd(cell, x, y, width, length):
    """Straight rppd body with its lower left corner at (x, y); returns the two heads' Metal1."""
    params = {"w": f"{width:.4g}u", "l": f"{length:.4g}u", "b": "0"}
    copy_pcell(cell, "rppd", params, snap(x), snap(y))
    low = db.DBox(snap(x + 0.02), snap(y - 0.43), snap(x + width - 0.02), snap(y - 0.13))
    high = db.DBox(snap(x + 0.02), snap(y + length + 0.13), snap(x + width - 0.02), snap(y + length + 0.43))
    return low, high


def block_frame(cell, width, heights, stub):
    """Boundary, full VSS rails on the top and bottom edges, and rail stubs on both sides.

    A block keeps the template's rails only where it meets its neighbours,
    so the rails between its top and bottom edges end stub um inside.
    Returns the rails as (y, net) pairs.
    """
    tp.check_width(width)
    height = heights * tp.SITE_HEIGHT
    tp.check_height(height)
    add(cell, "prBoundary", tp.box(0, 0, width, height))
    half = tp.RAIL_WIDTH / 2
    rails = []
    for step in range(2 * heights + 1):
        y = snap(step * tp.VDD_RAIL)
        net = "VSS" if step % 2 == 0 else "VDD"
        rails.append((y, net))
        if step in (0, 2 * heights):
            add_pin(cell, "Metal1", tp.box(0, y - half, width, y + half), net)
            tap_strip(cell, tp.box(0, y - tp.TAP_STRIP_HALF, width, y + tp.TAP_STRIP_HALF), "p")
            continue
        for left, right in ((0, stub), (width - stub, width)):
            add_pin(cell, "Metal1", tp.box(left, y - half, right, y + half), net)
    return rails
