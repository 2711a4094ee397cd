"""Receiver offset over mismatch samples."""

import argparse
import concurrent.futures
import dataclasses
import math
import os
import re
import statistics
import sys

from ebterm.charz import ngspice

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
LIMITS = os.path.join(ROOT, "signoff", "ebterm.limits.toml")
DECK = os.path.join(ROOT, "benches", "rx_dc.sp")
CELLS = ("eb_rx_cmp", "eb_rterm_s", "eb_bias_ref")
FIGURE = "offset_mv"

GENERATOR = "python -m ebterm.charz.mismatch"
COMMON_MODES = (0.45, 0.60, 0.75)
CORNERS = ("tt", "ss")
SAMPLES = 200
FIRST_SEED = 1

# design target of the shared input stage, |mean| + 3 sigma
TARGET_MV = 10.0

VCM_LINE = re.compile(r"^\.param\s+vcm\s*=.*$", re.M)
SIZE = re.compile(r"^(\d+(?:\.\d*)?(?:e-?\d+)?)(u?)$")


class StudyError(ValueError):
    pass


@dataclasses.dataclass
class Summary:
    samples: int
    mean: float
    sigma: float
    bound: float
    worst: float
    worst_seed: int


def summarize(values, seeds):
    """Mean, sample sigma, |mean| + 3 sigma and the worst sample of one point; every seed must have a value."""
    seeds = list(seeds)
    missing = [seed for seed in seeds if seed not in values]
    if missing:
        shown = ", ".join(str(seed) for seed in missing[:10]) + (" ..." if len(missing) > 10 else "")
        raise StudyError(f"{len(missing)} of {len(seeds)} samples missing (seeds {shown})")
    extra = sorted(set(values) - set(seeds))
    if extra:
        raise StudyError(f"values for seeds outside the study: {', '.join(str(seed) for seed in extra[:10])}")
    if len(seeds) < 2:
        raise StudyError(f"{len(seeds)} sample(s) give no sigma")
    numbers = []
    for seed in seeds:
        value = values[seed]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise StudyError(f"seed {seed}: {value!r} is not a finite number")
        numbers.append(float(value))

    # take the largest magnitude, the lower seed on a tie
    mean = statistics.fmean(numbers)
    sigma = statistics.stdev(numbers)
    worst_index = max(range(len(numbers)), key=lambda index: (abs(numbers[index]), -index))
    return Summary(len(numbers), mean, sigma, abs(mean) + 3 * sigma, numbers[worst_index], seeds[worst_index])


def isolate(text, devices):
    """A schematic with one instance per finger and mismatch drawn only in the named devices.

    The extracted netlist holds one device per finger, each with its own draw of
    length and width, so the fingers are split here to match it.
    """
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("+"):
            raise StudyError(f"continuation line {line!r}: write each instance on one line")
        if not words or not words[0].upper().startswith("X"):
            lines.append(line)
            continue
        name = words[0]
        params = dict(word.split("=", 1) for word in words if "=" in word)
        head = [word for word in words if "=" not in word]
        fingers = int(params.get("ng", "1"))
        if fingers > 1:
            match = SIZE.match(params["w"])
            if not match:
                raise StudyError(f"{name}: width {params['w']!r} is not a plain number")
            params["w"] = f"{float(match.group(1)) / fingers:.6g}{match.group(2)}"
            params["ng"] = "1"
        switch = "" if name in devices else " mm_ok=0"
        for finger in range(fingers):
            label = f"{name}_{finger + 1}" if fingers > 1 else name
            lines.append(" ".join([label] + head[1:] + [f"{key}={value}" for key, value in params.items()]) + switch)
    return "\n".join(lines) + "\n"


def isolated_cells(devices, folder):
    """Copies of the three schematics, mismatch left only in the named devices of eb_rx_cmp."""
    os.makedirs(folder, exist_ok=True)
    own = open(os.path.join(ROOT, "cells", CELLS[0], CELLS[0] + ".spice")).read()
    names = {words.split()[0] for words in own.splitlines() if words.split() and words.split()[0].upper().startswith("X")}
    unknown = sorted(set(devices) - names)
    if unknown:
        raise StudyError(f"no device {', '.join(unknown)} in {CELLS[0]}")
    paths = []
    for cell in CELLS:
        text = open(os.path.join(ROOT, "cells", cell, cell + ".spice")).read()
        path = os.path.join(folder, cell + ".spice")
        with open(path, "w") as handle:
            handle.write(isolate(text, devices if cell == CELLS[0] else ()))
        paths.append(path)
    return paths


def deck_at(text, vcm):
    """The bench with its common-mode parameter set to vcm."""
    if len(VCM_LINE.findall(text)) != 1:
        raise StudyError("the rx_dc bench must hold exactly one '.param vcm' line")
    return VCM_LINE.sub(f".param vcm = {vcm:g}", text)


def read_offset(figures, where):
    if FIGURE not in figures:
        raise StudyError(f"{where}: the bench printed no {FIGURE}")
    return figures[FIGURE]


def netlists(folder):
    paths = [os.path.join(folder, name + ".spice") for name in CELLS]
    missing = [path for path in paths if not os.path.isfile(path)]
    if missing:
        raise StudyError("no netlist " + ", ".join(missing))
    return paths


def run_sample(deck, corner, vcm, seed, folder, include):
    where = f"{corner['name']} vcm={vcm:g} seed {seed}"
    figures = ngspice.run(deck, folder, corner, include=include, seed=seed)
    return read_offset(figures, where)


def run_study(corners, common_modes, seeds, include, build, jobs):
    """Every sample of every point, in parallel; returns {(corner, vcm): {seed: offset}} and the failures."""
    text = open(DECK).read()
    decks = {vcm: deck_at(text, vcm) for vcm in common_modes}
    values = {(corner["name"], vcm): {} for corner in corners for vcm in common_modes}
    failures = []
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        futures = {}
        for corner in corners:
            for vcm in common_modes:
                for seed in seeds:
                    folder = os.path.join(build, f"{corner['name']}_vcm{vcm:g}_seed{seed}")
                    future = pool.submit(run_sample, decks[vcm], corner, vcm, seed, folder, include)
                    futures[future] = (corner["name"], vcm, seed)
        total = len(futures)
        for done, future in enumerate(concurrent.futures.as_completed(futures), 1):
            name, vcm, seed = futures[future]
            try:
                values[(name, vcm)][seed] = future.result()
            except (ngspice.SpiceError, StudyError, OSError) as error:
                failures.append(f"{name} vcm={vcm:g} seed {seed}: {error}")
            if done % 50 == 0 or done == total:
                print(f"mismatch: {done} of {total} runs done, {len(failures)} failed", flush=True)
    return values, failures


def rst_table(summaries, seeds, source, command):
    lines = [f".. generated by {GENERATOR}; edit the generator, not this file", "",
             "Receiver offset over mismatch", "=============================", "",
             f"The offset of eb_rx_cmp is read with the rx_dc bench in {len(seeds)} mismatch samples "
             f"(seeds {seeds[0]} to {seeds[-1]}) at each corner and input common mode, on the {source}.",
             f"The design target of the input stage is \\|mean\\| + 3 sigma of at most {TARGET_MV:g} mV at every point.",
             "The worst sample is the one of largest magnitude.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - corner", "     - input common mode", "     - samples", "     - mean", "     - sigma",
             "     - \\|mean\\| + 3 sigma", "     - worst sample"]
    for (name, vcm), summary in summaries.items():
        lines += [f"   * - {name}", f"     - {vcm:.2f} V", f"     - {summary.samples}",
                  f"     - {summary.mean:+.2f} mV", f"     - {summary.sigma:.2f} mV",
                  f"     - {summary.bound:.2f} mV", f"     - {summary.worst:+.2f} mV (seed {summary.worst_seed})"]
    lines += ["", "The table is written by this command, which runs outside CI:", "",
              ".. code-block:: sh", "", f"   {command}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Offset of eb_rx_cmp over mismatch samples.")
    parser.add_argument("--netlists", default=os.path.join("build", "extracted"),
                        help="folder of the extracted netlists from 'signoff extract'")
    parser.add_argument("--schematic", action="store_true", help="use the cells' schematics instead")
    parser.add_argument("--only", help="devices of eb_rx_cmp, with commas, that alone get mismatch (schematics)")
    parser.add_argument("--common-modes", default=",".join(f"{vcm:g}" for vcm in COMMON_MODES))
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--first-seed", type=int, default=FIRST_SEED)
    parser.add_argument("--build", default=os.path.join("build", "rx_mismatch"), help="folder for the runs")
    parser.add_argument("-j", "--jobs", type=int, default=1, help="ngspice runs at once, one thread each")
    parser.add_argument("-o", "--output", help="reStructuredText table to write")
    parser.add_argument("--command", default="make rx-mismatch", help="command named under the table")
    args = parser.parse_args(argv)
    if args.samples < 2 or args.first_seed < 1 or args.jobs < 1:
        parser.error("samples must be 2 or more, the first seed and the job count 1 or more")

    # read the corners and the netlists
    try:
        known = ngspice.read_corners(LIMITS)
        names = [name for name in args.corners.split(",") if name]
        unknown = [name for name in names if name not in known]
        if unknown or not names:
            raise StudyError(f"unknown corner(s) {', '.join(unknown) or '(none)'}")
        corners = [known[name] for name in names]
        common_modes = [float(word) for word in args.common_modes.split(",") if word]
        if args.only:
            devices = [name for name in args.only.split(",") if name]
            include = isolated_cells(devices, os.path.join(args.build, "cells"))
            source = f"schematics with mismatch in {', '.join(devices)} alone"
        elif args.schematic:
            include = [os.path.join(ROOT, "cells", name, name + ".spice") for name in CELLS]
            source = "schematics"
        else:
            include = netlists(args.netlists)
            source = "extracted netlists"
    except (StudyError, ngspice.SpiceError, OSError, ValueError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1

    # run every sample
    seeds = list(range(args.first_seed, args.first_seed + args.samples))
    print(f"mismatch: {len(corners) * len(common_modes) * len(seeds)} runs of rx_dc on the {source}, "
          f"{args.jobs} at once", flush=True)
    values, failures = run_study(corners, common_modes, seeds, include, args.build, args.jobs)
    for failure in failures:
        print(f"mismatch: {failure}", file=sys.stderr)

    # summarize every point
    summaries = {}
    for key, found in values.items():
        try:
            summaries[key] = summarize(found, seeds)
        except StudyError as error:
            failures.append(f"{key[0]} vcm={key[1]:g}: {error}")
            print(f"mismatch: {key[0]} vcm={key[1]:g}: {error}", file=sys.stderr)
            continue
        summary = summaries[key]
        print(f"mismatch: {key[0]} vcm={key[1]:.2f}: mean {summary.mean:+.2f} mV, sigma {summary.sigma:.2f} mV, "
              f"|mean| + 3 sigma {summary.bound:.2f} mV, worst {summary.worst:+.2f} mV (seed {summary.worst_seed})",
              flush=True)
    if failures:
        print(f"mismatch: {len(failures)} failure(s), no table written", file=sys.stderr)
        return 1

    if args.output:
        with open(args.output, "w") as handle:
            handle.write(rst_table(summaries, seeds, source, args.command))
        print(f"mismatch: table in {args.output}")
    over = [key for key, summary in summaries.items() if summary.bound > TARGET_MV]
    print(f"mismatch: {len(summaries) - len(over)} of {len(summaries)} points within {TARGET_MV:g} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
