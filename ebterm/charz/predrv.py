"""Pre-driver crossings and skew."""

import argparse
import dataclasses
import math
import os
import sys

import numpy

from ebterm.charz import bits
from ebterm.charz.bits import WaveformError

INPUT = "v(a)"
PAIRS = {
    "p": ("v(dp_pmos)", "v(dn_pmos)"),
    "n": ("v(dp_nmos)", "v(dn_nmos)"),
}

# a pair must sit this far apart, as a share of VDD, when an edge of A arrives
SETTLED = 0.8


@dataclasses.dataclass
class Edge:
    time: float
    rising: bool
    pair: str
    skew: float
    cross_pct: float


def read_waves(path):
    """Time and every named column of an ngspice wrdata file written with wr_vecnames."""
    return bits.read_columns(path, [INPUT] + [name for pair in PAIRS.values() for name in pair])


def crossings(time, y, level):
    """Times at which y passes level, with the direction of each (True for rising)."""
    above = y > level
    found = []
    for i in numpy.nonzero(above[:-1] != above[1:])[0]:
        share = (level - y[i]) / (y[i + 1] - y[i])
        found.append((time[i] + share * (time[i + 1] - time[i]), bool(above[i + 1])))
    return found


def first_crossing(time, y, level, rising, after, until):
    for at, direction in crossings(time, y, level):
        if direction == rising and after <= at <= until:
            return at
    return None


def read_edge(waves, vdd, pair, start, until, rising):
    """Skew and crossing level of one pair after one edge of A."""
    time = waves["time"]
    name_p, name_n = PAIRS[pair]
    high, low = waves[name_p], waves[name_n]

    # the pair must be settled when the edge arrives
    before = numpy.searchsorted(time, start) - 1
    if before < 0:
        raise WaveformError(f"the waveform starts after the edge of A at {start:.4g} s")
    if abs(high[before] - low[before]) < SETTLED * vdd:
        raise WaveformError(f"{name_p} and {name_n} are {abs(high[before] - low[before]):.3f} V apart "
                            f"at the edge of A at {start:.4g} s, not settled")

    # time each output through half the supply
    # DP_* follows A and DN_* opposes it.
    times = {}
    for name, direction in ((name_p, rising), (name_n, not rising)):
        at = first_crossing(time, waves[name], vdd / 2, direction, start, until)
        if at is None:
            raise WaveformError(f"{name} does not cross {vdd / 2:.3f} V after the edge of A at {start:.4g} s")
        times[name] = at
    skew = abs(times[name_p] - times[name_n])

    # read the level where the two outputs meet
    meet = first_crossing(time, high - low, 0.0, rising, start, until)
    if meet is None:
        raise WaveformError(f"{name_p} and {name_n} do not cross after the edge of A at {start:.4g} s")
    level = float(numpy.interp(meet, time, high))
    return Edge(start, rising, pair, skew, 100 * level / vdd)


def read_edges(waves, vdd):
    """Every pair at every edge of A."""
    if not (isinstance(vdd, (int, float)) and math.isfinite(vdd) and vdd > 0):
        raise WaveformError(f"supply {vdd!r} is not a positive number")
    time = waves["time"]
    edges = crossings(time, waves[INPUT], vdd / 2)
    if not any(rising for _, rising in edges) or all(rising for _, rising in edges):
        raise WaveformError("A must rise and fall at least once")
    found = []
    for index, (start, rising) in enumerate(edges):
        until = edges[index + 1][0] if index + 1 < len(edges) else time[-1]
        for pair in PAIRS:
            found.append(read_edge(waves, vdd, pair, start, until, rising))
    return found


def figures(edges):
    """The worst skew, the highest crossing of the PMOS pair and the lowest of the NMOS pair."""
    return {
        "skew_ps": 1e12 * max(edge.skew for edge in edges),
        "cross_p_pct": max(edge.cross_pct for edge in edges if edge.pair == "p"),
        "cross_n_pct": min(edge.cross_pct for edge in edges if edge.pair == "n"),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ebterm.charz.predrv",
                                     description="Read the skew and crossing levels of a predrv bench run.")
    parser.add_argument("--wave", default="predrv.data", help="waveform written by the bench")
    bits.add_run_options(parser)
    args = parser.parse_args(argv)
    vdd = bits.run_supply(parser, args)
    try:
        edges = read_edges(read_waves(os.path.join(args.folder, args.wave)), vdd)
    except WaveformError as error:
        print(f"predrv: {error}", file=sys.stderr)
        return 1

    # report each edge, then the worst of each figure
    for edge in edges:
        direction = "rise" if edge.rising else "fall"
        print(f"A {direction} at {edge.time * 1e9:.3f} ns, {edge.pair} pair: skew {edge.skew * 1e12:.2f} ps, "
              f"crossing at {edge.cross_pct:.1f}% of VDD", flush=True)
    for name, value in figures(edges).items():
        print(f"{name} = {value:.4g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
