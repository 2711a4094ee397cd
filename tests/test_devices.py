"""Device placement helper tests."""

import os
import sys

import klayout.db as db
import pytest

from ebterm.layout import devices as dv
from ebterm.layout import template as tp
from ebterm.res import kitlvs


def load_sg13_dev():
    """Register the kit's SG13_dev PCell library with the standalone klayout module."""
    python = os.path.join(kitlvs.kit_root(), "libs.tech", "klayout", "python")
    for folder in (python, os.path.join(python, "pycell4klayout-api", "source", "python")):
        if folder not in sys.path:
            sys.path.append(folder)
    import sg13g2_pycell_lib  # noqa: F401


@pytest.fixture
def cell():
    # keep the layout referenced, because a cell dies with its layout
    layout = tp.new_layout()
    yield layout.create_cell("eb_test")


def region(cell, name):
    index = cell.layout().find_layer(*dv.LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def dbox(shape, dbu=tp.DBU):
    return shape.bbox().to_dtype(dbu)


def um(value):
    return round(value / tp.DBU)


# cuts and stacks

def test_small_area_gets_two_by_two(cell):
    assert dv.cuts(cell, "Via1", db.DBox(0, 0, 0.7, 0.7)) == 4
    found = sorted((round(dbox(p).left, 3), round(dbox(p).bottom, 3)) for p in region(cell, "Via1").each())
    print("Via1 corners", found)
    assert found == [(0.05, 0.05), (0.05, 0.46), (0.46, 0.05), (0.46, 0.46)]


def test_large_array_widens_one_direction(cell):
    count = dv.cuts(cell, "Via2", db.DBox(0, 0, 2.0, 2.0))
    cuts = region(cell, "Via2")
    xs = sorted({dbox(p).left for p in cuts.each()})
    ys = sorted({dbox(p).bottom for p in cuts.each()})
    print(f"{count} cuts in {len(xs)} columns and {len(ys)} rows")
    assert len(xs) > 3 and len(ys) > 3
    assert min(b - a for a, b in zip(ys, ys[1:])) >= 0.19 + 0.29 - 1e-6
    assert min(b - a for a, b in zip(xs, xs[1:])) >= 0.19 + 0.22 - 1e-6


def test_cuts_sit_on_the_kit_grid(cell):
    dv.cuts(cell, "Cont", db.DBox(0.013, 0.027, 1.5, 0.4))
    for polygon in region(cell, "Cont").each():
        box = polygon.bbox()
        assert box.left % 5 == 0 and box.bottom % 5 == 0


def test_area_below_one_cut_fails(cell):
    with pytest.raises(dv.LayoutError):
        dv.cuts(cell, "Via1", db.DBox(0, 0, 0.18, 0.5))


def test_stack_to_metal5(cell):
    area = db.DBox(0, 0, 0.8, 0.8)
    assert dv.via(cell, area, "Metal1", "Metal5") == 4
    for name in dv.METALS:
        assert dbox(region(cell, name).merged()) == area
    for name in ("Via1", "Via2", "Via3", "Via4"):
        assert region(cell, name).count() == 4


def test_stack_must_go_up(cell):
    with pytest.raises(dv.LayoutError):
        dv.via(cell, db.DBox(0, 0, 0.8, 0.8), "Metal3", "Metal2")


# rings and frame

def test_ring_contacts_never_touch(cell):
    outer = db.DBox(0, 0, 10, 12)
    dv.tap_ring(cell, outer, "n", rows=[(5.0, 5.36)])
    contacts = region(cell, "Cont")
    print(f"{contacts.count()} contacts in the ring")
    assert contacts.merged().count() == contacts.count()
    assert contacts.sized(um(0.085)).merged().count() == contacts.count()
    assert region(cell, "pSD").is_empty()
    assert (contacts - region(cell, "Activ")).is_empty()


def test_ptap_ring_carries_psd(cell):
    dv.tap_ring(cell, db.DBox(0, 0, 6, 6), "p")
    assert (region(cell, "Activ") - region(cell, "pSD")).is_empty()


def test_block_frame_rails_and_stubs(cell):
    rails = dv.block_frame(cell, 4.8, 2, 1.0)
    assert rails == [(0.0, "VSS"), (3.78, "VDD"), (7.56, "VSS"), (11.34, "VDD"), (15.12, "VSS")]
    metal = region(cell, "Metal1").merged()
    widths = sorted((round(dbox(p).width(), 3), round(dbox(p).center().y, 2)) for p in metal.each())
    print("Metal1 pieces", widths)
    assert (4.8, 0.0) in widths and (4.8, 15.12) in widths
    assert sum(1 for width, _ in widths if width == 1.0) == 6
    labels = sorted(shape.text_string for shape in cell.shapes(dv.layer(cell.layout(), "Metal1.text")).each())
    assert labels == ["VDD"] * 4 + ["VSS"] * 4


def test_block_frame_off_grid_fails(cell):
    with pytest.raises(tp.TemplateError):
        dv.block_frame(cell, 4.81, 1, 1.0)


# devices from the kit's PCells

@pytest.fixture
def kit_cell(cell):
    load_sg13_dev()
    return cell


@pytest.mark.parametrize("kind, length, fingers", [("nmos", 0.13, 4), ("pmos", 0.5, 3), ("nmos", 4.0, 1)])
def test_strips_are_where_the_pcell_draws_them(kit_cell, kind, length, fingers):
    mos = dv.Mos(kit_cell, kind, 1.0, 2.0, length, 10.0, fingers)
    metal = region(kit_cell, "Metal1").merged()
    print(f"{kind} L = {length:g} um: {mos.fingers} fingers, pitch {mos.pitch:g} um")
    for k in range(fingers + 1):
        strip = mos.strip(k).to_itype(tp.DBU)
        assert (db.Region(strip) - metal).is_empty(), f"strip {k} is not covered by the PCell's Metal1"
    gates = region(kit_cell, "GatPoly") & region(kit_cell, "Activ")
    assert gates.count() == fingers
    for k in range(fingers):
        assert (db.Region(mos.gate(k).to_itype(tp.DBU)) - gates).is_empty()


def test_pcell_pins_and_names_are_dropped(kit_cell):
    dv.Mos(kit_cell, "pmos", 0, 0, 0.5, 5.0, 2)
    layout = kit_cell.layout()
    for number, datatype in dv.DROPPED:
        index = layout.find_layer(number, datatype)
        assert index is None or kit_cell.shapes(index).is_empty()


def test_wide_finger_fails(kit_cell):
    with pytest.raises(dv.LayoutError):
        dv.Mos(kit_cell, "nmos", 0, 0, 0.13, 10.5, 2)


def test_gate_bar_keeps_contacts_off_the_diffusion(kit_cell):
    mos = dv.Mos(kit_cell, "nmos", 0, 0, 0.13, 2.0, 6)
    for side in ("top", "bottom"):
        bar = dv.gate_bar(kit_cell, dv.gates(mos, 0, 5), side)
        assert bar.height() == pytest.approx(dv.BAR_METAL[1] - dv.BAR_METAL[0])
    contacts = region(kit_cell, "Cont") & region(kit_cell, "GatPoly")
    activ = region(kit_cell, "Activ")
    assert not contacts.is_empty()
    assert contacts.separation_check(activ, um(0.14)).is_empty()


def test_strap_lands_on_chosen_strips_only(kit_cell):
    mos = dv.Mos(kit_cell, "nmos", 0, 0, 0.5, 4.0, 4)
    band = dv.strap(kit_cell, [mos.strip_x(k) for k in (1, 3)], 2.0)
    vias = region(kit_cell, "Via1")
    assert vias.count() == 4
    for k in range(5):
        under = vias.interacting(db.Region(mos.strip(k).to_itype(tp.DBU)))
        assert under.count() == (2 if k in (1, 3) else 0)
    assert band.left < mos.strip(1).left and band.right > mos.strip(3).right
