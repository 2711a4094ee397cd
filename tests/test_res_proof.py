import pytest

from ebterm.res import fdm, proof, squares

HEADER = "case,kl_squares,sq_squares,fd_squares,fd_err_squares,straight,note,schematic_squares\n"


def report(tmp_path, lines, header=HEADER):
    # lines without a note or a schematic value get empty ones
    if header == HEADER:
        lines = [line + "," * (7 - line.count(",")) if line.count(",") in (5, 6) else line for line in lines]
    path = tmp_path / "report.csv"
    path.write_text(header + "".join(line + "\n" for line in lines))
    return str(path)


def misses(tmp_path, text=""):
    path = tmp_path / "misses.txt"
    path.write_text(text)
    return str(path)


def verdicts(tmp_path, lines, listed=""):
    rows = proof.read_report(report(tmp_path, lines))
    return proof.prove(rows, proof.read_misses(misses(tmp_path, listed)))


def test_straight_at_one_percent_passes_and_just_past_fails(tmp_path):
    _, failures = verdicts(tmp_path, ["a,1.0099,1,1,0,1"])
    assert failures == []
    _, failures = verdicts(tmp_path, ["a,1.0101,1,1,0,1"])
    assert failures and "new miss: a" in failures[0]


def test_straight_spread_counts_in_either_order(tmp_path):
    for line in ("a,1,1.0101,1,0,1", "a,1.0101,1,1,0,1", "a,1,1,1.0102,0,1"):
        _, failures = verdicts(tmp_path, [line])
        assert failures, line


def test_bent_limit_is_margin_plus_mesh_error(tmp_path):
    # fd 10 with a mesh error of 0.05: limit 0.05 + 2% of 10 = 0.25 squares
    for sq, fails in ((10.249, False), (10.251, True), (9.751, False), (9.749, True)):
        _, failures = verdicts(tmp_path, [f"b,12,{sq},10,0.05,0"])
        assert bool(failures) == fails, sq


def test_listed_miss_passes_and_fixed_miss_fails(tmp_path):
    lines = ["b,12,9,10,0.01,0"]
    _, failures = verdicts(tmp_path, lines, "b  the count leaves out spreading\n")
    assert failures == []
    _, failures = verdicts(tmp_path, ["b,12,10,10,0.01,0"], "b  the count leaves out spreading\n")
    assert failures and "no longer misses" in failures[0]


def test_listed_miss_not_in_report_fails(tmp_path):
    _, failures = verdicts(tmp_path, ["a,1,1,1,0,1"], "gone  old case\n")
    assert failures and "not in the report" in failures[0]


@pytest.mark.parametrize("lines,header", [
    (["a,1,1,x,0,1"], HEADER),
    (["a,1,1,nan,0,1"], HEADER),
    (["a,1,1,1,0,yes"], HEADER),
    (["a,1,1,1"], HEADER),
    ([], HEADER),
    (["a,1,1,1,0,1", "a,1,1,1,0,1"], HEADER),
    (["a,1,1,1,0"], "case,kl_squares,sq_squares,fd_squares,fd_err_squares\n"),
    (["a,1,1,1,0,1"], "case,kl_squares,sq_squares,fd_squares,fd_err_squares,straight\n"),
    (["a,1,1,1,0,1,"], "case,kl_squares,sq_squares,fd_squares,fd_err_squares,straight,note\n"),
    (["b,12,10,10,0.05,0,,ten"], HEADER),
    (["b,12,,10,0.05,0,kit LVS gives w = 0"], HEADER),
    (["b,12,,10,0.05,0,"], HEADER),
])
def test_garbled_report_fails(tmp_path, lines, header):
    with pytest.raises(proof.ProofError):
        proof.read_report(report(tmp_path, lines, header))


def test_missing_report_and_list_fail(tmp_path):
    notes = misses(tmp_path)
    assert proof.main([str(tmp_path / "none.csv"), "--misses", misses(tmp_path), "--kit-notes", notes]) == 1
    assert proof.main([report(tmp_path, ["a,1,1,1,0,1"]), "--misses", str(tmp_path / "none.txt"),
                       "--kit-notes", notes]) == 1


def test_miss_without_reason_fails(tmp_path):
    with pytest.raises(proof.ProofError):
        proof.read_misses(misses(tmp_path, "b\n"))


def test_main_prints_and_fails_on_new_miss(tmp_path, capsys):
    assert proof.main([report(tmp_path, ["b,12,9,10,0.01,0"]), "--misses", misses(tmp_path),
                       "--kit-notes", misses(tmp_path)]) == 1
    assert "new miss: b" in capsys.readouterr().err


def test_corner_fault_would_be_caught():
    # an L with one-square legs: the solver's corner is 0.559 square, a whole square is far outside
    body = [(0, 0), (2, 0), (2, 1), (1, 1), (1, 2), (0, 2)]
    contact_a = [((2, 0), (2, 1))]
    contact_b = [((0, 2), (1, 2))]
    solved = fdm.estimate(body, contact_a, contact_b)
    count = squares.count(body, contact_a, contact_b)
    whole = count.straight + count.corners * 1.0
    row = {"case": "l", "kl": 3.0, "sq": whole, "fd": solved.squares, "fd_err": solved.error, "straight": False}
    assert proof.judge(row)[0] == "miss"


def test_contact_past_the_body_fails():
    body = [(0, 0), (3, 0), (3, 1), (0, 1)]
    with pytest.raises(fdm.FdmError):
        fdm.solve(body, [((0, 0), (0, 1.01))], [((3, 0), (3, 1))], 8)


def test_empty_number_on_bent_case_is_a_miss(tmp_path):
    line = "b,12,,10,0.05,0,squares count: outside what the count handles"
    lines, failures = verdicts(tmp_path, [line])
    assert failures and "new miss: b" in failures[0]
    lines, failures = verdicts(tmp_path, [line], "b  the count cannot place a cell beside a corner\n")
    assert failures == []
    assert lines[0].startswith("miss")


@pytest.mark.parametrize("line", ["a,1,,1,0,1,squares count: no", "a,1,1,,,1,solver: no"])
def test_empty_number_on_straight_bar_fails_even_when_listed(tmp_path, line):
    _, failures = verdicts(tmp_path, [line], "a  listed\n")
    assert failures and "straight bar without a number" in failures[0]


# judge kit PCells against their schematic value

def test_schematic_limit_is_margin_plus_mesh_error(tmp_path):
    # fd 10 with a mesh error of 0.05: limit 0.25 squares either way
    for schematic, fails in ((10.249, False), (10.251, True), (9.751, False), (9.749, True)):
        _, failures = verdicts(tmp_path, [f"p,12,10,10,0.05,0,,{schematic}"])
        assert bool(failures) == fails, schematic


def test_schematic_miss_can_be_listed(tmp_path):
    lines, failures = verdicts(tmp_path, ["p,12,10,10,0.05,0,,9.5"], "p  the kit widens the body\n")
    assert failures == []
    assert "schematic value" in lines[0]


# compare kit LVS notes with the committed list

def kit_verdicts(tmp_path, lines, listed):
    rows = proof.read_report(report(tmp_path, lines))
    path = tmp_path / "notes.txt"
    path.write_text(listed)
    return proof.compare_kit_notes(rows, proof.read_misses(str(path), "kit LVS notes list"))


def test_listed_kit_note_passes(tmp_path):
    _, failures = kit_verdicts(tmp_path, ["a,5,5,5.2,0,0,kit LVS gives w = 0"], "a  kit LVS gives w = 0\n")
    assert failures == []


@pytest.mark.parametrize("line, listed, words", [
    ("a,5,5,5.2,0,0,kit LVS gives w = 0", "", "new kit LVS note: a"),
    ("a,5,5,5.2,0,0,", "a  kit LVS gives w = 0\n", "vanished: a"),
    ("a,5,5,5.2,0,0,kit LVS gives no device of its own", "a  kit LVS gives w = 0\n", "changed"),
])
def test_new_vanished_or_changed_kit_note_fails(tmp_path, line, listed, words):
    _, failures = kit_verdicts(tmp_path, [line], listed)
    assert failures and words in failures[0]


def test_kit_note_beside_own_note_is_read_apart(tmp_path):
    rows = proof.read_report(report(tmp_path, [
        "b,12,,10,0.05,0,squares count: outside what the count handles; kit LVS gives w = 0"]))
    assert rows[0]["kit_note"] == "kit LVS gives w = 0"
    assert rows[0]["sq"] is None


def test_main_needs_the_kit_notes_list(tmp_path):
    assert proof.main([report(tmp_path, ["a,1,1,1,0,1"]), "--misses", misses(tmp_path),
                       "--kit-notes", str(tmp_path / "none.txt")]) == 1
