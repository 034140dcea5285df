# ============================================================================
# test_twins.py           routed length of twin nets
# ============================================================================
import klayout.db as db
import pytest

from matchcells.checks.twins import TwinsError, balance, lengths, table, worst


def wire(length_um, metal="Metal3", y=0):
    """A routed wire of length_um on metal, 0.3 um wide."""
    if metal == "Metal3":
        return db.Box(0, y, round(length_um * 1000), y + 300)
    return db.Box(y, 0, y + 300, round(length_um * 1000))


def test_length_by_hand():
    # 10 um and 4 um of Metal3 that overlap by 1 um, and 6 um of Metal4
    routes = {"A": {"Metal3": [wire(10), db.Box(9000, 0, 13000, 300)], "Metal4": [wire(6, "Metal4")]}}
    assert lengths(routes, "A") == pytest.approx({"Metal3": 13.0, "Metal4": 6.0}, rel=1e-9, abs=0)


def test_missing_net_fails():
    with pytest.raises(TwinsError, match="no net B"):
        balance({"A": {"Metal3": [wire(1)]}}, (("A", "B"),))


def test_no_pairs_fails():
    with pytest.raises(TwinsError, match="no twin pairs"):
        balance({}, ())
    with pytest.raises(TwinsError, match="no twin pairs"):
        worst([])


@pytest.mark.parametrize("order", ["first", "second"])
def test_worst_pair_either_order(order):
    routes = {"AP": {"Metal3": [wire(10)]}, "AM": {"Metal3": [wire(11)]},
              "BP": {"Metal4": [wire(20, "Metal4")]}, "BM": {"Metal4": [wire(17, "Metal4")]}}
    pairs = (("AP", "AM"), ("BP", "BM"))
    rows = balance(routes, pairs if order == "first" else pairs[::-1])
    first, second, _, difference = worst(rows)
    assert (first, second) == ("BP", "BM")
    assert difference == pytest.approx(3.0, rel=1e-9, abs=0)
    assert table(rows)[-1] == "largest difference 3.0 um, BP/BM"


@pytest.mark.parametrize("longer", ["P", "M"])
def test_difference_has_no_sign(longer):
    short, long_ = [wire(5)], [wire(7)]
    routes = {"XP": {"Metal3": long_ if longer == "P" else short}, "XM": {"Metal3": short if longer == "P" else long_}}
    assert balance(routes, (("XP", "XM"),))[0][3] == pytest.approx(2.0, rel=1e-9, abs=0)


# capacitance of twins
def test_capacitance_difference_either_order():
    from matchcells.checks.twins import capacitance_table, capacitances
    rows = [("AP", "AM", {}, 0.0), ("BP", "BM", {}, 0.0)]
    measured = {"AP": 10.0, "AM": 12.5, "BP": 40.0, "BM": 39.0}
    found = capacitances(rows, measured)
    assert [row[4] for row in found] == pytest.approx([2.5, 1.0], abs=1e-9)
    for listed in (found, found[::-1]):
        assert capacitance_table(listed)[-1] == "largest difference 2.50 fF, AP/AM"


def test_capacitance_missing_net_fails():
    from matchcells.checks.twins import capacitance_table, capacitances
    with pytest.raises(TwinsError, match="no capacitance"):
        capacitances([("AP", "AM", {}, 0.0)], {"AP": 1.0})
    with pytest.raises(TwinsError, match="no twin pairs"):
        capacitance_table([])
