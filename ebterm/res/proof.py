"""Resistor proof: the squares count against the finite-difference number."""

import argparse
import csv
import math
import os
import sys

from ebterm.res import kitlvs

# straight bodies: KLayout, squares count and solver agree this closely
STRAIGHT_AGREEMENT = 0.01

# bent bodies: the squares count may lie this far from the solver, on top of
# the solver's own mesh error (the study gives the reason for the value)
MARGIN = 0.02

NEEDED = ("case", "kl_squares", "sq_squares", "fd_squares", "fd_err_squares", "schematic_squares", "straight", "note")
METHODS = {"kl": "kl_squares", "sq": "sq_squares", "fd": "fd_squares", "fd_err": "fd_err_squares"}


class ProofError(RuntimeError):
    pass


def number(row, column, line):
    try:
        value = float(row[column])
    except (KeyError, TypeError, ValueError):
        raise ProofError(f"report line {line}: {column} = {row.get(column)!r} is not a number") from None
    if not math.isfinite(value):
        raise ProofError(f"report line {line}: {column} = {row[column]} is not finite")
    return value


def flag(row, column, line):
    if row[column] not in ("0", "1"):
        raise ProofError(f"report line {line}: {column} = {row[column]!r} is neither 0 nor 1")
    return row[column] == "1"


def read_report(path):
    if not os.path.isfile(path):
        raise ProofError(f"{path}: no report; run make res first")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [column for column in NEEDED if column not in (reader.fieldnames or [])]
        if missing:
            raise ProofError(f"{path}: no column {', '.join(missing)}")
        rows = []
        for line, row in enumerate(reader, 2):
            if None in row or any(value is None for value in row.values()):
                raise ProofError(f"{path} line {line}: wrong number of fields")
            entry = {"case": row["case"], "straight": flag(row, "straight", line), "note": row["note"]}
            for key, column in METHODS.items():
                entry[key] = None if row[column] == "" else number(row, column, line)
            own = [part for part in row["note"].split("; ") if part and not part.startswith(kitlvs.NOTE_PREFIX)]
            if any(entry[key] is None for key in METHODS) and not own:
                raise ProofError(f"{path} line {line}: a number is missing and the note gives no reason")
            kit = [part for part in row["note"].split("; ") if part.startswith(kitlvs.NOTE_PREFIX)]
            entry["kit_note"] = "; ".join(kit)
            entry["schematic"] = (None if row["schematic_squares"] == ""
                                  else number(row, "schematic_squares", line))
            rows.append(entry)
    if not rows:
        raise ProofError(f"{path}: no bodies")
    names = [row["case"] for row in rows]
    if len(names) != len(set(names)):
        raise ProofError(f"{path}: a case appears twice")
    return rows


def read_misses(path, what="misses list"):
    if not os.path.isfile(path):
        raise ProofError(f"{path}: no {what}")
    misses = {}
    with open(path) as handle:
        for line, text in enumerate(handle, 1):
            text = text.split("#", 1)[0].strip()
            if not text:
                continue
            case, _, reason = text.partition(" ")
            if not reason.strip():
                raise ProofError(f"{path}:{line}: {case} has no reason")
            if case in misses:
                raise ProofError(f"{path}:{line}: {case} listed twice")
            misses[case] = reason.strip()
    return misses


def judge(row):
    """("ok", "miss" or "fail", words) for one body; a straight bar without a number fails outright."""
    empty = [key for key in METHODS if row[key] is None]
    if empty:
        words = f"no {', '.join(empty)} number ({row['note']})"
        return ("fail" if row["straight"] else "miss"), words
    fd = row["fd"]
    if fd <= 0:
        return "miss", f"solver gives {fd:g} squares"
    if row["straight"]:
        worst = max(abs(row["kl"] - fd), abs(row["sq"] - fd), abs(row["kl"] - row["sq"])) / fd
        state = "ok" if worst <= STRAIGHT_AGREEMENT else "miss"
        return state, f"straight, largest spread {100 * worst:.3f}% (limit {100 * STRAIGHT_AGREEMENT:g}%)"
    tolerance = row["fd_err"] + MARGIN * fd
    off = row["sq"] - fd
    state = "ok" if abs(off) <= tolerance else "miss"
    words = (f"not straight, squares count {100 * off / fd:+.3f}% from the solver "
             f"(limit {100 * tolerance / fd:.3f}%)")
    return state, words


def judge_schematic(row):
    """On a kit PCell, the solver against the PCell's own parameters through the kit model."""
    fd, schematic = row["fd"], row["schematic"]
    tolerance = row["fd_err"] + MARGIN * fd
    off = schematic - fd
    state = "ok" if abs(off) <= tolerance else "miss"
    return state, (f"schematic value {100 * off / fd:+.3f}% from the solver (limit {100 * tolerance / fd:.3f}%)")


def prove(rows, misses):
    """Printed lines and the failures; an empty failure list passes."""
    lines, failures = [], []
    cases = {row["case"] for row in rows}
    for row in sorted(rows, key=lambda row: row["case"]):
        state, words = judge(row)
        if state != "fail" and row["schematic"] is not None and row["fd"] is not None:
            other, more = judge_schematic(row)
            words += f"; {more}"
            if other == "miss":
                state = "miss"
        listed = row["case"] in misses
        if state == "fail":
            failures.append(f"straight bar without a number: {row['case']}, {words}")
            lines.append(f"FAIL   {row['case']:<24} {words}")
        elif state == "ok" and listed:
            failures.append(f"listed miss no longer misses: {row['case']}, {words}")
            lines.append(f"FIXED  {row['case']:<24} {words}")
        elif state == "ok":
            lines.append(f"ok     {row['case']:<24} {words}")
        elif listed:
            lines.append(f"miss   {row['case']:<24} {words} (listed: {misses[row['case']]})")
        else:
            failures.append(f"new miss: {row['case']}, {words}")
            lines.append(f"MISS   {row['case']:<24} {words} (new)")
    for case in sorted(set(misses) - cases):
        failures.append(f"listed miss {case} is not in the report")
    return lines, failures


def compare_kit_notes(rows, expected):
    """Printed lines and failures for the kit LVS notes against the committed list."""
    lines, failures = [], []
    found = {row["case"]: row["kit_note"] for row in rows if row["kit_note"]}
    for case in sorted(set(found) | set(expected)):
        if case not in expected:
            failures.append(f"new kit LVS note: {case}, {found[case]}")
            lines.append(f"NEW    {case:<24} {found[case]}")
        elif case not in found:
            failures.append(f"listed kit LVS note vanished: {case}, {expected[case]}")
            lines.append(f"GONE   {case:<24} {expected[case]}")
        elif found[case] != expected[case]:
            failures.append(f"kit LVS note of {case} changed: {expected[case]!r} became {found[case]!r}")
            lines.append(f"CHANGED {case:<23} {found[case]}")
        else:
            lines.append(f"note   {case:<24} {found[case]}")
    return lines, failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ebterm.res.proof")
    parser.add_argument("report", help="build/res/report.csv")
    parser.add_argument("--misses", required=True, help="tests/cases/misses.txt")
    parser.add_argument("--kit-notes", required=True, help="tests/cases/kitlvs_notes.txt")
    args = parser.parse_args(argv)
    try:
        rows = read_report(args.report)
        misses = read_misses(args.misses)
        kit_notes = read_misses(args.kit_notes, "kit LVS notes list")
    except (ProofError, OSError) as error:
        print(f"res-proof: {error}", file=sys.stderr)
        return 1
    lines, failures = prove(rows, misses)
    kit_lines, kit_failures = compare_kit_notes(rows, kit_notes)
    lines += kit_lines
    failures += kit_failures
    for line in lines:
        print(line)
    listed = sum(1 for row in rows if row["case"] in misses)
    print(f"res-proof: {len(rows)} bodies, {listed} listed misses, {len(kit_notes)} listed kit LVS notes, "
          f"{len(failures)} failures")
    for failure in failures:
        print(f"res-proof: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
