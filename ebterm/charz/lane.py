"""Lane latency and sampled bits."""

import argparse
import dataclasses
import math
import os
import sys

import numpy

from ebterm.charz import bits
from ebterm.charz.bits import WaveformError
from ebterm.charz.predrv import crossings

CLOCK = "v(clk)"
SENT = "v(data)"
OUTPUT = "v(y)"
SAMPLERS = {"rise": "v(sample_rise)", "fall": "v(sample_fall)"}

# seed of the slice's generator (x^7 + x^6 + 1, data = state[6])
SEED = 0x7F

# the checker locks after this many good bits in a row
LOCK_RUN = 31

# whole-clock offsets tried for each phase
OFFSETS = (1, 2, 3)

# The first judged sample is taken at clock 3, so the largest offset reaches
# back to bit 0 and no sample is compared with a bit from before the pattern.
FIRST_SAMPLE = max(OFFSETS)

# at least this many judged bits, so a lock leaves bits to check after it
MIN_BITS = 40

# A flop's Q is read this long before its next sampling edge, about a kit
# flop's setup time, as the next stage of the checker would read it.
READ_AHEAD = 50e-12

# a Q read closer than this share of VDD to mid-supply is unsettled, and wrong
UNSETTLED = 0.25


@dataclasses.dataclass
class Phase:
    name: str
    samples: numpy.ndarray
    arrivals: numpy.ndarray
    offset: int = 0
    errors: int = 0
    lock: float | None = None


def prbs7(count):
    """The first count bits of the slice's pattern from reset."""
    state = SEED
    found = []
    for _ in range(count):
        found.append((state >> 6) & 1)
        state = ((state << 1) & 0x7F) | (((state >> 6) ^ (state >> 5)) & 1)
    return numpy.array(found)


def read_waves(path, phases):
    """Time and the lane's columns from an ngspice wrdata file written with wr_vecnames."""
    return bits.read_columns(path, [CLOCK, SENT, OUTPUT] + [SAMPLERS[phase] for phase in phases])


def clock_edges(waves, vdd):
    """Rising crossings of CLK, and the falling crossing after each of them where there is one."""
    found = crossings(waves["time"], waves[CLOCK], vdd / 2)
    rises = numpy.array([at for at, rising in found if rising])
    falls = numpy.array([at for at, rising in found if not rising])
    if len(rises) == 0 or len(falls) == 0:
        raise WaveformError(f"CLK has {len(rises)} rising and {len(falls)} falling edges, "
                            "it must have both")
    after = []
    for index, rise in enumerate(rises):
        later = falls[falls > rise]
        if len(later) and (index + 1 == len(rises) or later[0] < rises[index + 1]):
            after.append(later[0])
        else:
            after.append(math.nan)
    return rises, numpy.array(after)


def read_levels(waves, name, times, vdd):
    """Logic values of one column at the given times, -1 where it sits between the rails."""
    values = numpy.interp(times, waves["time"], waves[name])
    levels = numpy.full(len(times), -1)
    levels[values > (0.5 + UNSETTLED) * vdd] = 1
    levels[values < (0.5 - UNSETTLED) * vdd] = 0
    return levels


def latencies(waves, rises, vdd):
    """Time from the launching clock edge to Y for every edge of DATA, in order."""
    time = waves["time"]
    sent = crossings(time, waves[SENT], vdd / 2)

    # start at the first fall of DATA, which ends the seed's seven ones
    first = next((index for index, (_, rising) in enumerate(sent) if not rising), None)
    if first is None:
        raise WaveformError("DATA never falls, so the pattern never leaves the seed's ones")
    sent = sent[first:]
    start = sent[0][0]
    received = [(at, rising) for at, rising in crossings(time, waves[OUTPUT], vdd / 2) if at > start]
    if len(received) != len(sent):
        raise WaveformError(f"DATA has {len(sent)} edges from its first fall at {start * 1e9:.3f} ns "
                            f"and Y {len(received)}, so the edges cannot be paired")

    # pair the edges in order and time each from its launching edge
    found = []
    for (out_at, out_rising), (in_at, in_rising) in zip(sent, received):
        if out_rising != in_rising:
            raise WaveformError(f"the edge of DATA at {out_at * 1e9:.3f} ns is paired with an edge of Y "
                                f"at {in_at * 1e9:.3f} ns that goes the other way")
        launch = rises[rises < out_at]
        if len(launch) == 0:
            raise WaveformError(f"no rising clock edge launches the edge of DATA at {out_at * 1e9:.3f} ns")
        found.append(in_at - launch[-1])
    return numpy.array(found)


def check_sent(waves, rises, count, vdd):
    """Read DATA after each of the first count clock edges and compare it with the pattern."""
    reads = rises[1:count + 1] - READ_AHEAD
    levels = read_levels(waves, SENT, reads, vdd)
    expected = prbs7(count)
    wrong = numpy.nonzero(levels != expected)[0]
    if len(wrong):
        bit = wrong[0]
        raise WaveformError(f"DATA does not carry the slice's PRBS7: bit {bit} after the clock edge at "
                            f"{rises[bit] * 1e9:.3f} ns reads {levels[bit]}, expected {expected[bit]}")
    return expected


def sample_phase(waves, name, edges, rises, count, vdd):
    """Q of one sampler for clocks FIRST_SAMPLE on, each read before its next edge, and when each reaches the checker."""
    clocks = numpy.arange(FIRST_SAMPLE, FIRST_SAMPLE + count)
    reads = edges[clocks + 1] - READ_AHEAD
    samples = read_levels(waves, SAMPLERS[name], reads, vdd)

    # the fall phase's samples are retimed to the next rising edge
    arrivals = rises[clocks] if name == "rise" else rises[clocks + 1]
    return Phase(name, samples, arrivals)


def judge(phase, sent):
    """Choose the offset with the fewest errors, the smaller on a tie, and find when the phase locks."""
    clocks = numpy.arange(FIRST_SAMPLE, FIRST_SAMPLE + len(phase.samples))
    best = None
    for offset in OFFSETS:
        good = phase.samples == sent[clocks - offset]
        errors = int(numpy.count_nonzero(~good))
        print(f"{phase.name} phase at {offset} clocks: {errors} wrong of {len(good)}", flush=True)
        if best is None or errors < best[1]:
            best = (offset, errors, good)
    phase.offset, phase.errors, good = best

    # lock at the sample that ends the first run of LOCK_RUN good bits
    run = 0
    for index, ok in enumerate(good):
        run = run + 1 if ok else 0
        if run == LOCK_RUN:
            phase.lock = phase.arrivals[index]
            break
    return phase


def choose(phases):
    """Errors of the phase the checker keeps: the first to lock, rise on a tie, every phase's when none locks."""
    locked = [phase for phase in phases if phase.lock is not None]
    if not locked:
        print("no phase locks, so bit_errors adds every phase's errors", flush=True)
        return sum(phase.errors for phase in phases)
    first = min(locked, key=lambda phase: (phase.lock, phase.name != "rise"))
    print(f"the {first.name} phase locks first, at {first.lock * 1e9:.3f} ns", flush=True)
    return first.errors


def figures(waves, vdd, count, phases):
    """Every figure of one run, in print order."""
    if count < MIN_BITS:
        raise WaveformError(f"{count} bits are too few, the lock rule needs at least {MIN_BITS}")
    rises, falls = clock_edges(waves, vdd)

    # check that the run covers every read
    needed = FIRST_SAMPLE + count + 1
    if len(rises) < needed or ("fall" in phases and math.isnan(falls[needed - 1])):
        raise WaveformError(f"the run holds {len(rises)} rising clock edges, but {count} bits from clock "
                            f"{FIRST_SAMPLE} need {needed} and the falling edge after the last")

    # time the lane
    delays = latencies(waves, rises, vdd)
    print(f"{len(delays)} edges from DATA to Y, {1e12 * delays.min():.1f} ps to "
          f"{1e12 * delays.max():.1f} ps", flush=True)
    lines = [f"lat_min_ps = {1e12 * delays.min():.1f}", f"lat_max_ps = {1e12 * delays.max():.1f}"]

    # judge each phase against the sent bits
    sent = check_sent(waves, rises, FIRST_SAMPLE + count - 1, vdd)
    edges = {"rise": rises, "fall": falls}
    judged = []
    for name in phases:
        phase = judge(sample_phase(waves, name, edges[name], rises, count, vdd), sent)
        lock = "never locks" if phase.lock is None else f"locks at {phase.lock * 1e9:.3f} ns"
        print(f"{name} phase: {phase.errors} wrong at {phase.offset} clocks, {lock}", flush=True)
        lines += [f"{name}_errors = {phase.errors}", f"{name}_offset = {phase.offset}"]
        judged.append(phase)
    lines += [f"bit_errors = {choose(judged)}", f"bits_checked = {count}"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ebterm.charz.lane",
                                     description="Read the latency and the sampled bits of a lane bench run.")
    parser.add_argument("--wave", default="lane.data", help="waveform written by the bench")
    parser.add_argument("--bits", type=int, default=MIN_BITS, help="samples judged in each phase")
    parser.add_argument("--single-phase", action="store_true",
                        help="judge the rising-edge sampler alone, as in a checker without the fall phase")
    bits.add_run_options(parser)
    args = parser.parse_args(argv)
    vdd = bits.run_supply(parser, args)
    phases = ["rise"] if args.single_phase else ["rise", "fall"]
    try:
        waves = read_waves(os.path.join(args.folder, args.wave), phases)
        lines = figures(waves, vdd, args.bits, phases)
    except WaveformError as error:
        print(f"lane: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
