import math
import os
import shutil
import subprocess

import numpy
import pytest

from ebterm.charz import bits, ngspice

ROOT = os.path.join(os.path.dirname(__file__), "..")
LIMITS = os.path.join(ROOT, "signoff", "ebterm.limits.toml")
SCHEMATIC = os.path.join(ROOT, "cells", "eb_rx_cmp", "eb_rx_cmp.spice")
TERMINATION = os.path.join(ROOT, "cells", "eb_rterm_s", "eb_rterm_s.spice")
BIAS = os.path.join(ROOT, "cells", "eb_bias_ref", "eb_bias_ref.spice")
UNBALANCED = os.path.join(ROOT, "tests", "faults", "rx_unbalanced.patch")

# pattern of the data benches, and the bit rate of their energy figure
PATTERN = "1" "0" "11" "00" "111" "000" "1111" "0000" "1" "00" "1" "000" "11" "0" "1" "0"
RATE_GBPS = 1.0

# XM1 in the patch against XM2
WIDER = 12.0 / 10.0
THERMAL_VOLTAGE = 1.380649e-23 * 298.15 / 1.602176634e-19

# quiescent supply current with the input held at +100 mV and at -100 mV
QUIESCENT = """* rx quiescent current at both input polarities
.param vcm = 0.6

Xdut INP INN Y IBIAS VDDRX VSS eb_rx_cmp
Xterm INP INN CT VDD VSS eb_rterm_s
Xbias IBIAS IOUT1 IOUT2 IOUT3 VDD VSS eb_bias_ref
XLOAD1 IOUT1 IOUT1 VSS VSS sg13_lv_nmos w=2e-6 l=1e-6 ng=1
XLOAD2 IOUT2 IOUT2 VSS VSS sg13_lv_nmos w=2e-6 l=1e-6 ng=1
XLOAD3 IOUT3 IOUT3 VSS VSS sg13_lv_nmos w=2e-6 l=1e-6 ng=1

VCM CM VSS {vcm}
VDRIVE DRIVE VSS 0.1
EP SP CM DRIVE VSS 1
EN SN CM DRIVE VSS -1
RP SP INP 50
RN SN INN 50

VDD VDD 0 {vdd}
VSS VSS 0 0
VDDRX VDDRX 0 {vdd}

.control
op
let one_ua = -1e6 * i(VDDRX)
print one_ua
alter VDRIVE dc = -0.1
op
let zero_ua = -1e6 * i(VDDRX)
print zero_ua
.endc

.end
"""


def bench(name):
    return open(os.path.join(ROOT, "benches", f"{name}.sp")).read()


def run(deck, folder, corner, schematic=SCHEMATIC):
    return ngspice.run(deck, str(folder), corner, include=[schematic, TERMINATION, BIAS])


@pytest.fixture(scope="module")
def corners():
    return ngspice.read_corners(LIMITS)


@pytest.mark.parametrize("name", ["tt", "ss"])
def test_product_offset_is_near_zero(corners, name, tmp_path):
    print(f"rx_dc bench on the schematic at {name}")
    figures = run(bench("rx_dc"), tmp_path, corners[name])
    print(f"{name}: offset_mv {figures['offset_mv']:+.2f}")
    assert abs(figures["offset_mv"]) < 3.0


def test_wider_inp_device_reads_negative_offset(corners, tmp_path):
    copy = tmp_path / "cells" / "eb_rx_cmp" / "eb_rx_cmp.spice"
    copy.parent.mkdir(parents=True)
    shutil.copy(SCHEMATIC, copy)
    print("applying tests/faults/rx_unbalanced.patch to a copy of the schematic")
    subprocess.run(["patch", "-p1", "-i", os.path.abspath(UNBALANCED)], cwd=tmp_path, check=True)

    print("rx_dc bench on the product and on the patched schematic at tt")
    product = run(bench("rx_dc"), tmp_path / "product", corners["tt"])["offset_mv"]
    unbalanced = run(bench("rx_dc"), tmp_path / "unbalanced", corners["tt"], schematic=str(copy))["offset_mv"]
    shift = unbalanced - product

    # The wider XM1 takes more of the tail at Vid = 0, which looks like INP above INN,
    # so Y crosses VDD/2 below zero. Weak inversion with n = 1 gives the smallest shift.
    least = 1e3 * THERMAL_VOLTAGE * math.log(WIDER)
    print(f"tt: product {product:+.2f} mV, unbalanced {unbalanced:+.2f} mV, "
          f"shift {shift:+.2f} mV, hand bound -{least:.2f} mV")
    assert unbalanced < 0
    assert shift < -least
    assert shift > -50.0


@pytest.fixture(scope="module")
def rx_tt(corners, tmp_path_factory):
    folder = tmp_path_factory.mktemp("rx")
    print("rx bench on the schematic at tt")
    figures = run(bench("rx"), folder, corners["tt"])
    return folder, figures


def test_delay_matches_the_written_waveform(corners, rx_tt):
    folder, figures = rx_tt
    corner = corners["tt"]
    segments = bits.read_segments(os.path.join(folder, "rx.segments"), bits.RATE_COLUMNS)
    row = next(row for row in segments if row["rate_gbps"] == pytest.approx(RATE_GBPS))
    time, y = bits.read_wave(os.path.join(folder, row["wave"]))

    # Each source edge ramps over a twentieth of a bit, so the input crosses zero
    # a fortieth of a bit after the edge; the 50 ohm sides add a few ps of RC.
    period = row["period_s"]
    delays = []
    for k in range(1, len(PATTERN)):
        if PATTERN[k] == PATTERN[k - 1]:
            continue
        crossing = row["start_s"] + (k + 0.025) * period
        answer = bits.first_crossing(time, y, corner["vdd"] / 2, crossing, crossing + period, PATTERN[k] == "1")
        assert answer is not None, f"Y does not answer the edge of bit {k} within a bit"
        delays.append(answer - crossing)
    hand_ps = 1e12 * max(delays)
    print(f"tt: tpd_ps {figures['tpd_ps']:.1f}, hand {hand_ps:.1f} from {len(delays)} edges "
          f"(mean {1e12 * numpy.mean(delays):.1f} ps)")
    assert len(delays) == 15
    assert figures["tpd_ps"] == pytest.approx(hand_ps, abs=10.0)


def test_rate_is_read_by_the_bit_checker(corners, rx_tt):
    folder, _ = rx_tt
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(corners["tt"]["vdd"]))
    done = subprocess.run(["python3", "-m", "ebterm.charz.bits", "--pattern", PATTERN, "--segments", "rx.segments",
                           "--rates-only"], cwd=ROOT, env=environment, capture_output=True, text=True)
    print(done.stdout + done.stderr)
    assert done.returncode == 0
    rate = ngspice.parse_figures(done.stdout)["rate_gbps"]
    assert rate >= 1.0


def test_energy_per_bit_matches_supply_current(corners, rx_tt, tmp_path):
    corner = corners["tt"]
    _, figures = rx_tt
    print(f"tt: idd_ua {figures['idd_ua']:.2f}, epb_pj {figures['epb_pj']:.4f}, tpd_ps {figures['tpd_ps']:.1f}")

    # energy per bit is the mean supply current times VDD over the bit rate
    hand_pj = figures["idd_ua"] * 1e-6 * corner["vdd"] / (RATE_GBPS * 1e9) * 1e12
    print(f"tt: hand epb {hand_pj:.4f} pJ/b")
    assert figures["epb_pj"] == pytest.approx(hand_pj, rel=0.01)

    # the mean current sits at or above the static current of the pattern's mix of states
    print("quiescent current at tt with the input held at each polarity")
    static = run(QUIESCENT, tmp_path / "static", corner)
    ones = PATTERN.count("1") / len(PATTERN)
    mix_ua = ones * static["one_ua"] + (1 - ones) * static["zero_ua"]
    print(f"tt: static {static['one_ua']:.1f} uA for a 1, {static['zero_ua']:.1f} uA for a 0, "
          f"pattern mix {mix_ua:.1f} uA")
    assert mix_ua * 0.99 <= figures["idd_ua"] <= mix_ua * 1.25
