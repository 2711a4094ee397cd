"""Gate-level run of the routed link slice."""

import argparse
import glob
import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
TESTBENCH = os.path.join(ROOT, "blocks", "link_slice", "link_slice_tb.v")
LANE_MODEL = os.path.join(ROOT, "blocks", "link_slice", "lane_delay.v")
NETLIST = os.path.join("build", "block", "results", "ihp-sg13g2", "link_slice", "base", "6_final.v")
CYCLES = 300

RESULT = re.compile(r"link_slice: cycles=(\d+) errors=(\d+) locked=([01])")


class GateSimError(RuntimeError):
    pass


def read_result(text):
    """(cycles, errors, locked) from the testbench's one result line."""
    lines = [line.strip() for line in text.splitlines() if line.startswith("link_slice:")]
    if len(lines) != 1:
        raise GateSimError(f"expected one result line from the testbench, found {len(lines)}")
    match = RESULT.fullmatch(lines[0])
    if not match:
        raise GateSimError(f"unparsed result line: {lines[0]!r}")
    return int(match.group(1)), int(match.group(2)), int(match.group(3))


def judge(result, expect, cycles):
    """A clean lane locks with no error; a broken one shows errors or no lock."""
    seen, errors, locked = result
    if seen != cycles:
        raise GateSimError(f"the run stopped after {seen} cycles, not {cycles}")
    if expect == "clean":
        return errors == 0 and locked == 1
    if expect == "errors":
        return errors > 0
    if expect == "broken":
        return errors > 0 or locked == 0
    if expect == "dead":
        return errors > 0 and locked == 0
    raise GateSimError(f"unknown expectation {expect!r}")


def read_window(text):
    """(early, late) lane latency in ps from 'EARLY:LATE' or 'PS'."""
    parts = text.split(":")
    try:
        values = [int(part) for part in parts]
    except ValueError:
        raise GateSimError(f"unparsed lane latency {text!r}") from None
    if len(values) == 1:
        values = values * 2
    if len(values) != 2 or values[0] < 0 or values[1] < values[0]:
        raise GateSimError(f"lane latency {text!r} is not EARLY:LATE with 0 <= EARLY <= LATE")
    return tuple(values)


def models(lane=None):
    """The project cells' Verilog models and the kit's cell library.

    With a lane latency, eb_rx_cmp's model gives way to one that delays Y."""
    cells = sorted(glob.glob(os.path.join(ROOT, "cells", "*", "*.v")))
    if lane is not None:
        cells = [path for path in cells if os.path.basename(path) != "eb_rx_cmp.v"] + [LANE_MODEL]
    kit = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")
    library = [os.path.join(kit, name) for name in ("sg13g2_stdcell.v", "sg13g2_udp.v")]
    missing = [path for path in library if not os.path.exists(path)]
    if not cells or missing:
        raise GateSimError(f"missing Verilog: {', '.join(missing) or 'the cells models'}")
    return cells + library


def run(netlist, folder, cycles=CYCLES, patch=None, stuck=None, lane=None, seed=1, flip=None, stuck_from=0):
    if not os.path.exists(netlist):
        raise GateSimError(f"no netlist {netlist}; run make block first")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise GateSimError(f"{tool} is not on PATH")
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)

    # apply a planted fault to a copy only
    copy = os.path.join(folder, "link_slice.v")
    shutil.copyfile(netlist, copy)
    if patch:
        done = subprocess.run(["patch", "--batch", "--forward", "--silent", copy, os.path.abspath(patch)],
                              cwd=folder, capture_output=True, text=True)
        if done.returncode != 0:
            raise GateSimError(f"patch {patch} does not apply: {done.stdout}{done.stderr}".strip())

    # The kit's specify blocks hold edge paths that Icarus cannot time, so
    # the run is functional.
    binary = os.path.join(folder, "link_slice.vvp")
    compile_line = ["iverilog", "-gno-specify", "-P", f"link_slice_tb.CYCLES={cycles}", "-s", "link_slice_tb"]
    if stuck is not None:
        if stuck not in (0, 1):
            raise GateSimError(f"a stuck lane is held at 0 or 1, not {stuck!r}")
        if not 0 <= stuck_from < cycles:
            raise GateSimError(f"Y held from cycle {stuck_from} lies outside the run of {cycles} cycles")
        compile_line += ["-P", f"link_slice_tb.STUCK={stuck}", "-P", f"link_slice_tb.STUCK_FROM={stuck_from}"]
    if flip is not None:
        if not 0 <= flip < cycles - 1:
            raise GateSimError(f"the wrong bit at cycle {flip} lies outside the run of {cycles} cycles")
        compile_line += ["-P", f"link_slice_tb.FLIP_AT={flip}"]
    if lane is not None:
        early, late = lane
        compile_line += [f"-DLANE_EARLY_PS={early}", f"-DLANE_LATE_PS={late}", f"-DLANE_SEED={seed}"]
    compile_line += ["-o", binary, TESTBENCH, copy] + models(lane)
    done = subprocess.run(compile_line, capture_output=True, text=True)
    if done.returncode != 0:
        raise GateSimError("iverilog failed:\n" + done.stderr[-2000:])
    done = subprocess.run(["vvp", "-n", binary], capture_output=True, text=True, cwd=folder)
    if done.returncode != 0:
        raise GateSimError("vvp failed:\n" + (done.stdout + done.stderr)[-2000:])
    return read_result(done.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ebterm.block.gatesim")
    parser.add_argument("--netlist", default=NETLIST)
    parser.add_argument("--patch", help="planted fault, applied to a copy of the netlist")
    parser.add_argument("--expect", choices=("clean", "errors", "broken", "dead"), default="clean")
    parser.add_argument("--stuck", type=int, choices=(0, 1), help="hold the first lane's Y from reset")
    parser.add_argument("--lane", help="lane latency in ps, EARLY:LATE or one value, after each launching edge")
    parser.add_argument("--stuck-from", type=int, default=0, help="cycle from which Y is held")
    parser.add_argument("--flip", type=int, help="invert Y for one bit at this cycle")
    parser.add_argument("--seed", type=int, default=1, help="seed of the lane's latency draws")
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--folder", default=None, help="run folder (default: a temporary one)")
    args = parser.parse_args(argv)

    folder = args.folder or tempfile.mkdtemp(prefix="gatesim-")
    try:
        lane = read_window(args.lane) if args.lane else None
        result = run(args.netlist, folder, args.cycles, args.patch, args.stuck, lane, args.seed, args.flip,
                     args.stuck_from)
        ok = judge(result, args.expect, args.cycles)
    except GateSimError as error:
        print(f"gatesim: {error}", file=sys.stderr)
        return 1
    finally:
        if not args.folder:
            shutil.rmtree(folder, ignore_errors=True)
    cycles, errors, locked = result
    name = os.path.basename(args.patch) if args.patch else os.path.basename(args.netlist)
    if args.stuck is not None:
        name += f", Y held at {args.stuck}"
        if args.stuck_from:
            name += f" from cycle {args.stuck_from}"
    if args.flip is not None:
        name += f", one wrong bit at cycle {args.flip}"
    if lane:
        name += f", lane {lane[0]} to {lane[1]} ps"
    verdict = "as expected" if ok else "NOT as expected"
    print(f"gatesim: {name}: {cycles} cycles, {errors} errors, locked {locked}; "
          f"expected {args.expect}, {verdict}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
