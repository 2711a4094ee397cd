"""Resistor body extraction with KLayout."""

import os
import shutil
import subprocess
from dataclasses import dataclass, field

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
DECK = os.path.join(ROOT, "decks", "res_extract.lylvs")
KINDS = ("rppd", "rsil")
POLYRES = (128, 0)

# A hung klayout is stopped after this many seconds
GUARD_SECONDS = 300


class DeckError(RuntimeError):
    pass


@dataclass
class Body:
    index: int
    kind: str
    w_um: float
    l_um: float
    polygon: list
    contacts: list = field(default_factory=list)
    holes: int = 0


@dataclass
class Problem:
    kind: str
    box: tuple
    message: str


@dataclass
class Extraction:
    top: str = ""
    bodies: list = field(default_factory=list)
    rhigh: list = field(default_factory=list)
    problems: list = field(default_factory=list)


def numbers(text, count, where):
    words = text.split(",")
    if len(words) != count:
        raise DeckError(f"{where}: expected {count} numbers in {text!r}")
    try:
        return tuple(float(word) for word in words)
    except ValueError:
        raise DeckError(f"{where}: {text!r} is not a list of numbers") from None


def polygon_from(text, where):
    points = [numbers(word, 2, where) for word in text.split(" ")]
    if len(points) < 3:
        raise DeckError(f"{where}: a body needs at least three points")
    return points


def edges_from(text, where):
    edges = []
    for word in text.split(" "):
        x1, y1, x2, y2 = numbers(word, 4, where)
        edges.append(((x1, y1), (x2, y2)))
    return edges


def parse_report(text):
    """Read a deck report; any line out of place raises DeckError."""
    extraction = Extraction()
    errors = []
    end_count = None

    # read records
    top = None
    for number, line in enumerate(text.splitlines(), 1):
        where = f"report line {number}"
        if end_count is not None:
            raise DeckError(f"{where}: {line!r} after the end line")
        fields = line.split("\t")
        key = fields[0]
        if number == 1:
            if key != "top" or len(fields) != 2 or not fields[1]:
                raise DeckError(f"{where}: the report does not start with the top cell")
            top = fields[1]
        elif key == "body" and len(fields) == 7:
            index = int_field(fields[1], where)
            if index != len(extraction.bodies) + 1:
                raise DeckError(f"{where}: body {index} out of order")
            if fields[2] not in KINDS:
                raise DeckError(f"{where}: unknown kind {fields[2]!r}")
            width, length = (float_field(value, where) for value in fields[3:5])
            holes = int_field(fields[6], where)
            extraction.bodies.append(Body(index, fields[2], width, length, polygon_from(fields[5], where),
                                          holes=holes))
        elif key == "contact" and len(fields) == 3:
            index = int_field(fields[1], where)
            if not extraction.bodies or index != extraction.bodies[-1].index:
                raise DeckError(f"{where}: contact of body {index} does not follow that body")
            if len(extraction.bodies[-1].contacts) == 2:
                raise DeckError(f"{where}: body {index} has a third contact")
            extraction.bodies[-1].contacts.append(edges_from(fields[2], where))
        elif key == "rhigh" and len(fields) == 2:
            extraction.rhigh.append(numbers(fields[1], 4, where))
        elif key == "problem" and len(fields) == 4 and fields[3]:
            if fields[1] not in KINDS + ("PolyRes",):
                raise DeckError(f"{where}: unknown kind {fields[1]!r}")
            extraction.problems.append(Problem(fields[1], numbers(fields[2], 4, where), fields[3]))
        elif key == "error" and len(fields) == 2 and fields[1]:
            errors.append(fields[1])
        elif key == "end" and len(fields) == 2:
            end_count = int_field(fields[1], where)
        else:
            raise DeckError(f"{where}: cannot read {line!r}")

    # check completeness
    if top is None:
        raise DeckError("report is empty")
    extraction.top = top
    if end_count is None:
        raise DeckError("report has no end line, so it was cut short")
    if end_count != len(extraction.bodies):
        raise DeckError(f"report ends with {end_count} bodies but holds {len(extraction.bodies)}")
    for body in extraction.bodies:
        if len(body.contacts) != 2:
            raise DeckError(f"report gives body {body.index} {len(body.contacts)} contact(s), needs 2")
    if errors:
        raise DeckError("resistor deck: " + "; ".join(errors))
    return extraction


def int_field(text, where):
    try:
        return int(text)
    except ValueError:
        raise DeckError(f"{where}: {text!r} is not a whole number") from None


def float_field(text, where):
    try:
        return float(text)
    except ValueError:
        raise DeckError(f"{where}: {text!r} is not a number") from None


def read_layout(gds_path):
    """The layout of one GDS; a garbled file gets a plain message."""
    if not os.path.isfile(gds_path):
        raise DeckError(f"{gds_path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(gds_path)
    except RuntimeError as error:
        raise DeckError(f"{gds_path}: not a readable GDS or OASIS layout ({str(error).splitlines()[0]})") from None
    return layout


def cells_to_read(gds_path, names=None):
    """Cells to run the deck on: every top cell, or the named cells, each only if it holds PolyRes."""
    layout = read_layout(gds_path)
    if names:
        missing = [name for name in names if not layout.has_cell(name)]
        if missing:
            raise DeckError(f"{gds_path}: no cell named {', '.join(missing)}")
        chosen = list(dict.fromkeys(names))
    else:
        chosen = [cell.name for cell in layout.top_cells()]
        if not chosen:
            raise DeckError(f"{gds_path}: no top cell")

    # a cell without PolyRes under it can hold no resistor body
    polyres = layout.find_layer(*POLYRES)
    if polyres is None:
        return []
    return [name for name in chosen if not layout.cell(name).begin_shapes_rec(polyres).at_end()]


def extract(gds_path, workdir, top=None):
    """Run the deck on one cell of a GDS (its only top cell by default) and return its bodies."""
    if not os.path.isfile(gds_path):
        raise DeckError(f"{gds_path}: no such GDS file")
    klayout = shutil.which("klayout")
    if klayout is None:
        raise DeckError("klayout is not on PATH, so the resistor deck cannot run")
    if not os.path.isfile(DECK):
        raise DeckError(f"{DECK}: deck is missing")

    # name the cell, so that the deck never picks one itself
    layout = read_layout(gds_path)
    if top is None:
        tops = [cell.name for cell in layout.top_cells()]
        if len(tops) != 1:
            raise DeckError(f"{gds_path}: {len(tops)} top cells ({', '.join(tops) or 'none'}), name one")
        top = tops[0]
    elif not layout.has_cell(top):
        raise DeckError(f"{gds_path}: no cell named {top}")

    # remove a stale report before the run
    os.makedirs(workdir, exist_ok=True)
    stem = os.path.splitext(os.path.basename(gds_path))[0]
    report = os.path.join(workdir, f"{stem}.{top}.res.tsv")
    if os.path.exists(report):
        os.remove(report)

    # run klayout in batch mode
    command = [klayout, "-b", "-r", DECK, "-rd", f"input={os.path.abspath(gds_path)}", "-rd", f"top={top}",
               "-rd", f"report={os.path.abspath(report)}"]
    try:
        run = subprocess.run(command, capture_output=True, text=True, timeout=GUARD_SECONDS)
    except subprocess.TimeoutExpired:
        raise DeckError(f"klayout ran longer than {GUARD_SECONDS} s on {gds_path}") from None
    if run.returncode != 0:
        output = (run.stderr.strip() or run.stdout.strip()).splitlines()[-5:]
        raise DeckError(f"klayout stopped with exit code {run.returncode} on {gds_path}: " + " | ".join(output))
    if not os.path.isfile(report):
        raise DeckError(f"klayout wrote no report for {gds_path}")

    # read the report
    with open(report) as handle:
        text = handle.read()
    try:
        extraction = parse_report(text)
    except DeckError as error:
        raise DeckError(f"{gds_path}: {error}") from None
    if extraction.top != top:
        raise DeckError(f"{gds_path}: the deck read cell {extraction.top}, not {top}")
    return extraction
