"""Lane reading code on hand-made waveforms."""

import os
import subprocess
import sys

import numpy
import pytest

from ebterm.charz import lane

ROOT = os.path.join(os.path.dirname(__file__), "..")
HEADER = "time v(CLK) v(DATA) v(Y) v(SAMPLE_RISE) v(SAMPLE_FALL)"
VDD = 1.2
STEP = 5e-12
RAMP = 40e-12
STOP = 52.2e-9
BITS = 48

# as the deck: rising clock edges at 0.5 ns and every 1 ns after, 50 bits sent
FIRST_RISE = 0.5e-9
PERIOD = 1e-9
SENT = lane.prbs7(lane.FIRST_SAMPLE + BITS - 1)
CLOCK_TO_Q = 150e-12


def levels(time, initial, switches):
    """A logic waveform from its first level and (time, level) pairs, each edge a ramp centred on its time."""
    wave = numpy.full_like(time, float(initial))
    level = initial
    for at, new in switches:
        wave += (new - level) * numpy.clip(0.5 + (time - at) / RAMP, 0.0, 1.0)
        level = new
    return VDD * wave


def rise_edge(clock):
    return FIRST_RISE + clock * PERIOD


def sampler(values, phase):
    """Q of a sampler that takes values[j] at the edge of its phase in clock j."""
    late = 0.0 if phase == "rise" else PERIOD / 2
    return [(rise_edge(clock) + late + CLOCK_TO_Q, value) for clock, value in enumerate(values)]


def expected(offset, clocks):
    """The sent bits at an offset, the seed's ones before them and the last bit held after them."""
    return [int(SENT[min(clock - offset, len(SENT) - 1)]) if clock >= offset else 1 for clock in range(clocks)]


def waves(rise_offset=1, fall_offset=1, rise_wrong=(), fall_wrong=(), delays=None, sent=SENT, stop=STOP):
    """Every column of a lane run, with the given sampler bits flipped and one delay per edge of DATA."""
    time = numpy.arange(0.0, stop, STEP)
    clocks = int((stop - FIRST_RISE) / PERIOD) + 1
    clock = [(rise_edge(k) + late, level) for k in range(clocks) for late, level in ((0, 1), (PERIOD / 2, 0))]

    # DATA after clock k is bit k, Y follows each edge after its own delay
    data = [(rise_edge(k) + CLOCK_TO_Q, int(sent[k])) for k in range(1, len(sent)) if sent[k] != sent[k - 1]]
    if delays is None:
        delays = [800e-12] * len(data)
    received = [(at - CLOCK_TO_Q + delay, level) for (at, level), delay in zip(data, delays)]

    # sampler bits, the sent bits at each phase's offset with some flipped
    rise = expected(rise_offset, clocks)
    fall = expected(fall_offset, clocks)
    for index in rise_wrong:
        rise[index] = 1 - rise[index]
    for index in fall_wrong:
        fall[index] = 1 - fall[index]
    return numpy.column_stack([time, levels(time, 0, clock), levels(time, 1, data), levels(time, 1, received),
                               levels(time, 1, sampler(rise, "rise")), levels(time, 1, sampler(fall, "fall"))])


def write(folder, data, header=HEADER):
    path = os.path.join(folder, "lane.data")
    numpy.savetxt(path, data, header=header, comments="", fmt="%.9e")
    return path


def run(folder, capsys, *extra):
    """Figures printed by the post script, or its exit code and message when it fails."""
    # the hand-made runs hold more bits than the deck's default
    if "--bits" not in extra:
        extra = ("--bits", str(BITS), *extra)
    code = lane.main(["--folder", str(folder), "--vdd", str(VDD), *extra])
    out, err = capsys.readouterr()
    print(out + err, end="")
    if code:
        return code, err
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in out.splitlines() if "=" in line)}


def read(folder, capsys, data, *extra):
    write(folder, data)
    found = run(folder, capsys, *extra)
    assert isinstance(found, dict), found
    return found


# clean streams

def test_pattern_starts_with_the_seed():
    print(f"pattern: {''.join(str(bit) for bit in SENT)}")
    assert list(SENT[:14]) == [1] * 7 + [0] * 6 + [1]


@pytest.mark.parametrize("rise_offset, fall_offset", [(1, 1), (2, 1), (3, 2), (1, 3)])
def test_clean_stream_at_each_offset(tmp_path, capsys, rise_offset, fall_offset):
    found = read(tmp_path, capsys, waves(rise_offset, fall_offset))
    assert (found["rise_offset"], found["fall_offset"]) == (rise_offset, fall_offset)
    assert (found["rise_errors"], found["fall_errors"], found["bit_errors"]) == (0, 0, 0)
    assert found["bits_checked"] == BITS


def test_single_phase_reads_without_the_fall_column(tmp_path, capsys):
    data = waves(2, rise_wrong=[40])
    write(tmp_path, data[:, :5], " ".join(HEADER.split()[:5]))
    found = run(tmp_path, capsys, "--single-phase")
    assert found["rise_offset"] == 2
    assert found["rise_errors"] == found["bit_errors"] == 1
    assert "fall_errors" not in found


# one wrong bit, and the phase the checker keeps

@pytest.mark.parametrize("wrong, clock, bit_errors", [
    ("rise", 45, 1),    # rise locks first, then errs
    ("rise", 5, 0),     # the wrong bit holds rise back, fall locks first
    ("fall", 5, 0),
    ("fall", 45, 0),
])
def test_one_wrong_bit_in_one_phase(tmp_path, capsys, wrong, clock, bit_errors):
    found = read(tmp_path, capsys, waves(rise_wrong=[clock] if wrong == "rise" else [],
                                         fall_wrong=[clock] if wrong == "fall" else []))
    assert found[wrong + "_errors"] == 1
    assert found[("fall" if wrong == "rise" else "rise") + "_errors"] == 0
    assert found["bit_errors"] == bit_errors


def test_phase_that_locks_later(tmp_path, capsys):
    found = read(tmp_path, capsys, waves(rise_wrong=[3, 4, 5, 6], fall_wrong=[48]))
    assert (found["rise_errors"], found["fall_errors"]) == (4, 1)
    assert found["bit_errors"] == 1


# limits of the lock rule

def test_tie_goes_to_rise(tmp_path, capsys):
    # rise's 31st good bit, from clock 4, reaches the checker at the same edge as fall's from clock 3
    found = read(tmp_path, capsys, waves(rise_wrong=[3]))
    assert found["bit_errors"] == 1


def test_one_clock_past_the_tie_goes_to_fall(tmp_path, capsys):
    found = read(tmp_path, capsys, waves(rise_wrong=[3, 4]))
    assert found["rise_errors"] == 2
    assert found["bit_errors"] == 0


def test_31_good_bits_lock_and_30_do_not(tmp_path, capsys):
    # rise: 30 good, one wrong, 17 good; fall: 31 good, one wrong, 16 good
    found = read(tmp_path, capsys, waves(rise_wrong=[33], fall_wrong=[34]))
    assert (found["rise_errors"], found["fall_errors"]) == (1, 1)
    assert found["bit_errors"] == 1


def test_no_lock_adds_both_phases(tmp_path, capsys):
    found = read(tmp_path, capsys, waves(rise_wrong=[33], fall_wrong=[33, 40]))
    assert found["bit_errors"] == 3


# latency

@pytest.mark.parametrize("first, second", [(600e-12, 900e-12), (900e-12, 600e-12)])
def test_latency_min_and_max(tmp_path, capsys, first, second):
    edges = int(numpy.count_nonzero(numpy.diff(SENT)))
    found = read(tmp_path, capsys, waves(delays=[first, second] + [750e-12] * (edges - 2)))
    assert found["lat_min_ps"] == pytest.approx(600, abs=0.5)
    assert found["lat_max_ps"] == pytest.approx(900, abs=0.5)


# runs that must fail

def failure(folder, capsys, *extra):
    found = run(folder, capsys, *extra)
    assert isinstance(found, tuple), f"read {found}, expected a failure"
    return found


def test_missing_file_fails(tmp_path, capsys):
    code, message = failure(tmp_path, capsys)
    assert code == 1 and "lane.data" in message


def test_garbled_line_fails(tmp_path, capsys):
    path = write(tmp_path, waves())
    lines = open(path).read().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    open(path, "w").write("\n".join(lines) + "\n")
    code, message = failure(tmp_path, capsys)
    assert "line 101" in message


def test_short_line_fails(tmp_path, capsys):
    path = write(tmp_path, waves())
    lines = open(path).read().splitlines()
    lines[200] = " ".join(lines[200].split()[:-1])
    open(path, "w").write("\n".join(lines) + "\n")
    code, message = failure(tmp_path, capsys)
    assert "line 201" in message


def test_missing_column_fails(tmp_path, capsys):
    write(tmp_path, waves()[:, :5], " ".join(HEADER.split()[:5]))
    code, message = failure(tmp_path, capsys)
    assert "v(sample_fall)" in message


def test_clock_without_edges_fails(tmp_path, capsys):
    data = waves()
    data[:, 1] = 0.0
    write(tmp_path, data)
    code, message = failure(tmp_path, capsys)
    assert "CLK" in message


def test_short_run_fails(tmp_path, capsys):
    write(tmp_path, waves(stop=40.2e-9))
    code, message = failure(tmp_path, capsys)
    assert "rising clock edges" in message


def test_too_few_bits_fail(tmp_path, capsys):
    write(tmp_path, waves())
    code, message = failure(tmp_path, capsys, "--bits", str(lane.MIN_BITS - 1))
    assert "too few" in message


def test_missing_edge_of_received_fails(tmp_path, capsys):
    edges = int(numpy.count_nonzero(numpy.diff(SENT)))
    # the last two edges land after the run ends
    write(tmp_path, waves(delays=[800e-12] * (edges - 2) + [10e-9] * 2))
    code, message = failure(tmp_path, capsys)
    assert "cannot be paired" in message


def test_wrong_pattern_fails(tmp_path, capsys):
    sent = SENT.copy()
    sent[20] = 1 - sent[20]
    write(tmp_path, waves(sent=sent))
    code, message = failure(tmp_path, capsys)
    assert "PRBS7" in message


def test_module_runs_from_the_command_line(tmp_path):
    write(tmp_path, waves())
    done = subprocess.run([sys.executable, "-m", "ebterm.charz.lane"], cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD)))
    print(done.stdout + done.stderr, end="")
    assert done.returncode == 0, done.stderr
    assert "bit_errors = 0" in done.stdout
