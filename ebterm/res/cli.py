"""ebterm-res: resistor numbers for every rppd and rsil body of a GDS."""

import argparse
import os
import sys
import tempfile

from ebterm.res import deck, report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ebterm-res", description=__doc__.split(":", 1)[1].strip())
    parser.add_argument("gds", help="layout to read (one top cell)")
    parser.add_argument("-o", "--output", help="CSV report to write")
    parser.add_argument("--workdir", help="folder for the deck's report (default: a temporary one)")
    args = parser.parse_args(argv)

    if not os.path.isfile(args.gds):
        print(f"ebterm-res: {args.gds}: no such file", file=sys.stderr)
        return 1
    workdir = args.workdir or tempfile.mkdtemp(prefix="ebterm-res-")
    try:
        rows, rhigh, seconds = report.gds_rows(args.gds, workdir, report.sheet_resistances())
    except (report.ReportError, deck.DeckError) as error:
        print(f"ebterm-res: {error}", file=sys.stderr)
        return 1

    # print and write every row before judging any
    for row in rows:
        print(report.table_line(row))
    for place in rhigh:
        print(f"rhigh body at {place}: out of scope")
    if args.output:
        report.write_csv(rows, args.output)
        print(f"ebterm-res: report in {args.output}")

    # fail on every body that a method could not handle
    noted = report.noted(rows)
    for row in noted:
        print(f"ebterm-res: {row['kind']} body at ({row['x_um']:g}, {row['y_um']:g}) in {row['cell']}: "
              f"{row['note']}", file=sys.stderr)
    if noted:
        print(f"ebterm-res: {len(noted)} of {len(rows)} bodies not fully reported", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
