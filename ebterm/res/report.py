"""Resistor report: the deck's W/L and the squares count for every body."""

import argparse
import concurrent.futures
import csv
import functools
import json
import math
import os
import re
import sys
import tempfile

from ebterm.charz import ngspice
from ebterm.res import deck, fdm, kitlvs, pcells, shapes, squares

# end resistance of the kit model, ohm um over the contact width, each end
END_OHM_UM = {"rppd": 35.0, "rsil": 4.5}

# note of an rhigh body, which the tool does not measure
OUT_OF_SCOPE = "out of scope"

# kit model corners: typical, and the worst case that the ss corner uses
CORNERS = {"tt": "res_typ", "ss": "res_wcs"}

COLUMNS = ["case", "cell", "x_um", "y_um", "kind", "kl_w_um", "kl_l_um", "kl_squares", "sq_squares", "corners",
           "end_ohm", "ohm_tt", "ohm_ss", "total_tt_ohm", "total_ss_ohm",
           "kit_squares", "magic_squares", "kit_leff_um", "magic_l_um",
           "fd_squares", "fd_err_squares", *kitlvs.COLUMNS, "schematic_squares", "straight", "note"]



class ReportError(RuntimeError):
    pass


def sheet_resistances():
    """ohm per square of rppd and rsil in the kit's cornerRES.lib, by corner."""
    try:
        kit = ngspice.kit_root()
    except ngspice.SpiceError as error:
        raise ReportError(str(error)) from None
    path = os.path.join(kit, "libs.tech", "ngspice", "models", "cornerRES.lib")
    if not os.path.isfile(path):
        raise ReportError(f"{path}: no such model library")
    text = open(path).read()
    found = {}
    for corner, section in CORNERS.items():
        block = re.search(rf"^\.LIB {section}\s*\n(.*?)^\.ENDL", text, re.M | re.S)
        if not block:
            raise ReportError(f"cornerRES.lib has no section {section}")
        for kind in ("rppd", "rsil"):
            value = re.search(rf"rsh_{kind}\s*=\s*([0-9.eE+-]+)", block.group(1))
            if not value:
                raise ReportError(f"cornerRES.lib section {section} has no rsh_{kind}")
            found[(kind, corner)] = float(value.group(1))
    return found


def edge_length(edges):
    return sum(math.hypot(x2 - x1, y2 - y1) for (x1, y1), (x2, y2) in edges)


def is_straight(body):
    """A rectangle whose two contacts each cover one whole end, opposite each other."""
    if len(body.polygon) != 4:
        return False
    xs = sorted({x for x, _ in body.polygon})
    ys = sorted({y for _, y in body.polygon})
    if len(xs) != 2 or len(ys) != 2:
        return False
    ends = []
    for edges in body.contacts:
        if len(edges) != 1:
            return False
        (x1, y1), (x2, y2) = edges[0]
        if x1 == x2 and {y1, y2} == set(ys):
            ends.append(("x", x1))
        elif y1 == y2 and {x1, x2} == set(xs):
            ends.append(("y", y1))
        else:
            return False
    return ends[0][0] == ends[1][0] and ends[0][1] != ends[1][1]


def centre(box):
    x1, y1, x2, y2 = box
    return round((x1 + x2) / 2, 4), round((y1 + y2) / 2, 4)


def polygon_box(points):
    xs = [x for x, _ in points]
    ys = [y for _, y in points]
    return min(xs), min(ys), max(xs), max(ys)


def empty_row(case, cell, kind, box):
    x, y = centre(box)
    row = {column: "" for column in COLUMNS}
    row.update({"case": case, "cell": cell, "x_um": x, "y_um": y, "kind": kind, "straight": 0, "own_notes": []})
    return row


def body_row(case, cell, body, sheet):
    """One report row for one extracted body; a method that fails leaves its columns empty."""
    row = empty_row(case, cell, body.kind, polygon_box(body.polygon))
    notes = row["own_notes"]
    ends = sum(END_OHM_UM[body.kind] / edge_length(edges) for edges in body.contacts)
    row.update({
        "kl_w_um": body.w_um,
        "kl_l_um": body.l_um,
        "kl_squares": body.l_um / body.w_um,
        "end_ohm": ends,
        "straight": int(is_straight(body)),
    })
    if body.holes:
        notes.append(f"squares count and solver: the body has {body.holes} hole(s), and both read only its outline")
        return row, 0.0

    # squares count
    try:
        count = squares.count(body.polygon, body.contacts[0], body.contacts[1])
    except squares.SquaresError as error:
        notes.append(f"squares count: {error}")
    else:
        # path width for the lengths: the wider contact, since a partial end contact is narrower
        width = max(edge_length(edges) for edges in body.contacts)
        ohm_tt = count.squares * sheet[(body.kind, "tt")]
        ohm_ss = count.squares * sheet[(body.kind, "ss")]
        row.update({
            "sq_squares": count.squares,
            "corners": count.corners,
            "ohm_tt": ohm_tt,
            "ohm_ss": ohm_ss,
            "total_tt_ohm": ohm_tt + ends,
            "total_ss_ohm": ohm_ss + ends,
            "kit_squares": squares.kit_squares(count),
            "magic_squares": squares.magic_squares(count),
            "kit_leff_um": squares.kit_squares(count) * width,
            "magic_l_um": squares.magic_squares(count) * width,
        })

    # finite-difference solver
    seconds = 0.0
    try:
        solved = fdm.estimate(body.polygon, body.contacts[0], body.contacts[1])
    except fdm.FdmError as error:
        notes.append(f"solver: {error}")
    else:
        row.update({"fd_squares": solved.squares, "fd_err_squares": solved.error})
        seconds = solved.seconds
    return row, seconds


def add_kit_reading(rows, bodies, devices):
    """The kit LVS columns of each body's row, matched by geometry; a failed run is a note on every body."""
    if isinstance(devices, str):
        for row in rows:
            row["kit_note"] = f"{kitlvs.NOTE_PREFIX} run failed: {devices}"
        return
    for row, reading in zip(rows, kitlvs.match(bodies, devices)):
        for column, value in reading.columns().items():
            row[column] = "" if value is None else value
        row["kit_note"] = reading.note


def finish(row):
    notes = row["own_notes"] + [row[key] for key in ("kit_note", "scope_note") if row.get(key)]
    row["note"] = "; ".join(notes)
    return row


def place_key(row):
    return (row["cell"], row["y_um"], row["x_um"], row["kind"], row["case"])


def kit_devices(gds, workdir, top=None):
    """The kit deck's devices of one GDS, or the reason its run failed."""
    try:
        return kitlvs.extract(gds, os.path.join(workdir, "kitlvs"), top)
    except kitlvs.KitLvsError as error:
        return str(error)


def cell_rows(gds, workdir, sheet, name, top, devices=None):
    """Rows of every body under one cell, and the solver time."""
    extraction = deck.extract(gds, workdir, top)
    rows, seconds = [], 0.0
    for body in extraction.bodies:
        row, spent = body_row(name, extraction.top, body, sheet)
        rows.append(row)
        seconds += spent
    if extraction.bodies:
        add_kit_reading(rows, extraction.bodies, kit_devices(gds, workdir, top) if devices is None else devices)
    for problem in extraction.problems:
        row = empty_row(name, extraction.top, problem.kind, problem.box)
        row["own_notes"].append(problem.message)
        rows.append(row)
    for box in extraction.rhigh:
        row = empty_row(name, extraction.top, "rhigh", box)
        row["scope_note"] = OUT_OF_SCOPE
        rows.append(row)
    return rows, seconds


def gds_rows(gds, workdir, sheet, case=None, devices=None, tops=None):
    """Rows for every body under each top cell of one GDS (or each named cell), in order of place, and solver time.

    A layout with no rppd or rsil body and no problem fails, whether or not it holds rhigh.
    """
    cells = deck.cells_to_read(gds, tops)
    name = case or os.path.splitext(os.path.basename(gds))[0]
    rows, seconds = [], 0.0
    for number, top in enumerate(cells):
        found, spent = cell_rows(gds, os.path.join(workdir, f"cell{number}"), sheet, name, top, devices)
        rows += found
        seconds += spent
    if not any(row["kind"] != "rhigh" for row in rows):
        raise ReportError(f"{gds}: no rppd or rsil body")
    return sorted((finish(row) for row in rows), key=place_key), seconds


# cases: shape files and kit PCells

def case_gds(case, build):
    """Name and freshly drawn GDS of one case, in its own folder."""
    if isinstance(case, pcells.Pcell):
        folder = os.path.join(build, case.name)
        return case.name, folder, pcells.draw(case, os.path.join(folder, case.name + ".gds"))
    shape = shapes.read(case)
    folder = os.path.join(build, shape.name)
    os.makedirs(folder, exist_ok=True)
    return shape.name, folder, shapes.to_gds(shape, os.path.join(folder, shape.name + ".gds"))


def case_rows(case, build, sheet, kit=None):
    """The one row of a case, with the kit devices read from an earlier run when kit is given."""
    name, folder, gds = case_gds(case, build)
    devices = None
    if kit is not None:
        if name not in kit:
            raise ReportError(f"{name}: not in the kit LVS results; run the kit step again")
        devices = kit[name]
        if not isinstance(devices, str):
            devices = [kitlvs.Device(**device) for device in devices]
    rows, seconds = gds_rows(gds, folder, sheet, case=name, devices=devices)
    if len(rows) != 1:
        raise ReportError(f"{name}: {len(rows)} bodies, expected one")
    if isinstance(case, pcells.Pcell):
        rows[0]["schematic_squares"] = pcells.schematic_squares(case)
    return rows, seconds


def case_kit(case, build):
    """The kit deck's devices of one case as plain values."""
    name, folder, gds = case_gds(case, build)
    devices = kit_devices(gds, folder)
    if isinstance(devices, str):
        return name, devices
    return name, [vars(device) for device in devices]


def noted(rows):
    """Rows that one of the tool's own methods could not fill; kit LVS notes never set the exit status."""
    return [row for row in rows if row["own_notes"]]


def text_value(value):
    if isinstance(value, float):
        return f"{value:.6g}"
    return str(value)


def figure(row, column, width, places):
    value = row[column]
    if value == "":
        return "-".rjust(width)
    return f"{value:{width}.{places}f}"


def table_line(row):
    line = (f"{row['case']:<22} {row['kind']:<4} at ({row['x_um']:g}, {row['y_um']:g})  "
            f"kl {figure(row, 'kl_squares', 8, 4)}  sq {figure(row, 'sq_squares', 8, 4)}  "
            f"fd {figure(row, 'fd_squares', 8, 4)} +- {figure(row, 'fd_err_squares', 6, 4)}  "
            f"kitlvs {figure(row, 'kitlvs_squares', 8, 4)}  "
            f"kit {figure(row, 'kit_squares', 8, 4)}  magic {figure(row, 'magic_squares', 8, 4)}  "
            f"ends {figure(row, 'end_ohm', 7, 3)}  tt {figure(row, 'total_tt_ohm', 9, 3)}  "
            f"ss {figure(row, 'total_ss_ohm', 9, 3)} ohm")
    if row["note"]:
        line += f"\n{'':<22} note: {row['note']}"
    return line


def write_csv(rows, path, columns=COLUMNS):
    """Write the report beside its target and rename it, so that a stopped run leaves no half report."""
    folder = os.path.dirname(os.path.abspath(path))
    os.makedirs(folder, exist_ok=True)
    handle = tempfile.NamedTemporaryFile("w", newline="", dir=folder, prefix="." + os.path.basename(path) + ".",
                                         suffix=".part", delete=False)
    try:
        with handle:
            writer = csv.writer(handle)
            writer.writerow(columns)
            for row in rows:
                writer.writerow([text_value(row[column]) for column in columns])
        umask = os.umask(0)
        os.umask(umask)
        os.chmod(handle.name, 0o666 & ~umask)
        os.replace(handle.name, path)
    except BaseException:
        os.unlink(handle.name)
        raise


def gather(function, cases, jobs, show):
    """Run function over every case in parallel, in case order; any failed case fails the whole run."""
    if not cases:
        raise ReportError("no cases given")
    ordered = sorted(cases, key=label)
    results, failures = [], []
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(function, case): case for case in ordered}
        for done, future in enumerate(concurrent.futures.as_completed(futures), 1):
            case = futures[future]
            try:
                outcome = future.result()
            except Exception as error:  # every failure is reported, then the run fails
                failures.append(f"{label(case)}: {error}")
                print(f"[{done}/{len(cases)}] {label(case)}: FAILED {error}", flush=True)
                continue
            results.append(outcome)
            print(f"[{done}/{len(cases)}] {show(outcome)}", flush=True)
    if failures:
        raise ReportError(f"{len(failures)} of {len(cases)} cases failed:\n  " + "\n  ".join(failures))
    return results


def label(case):
    return case.name if isinstance(case, pcells.Pcell) else os.path.basename(case)


def run_cases(cases, build, jobs, kit=None):
    """Rows of every case in case order; a case that gives no row fails the run."""
    sheet = sheet_resistances()
    work = functools.partial(case_rows, build=build, sheet=sheet, kit=kit)
    results = gather(work, cases, jobs, lambda outcome: "\n".join(table_line(row) for row in outcome[0]))
    rows = [row for found, _ in results for row in found]
    print(f"res: solver CPU time {sum(spent for _, spent in results):.1f} s over {len(cases)} cases")
    return sorted(rows, key=lambda row: (row["case"],) + place_key(row))


def run_kit(cases, build, jobs):
    """The kit deck's devices of every case, each run in its own folder."""
    def show(outcome):
        name, devices = outcome
        return f"kit LVS {name}: " + (devices if isinstance(devices, str) else f"{len(devices)} device(s)")

    return dict(gather(functools.partial(case_kit, build=build), cases, jobs, show))


def read_kit(path):
    if not os.path.isfile(path):
        raise ReportError(f"{path}: no kit LVS results")
    try:
        with open(path) as handle:
            data = json.load(handle)
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not readable JSON ({error})") from None
    if not isinstance(data, dict):
        raise ReportError(f"{path}: expected one entry per case")
    return data


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ebterm.res.report",
                                     description="Report every case's resistor numbers.")
    parser.add_argument("shapes", nargs="*", help="shape files")
    parser.add_argument("--pcells", help="list of kit PCell cases (tests/cases/pcells.txt)")
    parser.add_argument("-o", "--output", default=os.path.join("build", "res", "report.csv"))
    parser.add_argument("--build", default=os.path.join("build", "res", "cases"))
    parser.add_argument("--kit", help="kit LVS results of an earlier --kit-only run, used instead of running it")
    parser.add_argument("--kit-only", action="store_true", help="run only the kit LVS deck, write JSON to -o")
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)
    try:
        cases = list(args.shapes) + (pcells.read_list(args.pcells) if args.pcells else [])
        if args.kit_only:
            found = run_kit(cases, args.build, max(1, args.jobs))
            os.makedirs(os.path.dirname(os.path.abspath(args.output)), exist_ok=True)
            with open(args.output, "w") as handle:
                json.dump(found, handle, indent=1, sort_keys=True)
            print(f"res: kit LVS results of {len(found)} cases in {args.output}")
            return 0
        kit = read_kit(args.kit) if args.kit else None
        rows = run_cases(cases, args.build, max(1, args.jobs), kit)
    except (ReportError, shapes.ShapeError, pcells.PcellError, deck.DeckError, kitlvs.KitLvsError,
            OSError) as error:
        print(f"res: {error}", file=sys.stderr)
        return 1
    print()
    for row in rows:
        print(table_line(row))
    write_csv(rows, args.output)

    # the proof judges cases with empty numbers
    for row in rows:
        if row["note"]:
            print(f"res: {row['case']} has a note: {row['note']}")
    print(f"res: {len(rows)} bodies, {len(noted(rows))} with a note of the tool's own methods, report in {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
