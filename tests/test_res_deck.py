"""Resistor deck tests."""

import copy
import glob
import os
import random
import re
from concurrent.futures import ThreadPoolExecutor

import klayout.db as db
import pytest

from ebterm.res import deck, shapes
from ebterm.res.deck import DeckError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
PLACE = r"\(-?\d+(\.\d+)?, -?\d+(\.\d+)?\)"

ERROR_CASES = ("no_extblock", "no_body", "one_contact", "three_contacts")

# a 90 degree corner square counts as this many squares in a hand count
CORNER_SQUARES = 0.56


def case_file(name):
    for folder in (CASES, os.path.join(CASES, "errors")):
        path = os.path.join(folder, name + ".shape")
        if os.path.isfile(path):
            return shapes.read(path)
    raise FileNotFoundError(f"no shape file for case {name}")


def moved(shape, dx, dy):
    shape = copy.deepcopy(shape)
    shape.body = [(x + dx, y + dy) for x, y in shape.body]
    shape.contacts = {label: [(x + dx, y + dy) for x, y in points] for label, points in shape.contacts.items()}
    return shape


def bbox(points):
    xs = [x for x, _ in points]
    ys = [y for _, y in points]
    return min(xs), min(ys), max(xs), max(ys)


def bar_files():
    return sorted(glob.glob(os.path.join(CASES, "bar_*.shape")))


def bar_row():
    """Every bar case side by side, rppd in one row and rsil in the next."""
    bars = [shapes.read(path) for path in bar_files()]
    placed = []
    for row, kind in enumerate(("rppd", "rsil")):
        for column, shape in enumerate(bar for bar in bars if bar.kind == kind):
            placed.append(moved(shape, 10.0 * column, 150.0 * row))
    return placed


def short_contact():
    """Contact B lifted 0.01 um off the body end."""
    shape = case_file("bar_rppd_w1_sq3")
    shape.contacts["B"] = [(x, y + 0.01) for x, y in shape.contacts["B"]]
    return shape


def corner_contact():
    """Contact B moved aside so that it meets the body at one corner point."""
    shape = case_file("bar_rppd_w1_sq3")
    shape.contacts["B"] = [(x + 1.0, y) for x, y in shape.contacts["B"]]
    return shape


def odd_grid_bar():
    """A 1.001 by 3.001 um bar, so that its centre is off the 1 nm grid."""
    def stretched(points):
        return [(1.001 if x == 1 else x, y + 0.001 if y >= 3 else y) for x, y in points]

    shape = case_file("bar_rppd_w1_sq3")
    shape.body = stretched(shape.body)
    shape.contacts = {label: stretched(points) for label, points in shape.contacts.items()}
    return shape


def holed_bar():
    """A 3 by 10 um bar with a 1 by 4 um slot in its middle."""
    shape = case_file("bar_rppd_w1_sq3")
    shape.body = [(0, 0), (3, 0), (3, 10), (0, 10), (0, 0), (1, 3), (1, 7), (2, 7), (2, 3), (1, 3), (0, 0)]
    shape.contacts = {"A": [(0, -0.43), (3, -0.43), (3, 0), (0, 0)], "B": [(0, 10), (3, 10), (3, 10.43), (0, 10.43)]}
    return shape


def layouts():
    return {
        "bars": bar_row(),
        "rterm_halves": [case_file("rterm_s_half_lower"), case_file("rterm_s_half_upper")],
        "l_short_rppd": [case_file("l_short_rppd")],
        "rhigh_bar": [case_file("rhigh_bar")],
        "short_contact": [short_contact()],
        "corner_contact": [corner_contact()],
        "odd_grid": [odd_grid_bar()],
        "holed": [holed_bar()],
        **{name: [case_file(name)] for name in ERROR_CASES},
    }


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Every layout extracted once, in parallel; each entry holds the result or the exception."""
    folder = tmp_path_factory.mktemp("res_deck")
    paths = {name: shapes.to_gds(drawn, str(folder / f"{name}.gds")) for name, drawn in layouts().items()}

    # write random bytes as a GDS
    garbled = folder / "garbled.gds"
    garbled.write_bytes(random.Random(13).randbytes(4096))
    paths["garbled"] = str(garbled)

    def run(name):
        try:
            return deck.extract(paths[name], str(folder / "work"))
        except Exception as error:
            return error

    print(f"\nres deck: extracting {len(paths)} layouts")
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 2) as pool:
        outcomes = dict(zip(paths, pool.map(run, paths)))
    for name, outcome in outcomes.items():
        print(f"res deck: {name}: {type(outcome).__name__}")
    return outcomes


def result(runs, name):
    outcome = runs[name]
    if isinstance(outcome, Exception):
        raise outcome
    return outcome


def test_bars_give_width_and_squares(runs):
    extraction = result(runs, "bars")
    expected = {bbox(shape.body): shape for shape in bar_row()}
    assert len(extraction.bodies) == len(expected) == len(bar_files())
    for body in extraction.bodies:
        box = bbox(body.polygon)
        assert box in expected, f"body {body.index} at {box} is no bar"
        shape = expected.pop(box)
        width, length = box[2] - box[0], box[3] - box[1]
        squares = length / width
        print(f"res deck: {shape.name}: W {body.w_um} L {body.l_um} L/W {body.l_um / body.w_um:.4f} "
              f"hand {squares:.4f}")
        assert body.kind == shape.kind
        assert body.w_um == pytest.approx(width, abs=1e-4)
        assert body.l_um / body.w_um == pytest.approx(squares, rel=0.01)
    assert not expected


def test_two_bodies_keep_their_places(runs):
    extraction = result(runs, "rterm_halves")
    lower, upper = case_file("rterm_s_half_lower"), case_file("rterm_s_half_upper")
    assert [bbox(body.polygon) for body in extraction.bodies] == [bbox(lower.body), bbox(upper.body)]
    for body, shape in zip(extraction.bodies, (lower, upper)):
        left, bottom, right, top = bbox(shape.body)
        print(f"res deck: body {body.index} at {bbox(body.polygon)}: W {body.w_um} L {body.l_um}")
        assert (body.w_um, body.l_um) == pytest.approx((right - left, top - bottom), abs=1e-4)
        assert body.contacts == [[((left, bottom), (right, bottom))], [((left, top), (right, top))]]


def test_bar_off_grid_centre(runs):
    body, = result(runs, "odd_grid").bodies
    print(f"res deck: odd grid bar: W {body.w_um} L {body.l_um}")
    assert (body.w_um, body.l_um) == pytest.approx((1.001, 3.001), abs=1e-4)


def test_l_shape_differs_from_hand_count(runs):
    body, = result(runs, "l_short_rppd").bodies
    shape = case_file("l_short_rppd")
    left, bottom, right, top = bbox(shape.body)
    inner_x, inner_y = next((x, y) for x, y in shape.body if x not in (left, right) and y not in (bottom, top))
    width = inner_x - left
    hand = (right - inner_x) / width + (top - inner_y) / width + CORNER_SQUARES
    squares = body.l_um / body.w_um
    print(f"res deck: l_short_rppd: W {body.w_um} L {body.l_um} L/W {squares:.4f}, hand count {hand:.4f}")
    assert body.w_um == pytest.approx(width, abs=1e-4)
    assert abs(squares - hand) / hand > 0.01


def test_rhigh_is_out_of_scope(runs):
    extraction = result(runs, "rhigh_bar")
    print(f"res deck: rhigh_bar: {extraction.rhigh}")
    assert extraction.bodies == []
    assert extraction.rhigh == [bbox(case_file("rhigh_bar").body)]


@pytest.mark.parametrize("name, kind, words", [
    ("no_extblock", "PolyRes", "not covered by EXTBlock"),
    ("no_body", "PolyRes", "forms no rppd, rsil or rhigh body"),
    ("one_contact", "rppd", "has 1 contact"),
    ("three_contacts", "rppd", "has 3 contact"),
    ("short_contact", "rppd", "has 1 contact"),
    ("corner_contact", "rppd", "has 1 contact"),
])
def test_problem_keeps_its_place(runs, name, kind, words):
    # the place is in the box only, so that a message never names it twice
    extraction = result(runs, name)
    problem, = extraction.problems
    print(f"res deck: {name}: {problem}")
    assert extraction.bodies == []
    assert problem.kind == kind
    assert not re.search(PLACE, problem.message)
    assert words in problem.message
    assert problem.box == pytest.approx(bbox(layouts()[name][0].body), abs=1e-4)


def test_top_cell_is_reported(runs):
    assert result(runs, "l_short_rppd").top == "RES"


def test_hole_is_counted(runs):
    body, = result(runs, "holed").bodies
    print(f"res deck: holed bar: {body.holes} hole(s)")
    assert body.holes == 1
    assert result(runs, "l_short_rppd").bodies[0].holes == 0


def test_garbled_gds(runs):
    with pytest.raises(DeckError, match="not a readable GDS"):
        result(runs, "garbled")


def test_missing_gds(tmp_path):
    missing = str(tmp_path / "nothing.gds")
    with pytest.raises(DeckError, match=re.escape(missing)):
        deck.extract(missing, str(tmp_path))


def test_klayout_missing(tmp_path, monkeypatch):
    gds = shapes.to_gds(case_file("bar_rppd_w1_sq1"), str(tmp_path / "bar.gds"))
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(DeckError, match="klayout is not on PATH"):
        deck.extract(gds, str(tmp_path))


GOOD_REPORT = """top\tRES
body\t1\trppd\t1\t3\t0,0 0,3 1,3 1,0\t0
contact\t1\t0,0,1,0
contact\t1\t0,3,1,3
rhigh\t5,0,6,3
problem\trsil\t8,0,9,3\thas 1 contact(s), needs 2
end\t1
"""


def test_parser_reads_a_report():
    extraction = deck.parse_report(GOOD_REPORT)
    body, = extraction.bodies
    assert (body.index, body.kind, body.w_um, body.l_um) == (1, "rppd", 1.0, 3.0)
    assert body.polygon == [(0, 0), (0, 3), (1, 3), (1, 0)]
    assert body.contacts == [[((0, 0), (1, 0))], [((0, 3), (1, 3))]]
    assert extraction.rhigh == [(5, 0, 6, 3)]
    assert extraction.top == "RES"
    problem, = extraction.problems
    assert (problem.kind, problem.box) == ("rsil", (8, 0, 9, 3))


@pytest.mark.parametrize("text, words", [
    (GOOD_REPORT.replace("contact\t1\t0,3,1,3", "contact\t1\t0,3;1,3"), "report line 4"),
    (GOOD_REPORT.replace("top\tRES\n", ""), "does not start with the top cell"),
    (GOOD_REPORT.replace("1,0\t0\n", "1,0\n"), "cannot read"),
    (GOOD_REPORT.replace("1,0\t0\n", "1,0\tnone\n"), "not a whole number"),
    (GOOD_REPORT.replace("problem\trsil", "problem\trhigh"), "unknown kind"),
    (GOOD_REPORT.replace("\thas 1 contact(s), needs 2", "\t"), "cannot read"),
    ("", "report is empty"),
    (GOOD_REPORT.replace("rhigh", "rhi gh"), "cannot read"),
    (GOOD_REPORT.replace("end\t1\n", ""), "no end line"),
    (GOOD_REPORT.replace("end\t1", "end\t2"), "ends with 2 bodies"),
    (GOOD_REPORT + "body\t2\trppd\t1\t3\t0,0 0,3 1,3\t0\n", "after the end line"),
    (GOOD_REPORT.replace("contact\t1\t0,3,1,3\n", ""), "1 contact"),
    (GOOD_REPORT.replace("end", "error\tone_contact body at (0.5, 1.5) has 1 contact(s), needs 2\nend"),
     "at (0.5, 1.5) has 1 contact"),
])
def test_parser_rejects(text, words):
    with pytest.raises(DeckError, match=re.escape(words)):
        deck.parse_report(text)


def test_cells_to_read(tmp_path):
    layout = shapes.to_layout([case_file("bar_rppd_w1_sq1")], "WITH_BODY")
    layout.create_cell("EMPTY").shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
    gds = str(tmp_path / "two.gds")
    layout.write(gds)
    assert deck.cells_to_read(gds) == ["WITH_BODY"]
    assert deck.cells_to_read(gds, ["EMPTY"]) == []
    with pytest.raises(DeckError, match="no cell named NONE"):
        deck.cells_to_read(gds, ["WITH_BODY", "NONE"])
    with pytest.raises(DeckError, match="2 top cells"):
        deck.extract(gds, str(tmp_path / "work"))
    assert deck.extract(gds, str(tmp_path / "work"), "WITH_BODY").top == "WITH_BODY"
