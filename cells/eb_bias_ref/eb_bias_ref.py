# eb_bias_ref layout
#
# klayout -zz -r cells/eb_bias_ref/eb_bias_ref.py -rd out=build/gds/eb_bias_ref.gds
# KLAYOUT_PATH must hold the kit's klayout folder so that SG13_dev is found.

import os
import sys

here = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(here, "..", ".."))

import klayout.db as db

from ebterm.layout import template as tp

CELL = "eb_bias_ref"
HEIGHTS = 2
WIDTH = 75 * tp.SITE_WIDTH
HEIGHT = HEIGHTS * tp.SITE_HEIGHT

# six 50 uA branches from VDD, each at the top of its 40 uA to 60 uA window
SUPPLY_MA = 6 * 0.060

# devices, as in the schematic
PMOS = {"w": 10.0, "l": 0.5, "ng": 5}
DUMMY = {"w": 2.0, "l": 0.5, "ng": 1}
NMOS_FINGER = {"w": 6.0, "l": 1.0}
STARTUP = {"w": 1.0, "l": 1.0}
RPPD = {"w": 0.5, "l": 2.78}
RSIL = {"w": 0.5, "l": 30.0}
RHIGH = {"w": 0.5, "l": 20.0}

# PMOS mirror row, left to right; every device has its own island of Activ
MIRROR = ["XP2", "XP1", "XP3", "XP4", "XP5", "XP6"]
OUTPUTS = {"XP3": "IOUT0", "XP4": "IOUT1", "XP5": "IOUT2", "XP6": "IOUT3"}

# rows, bottom to top: rhigh and rppd, the PMOS mirror across the lower VDD
# rail, the NMOS across the middle VSS rail, an empty NWell band, rsil
LOW_RESISTOR_Y = 0.80
PMOS_RING = (1.99, 5.57)
GATE_BAR = (2.45, 2.75)
PMOS_Y = 2.93
DRAIN_PLATE = (4.18, 4.93)
NMOS_RING = (6.05, 9.07)
NMOS_Y = 6.72
VP_STRAP = (8.65, 8.85)
HIGH_RESISTOR_Y = 13.95
RING_STRIP = 0.30
RING_INSET = 0.30

# PCell geometry: Activ ends and finger pitch of the PMOS, strips of the NMOS
P_END = 0.34
P_PITCH = 0.88
P_ACTIV = 2 * P_END + PMOS["ng"] * PMOS["l"] + (PMOS["ng"] - 1) * (P_PITCH - PMOS["l"])
D_ACTIV = 2 * P_END + DUMMY["l"]
N_LOW_STRIP = (6.79, 6.95)
N_HIGH_STRIP = (8.17, 8.33)
N_GATE = (7.06, 8.06)

ISLAND_GAP = 0.30
SPUR_GAP = 0.76
XS1_GATE_PAD = 0.64
VIA = tp.VIA1["size"]
PAD = VIA + 2 * tp.VIA1["above"]
WIRE = 0.30


def pcell(layout, top, name, params, trans):
    """Place one of the kit's PCells and flatten it into top."""
    text = {key: (f"{value:g}u" if key in ("w", "l") else value) for key, value in params.items()}
    cell = layout.create_cell(name, "SG13_dev", text)
    if cell is None:
        raise RuntimeError(f"SG13_dev {name} PCell not found: set KLAYOUT_PATH to the kit's klayout folder")
    top.insert(db.DCellInstArray(cell.cell_index(), trans)).flatten()


def erase(top, name, areas):
    """Cut areas out of one layer, so that a PCell's contacts and Metal1 can be trimmed."""
    index = tp.layer(top.layout(), name)
    kept = db.Region(top.shapes(index)) - db.Region([area.to_itype(tp.DBU) for area in areas])
    top.shapes(index).clear()
    top.shapes(index).insert(kept)


def via1(top, x, y, m1_height=PAD):
    """Via1 centred on (x, y) with Metal1 and Metal2 pads."""
    half = VIA / 2
    tp.add_box(top, "Via1", tp.box(x - half, y - half, x + half, y + half))
    tp.add_box(top, "Metal1", tp.box(x - PAD / 2, y - m1_height / 2, x + PAD / 2, y + m1_height / 2))
    tp.add_box(top, "Metal2", tp.box(x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2))


def metal2(top, x, y1, y2):
    tp.add_box(top, "Metal2", tp.box(x - WIRE / 2, min(y1, y2) - PAD / 2, x + WIRE / 2, max(y1, y2) + PAD / 2))


def snap(value, grid=0.005):
    return round(value / grid) * grid


def pmos_row(layout, top, x0):
    """Dummy, six mirror devices and dummy; returns the left edges of their islands."""
    islands = {}
    x = x0
    pcell(layout, top, "pmos", DUMMY, db.DTrans(x, PMOS_Y))
    dummies = [x]
    x += D_ACTIV + ISLAND_GAP
    for name in MIRROR:
        pcell(layout, top, "pmos", PMOS, db.DTrans(x, PMOS_Y))
        islands[name] = x
        x += P_ACTIV + ISLAND_GAP
    pcell(layout, top, "pmos", DUMMY, db.DTrans(x, PMOS_Y))
    dummies.append(x)
    return islands, dummies


def column(x0, k):
    """Left edge of the k-th source or drain column's contacts."""
    return x0 + 0.07 + k * P_PITCH


def wire_pmos(top, islands, dummies):
    rail_high = tp.VDD_RAIL + tp.RAIL_WIDTH / 2
    top_y = PMOS_Y + PMOS["w"] / PMOS["ng"]

    # trim source contacts above the VDD rail and drain contacts below it
    trims_cont, trims_m1 = [], []
    for x0 in islands.values():
        for k in range(PMOS["ng"] + 1):
            left = column(x0, k) - 0.02
            right = column(x0, k) + 0.18
            if k % 2 == 0:
                trims_cont.append(tp.box(left, rail_high - 0.1, right, top_y))
                trims_m1.append(tp.box(left, rail_high, right, top_y))
            else:
                trims_cont.append(tp.box(left, PMOS_Y, right, DRAIN_PLATE[0] + 0.07))
                trims_m1.append(tp.box(left, PMOS_Y, right, DRAIN_PLATE[0]))
    erase(top, "Cont", trims_cont)
    erase(top, "Metal1", trims_m1)

    # add the drain plates
    plates = {}
    for name, x0 in islands.items():
        plates[name] = tp.box(x0 + 0.07, DRAIN_PLATE[0], x0 + P_ACTIV - 0.07, DRAIN_PLATE[1])
        tp.add_box(top, "Metal1", plates[name])

    # join the gates under the mirror
    first = islands[MIRROR[0]] + P_END
    last = islands[MIRROR[-1]] + P_ACTIV - P_END
    tp.add_box(top, "GatPoly", tp.box(first, GATE_BAR[0], last, GATE_BAR[1]))
    for x0 in islands.values():
        for k in range(PMOS["ng"] + 1):
            x = column(x0, k)
            if first <= x - 0.07 and x + 0.23 <= last:
                tp.add_box(top, "Cont", tp.box(x, GATE_BAR[0] + 0.07, x + 0.16, GATE_BAR[0] + 0.23))
    bar = tp.box(first, GATE_BAR[0] + 0.02, last, GATE_BAR[1] - 0.02)
    tp.add_box(top, "Metal1", bar)

    # tie the dummy gates to their own sources
    for x0 in dummies:
        gate = x0 + P_END
        tp.add_box(top, "GatPoly", tp.box(gate, GATE_BAR[0], gate + DUMMY["l"], GATE_BAR[1]))
        tp.add_box(top, "Cont", tp.box(gate + 0.17, GATE_BAR[0] + 0.07, gate + 0.33, GATE_BAR[0] + 0.23))
        tp.add_box(top, "Metal1", tp.box(x0 + 0.07, GATE_BAR[0] + 0.02, gate + 0.38, GATE_BAR[1] - 0.02))
        tp.add_box(top, "Metal1", tp.box(x0 + 0.07, GATE_BAR[0] + 0.02, x0 + 0.23, PMOS_Y + 0.1))
    return plates, bar


def nmos_finger(layout, top, x0, params):
    """One horizontal NMOS finger with its gate under the middle VSS rail."""
    pcell(layout, top, "nmos", {"w": params["w"], "l": params["l"], "ng": 1},
          db.DTrans(1, False, x0 + params["w"], NMOS_Y))


def nmos_row(layout, top, x0):
    """XS1, XN1 and the four fingers of XN2, left to right."""
    places = {"XS1": x0}
    nmos_finger(layout, top, x0, STARTUP)
    x = x0 + STARTUP["w"] + SPUR_GAP
    places["XN1"] = x
    nmos_finger(layout, top, x, NMOS_FINGER)
    places["XN2"] = []
    for _ in range(4):
        x += NMOS_FINGER["w"] + ISLAND_GAP
        places["XN2"].append(x)
        nmos_finger(layout, top, x, NMOS_FINGER)
    return places


def wire_nmos(top, places):
    xs1 = places["XS1"]
    xn1 = places["XN1"]
    xn2 = places["XN2"]
    end = xn2[-1] + NMOS_FINGER["w"]

    # run the gate of XN1 and XN2 across the gaps, with a spur to the drain of XN1
    tp.add_box(top, "GatPoly", tp.box(xn1, N_GATE[0], end, N_GATE[1]))
    spur = xn1 - 0.40
    tp.add_box(top, "GatPoly", tp.box(spur, N_GATE[0], spur + 0.30, N_HIGH_STRIP[1] + 0.07))
    tp.add_box(top, "Cont", tp.box(spur + 0.07, N_HIGH_STRIP[0], spur + 0.23, N_HIGH_STRIP[1]))
    tp.add_box(top, "GatPoly", tp.box(spur, N_GATE[0], xn1, N_GATE[1]))

    # join XS1, the spur and the drain of XN1 on Metal1
    tp.add_box(top, "Metal1", tp.box(xs1, N_HIGH_STRIP[0], xn1 + NMOS_FINGER["w"], N_HIGH_STRIP[1]))
    tp.add_box(top, "Metal1", tp.box(spur + 0.02, N_HIGH_STRIP[0] - 0.05, spur + 0.28, N_HIGH_STRIP[1] + 0.05))

    # bring the XS1 gate out on its left, clear of its own strip
    gate = xs1 - 0.46
    tp.add_box(top, "GatPoly", tp.box(gate, N_GATE[0], xs1, N_GATE[1]))
    tp.add_box(top, "GatPoly", tp.box(gate, N_GATE[0], gate + 0.30, N_HIGH_STRIP[1] + 0.07))
    tp.add_box(top, "Cont", tp.box(gate + 0.07, N_HIGH_STRIP[0], gate + 0.23, N_HIGH_STRIP[1]))
    vp_pad = tp.box(xs1 - XS1_GATE_PAD, N_HIGH_STRIP[0] - 0.06, xs1 - 0.18, N_HIGH_STRIP[1] + 0.06)
    tp.add_box(top, "Metal1", vp_pad)

    # tie the XN1 source to the middle VSS rail
    tp.add_box(top, "Metal1", tp.box(xn1 + 0.5, N_LOW_STRIP[0], xn1 + 0.8, tp.SITE_HEIGHT))

    # join the XN2 strips across the gaps
    # The source strip is widened because its resistance adds to the multiplier resistor.
    tp.add_box(top, "Metal1", tp.box(xn2[0], N_LOW_STRIP[0] - 0.20, end, N_LOW_STRIP[1] + 0.15))
    tp.add_box(top, "Metal1", tp.box(xn2[0], N_HIGH_STRIP[0], end, N_HIGH_STRIP[1]))
    return vp_pad


def resistor(layout, top, name, params, x_left, y_body):
    """Horizontal poly resistor from x_left along x; returns the centres of its left and right contacts."""
    pcell(layout, top, name, {"w": params["w"], "l": params["l"], "b": 0},
          db.DTrans(1, False, x_left + params["l"], y_body))
    heads = {"rppd": 0.28, "rsil": 0.20, "rhigh": 0.28}[name]
    y = y_body + params["w"] / 2
    return (x_left - heads, y), (x_left + params["l"] + heads, y)


def rail_tie(top, x, y_pad, y_rail):
    tp.add_box(top, "Metal1", tp.box(x - 0.13, min(y_pad, y_rail), x + 0.13, max(y_pad, y_rail)))


def build():
    layout = tp.new_layout()
    top = layout.create_cell(CELL)
    tp.check_rail_current(SUPPLY_MA)

    # place the PMOS mirror between its dummies
    row = D_ACTIV * 2 + P_ACTIV * len(MIRROR) + ISLAND_GAP * (len(MIRROR) + 1)
    islands, dummies = pmos_row(layout, top, snap((WIDTH - row) / 2))

    # place the NMOS row
    span = XS1_GATE_PAD + STARTUP["w"] + SPUR_GAP + 5 * NMOS_FINGER["w"] + 4 * ISLAND_GAP
    places = nmos_row(layout, top, snap((WIDTH - span) / 2 + XS1_GATE_PAD))

    # place the resistors, with the rppd and rsil heads that meet in line
    rhigh_left, rhigh_right = resistor(layout, top, "rhigh", RHIGH, snap(islands["XP2"] + 1.0), LOW_RESISTOR_Y)
    rsil_left, rsil_right = resistor(layout, top, "rsil", RSIL, snap(WIDTH - 2.4 - RSIL["l"]), HIGH_RESISTOR_Y)
    rppd_x = snap(rsil_right[0] - 0.28 - RPPD["l"])
    rppd_left, rppd_right = resistor(layout, top, "rppd", RPPD, rppd_x, LOW_RESISTOR_Y)

    # drop the PCells' pin shapes, since only the cell's ports carry them
    layout.cleanup()
    for name in ("Metal1.pin", "Metal2.pin"):
        top.shapes(tp.layer(layout, name)).clear()
    gatpoly_pin = layout.find_layer(5, 2)
    if gatpoly_pin is not None:
        top.shapes(gatpoly_pin).clear()

    plates, bar = wire_pmos(top, islands, dummies)
    vp_pad = wire_nmos(top, places)

    # draw the frame, the wells, tap strips under the outer VSS rails and the rings
    tp.draw_frame(top, WIDTH, heights=HEIGHTS, rail_taps=False)
    tp.draw_nwell_bands(top, WIDTH, heights=HEIGHTS)
    for y in (0.0, HEIGHT):
        tp.ptap_strip(top, tp.box(0, y - tp.TAP_STRIP_HALF, WIDTH, y + tp.TAP_STRIP_HALF))
    left, right = RING_INSET, WIDTH - RING_INSET
    tp.draw_ntap_ring(top, tp.box(left, PMOS_RING[0], right, PMOS_RING[1]), strip=RING_STRIP)
    tp.draw_ptap_ring(top, tp.box(left, NMOS_RING[0], right, NMOS_RING[1]), strip=RING_STRIP)

    # tie the empty band 2 to VDD under its rail
    band2 = tp.SITE_HEIGHT + tp.VDD_RAIL
    strip = tp.box(RING_INSET, band2 - RING_STRIP / 2, WIDTH - RING_INSET, band2 + RING_STRIP / 2)
    tp.add_box(top, "Activ", strip)
    tp.cut_array(top, "Cont", strip.enlarged(-tp.CONT["below"], -tp.CONT["below"]), tp.CONT)

    # route VN from the rhigh head through the XP2 drain to XN1 and XS1
    x_vn = rhigh_left[0]
    via1(top, x_vn, rhigh_left[1])
    via1(top, x_vn, sum(DRAIN_PLATE) / 2)
    via1(top, x_vn, sum(N_HIGH_STRIP) / 2)
    metal2(top, x_vn, rhigh_left[1], sum(N_HIGH_STRIP) / 2)
    assert plates["XP2"].left + PAD / 2 <= x_vn <= plates["XP2"].right - PAD / 2
    assert places["XN1"] + PAD / 2 <= x_vn <= places["XN1"] + NMOS_FINGER["w"] - PAD / 2

    # route VP from the gate bar through the XP1 drain to XN2 and over a strap to the XS1 gate
    x_vp = snap(plates["XP1"].center().x)
    via1(top, x_vp, bar.center().y, m1_height=bar.height())
    via1(top, x_vp, sum(DRAIN_PLATE) / 2)
    via1(top, x_vp, sum(N_HIGH_STRIP) / 2)
    metal2(top, x_vp, bar.center().y, sum(VP_STRAP) / 2)
    x_gate = snap(vp_pad.left + PAD / 2)
    via1(top, x_gate, vp_pad.center().y)
    metal2(top, x_gate, vp_pad.center().y, sum(VP_STRAP) / 2)
    tp.add_box(top, "Metal2", tp.box(x_gate - WIRE / 2, VP_STRAP[0], x_vp + WIRE / 2, VP_STRAP[1]))
    assert places["XN2"][0] + PAD / 2 <= x_vp

    # feed the XS1 drain from the lower VDD rail
    x_vdd = snap(places["XS1"] + STARTUP["w"] / 2)
    via1(top, x_vdd, tp.VDD_RAIL)
    via1(top, x_vdd, sum(N_LOW_STRIP) / 2)
    metal2(top, x_vdd, tp.VDD_RAIL, sum(N_LOW_STRIP) / 2)

    # route the XN2 sources down to rppd, and rppd up to rsil
    x_s = rppd_left[0]
    via1(top, x_s, sum(N_LOW_STRIP) / 2)
    via1(top, x_s, rppd_left[1])
    metal2(top, x_s, rppd_left[1], sum(N_LOW_STRIP) / 2)
    x_m = rppd_right[0]
    assert abs(x_m - rsil_right[0]) < 1e-6
    via1(top, x_m, rppd_right[1])
    via1(top, x_m, rsil_right[1])
    metal2(top, x_m, rppd_right[1], rsil_right[1])

    # tie the far resistor ends to VSS
    rail_tie(top, rhigh_right[0], rhigh_right[1], 0.0)
    rail_tie(top, rsil_left[0], rsil_left[1], HEIGHT)

    # join the rails of the two template heights on Metal2
    # Only the substrate would join the VSS rails otherwise, and nothing the VDD rails.
    for x, rails in ((WIDTH - 0.9, (0.0, tp.SITE_HEIGHT, HEIGHT)), (WIDTH - 1.5, (tp.VDD_RAIL, tp.SITE_HEIGHT + tp.VDD_RAIL))):
        for y in rails:
            via1(top, x, y)
        metal2(top, x, rails[0], rails[-1])

    # outputs on the Metal2 track nearest the middle of each drain plate that
    # keeps clear of the wires passing through band 1
    passing = (x_vn, x_vp, x_vdd, x_s, x_m)
    for name, net in OUTPUTS.items():
        plate = plates[name]
        tracks = [k * tp.M2_PITCH for k in range(int(plate.left / tp.M2_PITCH) + 1, int(plate.right / tp.M2_PITCH) + 1)]
        tracks = [x for x in tracks if plate.left + PAD / 2 <= x <= plate.right - PAD / 2
                  and all(abs(x - other) >= PAD + 0.25 for other in passing)]
        x = min(tracks, key=lambda track: abs(track - plate.center().x))
        via1(top, x, sum(DRAIN_PLATE) / 2)
        pin = tp.box(x - WIRE / 2, PMOS_Y + 0.2, x + WIRE / 2, DRAIN_PLATE[1])
        tp.add_pin(top, "Metal2", pin, net)
        tp.check_pin("Metal2", pin)
    return layout, top


def main():
    layout, top = build()
    out = tp.write_gds(layout, CELL, globals().get("out"))
    print(f"{CELL}: wrote {out}, {WIDTH:g} x {HEIGHT:g} um")


if __name__ == "__main__":
    main()
