import math
import os
import re
import shutil
import subprocess

import pytest

from ebterm.charz import ngspice

ROOT = os.path.join(os.path.dirname(__file__), "..")
LIMITS = os.path.join(ROOT, "signoff", "ebterm.limits.toml")
BENCH = os.path.join(ROOT, "benches", "bias.sp")
SCHEMATIC = os.path.join(ROOT, "cells", "eb_bias_ref", "eb_bias_ref.spice")
NO_STARTUP = os.path.join(ROOT, "tests", "faults", "bias_no_startup.patch")

WINDOW_UA = (40.0, 60.0)
OUTPUTS = 4

# model terms of the kit's rppd: width offset, end resistance and temperature
# coefficients of body and ends
RESISTORS = {
    "rppd": {"delta_w": 0.012, "ends": 35.0, "tc": (170e-6, 0.4e-6), "tc_ends": (-950e-6, 0.0)},
}
TNOM = 27.0

BOLTZMANN_OVER_Q = 8.617333e-5
PNP_TERMS = ("is", "nf", "bf", "xti", "xtb", "eg", "tnom")


def run_bench(folder, corner, schematic=SCHEMATIC):
    """Run the bias bench and return its figures, with every printed iref_ua."""
    figures = ngspice.run(open(BENCH).read(), str(folder), corner, include=[schematic])
    text = open(os.path.join(folder, "run.out")).read()
    figures["iref_ua"] = [float(value) for value in re.findall(r"^iref_ua\s*=\s*(\S+)", text, re.M)]
    return figures


@pytest.fixture(scope="module")
def corners():
    return ngspice.read_corners(LIMITS)


@pytest.fixture(scope="module")
def bench(corners, tmp_path_factory):
    runs = {}
    for name in ("tt", "ss"):
        print(f"bias bench on the schematic at {name}")
        runs[name] = run_bench(tmp_path_factory.mktemp(f"bias_{name}"), corners[name])
        figures = runs[name]
        print(f"{name}: iref_ua {figures['iref_ua']}, start_ok {figures['start_ok']:g}, "
              f"idd_ua {figures['idd_ua']:.1f}, settled at {figures['settled_fast_us']:.2f} us "
              f"and {figures['settled_slow_us']:.1f} us")
    return runs


@pytest.mark.parametrize("name", ["tt", "ss"])
def test_outputs_in_window_and_started(bench, name):
    figures = bench[name]
    assert len(figures["iref_ua"]) == OUTPUTS
    for value in figures["iref_ua"]:
        assert WINDOW_UA[0] <= value <= WINDOW_UA[1]
    assert figures["start_ok"] == 1


# schematic values

def instance(name):
    for line in open(SCHEMATIC):
        words = line.split()
        if words and words[0] == name:
            params = dict(re.findall(r"(\w+)=([\d.]+)u?", line))
            return words, {key: float(value) for key, value in params.items()}
    raise AssertionError(f"no {name} in {SCHEMATIC}")


def sheet_resistance(kind, section):
    path = os.path.join(ngspice.kit_root(), "libs.tech", "ngspice", "models", "cornerRES.lib")
    text = open(path).read()
    block = re.search(rf"^\.LIB {section}\n(.*?)^\.ENDL", text, re.M | re.S)
    assert block, f"no section {section} in the kit's cornerRES.lib"
    return float(re.search(rf"rsh_{kind}\s*=\s*([\d.]+)", block.group(1)).group(1))


def resistance(name, corner):
    """Body squares times sheet resistance plus both ends, at the corner's temperature."""
    words, params = instance(name)
    kind = words[4]
    terms = RESISTORS[kind]
    rsh = sheet_resistance(kind, "res_" + ngspice.PASSIVE_SECTIONS[corner.get("res", "typ")])
    rise = corner["temp"] - TNOM
    body = rsh * params["l"] / (params["w"] + terms["delta_w"]) * (1 + terms["tc"][0] * rise + terms["tc"][1] * rise ** 2)
    ends = 2 * terms["ends"] / params["w"] * (1 + terms["tc_ends"][0] * rise + terms["tc_ends"][1] * rise ** 2)
    return body + ends


def fingers(name):
    return instance(name)[1]["ng"]


def pnp_model():
    """The kit's pnpMPA model terms, at the typical HBT corner."""
    path = os.path.join(ngspice.kit_root(), "libs.tech", "ngspice", "models", "sg13g2_hbt_mod.lib")
    block = re.search(r"^\.model pnpMPA_mod pnp(.*?)^\.ends", open(path, errors="replace").read(), re.M | re.S)
    assert block, "no pnpMPA_mod in the kit's sg13g2_hbt_mod.lib"
    terms = {}
    for key in PNP_TERMS:
        match = re.search(rf"^\+\s*{key}\s*=\s*'?([-+\d.eE]+)", block.group(1), re.M)
        assert match, f"no {key} in pnpMPA_mod"
        terms[key] = float(match.group(1))
    return terms


def emitter_voltage(current, area_um2, temp):
    """Emitter voltage of a pnpMPA with base and collector at VSS, from the Gummel-Poon terms."""
    model = pnp_model()
    kelvin, nominal = temp + 273.15, model["tnom"] + 273.15
    thermal = BOLTZMANN_OVER_Q * kelvin
    ratio = kelvin / nominal
    saturation = model["is"] * area_um2 * ratio ** model["xti"] * math.exp(
        model["eg"] / BOLTZMANN_OVER_Q * (1 / nominal - 1 / kelvin))
    gain = model["bf"] * ratio ** model["xtb"]
    return model["nf"] * thermal * math.log(current / (saturation * (1 + 1 / gain))), model["nf"] * thermal


def hand_current(corner):
    """Output current Vref / Rbias from the kit's model values.

    The PTAT core sets dVbe = nf Vt ln 8 across R1 (XR1 to XR3), and the CTAT loop
    puts XQ1's emitter voltage, at that PTAT current, across R2 (XR4 to XR11). Each
    output has XP10's fingers of the PTAT current and XP11's share of XP4's current.
    """
    r1 = sum(resistance(f"XR{k}", corner) for k in range(1, 4))
    r2 = sum(resistance(f"XR{k}", corner) for k in range(4, 12))
    emitters = sum(1 for line in open(SCHEMATIC) if re.match(r"XQ\d+ VSS VSS E pnpMPA", line))
    area_um2 = float(re.search(r"^XQ1 .* a=([\d.]+)p", open(SCHEMATIC).read(), re.M).group(1))
    print(f"R1 {r1:.0f} ohm, R2 {r2:.0f} ohm, {emitters} emitters of {area_um2:g} um2 against one")

    # PTAT current, then the emitter voltage that it gives
    _, slope = emitter_voltage(1e-6, area_um2, corner["temp"])
    ptat = slope * math.log(emitters) / r1
    vbe, _ = emitter_voltage(ptat, area_um2, corner["temp"])
    ctat = vbe / r2

    # Vref / Rbias, with Rbias the R2 that one output's share of the CTAT branch sees
    share = fingers("XP11") / fingers("XP4")
    vref = vbe + fingers("XP10") / fingers("XP1") / share * r2 / r1 * slope * math.log(emitters)
    print(f"PTAT {ptat * 1e6:.3f} uA, Vbe {vbe:.4f} V, CTAT {ctat * 1e6:.3f} uA, "
          f"Vref {vref:.4f} V over {r2 / share:.0f} ohm")
    return fingers("XP10") / fingers("XP1") * ptat * 1e6 + share * ctat * 1e6


def test_tt_matches_hand_calculation(bench, corners):
    print("hand calculation at tt")
    hand = hand_current(corners["tt"])
    print(f"tt: bench {bench['tt']['iref_ua']} uA, hand {hand:.2f} uA")
    for value in bench["tt"]["iref_ua"]:
        assert value == pytest.approx(hand, rel=0.05)
        assert not value == pytest.approx(2 * hand, rel=0.05)


def hand_shares(corner):
    """PTAT voltage across R1 and CTAT voltage across R2, from the model terms."""
    r1 = sum(resistance(f"XR{k}", corner) for k in range(1, 4))
    _, slope = emitter_voltage(1e-6, 10.0, corner["temp"])
    ptat_v = slope * math.log(8)
    vbe, _ = emitter_voltage(ptat_v / r1, 10.0, corner["temp"])
    return ptat_v, vbe


SHARES_DECK = """* bias shares: voltage across R1 and R2 after a supply ramp
Xdut IOUT0 IOUT1 IOUT2 IOUT3 VDD VSS eb_bias_ref
VDD VDD 0 PWL(0 0 10u {vdd})
VSS VSS 0 0
XL0 IOUT0 IOUT0 VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XL1 IOUT1 IOUT1 VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XL2 IOUT2 IOUT2 VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XL3 IOUT3 IOUT3 VSS VSS sg13_lv_nmos w=2u l=1u ng=1
.control
tran 2n 20u 0 2n
let across = v(xdut.b) - v(xdut.e)
meas tran ptat_v find across at=20u
meas tran ctat_v find v(xdut.c) at=20u
.endc
.end
"""


@pytest.mark.parametrize("temp", [-40, 125])
def test_shares_match_hand_calculation(corners, tmp_path, temp):
    # each share on its own, so that a swapped PTAT and CTAT share cannot pass
    corner = dict(corners["tt"], temp=temp)
    figures = ngspice.run(SHARES_DECK, str(tmp_path), corner, include=[SCHEMATIC])
    ptat_v, vbe = hand_shares(corner)
    print(f"tt {temp} C: across R1 {figures['ptat_v'] * 1e3:.2f} mV (hand {ptat_v * 1e3:.2f}), "
          f"across R2 {figures['ctat_v'] * 1e3:.1f} mV (hand {vbe * 1e3:.1f})")
    assert figures["ptat_v"] == pytest.approx(ptat_v, rel=0.03)
    assert figures["ctat_v"] == pytest.approx(vbe, rel=0.03)
    assert not figures["ptat_v"] == pytest.approx(vbe, rel=0.03)


def test_shares_move_apart_with_temperature(corners):
    cold, hot = (hand_shares(dict(corners["tt"], temp=temp)) for temp in (-40, 125))
    print(f"PTAT {cold[0] * 1e3:.2f} to {hot[0] * 1e3:.2f} mV, CTAT {cold[1] * 1e3:.1f} to {hot[1] * 1e3:.1f} mV")
    assert hot[0] > cold[0] * 1.5
    assert hot[1] < cold[1] - 0.2


def test_without_startup_the_core_stays_off(corners, tmp_path):
    copy = tmp_path / "cells" / "eb_bias_ref" / "eb_bias_ref.spice"
    copy.parent.mkdir(parents=True)
    shutil.copy(SCHEMATIC, copy)
    print("applying tests/faults/bias_no_startup.patch to a copy of the schematic")
    subprocess.run(["patch", "-p1", "-i", os.path.abspath(NO_STARTUP)], cwd=tmp_path, check=True)
    assert "XS1" not in [line.split()[0] for line in open(copy) if line.strip()]

    print("bias bench on the patched schematic at tt")
    figures = run_bench(tmp_path / "run", corners["tt"], schematic=str(copy))
    print(f"tt without start-up: iref_ua {figures['iref_ua']}, start_ok {figures['start_ok']:g}")
    assert figures["start_ok"] == 0
