import copy
import csv
import os
import tempfile

import klayout.db as db

import pytest

from ebterm.res import cli, kitlvs, pcells, report, shapes

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name + ".shape")


@pytest.fixture(scope="module")
def rows(tmp_path_factory):
    build = tmp_path_factory.mktemp("res")
    names = ["bar_rppd_w1_sq3", "bar_rsil_w4_sq0p125", "l_short_rppd", "rterm_s_half_lower"]
    print(f"report over {len(names)} cases")
    found = report.run_cases([case(name) for name in names], str(build), 2)
    return {row["case"]: row for row in found}


def test_straight_bars_agree_with_hand_calculation(rows):
    for name, width, length in (("bar_rppd_w1_sq3", 1.0, 3.0), ("bar_rsil_w4_sq0p125", 4.0, 0.5)):
        row = rows[name]
        assert row["kl_squares"] == pytest.approx(length / width, rel=0.01)
        assert row["sq_squares"] == pytest.approx(length / width, rel=0.01)
        assert row["kl_squares"] == pytest.approx(row["sq_squares"], rel=0.01)


def test_bar_ohms_by_hand(rows):
    row = rows["bar_rppd_w1_sq3"]
    assert row["ohm_tt"] == pytest.approx(3 * 260.0)
    assert row["ohm_ss"] == pytest.approx(3 * 286.0)
    assert row["end_ohm"] == pytest.approx(2 * 35.0)
    rsil = rows["bar_rsil_w4_sq0p125"]
    assert rsil["ohm_tt"] == pytest.approx(0.125 * 7.0)
    assert rsil["end_ohm"] == pytest.approx(2 * 4.5 / 4)


def test_l_corner_is_half_a_square(rows):
    row = rows["l_short_rppd"]
    assert row["corners"] == 1
    assert row["sq_squares"] == pytest.approx(2.5)
    assert row["magic_squares"] == pytest.approx(3.0)
    assert row["kit_squares"] == pytest.approx(2 + 1 / 1.85)
    assert row["kit_leff_um"] == pytest.approx(2 + 1 / 1.85)


def test_termination_half_ends_below_fifteen_percent(rows):
    row = rows["rterm_s_half_lower"]
    assert row["sq_squares"] == pytest.approx(2.0 / 12.0)
    assert row["end_ohm"] / row["total_tt_ohm"] < 0.15


def test_csv_has_every_column(rows, tmp_path):
    path = tmp_path / "report.csv"
    report.write_csv(list(rows.values()), str(path))
    with open(path) as handle:
        read = list(csv.DictReader(handle))
    assert list(read[0].keys()) == report.COLUMNS
    assert "fd_seconds" not in report.COLUMNS
    assert len(read) == len(rows)


@pytest.mark.parametrize("name", ["no_extblock", "no_body", "one_contact", "three_contacts"])
def test_error_case_keeps_a_row_with_its_place(name, tmp_path):
    found = report.run_cases([os.path.join(CASES, "errors", name + ".shape")], str(tmp_path), 1)
    row, = found
    print(f"{name}: {row['note']}")
    assert row["case"] == name
    assert row["note"] and row["x_um"] != "" and row["y_um"] != ""
    assert f"({row['x_um']:g}, {row['y_um']:g})" not in row["note"]
    assert row["kl_squares"] == row["sq_squares"] == row["fd_squares"] == ""


def test_garbled_shape_file_fails_the_run(tmp_path):
    path = tmp_path / "garbled.shape"
    path.write_text("name garbled\nkind rppd\nbody 0 0 1 0 one 3 0 3\n")
    with pytest.raises(report.ReportError):
        report.run_cases([str(path)], str(tmp_path / "build"), 1)


def test_no_cases_fails(tmp_path):
    with pytest.raises(report.ReportError):
        report.run_cases([], str(tmp_path), 1)


def test_missing_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    with pytest.raises(report.ReportError):
        report.sheet_resistances()


def test_cli_reads_a_gds_with_two_bodies(tmp_path, capsys):
    halves = [shapes.read(case("rterm_s_half_lower")), shapes.read(case("rterm_s_half_upper"))]
    gds = shapes.to_gds(halves, str(tmp_path / "halves.gds"))
    assert cli.main([gds, "-o", str(tmp_path / "halves.csv"), "--workdir", str(tmp_path / "work")]) == 0
    with open(tmp_path / "halves.csv") as handle:
        read = list(csv.DictReader(handle))
    assert [(row["case"], row["cell"]) for row in read] == [("halves", "RES")] * 2
    places = [value for row in read for value in (float(row["x_um"]), float(row["y_um"]))]
    expected = sorted(((left + right) / 2, (bottom + top) / 2)
                      for left, bottom, right, top in (box(half.body) for half in halves))
    assert places == pytest.approx([value for place in sorted(expected, key=lambda place: place[::-1])
                                    for value in place])
    assert "halves" in capsys.readouterr().out


def box(points):
    xs = [x for x, _ in points]
    ys = [y for _, y in points]
    return min(xs), min(ys), max(xs), max(ys)


def moved(shape, dx):
    shape = copy.deepcopy(shape)
    shape.body = [(x + dx, y) for x, y in shape.body]
    shape.contacts = {label: [(x + dx, y) for x, y in points] for label, points in shape.contacts.items()}
    return shape


def wrapped_bar():
    """A bar whose contact A wraps round its lower left corner, which the count refuses."""
    return shapes.Shape("wrapped", "rppd", [(0, 0), (5, 0), (5, 1), (0, 1)],
                        {"A": [(-0.43, -0.43), (1, -0.43), (1, 0), (0, 0), (0, 1), (-0.43, 1)],
                         "B": [(5, 0), (5.43, 0), (5.43, 1), (5, 1)]})


def test_body_the_count_refuses_keeps_both_rows(tmp_path, capsys):
    ordinary = shapes.read(case("bar_rppd_w1_sq3"))
    gds = shapes.to_gds([ordinary, moved(wrapped_bar(), 10)], str(tmp_path / "two.gds"))
    status = cli.main([gds, "-o", str(tmp_path / "two.csv"), "--workdir", str(tmp_path / "work")])
    printed = capsys.readouterr()
    print(printed.out, printed.err)
    assert status == 1
    with open(tmp_path / "two.csv") as handle:
        read = {row["x_um"]: row for row in csv.DictReader(handle)}
    assert set(read) == {"0.5", "12.5"}
    assert float(read["0.5"]["sq_squares"]) == pytest.approx(3.0) and read["0.5"]["note"] == ""
    refused = read["12.5"]
    assert refused["sq_squares"] == "" and "squares count" in refused["note"]
    assert float(refused["kl_squares"]) > 0 and float(refused["fd_squares"]) > 0
    assert "rppd body at (12.5, 0.5)" in printed.err


def test_drawing_order_gives_the_same_report(tmp_path):
    first = shapes.read(case("l_short_rppd"))
    second = moved(shapes.read(case("bar_rsil_w1_sq3")), 20)
    texts = []
    for name, drawn in (("ab", [first, second]), ("ba", [second, first])):
        gds = shapes.to_gds(drawn, str(tmp_path / name / "both.gds"))
        assert cli.main([gds, "-o", str(tmp_path / name / "both.csv"), "--workdir", str(tmp_path / name / "work")]) == 0
        texts.append((tmp_path / name / "both.csv").read_text())
    assert texts[0] == texts[1]
    assert texts[0].count("\n") == 3


def test_cli_fails_on_garbled_gds(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(bytes(range(256)) * 8)
    assert cli.main([str(garbled), "--workdir", str(tmp_path / "work")]) == 1
    assert "not a readable GDS" in capsys.readouterr().err


def test_cli_fails_on_missing_gds(tmp_path, capsys):
    assert cli.main([str(tmp_path / "none.gds")]) == 1
    assert "no such file" in capsys.readouterr().err


def test_cli_fails_on_error_case(tmp_path):
    gds = shapes.to_gds(shapes.read(os.path.join(CASES, "errors", "one_contact.shape")), str(tmp_path / "one.gds"))
    assert cli.main([gds, "--workdir", str(tmp_path / "work")]) == 1


def test_rhigh_body_gets_a_row_out_of_scope(tmp_path, capsys):
    rhigh = moved(shapes.read(os.path.join(CASES, "errors", "rhigh_bar.shape")), 10)
    gds = shapes.to_gds([shapes.read(case("bar_rppd_w1_sq3")), rhigh], str(tmp_path / "mixed.gds"))
    assert cli.main([gds, "-o", str(tmp_path / "mixed.csv")]) == 0
    with open(tmp_path / "mixed.csv") as handle:
        read = {row["kind"]: row for row in csv.DictReader(handle)}
    assert set(read) == {"rppd", "rhigh"}
    assert read["rhigh"]["note"] == "out of scope"
    assert (float(read["rhigh"]["x_um"]), float(read["rhigh"]["y_um"])) == (10.5, 1.5)
    assert read["rhigh"]["sq_squares"] == ""


@pytest.mark.parametrize("drawn", ["rhigh_only", "no_resistor"])
def test_layout_without_rppd_or_rsil_fails_alike(tmp_path, capsys, drawn):
    gds = str(tmp_path / f"{drawn}.gds")
    if drawn == "rhigh_only":
        shapes.to_gds([shapes.read(os.path.join(CASES, "errors", "rhigh_bar.shape"))], gds)
    else:
        layout = db.Layout()
        top = layout.create_cell("EMPTY")
        top.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
        layout.write(gds)
    assert cli.main([gds, "-o", str(tmp_path / "out.csv")]) == 1
    assert f"{gds}: no rppd or rsil body" in capsys.readouterr().err
    assert not (tmp_path / "out.csv").exists()


# keep the input

@pytest.mark.parametrize("through_link", [False, True], ids=["same_path", "link"])
def test_output_on_the_input_is_refused(tmp_path, capsys, through_link):
    gds = shapes.to_gds([shapes.read(case("bar_rppd_w1_sq1"))], str(tmp_path / "bar.gds"))
    before = open(gds, "rb").read()
    output = gds
    if through_link:
        output = str(tmp_path / "report.csv")
        os.symlink(gds, output)
    assert cli.main([gds, "-o", output]) == 1
    assert "is the input layout" in capsys.readouterr().err
    assert open(gds, "rb").read() == before


def test_stopped_write_leaves_no_half_report(tmp_path):
    target = tmp_path / "report.csv"
    target.write_text("old report\n")
    broken = [{column: 1.0 for column in report.COLUMNS}, {"case": "no other column"}]
    with pytest.raises(KeyError):
        report.write_csv(broken, str(target))
    assert target.read_text() == "old report\n"
    assert os.listdir(tmp_path) == ["report.csv"]


# every top cell

def two_top_cells(path, names=("LEFT", "RIGHT")):
    """One GDS with a top cell for each of two bodies."""
    layout = db.Layout()
    layout.dbu = shapes.DBU
    for name, drawn in zip(names, (shapes.read(case("bar_rppd_w1_sq3")), shapes.read(case("l_short_rsil")))):
        source = shapes.to_layout([drawn], name)
        layout.create_cell(name).copy_tree(source.top_cell())
    layout.write(path)
    return path


def test_every_top_cell_is_read(tmp_path):
    gds = two_top_cells(str(tmp_path / "two_tops.gds"))
    assert cli.main([gds, "-o", str(tmp_path / "both.csv")]) == 0
    with open(tmp_path / "both.csv") as handle:
        read = {row["cell"]: row for row in csv.DictReader(handle)}
    assert set(read) == {"LEFT", "RIGHT"}
    assert (read["LEFT"]["kind"], float(read["LEFT"]["sq_squares"])) == ("rppd", pytest.approx(3.0))
    assert (read["RIGHT"]["kind"], float(read["RIGHT"]["sq_squares"])) == ("rsil", pytest.approx(2.5))
    assert read["LEFT"]["kitlvs_squares"] != "" and read["RIGHT"]["kitlvs_b"] != ""


def test_top_option_limits_the_run(tmp_path, capsys):
    gds = two_top_cells(str(tmp_path / "two_tops.gds"))
    assert cli.main([gds, "--top", "RIGHT", "-o", str(tmp_path / "right.csv")]) == 0
    with open(tmp_path / "right.csv") as handle:
        assert [row["cell"] for row in csv.DictReader(handle)] == ["RIGHT"]
    assert cli.main([gds, "--top", "RIGHT", "--top", "MIDDLE"]) == 1
    assert "no cell named MIDDLE" in capsys.readouterr().err


# no leftovers

@pytest.mark.parametrize("outcome", ["report", "refusal", "error_case"])
def test_temporary_folder_is_removed(tmp_path, monkeypatch, outcome):
    scratch = tmp_path / "scratch"
    scratch.mkdir()
    monkeypatch.setenv("TMPDIR", str(scratch))
    monkeypatch.setattr(tempfile, "tempdir", str(scratch))
    gds = shapes.to_gds([shapes.read(case("bar_rppd_w1_sq1"))], str(tmp_path / "bar.gds"))
    if outcome == "report":
        assert cli.main([gds, "-o", str(tmp_path / "bar.csv")]) == 0
    elif outcome == "refusal":
        assert cli.main([gds, "--top", "MISSING"]) == 1
    else:
        error = shapes.to_gds([shapes.read(os.path.join(CASES, "errors", "one_contact.shape"))],
                              str(tmp_path / "one.gds"))
        assert cli.main([error]) == 1
    assert os.listdir(scratch) == []


def test_keep_names_the_kept_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(tempfile, "tempdir", str(tmp_path))
    gds = shapes.to_gds([shapes.read(case("bar_rppd_w1_sq1"))], str(tmp_path / "bar.gds"))
    assert cli.main([gds, "--keep"]) == 0
    kept = [name for name in os.listdir(tmp_path) if name.startswith("ebterm-res-")]
    assert len(kept) == 1
    assert str(tmp_path / kept[0]) in capsys.readouterr().err


# ends joined by poly

def test_joined_ends_are_named_once(tmp_path, capsys):
    bar = shapes.read(case("bar_rppd_w1_sq3"))
    layout = shapes.to_layout([bar], "JOINED")
    poly = layout.layer(*shapes.LAYERS["GatPoly"])
    # a GatPoly loop from head A round the right side to head B
    for box in ((1.0, -0.43, 1.6, 0.0), (1.3, -0.43, 1.6, 3.43), (1.0, 3.0, 1.6, 3.43)):
        layout.top_cell().shapes(poly).insert(db.DBox(*box))
    gds = str(tmp_path / "joined.gds")
    layout.write(gds)
    assert cli.main([gds, "-o", str(tmp_path / "joined.csv")]) == 1
    err = capsys.readouterr().err
    with open(tmp_path / "joined.csv") as handle:
        row, = csv.DictReader(handle)
    print(err)
    assert row["note"].startswith("ends joined by GatPoly at (")
    line, = [line for line in err.splitlines() if "joined" in line]
    assert line.count("(0.5, 1.5)") == 1


# kit LVS reading

def test_kit_reading_beside_the_three_methods(rows):
    bar = rows["bar_rppd_w1_sq3"]
    print(f"kit LVS on bar_rppd_w1_sq3: w {bar['kitlvs_w_um']} l {bar['kitlvs_l_um']} "
          f"squares {bar['kitlvs_squares']}")
    assert (bar["kitlvs_w_um"], bar["kitlvs_l_um"], bar["kitlvs_b"]) == (pytest.approx(1.0), pytest.approx(3.0), 0)
    assert bar["kitlvs_squares"] == pytest.approx(3.0 / 1.012, rel=1e-4)
    corner = rows["l_short_rppd"]
    assert corner["kitlvs_squares"] < corner["fd_squares"] / 2
    assert corner["note"] == ""


def test_kit_note_keeps_the_exit_status(tmp_path, capsys):
    gds = shapes.to_gds(shapes.read(case("end_part_rppd")), str(tmp_path / "end.gds"))
    assert cli.main([gds, "-o", str(tmp_path / "end.csv"), "--workdir", str(tmp_path / "work")]) == 0
    with open(tmp_path / "end.csv") as handle:
        row, = csv.DictReader(handle)
    assert row["note"] == "kit LVS gives w = 0"
    assert row["kitlvs_squares"] == "" and row["kitlvs_w_um"] == "0"
    assert float(row["sq_squares"]) == pytest.approx(5.0)


def test_failed_kit_run_is_a_note_on_every_body(tmp_path, monkeypatch):
    def broken(gds, workdir, top=None):
        raise kitlvs.KitLvsError("the kit's LVS deck stopped with exit code 1")

    monkeypatch.setattr(kitlvs, "extract", broken)
    halves = [shapes.read(case("rterm_s_half_lower")), shapes.read(case("rterm_s_half_upper"))]
    gds = shapes.to_gds(halves, str(tmp_path / "halves.gds"))
    found, _ = report.gds_rows(gds, str(tmp_path / "work"), report.sheet_resistances())
    assert [row["note"] for row in found] == ["kit LVS run failed: the kit's LVS deck stopped with exit code 1"] * 2
    assert report.noted(found) == []


def test_kit_results_file_is_used_and_checked(tmp_path):
    kit = tmp_path / "kit.json"
    assert report.main([case("bar_rppd_w1_sq1"), "--kit-only", "-o", str(kit), "--build", str(tmp_path / "k"),
                        "-j", "1"]) == 0
    assert report.main([case("bar_rppd_w1_sq1"), "--kit", str(kit), "-o", str(tmp_path / "r.csv"),
                        "--build", str(tmp_path / "r"), "-j", "1"]) == 0
    with open(tmp_path / "r.csv") as handle:
        row, = csv.DictReader(handle)
    assert float(row["kitlvs_squares"]) == pytest.approx(1 / 1.012, rel=1e-4)

    # a case missing from the file, and a garbled file, fail
    assert report.main([case("bar_rppd_w1_sq3"), "--kit", str(kit), "-o", str(tmp_path / "s.csv"),
                        "--build", str(tmp_path / "s"), "-j", "1"]) == 1
    kit.write_text("{not json")
    assert report.main([case("bar_rppd_w1_sq1"), "--kit", str(kit), "-o", str(tmp_path / "t.csv"),
                        "--build", str(tmp_path / "t"), "-j", "1"]) == 1


# kit PCell cases

def test_pcell_case_carries_its_schematic_value(tmp_path):
    listed = tmp_path / "pcells.txt"
    listed.write_text("rppd 2 10 2\n")
    found = report.run_cases(pcells.read_list(str(listed)), str(tmp_path / "build"), 1)
    row, = found
    weff = 2.0 + 0.006
    hand = (3 * 10.0 + (2 / 1.85 * weff + 0.18) * 2) / (weff + 0.006)
    print(f"{row['case']}: schematic {row['schematic_squares']:.4f} hand {hand:.4f} fd {row['fd_squares']:.4f} "
          f"kit LVS {row['kitlvs_squares']:.4f}")
    assert row["case"] == "pcell_rppd_w2_l10_b2"
    assert row["schematic_squares"] == pytest.approx(hand, rel=1e-9)
    assert row["fd_squares"] == pytest.approx(hand, rel=0.02)
    assert row["kitlvs_b"] == 2


@pytest.mark.parametrize("text, words", [
    ("rppd 2 10\n", "expected"),
    ("rhigh 2 10 0\n", "expected"),
    ("rppd two 10 0\n", "not a number"),
    ("rsil 2 10 1\n", "no bends"),
    ("rppd 2 10 1\nrppd 2 10 1\n", "listed twice"),
    ("rppd -2 10 1\n", "positive"),
    ("# nothing\n", "no PCell cases"),
])
def test_garbled_pcell_list_fails(tmp_path, text, words):
    listed = tmp_path / "pcells.txt"
    listed.write_text(text)
    with pytest.raises(pcells.PcellError, match=words):
        pcells.read_list(str(listed))


def test_missing_pcell_list_fails(tmp_path):
    with pytest.raises(pcells.PcellError, match="no such PCell list"):
        pcells.read_list(str(tmp_path / "none.txt"))
