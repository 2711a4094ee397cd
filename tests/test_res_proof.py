import pytest

from ebterm.res import fdm, proof, squares

HEADER = "case,kl_squares,sq_squares,fd_squares,fd_err_squares,straight,note\n"


def report(tmp_path, lines, header=HEADER):
    # lines without a note get an empty one
    lines = [line + "," if line.count(",") == 5 and header == HEADER else line for line in lines]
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
    (["b,12,,10,0.05,0,"], HEADER),
])
def test_garbled_report_fails(tmp_path, lines, header):
    with pytest.raises(proof.ProofError):
        proof.read_report(report(tmp_path, lines, header))


def test_missing_report_and_list_fail(tmp_path):
    assert proof.main([str(tmp_path / "none.csv"), "--misses", misses(tmp_path)]) == 1
    assert proof.main([report(tmp_path, ["a,1,1,1,0,1"]), "--misses", str(tmp_path / "none.txt")]) == 1


def test_miss_without_reason_fails(tmp_path):
    with pytest.raises(proof.ProofError):
        proof.read_misses(misses(tmp_path, "b\n"))


def test_main_prints_and_fails_on_new_miss(tmp_path, capsys):
    assert proof.main([report(tmp_path, ["b,12,9,10,0.01,0"]), "--misses", misses(tmp_path)]) == 1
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
