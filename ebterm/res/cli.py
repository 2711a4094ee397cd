"""ebterm-res: resistor numbers for every rppd and rsil body of a GDS."""

import argparse
import os
import shutil
import sys
import tempfile

from ebterm.res import deck, report


def same_file(first, second):
    """True when two paths name one file, also through a link."""
    if os.path.realpath(first) == os.path.realpath(second):
        return True
    try:
        return os.path.samefile(first, second)
    except OSError:
        return False


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ebterm-res", description=__doc__.split(":", 1)[1].strip())
    parser.add_argument("gds", help="layout to read; every top cell is read unless --top names cells")
    parser.add_argument("-o", "--output", help="CSV report to write")
    parser.add_argument("--top", action="append", metavar="NAME",
                        help="read only this cell (repeat for more)")
    parser.add_argument("--workdir", help="folder for the decks' reports, kept after the run")
    parser.add_argument("--keep", action="store_true",
                        help="keep the temporary folder of the decks' reports and print where it is")
    args = parser.parse_args(argv)

    if not os.path.isfile(args.gds):
        print(f"ebterm-res: {args.gds}: no such file", file=sys.stderr)
        return 1
    if args.output and same_file(args.output, args.gds):
        print(f"ebterm-res: {args.output} is the input layout; name another report file", file=sys.stderr)
        return 1

    # remove the temporary folder on every way out, unless asked to keep it
    workdir = args.workdir or tempfile.mkdtemp(prefix="ebterm-res-")
    try:
        return report_layout(args, workdir)
    finally:
        if args.keep:
            print(f"ebterm-res: the decks' reports are kept in {workdir}", file=sys.stderr)
        elif not args.workdir:
            shutil.rmtree(workdir, ignore_errors=True)


def report_layout(args, workdir):
    try:
        rows, seconds = report.gds_rows(args.gds, workdir, report.sheet_resistances(), tops=args.top)
    except (report.ReportError, deck.DeckError) as error:
        print(f"ebterm-res: {error}", file=sys.stderr)
        return 1

    # print and write every row before judging any
    for row in rows:
        print(report.table_line(row))
    if args.output:
        report.write_csv(rows, args.output)
        print(f"ebterm-res: report in {args.output}")

    # fail on every body that a method could not handle
    noted = report.noted(rows)
    for row in noted:
        what = "PolyRes" if row["kind"] == "PolyRes" else f"{row['kind']} body"
        print(f"ebterm-res: {what} at ({row['x_um']:g}, {row['y_um']:g}) in {row['cell']}: "
              f"{'; '.join(row['own_notes'])}", file=sys.stderr)
    if noted:
        print(f"ebterm-res: {len(noted)} of {len(rows)} bodies not fully reported", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
