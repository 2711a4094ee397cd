import os
import re
import shutil
import subprocess

import numpy
import pytest

from ebterm.charz import ngspice

ROOT = os.path.join(os.path.dirname(__file__), "..")
LIMITS = os.path.join(ROOT, "signoff", "ebterm.limits.toml")
BENCH = os.path.join(ROOT, "benches", "bias.sp")
SCHEMATIC = os.path.join(ROOT, "cells", "eb_bias_ref", "eb_bias_ref.spice")
NO_STARTUP = os.path.join(ROOT, "tests", "faults", "bias_no_startup.patch")

WINDOW_UA = (40.0, 60.0)
OUTPUTS = 4

# model terms of the kit's resistor library: width offset, end resistance and
# temperature coefficients of body and ends
RESISTORS = {
    "rppd": {"delta_w": 0.012, "ends": 35.0, "tc": (170e-6, 0.4e-6), "tc_ends": (-950e-6, 0.0)},
    "rsil": {"delta_w": 0.02, "ends": 4.5, "tc": (3100e-6, 0.3e-6), "tc_ends": (3100e-6, 0.3e-6)},
    "rhigh": {"delta_w": -0.08, "ends": 80.0, "tc": (-2300e-6, 2.1e-6), "tc_ends": (-2300e-6, 2.1e-6)},
}
TNOM = 27.0

# trial gate voltages of the hand calculation
HAND_GATES_V = numpy.arange(0.30, 0.601, 0.005)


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


def mos(name):
    words, params = instance(name)
    return f"{words[5]} w={params['w']:g}u l={params['l']:g}u ng={params['ng']:g}"


def hand_current(corner, folder):
    """Output current that solves the multiplier's branch equations.

    For each trial gate voltage VN of XN1 and XN2, the branch XP1, XN2, Rs is
    solved with Rs as an ideal resistor, and XN1, XP2 and XP3 are read from the
    kit's model at the bias it gives. The solution is the VN at which XP2 gives
    exactly what XN1 and VN / Rg take, and the output is XP3's current there.
    """
    rs = resistance("XR1", corner) + resistance("XR2", corner)
    rg = resistance("XR3", corner)
    print(f"Rs {rs:.1f} ohm, Rg {rg:.0f} ohm")

    # one set of devices for each trial gate voltage
    lines = ["* hand calculation operating points", "VDD vdd 0 {vdd}"]
    for k, gate in enumerate(HAND_GATES_V):
        lines += [f"VG{k} g{k} 0 {gate:.4f}",
                  f"XP1_{k} p{k} p{k} vdd vdd {mos('XP1')}",
                  f"XN2_{k} p{k} g{k} s{k} 0 {mos('XN2')}",
                  f"RS{k} s{k} 0 {rs:.3f}",
                  f"VA{k} g{k} a{k} 0",
                  f"XN1_{k} a{k} a{k} 0 0 {mos('XN1')}",
                  f"VB{k} b{k} g{k} 0",
                  f"XP2_{k} b{k} p{k} vdd vdd {mos('XP2')}",
                  f"VO{k} o{k} l{k} 0",
                  f"XP3_{k} o{k} p{k} vdd vdd {mos('XP3')}",
                  f"XL{k} l{k} l{k} 0 0 sg13_lv_nmos w=2u l=1u ng=1"]
    lines += [".control", "op"]
    lines += [f"print i(va{k}) i(vb{k}) i(vo{k})" for k in range(len(HAND_GATES_V))]
    lines += [".endc", ".end"]
    ngspice.run("\n".join(lines) + "\n", str(folder), corner)
    text = open(os.path.join(folder, "run.out")).read()
    diode, mirror, output = (numpy.array([float(v) for v in re.findall(rf"^i\(v{tag}\d+\)\s*=\s*(\S+)", text, re.M)])
                             for tag in "abo")
    assert len(diode) == len(mirror) == len(output) == len(HAND_GATES_V)

    # XP2 must give exactly what XN1 and Rg take
    excess = (mirror - diode - HAND_GATES_V / rg) * 1e6
    crossings = numpy.nonzero(numpy.diff(numpy.sign(excess)))[0]
    assert len(crossings) == 1, f"no single solution for VN between {HAND_GATES_V[0]} and {HAND_GATES_V[-1]} V"
    k = crossings[0]
    share = excess[k] / (excess[k] - excess[k + 1])
    print(f"VN {HAND_GATES_V[k] + share * (HAND_GATES_V[k + 1] - HAND_GATES_V[k]):.4f} V")
    return (output[k] + share * (output[k + 1] - output[k])) * 1e6


def test_tt_matches_hand_calculation(bench, corners, tmp_path):
    print("hand calculation at tt")
    hand = hand_current(corners["tt"], tmp_path)
    print(f"tt: bench {bench['tt']['iref_ua']} uA, hand {hand:.2f} uA")
    for value in bench["tt"]["iref_ua"]:
        assert value == pytest.approx(hand, rel=0.05)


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
