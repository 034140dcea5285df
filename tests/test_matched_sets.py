# ============================================================================
# test_matched_sets.py    grouping of MOS units into matched sets
# ============================================================================
import pytest

from cases.set_cases import Mos, dummy, write_rows
from matchcells.checks.layout import CheckError
from matchcells.checks.matching import check, main

D = dummy()
P = dummy("pmos")
A = Mos("G1", "D1", "S")
B = Mos("G2", "D2", "S")
C = Mos("G3", "D3", "S")
E = Mos("G4", "D4", "S")

# two latches on one supply, each pull-up gated by the other's drain
P1 = Mos("QB1", "Q1", "VDD", "pmos")
P2 = Mos("Q1", "QB1", "VDD", "pmos")
P3 = Mos("QB2", "Q2", "VDD", "pmos")
P4 = Mos("Q2", "QB2", "VDD", "pmos")
P5 = Mos("G5", "D5", "VDD", "pmos")
P6 = Mos("G6", "D6", "VDD", "pmos")

AB = "G1/D1,S x2 | G2/D2,S x2"


def lines(report, what):
    return [line for line in report.lines if line.what == what]


def members(line):
    """Group labels of a set, pair or split line."""
    return sorted(line.text.split(": ")[1].split(" | "))


def report_of(tmp_path, blocks, rings=True):
    path = write_rows(tmp_path / "sets.gds", "sets", blocks, rings)
    return check(path, "sets")


# ============================================================================
# Equal pairs in separate rings
# ============================================================================
def test_equal_pairs_in_two_rings(tmp_path):
    pair = [[D, A, B, B, A, D]]
    report = report_of(tmp_path, [pair, pair])

    found = lines(report, "set")
    assert [line.text.split(": centroid")[0] for line in found] == [f"nmos W=1 L=0.5: {AB}"] * 2
    assert not lines(report, "split") and not lines(report, "pair")
    assert len(lines(report, "ring")) == 2
    assert report.ok, report.lines


def test_equal_pairs_in_one_ring(tmp_path):
    pair = [[D, A, B, B, A, D]]
    report = report_of(tmp_path, [pair, pair], rings=False)

    found = lines(report, "set")
    assert [line.text.split(": centroid")[0] for line in found] == ["nmos W=1 L=0.5: G1/D1,S x4 | G2/D2,S x4"]
    assert report.ok, report.lines


# ============================================================================
# Pair split over rings
# ============================================================================
@pytest.mark.parametrize("order, count", [("AB", 2), ("BA", 2), ("ABA", 3)])
def test_pair_split_over_rings(tmp_path, capsys, order, count):
    halves = {"A": [[D, A, A, D]], "B": [[D, B, B, D]]}
    report = report_of(tmp_path, [halves[letter] for letter in order])

    split = lines(report, "split")
    assert len(split) == 1
    assert members(split[0]) == ["G1/D1,S x" + str(2 * order.count("A")), "G2/D2,S x2"]
    assert split[0].text.endswith(f"groups that would match are split over {count} guard rings")
    assert not split[0].ok and not report.ok
    assert not lines(report, "set")
    assert main([str(tmp_path / "sets.gds"), "sets"]) != 0
    assert "matching: FAIL sets" in capsys.readouterr().out


def test_pair_halves_in_one_ring(tmp_path):
    report = report_of(tmp_path, [[[D, A, A, D]], [[D, B, B, D]]], rings=False)

    assert not lines(report, "split")
    assert [members(line) for line in lines(report, "set")] == [["G1/D1,S x2", "G2/D2,S x2"]]


# ============================================================================
# Lone groups on one net
# ============================================================================
@pytest.mark.parametrize("layout", ["interleaved", "side_by_side"])
@pytest.mark.parametrize("swap", [False, True], ids=["latch1_first", "latch2_first"])
def test_cross_coupled_pairs_on_one_supply(tmp_path, layout, swap):
    if layout == "interleaved":
        rows = [[P, P1, P2, P2, P1, P], [P, P3, P4, P4, P3, P]]
    else:
        rows = [[P, P1, P2, P], [P, P3, P4, P]]
    report = report_of(tmp_path, [rows[::-1] if swap else rows])

    found = sorted(members(line) for line in lines(report, "set"))
    count = 2 if layout == "interleaved" else 1
    assert found == [[f"Q1/QB1,VDD x{count}", f"QB1/Q1,VDD x{count}"],
                     [f"Q2/QB2,VDD x{count}", f"QB2/Q2,VDD x{count}"]]
    assert not lines(report, "pair")
    assert report.ok is (layout == "interleaved"), report.lines


@pytest.mark.parametrize("groups", [[A, B, C], [C, A, B], [A, B, C, E]], ids=["abc", "cab", "abce"])
def test_lone_groups_on_one_net(tmp_path, capsys, groups):
    report = report_of(tmp_path, [[[D, mos, mos, D] for mos in groups]])

    found = lines(report, "pair")
    assert len(found) == 1
    assert members(found[0]) == sorted(f"{mos.gate}/{mos.left},S x2" for mos in groups)
    assert found[0].text.endswith(f"{len(groups)} lone groups meet on S with no single pairing")
    assert not found[0].ok and not report.ok
    assert not lines(report, "set")
    assert main([str(tmp_path / "sets.gds"), "sets"]) != 0
    assert "matching: FAIL sets" in capsys.readouterr().out


def test_interleaved_lone_groups_form_one_set(tmp_path):
    report = report_of(tmp_path, [[[D, A, B, C, C, B, A, D]]])

    assert [members(line) for line in lines(report, "set")] == [["G1/D1,S x2", "G2/D2,S x2", "G3/D3,S x2"]]
    assert not lines(report, "pair")
    assert report.ok, report.lines


@pytest.mark.parametrize("swap", [False, True], ids=["latch_first", "extra_first"])
@pytest.mark.parametrize("extra, ambiguous", [([P5], False), ([P5, P6], True)], ids=["one_extra", "two_extra"])
def test_cross_coupled_pair_beside_lone_groups(tmp_path, extra, ambiguous, swap):
    rows = [[P, P1, P2, P2, P1, P]] + [[P, mos, mos, P] for mos in extra]
    report = report_of(tmp_path, [rows[::-1] if swap else rows])

    assert [members(line) for line in lines(report, "set")] == [["Q1/QB1,VDD x2", "QB1/Q1,VDD x2"]]
    found = lines(report, "pair")
    if ambiguous:
        assert [members(line) for line in found] == [["G5/D5,VDD x2", "G6/D6,VDD x2"]]
        assert not found[0].ok
    else:
        assert not found
    assert report.ok is not ambiguous


@pytest.mark.parametrize("swap", [False, True], ids=["ab_first", "ac_first"])
def test_group_pairing_on_two_nets(tmp_path, swap):
    first, second = Mos("G1", "X", "S"), Mos("G2", "Y", "S")
    third = Mos("G3", "X", "Z")
    rows = [[D, first, first, D], [D, second, second, D], [D, third, third, D]]
    report = report_of(tmp_path, [rows[::-1] if swap else rows])

    found = lines(report, "pair")
    assert len(found) == 1
    assert members(found[0]) == ["G1/S,X x2", "G2/S,Y x2", "G3/X,Z x2"]
    assert "meet on S,X with no single pairing" in found[0].text
    assert not lines(report, "set") and not report.ok


def test_two_lone_groups_still_pair(tmp_path):
    report = report_of(tmp_path, [[[D, A, A, D], [D, B, B, D]]])

    assert [members(line) for line in lines(report, "set")] == [["G1/D1,S x2", "G2/D2,S x2"]]
    assert not lines(report, "pair")


# ============================================================================
# Unusable input
# ============================================================================
def test_truncated_case(tmp_path, capsys):
    path = write_rows(tmp_path / "whole.gds", "sets", [[[D, A, B, B, A, D]]])
    data = path.read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(data[:len(data) // 2])

    with pytest.raises(CheckError):
        check(cut, "sets")
    assert main([str(cut), "sets"]) != 0
    assert f"matching: FAIL {cut}" in capsys.readouterr().out


def test_case_cell_absent(tmp_path):
    path = write_rows(tmp_path / "sets.gds", "sets", [[[D, A, B, B, A, D]]])

    with pytest.raises(CheckError, match="no cell nocell"):
        check(path, "nocell")


# ============================================================================
# Groups on one tie-off gate
# ============================================================================
T1 = Mos("TIE", "X1", "Y1")
T2 = Mos("TIE", "X2", "Y2")
M1 = Mos("G", "D1", "VSS")
M2 = Mos("G", "D2", "VSS")


@pytest.mark.parametrize("row", [[D, T1, T2, D], [D, T2, T1, D]], ids=["t1_t2", "t2_t1"])
def test_tie_off_gate_alone_forms_no_set(tmp_path, row):
    report = report_of(tmp_path, [[row]])
    assert not lines(report, "set")


@pytest.mark.parametrize("row", [[D, M1, M2, M2, M1, D], [D, M2, M1, M1, M2, D]], ids=["m1_m2", "m2_m1"])
def test_mirror_branches_share_their_source(tmp_path, row):
    found = lines(report_of(tmp_path, [[row]]), "set")
    assert [members(line) for line in found] == [["G/D1,VSS x2", "G/D2,VSS x2"]]
    assert found[0].ok
