"""Bit checker for the link bench."""

import argparse
import dataclasses
import math
import os
import sys

import numpy

SEGMENT_COLUMNS = ["rate_gbps", "start_s", "period_s", "drv_pj", "tx_pj", "cm_pj", "rx_pj", "bias_pj", "wave"]
RATE_COLUMNS = ["rate_gbps", "start_s", "period_s", "wave"]
SHARES = ["drv_pj", "tx_pj", "cm_pj", "rx_pj", "bias_pj"]

# Y must respond to the first edge within the longest run of the pattern
MAX_LATENCY_BITS = 4

# a coarser waveform cannot show a one-bit pulse
MAX_STEP_BITS = 0.25


class WaveformError(ValueError):
    pass


@dataclasses.dataclass
class Count:
    bit_errors: int
    bits_checked: int
    latency: float | None


def parse_pattern(pattern):
    bits = [int(bit) if str(bit) in ("0", "1") else -1 for bit in pattern]
    if not bits or min(bits) < 0:
        raise WaveformError(f"pattern {pattern!r} must be a non-empty string of 0 and 1")
    if len(set(bits)) < 2:
        raise WaveformError(f"pattern {pattern!r} has no edge, so no latency can be found")
    return bits


def read_rows(path):
    """Header names (lower case, or None without a header) and the rows of numbers of an ngspice wrdata file."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"{path}: {error.strerror}") from None
    if not lines:
        raise WaveformError(f"{path}: empty")

    # split off the header
    names = [name.lower() for name in lines[0]]
    header = names[0] == "time"
    body = lines[1:] if header else lines

    # convert every row
    rows = []
    for number, words in enumerate(body, 2 if header else 1):
        if len(words) != len(names):
            raise WaveformError(f"{path} line {number}: {len(words)} columns, expected {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise WaveformError(f"{path} line {number}: not a number: {' '.join(words)}") from None
    return (names if header else None), rows


def read_columns(path, wanted):
    """Time and the wanted columns of an ngspice wrdata file written with wr_vecnames."""
    names, rows = read_rows(path)
    if names is None:
        raise WaveformError(f"{path}: the first line must name the columns, starting with time")
    missing = [name for name in wanted if name not in names]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)}")
    if len(rows) < 2:
        raise WaveformError(f"{path}: {len(rows)} rows are no waveform")
    data = numpy.array(rows)
    if not numpy.all(numpy.isfinite(data)):
        raise WaveformError(f"{path}: a value that is not finite")
    if numpy.any(numpy.diff(data[:, 0]) <= 0):
        raise WaveformError(f"{path}: time does not rise at every point")
    return {name: data[:, names.index(name)] for name in ["time"] + list(wanted)}


def add_run_options(parser, vdd_help="supply in V (default $SIGNOFF_VDD)"):
    """The run folder and the supply, from signoff's environment by default."""
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"), help=vdd_help)


def run_supply(parser, args):
    """The supply of a run, after checking that the run folder and the supply were given."""
    if not args.folder:
        parser.error("no run folder: give --folder or set SIGNOFF_DIR")
    if args.vdd is None:
        parser.error("no supply: give --vdd or set SIGNOFF_VDD")
    vdd = float(args.vdd)
    if not math.isfinite(vdd) or vdd <= 0:
        parser.error(f"supply {args.vdd} is not a positive number")
    return vdd


def read_wave(path, column="v(y)"):
    """Time and one signal from an ngspice wrdata file, with or without its header line."""
    names, rows = read_rows(path)

    # locate the column
    if names:
        if column.lower() not in names:
            raise WaveformError(f"{path}: no column {column}, only {' '.join(names)}")
        index = names.index(column.lower())
    elif rows and len(rows[0]) == 2:
        index = 1
    else:
        raise WaveformError(f"{path}: {len(rows[0]) if rows else 0} columns and no header line")
    if not rows:
        raise WaveformError(f"{path}: a header and no data")
    data = numpy.array(rows)
    return data[:, 0], data[:, index]


def check_wave(time, y):
    time = numpy.asarray(time, dtype=float)
    y = numpy.asarray(y, dtype=float)
    if time.ndim != 1 or time.shape != y.shape:
        raise WaveformError(f"time and Y differ in shape: {time.shape} and {y.shape}")
    if len(time) < 2:
        raise WaveformError(f"{len(time)} points are no waveform")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(y))):
        raise WaveformError("the waveform holds a value that is not finite")
    if numpy.any(numpy.diff(time) <= 0):
        raise WaveformError("time does not rise at every point")
    return time, y


def first_crossing(time, y, threshold, after, until, rising):
    """Time at which Y first crosses the threshold in the given direction inside the window, or None."""
    below = y < threshold
    if rising:
        candidates = numpy.nonzero(below[:-1] & ~below[1:])[0]
    else:
        candidates = numpy.nonzero(~below[:-1] & below[1:])[0]
    for i in candidates:
        share = (threshold - y[i]) / (y[i + 1] - y[i])
        crossing = time[i] + share * (time[i + 1] - time[i])
        if crossing > until:
            break
        if crossing >= after:
            return crossing
    return None


def count_errors(time, y, pattern, period, threshold, start):
    """Compare Y with the pattern sent from start, one sample at each bit centre after the latency."""
    time, y = check_wave(time, y)
    bits = parse_pattern(pattern)
    for name, value in (("period", period), ("threshold", threshold), ("start", start)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise WaveformError(f"{name} {value!r} is not a finite number")
    if period <= 0:
        raise WaveformError(f"period {period} is not positive")

    # find the first edge, taking the pattern as repeated before start
    edge = next(k for k in range(len(bits)) if bits[k] != bits[k - 1])
    edge_time = start + edge * period
    rising = bits[edge] == 1
    if time[0] > edge_time:
        raise WaveformError(f"the waveform starts at {time[0]:.4g} s, after the first edge at {edge_time:.4g} s")

    # time the first response of Y
    # A Y that never answers is read without latency, so a stuck output still counts its wrong bits.
    crossing = first_crossing(time, y, threshold, edge_time, edge_time + MAX_LATENCY_BITS * period, rising)
    latency = None if crossing is None else crossing - edge_time
    samples = start + (numpy.arange(len(bits)) + 0.5) * period + (latency or 0.0)

    # refuse a waveform that does not cover every sample
    if samples[0] < time[0] or samples[-1] > time[-1]:
        raise WaveformError(f"the waveform spans {time[0]:.4g} s to {time[-1]:.4g} s, "
                            f"but the {len(bits)} bits need Y from {samples[0]:.4g} s to {samples[-1]:.4g} s")
    first = max(numpy.searchsorted(time, samples[0], side="right") - 1, 0)
    last = numpy.searchsorted(time, samples[-1], side="left")
    step = numpy.max(numpy.diff(time[first:last + 1]))
    if step > MAX_STEP_BITS * period:
        raise WaveformError(f"a time step of {step:.4g} s is too coarse for bits of {period:.4g} s")

    # read each bit, a sample on the threshold counting as wrong
    values = numpy.interp(samples, time, y)
    sent = numpy.array(bits)
    read = numpy.where(values > threshold, 1, numpy.where(values < threshold, 0, -1))
    return Count(int(numpy.count_nonzero(read != sent)), len(bits), latency)


def read_segments(path, columns=SEGMENT_COLUMNS):
    """Rows of the bench's segment table, one for each rate that it ran."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"{path}: {error.strerror}") from None
    if not lines or lines[0] != columns:
        raise WaveformError(f"{path}: the first line must be: {' '.join(columns)}")
    segments = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(columns):
            raise WaveformError(f"{path} line {number}: {len(words)} fields, expected {len(columns)}")
        row = {"wave": words[-1]}
        for name, word in zip(columns[:-1], words):
            try:
                row[name] = float(word)
            except ValueError:
                raise WaveformError(f"{path} line {number}: {name} {word!r} is not a number") from None
            if not math.isfinite(row[name]):
                raise WaveformError(f"{path} line {number}: {name} {word!r} is not finite")
        if row["rate_gbps"] <= 0 or row["period_s"] <= 0:
            raise WaveformError(f"{path} line {number}: rate and period must be positive")
        segments.append(row)
    if not segments:
        raise WaveformError(f"{path}: no segment")
    rates = [round(row["rate_gbps"], 6) for row in segments]
    if len(set(rates)) != len(rates):
        raise WaveformError(f"{path}: a rate appears twice")
    return segments


def highest_clean(results):
    """The fastest (rate, errors) entry reached by rising rates before the first one with errors, or None."""
    best = None
    for rate, errors in sorted(results):
        if errors:
            break
        best = (rate, errors)
    return best


def count_segments(folder, segments, pattern, vdd):
    """Wrong bits of every segment, each printed as it is counted."""
    waves = {}
    counts = []
    for row in segments:
        if row["wave"] not in waves:
            waves[row["wave"]] = read_wave(os.path.join(folder, row["wave"]))
        time, y = waves[row["wave"]]
        count = count_errors(time, y, pattern, row["period_s"], vdd / 2, row["start_s"])
        latency = "no response" if count.latency is None else f"latency {count.latency * 1e12:.1f} ps"
        print(f"{row['rate_gbps']:g} Gb/s from {row['start_s'] * 1e9:.3f} ns: "
              f"{count.bit_errors} wrong of {count.bits_checked} bits, {latency}", flush=True)
        counts.append((row, count))
    return counts


def best_rate(counts):
    """The highest clean rate, or None, with a note when the top of the list set it."""
    best = highest_clean([(row["rate_gbps"], count.bit_errors) for row, count in counts])
    if best is None:
        return None
    top = max(row["rate_gbps"] for row, _ in counts)
    if best[0] == top:
        print(f"{top:g} Gb/s is the top of the bench's rate list, so the list and not the circuit "
              "sets the highest rate", flush=True)
    return best[0]


def check_rates(folder, segments_name, pattern, vdd):
    """Count a receiver run and return the line of its highest clean rate."""
    segments = read_segments(os.path.join(folder, segments_name), RATE_COLUMNS)
    best = best_rate(count_segments(folder, segments, pattern, vdd))
    if best is None:
        print("no rate of the run keeps every bit", flush=True)
        return ["rate_gbps = 0"]
    return [f"rate_gbps = {best:g}"]


def check_segments(folder, segments_name, pattern, vdd, link_rate):
    """Count every segment and return the lines to print."""
    segments = read_segments(os.path.join(folder, segments_name))
    counts = count_segments(folder, segments, pattern, vdd)

    # report the link rate
    chosen = [(row, count) for row, count in counts if abs(row["rate_gbps"] - link_rate) < 1e-6]
    if not chosen:
        raise WaveformError(f"the segment table has no row at {link_rate:g} Gb/s")
    row, count = chosen[0]
    lines = [f"bit_errors = {count.bit_errors}", f"bits_checked = {count.bits_checked}"]
    if count.latency is None:
        print(f"Y never answers the first edge at {link_rate:g} Gb/s, so no latency is printed", flush=True)
    else:
        lines.append(f"latency_ps = {count.latency * 1e12:.3f}")

    # print energy only for a link that keeps every bit
    if count.bit_errors == 0:
        lines.append(f"epb_pj = {sum(row[name] for name in SHARES):.6g}")
    else:
        print(f"{count.bit_errors} wrong bits at {link_rate:g} Gb/s, so epb_pj is not printed", flush=True)

    # report the highest clean rate and its energy
    best = best_rate(counts)
    if best is None:
        print("no rate of the run keeps every bit, so epb_max_rate_pj is not printed", flush=True)
    else:
        row = next(row for row, _ in counts if row["rate_gbps"] == best)
        lines.append(f"max_rate_gbps = {best:g}")
        lines.append(f"epb_max_rate_pj = {sum(row[name] for name in SHARES):.6g}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ebterm.charz.bits",
                                     description="Count wrong bits at Y in each segment of a link or rx bench run.")
    parser.add_argument("--pattern", required=True, help="sent bits, first bit first (e.g. 1011)")
    parser.add_argument("--segments", default="link.segments", help="segment table written by the bench")
    add_run_options(parser, "supply in V, Y is read at half of it (default $SIGNOFF_VDD)")
    parser.add_argument("--rate", type=float, default=1.0, help="rate in Gb/s of bit_errors and epb_pj")
    parser.add_argument("--rates-only", action="store_true",
                        help="print only rate_gbps, from a table of rate_gbps start_s period_s wave (the rx bench)")
    args = parser.parse_args(argv)
    vdd = run_supply(parser, args)
    try:
        if args.rates_only:
            lines = check_rates(args.folder, args.segments, args.pattern, vdd)
        else:
            lines = check_segments(args.folder, args.segments, args.pattern, vdd, args.rate)
    except WaveformError as error:
        print(f"bits: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
