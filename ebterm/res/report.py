"""Resistor report: the deck's W/L and the squares count for every body."""

import argparse
import concurrent.futures
import csv
import math
import os
import re
import sys

from ebterm.charz import ngspice
from ebterm.res import deck, fdm, shapes, squares

# end resistance of the kit model, ohm um over the contact width, each end
END_OHM_UM = {"rppd": 35.0, "rsil": 4.5}

# kit model corners: typical, and the worst case that the ss corner uses
CORNERS = {"tt": "res_typ", "ss": "res_wcs"}

COLUMNS = ["case", "cell", "x_um", "y_um", "kind", "kl_w_um", "kl_l_um", "kl_squares", "sq_squares", "corners",
           "end_ohm", "ohm_tt", "ohm_ss", "total_tt_ohm", "total_ss_ohm",
           "kit_squares", "magic_squares", "kit_leff_um", "magic_l_um",
           "fd_squares", "fd_err_squares", "straight", "note"]

# columns that each method fills, left empty when it cannot handle the body
COUNT_COLUMNS = ("sq_squares", "corners", "ohm_tt", "ohm_ss", "total_tt_ohm", "total_ss_ohm",
                 "kit_squares", "magic_squares", "kit_leff_um", "magic_l_um")
SOLVER_COLUMNS = ("fd_squares", "fd_err_squares")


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
    row.update({"case": case, "cell": cell, "x_um": x, "y_um": y, "kind": kind, "straight": 0})
    return row


def body_row(case, cell, body, sheet):
    """One report row for one extracted body; a method that fails leaves its columns empty."""
    row = empty_row(case, cell, body.kind, polygon_box(body.polygon))
    notes = []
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
        row["note"] = "; ".join(notes)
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
    row["note"] = "; ".join(notes)
    return row, seconds


def place_key(row):
    return (row["cell"], row["y_um"], row["x_um"], row["kind"], row["case"])


def gds_rows(gds, workdir, sheet, case=None):
    """Rows for every rppd and rsil body of one GDS in order of place, the rhigh bodies, and solver time."""
    extraction = deck.extract(gds, workdir)
    if not extraction.bodies and not extraction.rhigh and not extraction.problems:
        raise ReportError(f"{gds}: no resistor body")
    name = case or os.path.splitext(os.path.basename(gds))[0]
    rows, seconds = [], 0.0
    for body in extraction.bodies:
        row, spent = body_row(name, extraction.top, body, sheet)
        rows.append(row)
        seconds += spent
    for problem in extraction.problems:
        row = empty_row(name, extraction.top, problem.kind, problem.box)
        row["note"] = problem.message
        rows.append(row)
    return sorted(rows, key=place_key), extraction.rhigh, seconds


def shape_rows(path, build, sheet):
    """Rows for one shape file, run in its own folder."""
    shape = shapes.read(path)
    folder = os.path.join(build, shape.name)
    os.makedirs(folder, exist_ok=True)
    gds = shapes.to_gds(shape, os.path.join(folder, shape.name + ".gds"))
    rows, rhigh, seconds = gds_rows(gds, folder, sheet, case=shape.name)
    if len(rows) != 1:
        raise ReportError(f"{path}: {len(rows)} bodies, expected one")
    return rows, seconds


def noted(rows):
    return [row for row in rows if row["note"]]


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
            f"kit {figure(row, 'kit_squares', 8, 4)}  magic {figure(row, 'magic_squares', 8, 4)}  "
            f"ends {figure(row, 'end_ohm', 7, 3)}  tt {figure(row, 'total_tt_ohm', 9, 3)}  "
            f"ss {figure(row, 'total_ss_ohm', 9, 3)} ohm")
    if row["note"]:
        line += f"\n{'':<22} note: {row['note']}"
    return line


def write_csv(rows, path, columns=COLUMNS):
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in rows:
            writer.writerow([text_value(row[column]) for column in columns])


def run_cases(paths, build, jobs):
    """Rows of every case in case order; a case that gives no row fails the run."""
    if not paths:
        raise ReportError("no shape files given")
    sheet = sheet_resistances()
    rows = []
    failures = []
    seconds = 0.0
    total = len(paths)
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(shape_rows, path, build, sheet): path for path in sorted(paths)}
        done = 0
        for future in concurrent.futures.as_completed(futures):
            done += 1
            path = futures[future]
            try:
                found, spent = future.result()
            except Exception as error:  # every failure is reported, then the run fails
                failures.append(f"{path}: {error}")
                print(f"[{done}/{total}] {os.path.basename(path)}: FAILED {error}", flush=True)
                continue
            rows += found
            seconds += spent
            for row in found:
                print(f"[{done}/{total}] {table_line(row)}", flush=True)
    if failures:
        raise ReportError(f"{len(failures)} of {total} cases failed:\n  " + "\n  ".join(failures))
    print(f"res: solver CPU time {seconds:.1f} s over {total} cases")
    return sorted(rows, key=lambda row: (row["case"],) + place_key(row))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ebterm.res.report",
                                     description="Report every case's resistor numbers.")
    parser.add_argument("shapes", nargs="+", help="shape files")
    parser.add_argument("-o", "--output", default=os.path.join("build", "res", "report.csv"))
    parser.add_argument("--build", default=os.path.join("build", "res", "cases"))
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)
    try:
        rows = run_cases(args.shapes, args.build, max(1, args.jobs))
    except (ReportError, shapes.ShapeError, deck.DeckError, OSError) as error:
        print(f"res: {error}", file=sys.stderr)
        return 1
    print()
    for row in rows:
        print(table_line(row))
    write_csv(rows, args.output)

    # the proof judges cases with empty numbers
    for row in noted(rows):
        print(f"res: {row['case']} has a note: {row['note']}")
    print(f"res: {len(rows)} bodies, {len(noted(rows))} with a note, report in {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
