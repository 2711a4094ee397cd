"""Cell template tests."""

import math
import os

import klayout.db as db
import pytest

from ebterm.layout import template as tp


@pytest.fixture
def cell():
    # keep the layout referenced, because a cell dies with its layout
    layout = tp.new_layout()
    yield layout.create_cell("eb_test")


def region(cell, number, datatype):
    index = cell.layout().find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def layer_region(cell, name):
    return region(cell, *tp.LAYERS[name])


def to_dbu(shape):
    return shape.to_itype(tp.DBU)


def boxes(reg):
    return sorted((polygon.bbox() for polygon in reg.merged().each()),
                  key=lambda b: (b.bottom, b.left))


def labels(cell, number, datatype):
    index = cell.layout().find_layer(number, datatype)
    found = []
    for shape in cell.shapes(index).each():
        if shape.is_text():
            found.append((round(shape.dtext.trans.disp.y, 3), shape.text_string))
    return sorted(found)


# cell width

@pytest.mark.parametrize("width, sites", [(0.48, 1), (1.92, 4), (14.4, 30)])
def test_width_on_site_grid_passes(width, sites):
    assert tp.check_width(width) == sites


@pytest.mark.parametrize("width", [14.401, 14.399, 0.481, 0.479, 0.0, -0.48, -14.4])
def test_width_off_site_grid_fails(width):
    with pytest.raises(tp.TemplateError):
        tp.check_width(width)


@pytest.mark.parametrize("width", [None, math.nan, math.inf])
def test_width_garbled_fails(width):
    with pytest.raises(tp.TemplateError):
        tp.check_width(width)


# cell height

@pytest.mark.parametrize("height, rows", [(7.56, 1), (15.12, 2)])
def test_height_on_template_grid_passes(height, rows):
    assert tp.check_height(height) == rows


@pytest.mark.parametrize("height", [7.561, 7.559, 15.121, 15.119, 3.78, 0.0, -7.56])
def test_height_off_template_grid_fails(height):
    with pytest.raises(tp.TemplateError):
        tp.check_height(height)


@pytest.mark.parametrize("height", [None, math.nan, math.inf])
def test_height_garbled_fails(height):
    with pytest.raises(tp.TemplateError):
        tp.check_height(height)


# rail current

@pytest.mark.parametrize("rail_width", [0.3, 0.44, 0.88, 2.0])
def test_rail_current_at_limit_passes(rail_width):
    assert tp.check_rail_current(rail_width, rail_width=rail_width) == pytest.approx(rail_width)


@pytest.mark.parametrize("rail_width", [0.3, 0.44, 0.88, 2.0])
def test_rail_current_past_limit_fails(rail_width):
    with pytest.raises(tp.TemplateError, match="Metal1 rail"):
        tp.check_rail_current(rail_width + 0.001, rail_width=rail_width)


def test_rail_current_default_rail():
    assert tp.check_rail_current(0.44) == pytest.approx(0.44)
    assert tp.check_rail_current(0.0) == pytest.approx(0.44)
    with pytest.raises(tp.TemplateError):
        tp.check_rail_current(0.441)


def test_via1_cuts_at_limit_passes():
    tp.check_rail_current(0.8, rail_width=1.0, via1_cuts=2)


def test_via1_cuts_past_limit_fails():
    with pytest.raises(tp.TemplateError, match="Via1"):
        tp.check_rail_current(0.801, rail_width=1.0, via1_cuts=2)


# The lower of the rail and Via1 limits must bind, whichever of the two it is.
@pytest.mark.parametrize("rail_width, cuts, limit, culprit", [
    (0.44, 1, 0.4, "Via1"),
    (0.44, 3, 0.44, "Metal1 rail"),
    (1.0, 2, 0.8, "Via1"),
    (0.6, 2, 0.6, "Metal1 rail"),
])
def test_lower_limit_binds(rail_width, cuts, limit, culprit):
    tp.check_rail_current(limit, rail_width=rail_width, via1_cuts=cuts)
    with pytest.raises(tp.TemplateError, match=culprit):
        tp.check_rail_current(limit + 0.001, rail_width=rail_width, via1_cuts=cuts)


@pytest.mark.parametrize("cuts", [0, -1, math.nan])
def test_via1_cut_count_garbled_fails(cuts):
    with pytest.raises(tp.TemplateError):
        tp.check_rail_current(0.1, rail_width=1.0, via1_cuts=cuts)


@pytest.mark.parametrize("current", [None, math.nan, math.inf, -0.001])
def test_rail_current_garbled_fails(current):
    with pytest.raises(tp.TemplateError):
        tp.check_rail_current(current)


@pytest.mark.parametrize("rail_width", [math.nan, -0.44])
def test_rail_width_garbled_fails(rail_width):
    with pytest.raises(tp.TemplateError):
        tp.check_rail_current(0.1, rail_width=rail_width)


# block pins

def pin_at_x(x):
    return tp.box(x - 0.1, 0.5, x + 0.1, 1.5)


def pin_at_y(y):
    return tp.box(2.0, y - 0.1, 4.0, y + 0.1)


def test_metal2_pin_on_track_passes():
    tp.check_pin("Metal2", pin_at_x(7.2))
    tp.check_pin("Metal2", pin_at_x(0.48))


@pytest.mark.parametrize("x", [7.21, 7.201, 7.199])
def test_metal2_pin_off_track_fails(x):
    with pytest.raises(tp.TemplateError):
        tp.check_pin("Metal2", pin_at_x(x))


def test_metal3_pin_on_track_passes():
    tp.check_pin("Metal3", pin_at_y(1.68))
    tp.check_pin("Metal3", pin_at_y(tp.BIAS_TRACK_Y))


@pytest.mark.parametrize("y", [1.69, 1.681, 1.679])
def test_metal3_pin_off_track_fails(y):
    with pytest.raises(tp.TemplateError):
        tp.check_pin("Metal3", pin_at_y(y))


@pytest.mark.parametrize("name", ["Metal1", "Metal4", "metal2", "", None])
def test_pin_on_other_layer_fails(name):
    with pytest.raises(tp.TemplateError):
        tp.check_pin(name, pin_at_x(7.2))


# frame

def test_frame_rails_labels_and_boundary(cell):
    assert tp.draw_frame(cell, 1.92) == pytest.approx(7.56)

    # check rails, pin shapes and labels on their GDS layers
    rails = [to_dbu(tp.box(0, y - 0.22, 1.92, y + 0.22)) for y in (0.0, 3.78, 7.56)]
    assert boxes(region(cell, 8, 0)) == rails
    assert boxes(region(cell, 8, 2)) == rails
    assert labels(cell, 8, 25) == [(0.0, "VSS"), (3.78, "VDD"), (7.56, "VSS")]

    # check the boundary
    assert boxes(region(cell, 189, 4)) == [to_dbu(tp.box(0, 0, 1.92, 7.56))]


def test_frame_two_rows(cell):
    assert tp.draw_frame(cell, 14.4, heights=2) == pytest.approx(15.12)

    rows = (0.0, 3.78, 7.56, 11.34, 15.12)
    rails = [to_dbu(tp.box(0, y - 0.22, 14.4, y + 0.22)) for y in rows]
    assert boxes(region(cell, 8, 0)) == rails
    assert labels(cell, 8, 25) == list(zip(rows, ["VSS", "VDD", "VSS", "VDD", "VSS"]))
    assert boxes(region(cell, 189, 4)) == [to_dbu(tp.box(0, 0, 14.4, 15.12))]


def test_frame_taps_sit_under_vss_rails(cell):
    tp.draw_frame(cell, 1.92)
    activ = layer_region(cell, "Activ")
    cont = layer_region(cell, "Cont")

    assert boxes(activ) == [to_dbu(tp.box(0, y - 0.15, 1.92, y + 0.15)) for y in (0.0, 7.56)]
    assert not cont.is_empty()
    assert (cont - activ).is_empty()
    assert (cont - layer_region(cell, "Metal1")).is_empty()


def test_frame_without_taps(cell):
    tp.draw_frame(cell, 1.92, rail_taps=False)
    assert layer_region(cell, "Activ").is_empty()
    assert layer_region(cell, "Cont").is_empty()


@pytest.mark.parametrize("width, heights", [(1.921, 1), (1.919, 1), (0.0, 1), (1.92, 0)])
def test_frame_off_grid_raises(cell, width, heights):
    with pytest.raises(tp.TemplateError):
        tp.draw_frame(cell, width, heights=heights)
    assert cell.is_empty()


# cut arrays

CUT_CASES = [
    ("Cont", tp.CONT, (0.0, 0.0, 0.16, 0.16), 1),
    ("Cont", tp.CONT, (0.0, 0.0, 0.5, 0.16), 2),
    ("Cont", tp.CONT, (0.0, 0.0, 0.499, 0.16), 1),
    ("Cont", tp.CONT, (0.0, 0.0, 0.5, 0.5), 4),
    ("Cont", tp.CONT, (0.07, -0.08, 1.85, 0.08), 5),
    ("Cont", tp.CONT, (0.55, 0.07, 0.77, 7.49), 22),
    ("Via1", tp.VIA1, (0.0, 0.0, 0.6, 0.19), 2),
    ("Via1", tp.VIA1, (0.0, 0.0, 0.599, 0.19), 1),
    ("Via1", tp.VIA1, (1.37, 0.51, 13.03, 0.79), 28),
    ("Via2", tp.VIA2, (-1.0, -1.0, 1.0, 1.0), 25),
]


def check_cuts(cell, name, rule, area):
    cuts = layer_region(cell, name)
    size = to_dbu(db.DBox(0, 0, rule["size"], rule["size"]))
    space = round(rule["space"] / tp.DBU)

    # check every cut's size and position
    for polygon in cuts.each():
        assert polygon.is_box()
        assert polygon.bbox().width() == size.width()
        assert polygon.bbox().height() == size.height()
    assert (cuts - db.Region(to_dbu(area))).is_empty()

    # check spacing
    # Cuts that touch or overlap merge, so the merged count must not drop.
    assert cuts.merged().count() == cuts.count()
    assert cuts.space_check(space).is_empty()
    return cuts.count()


@pytest.mark.parametrize("name, rule, corners, count", CUT_CASES)
def test_cut_array_spacing_and_extent(cell, name, rule, corners, count):
    area = tp.box(*corners)
    assert tp.cut_array(cell, name, area, rule) == count
    assert check_cuts(cell, name, rule, area) == count


# The kit's grid is 5 nm, so areas can start half way between 10 nm steps.
@pytest.mark.parametrize("corners", [
    (0.005, 0.005, 0.17, 0.17),
    (0.005, 0.0, 0.165, 0.16),
    (0.035, 0.035, 0.545, 0.545),
])
def test_cut_array_stays_inside_area_on_5nm_grid(cell, corners):
    area = tp.box(*corners)
    count = tp.cut_array(cell, "Cont", area, tp.CONT)
    assert check_cuts(cell, "Cont", tp.CONT, area) == count


@pytest.mark.parametrize("corners", [
    (0.0, 0.0, 0.159, 0.16),
    (0.0, 0.0, 0.16, 0.159),
    (0.0, 0.0, 0.0, 0.0),
    (0.0, 0.0, 2.0, 0.1),
])
def test_cut_array_area_below_one_cut_raises(cell, corners):
    with pytest.raises(tp.TemplateError):
        tp.cut_array(cell, "Cont", tp.box(*corners), tp.CONT)
    assert cell.is_empty()


# guard ring

RING = tp.box(0.0, 0.0, 4.8, 7.56)
VDD_GAP = (3.38, 4.18)


def band(low, high, outer=RING):
    return db.Region(to_dbu(tp.box(outer.left, low, outer.right, high)))


def test_ring_leaves_gap_band_clear(cell):
    tp.draw_ptap_ring(cell, RING, gaps=[VDD_GAP])
    cont = layer_region(cell, "Cont")
    metal1 = layer_region(cell, "Metal1")

    # check the gap band holds no Cont and no Metal1
    assert (cont & band(*VDD_GAP)).is_empty()
    assert (metal1 & band(*VDD_GAP)).is_empty()

    # check both sides are tied above and below the gap
    for left, right in ((0.0, 0.36), (4.44, 4.8)):
        for low, high in ((0.36, VDD_GAP[0]), (VDD_GAP[1], 7.2)):
            side = db.Region(to_dbu(tp.box(left, low, right, high)))
            assert not (cont & side).is_empty()


def test_ring_activ_is_one_closed_loop(cell):
    tp.draw_ptap_ring(cell, RING, gaps=[VDD_GAP])
    activ = layer_region(cell, "Activ").merged()
    assert activ.count() == 1
    assert next(iter(activ.each())).holes() == 1


def test_ring_contacts_enclosed_by_activ(cell):
    tp.draw_ptap_ring(cell, RING, gaps=[VDD_GAP])
    cont = layer_region(cell, "Cont")
    enclosure = round(tp.CONT["below"] / tp.DBU)
    assert not cont.is_empty()
    assert (cont.sized(enclosure) - layer_region(cell, "Activ")).is_empty()
    assert (cont - layer_region(cell, "Metal1")).is_empty()


def test_ring_gap_order_does_not_matter(cell):
    gaps = [(1.0, 1.5), (5.0, 5.6)]
    forward = cell
    backward = cell.layout().create_cell("eb_backward")
    tp.draw_ptap_ring(forward, RING, gaps=gaps)
    tp.draw_ptap_ring(backward, RING, gaps=list(reversed(gaps)))

    for name in ("Activ", "Cont", "Metal1", "pSD"):
        assert (layer_region(forward, name) ^ layer_region(backward, name)).is_empty(), name
    for low, high in gaps:
        assert (layer_region(forward, "Cont") & band(low, high)).is_empty()


def test_ring_closes_on_frame_taps(cell):
    width = 14.4
    tp.draw_frame(cell, width)

    # open the ring sides under all three rails, as a cell does
    half = tp.RAIL_WIDTH / 2
    gaps = [(-1.0, half), (tp.VDD_RAIL - half - 0.18, tp.VDD_RAIL + half + 0.18),
            (tp.SITE_HEIGHT - half, tp.SITE_HEIGHT + 1.0)]
    ring = tp.box(0.48, -tp.TAP_STRIP_HALF, width - 0.48, tp.SITE_HEIGHT + tp.TAP_STRIP_HALF)
    tp.draw_ptap_ring(cell, ring, gaps=gaps, rail_sides=True)

    activ = layer_region(cell, "Activ").merged()
    assert activ.count() == 1
    assert next(iter(activ.each())).holes() == 1
    assert (layer_region(cell, "Cont") & band(*gaps[1], outer=ring)).is_empty()


# ntap ring

NWELL_RING = tp.box(0.3, 1.99, 4.5, 5.57)


def test_ntap_ring_is_one_loop_without_psd(cell):
    tp.draw_ntap_ring(cell, NWELL_RING, strip=0.3)
    activ = layer_region(cell, "Activ").merged()
    assert activ.count() == 1
    assert next(iter(activ.each())).holes() == 1
    assert layer_region(cell, "pSD").is_empty()


def test_ntap_ring_contacts_enclosed(cell):
    tp.draw_ntap_ring(cell, NWELL_RING, strip=0.3)
    cont = layer_region(cell, "Cont")
    enclosure = round(tp.CONT["below"] / tp.DBU)
    assert not cont.is_empty()
    assert (cont.sized(enclosure) - layer_region(cell, "Activ")).is_empty()
    assert (cont - layer_region(cell, "Metal1")).is_empty()


def test_ntap_ring_leaves_gap_band_clear(cell):
    gap = (3.38, 4.18)
    tp.draw_ntap_ring(cell, NWELL_RING, strip=0.3, gaps=[gap])
    assert (layer_region(cell, "Cont") & band(*gap, outer=NWELL_RING)).is_empty()
    assert (layer_region(cell, "Metal1") & band(*gap, outer=NWELL_RING)).is_empty()
    assert not (layer_region(cell, "Activ") & band(*gap, outer=NWELL_RING)).is_empty()


def test_ntap_and_ptap_rings_differ_only_in_psd(cell):
    other = cell.layout().create_cell("eb_ptap")
    tp.draw_ntap_ring(cell, NWELL_RING, strip=0.3)
    tp.draw_ptap_ring(other, NWELL_RING, strip=0.3)
    for name in ("Activ", "Cont", "Metal1"):
        assert (layer_region(cell, name) ^ layer_region(other, name)).is_empty(), name
    assert not layer_region(other, "pSD").is_empty()


# The side contacts of a ring with all four strips must keep their space to the
# contacts of the bottom and top strips, or the corners merge into contact bars.
@pytest.mark.parametrize("draw", [tp.draw_ptap_ring, tp.draw_ntap_ring])
@pytest.mark.parametrize("strip", [0.3, 0.36, 0.5])
def test_ring_corners_keep_contact_space(cell, draw, strip):
    draw(cell, NWELL_RING, strip=strip)
    cont = layer_region(cell, "Cont")
    size = round(tp.CONT["size"] / tp.DBU)
    assert cont.merged().count() == cont.count()
    assert cont.space_check(round(tp.CONT["space"] / tp.DBU)).is_empty()
    for polygon in cont.each():
        assert polygon.bbox().width() == size and polygon.bbox().height() == size
    assert (layer_region(cell, "Activ") ^ layer_region(cell, "Metal1")).is_empty()


def test_write_gds_makes_the_folder(tmp_path):
    layout = tp.new_layout()
    layout.create_cell("probe")
    path = tp.write_gds(layout, "probe", str(tmp_path / "deep" / "probe.gds"))
    assert os.path.isfile(path)
