# ============================================================================
# test_patterns.py        common-centroid pattern helpers
# ============================================================================
from fractions import Fraction

import pytest

from matchcells.primitives.cascode_mirror import interleave, mirror_orders
from matchcells.primitives.cc_pair import centroid, check_common_centroid, pair_pattern


def middle(rows):
    return Fraction(len(rows[0]) - 1, 2), Fraction(len(rows) - 1, 2)


# pair patterns
@pytest.mark.parametrize("units", [2, 4, 6])
@pytest.mark.parametrize("style", ["1d", "2d"])
def test_pair_pattern(style, units):
    rows = pair_pattern(style, units)
    assert [sum(row.count(letter) for row in rows) for letter in "AB"] == [units, units]
    assert centroid(rows, "A") == centroid(rows, "B") == middle(rows)
    assert check_common_centroid("pattern", rows, "AB") == rows


@pytest.mark.parametrize("units", [1, 3, 5])
@pytest.mark.parametrize("style", ["1d", "2d"])
def test_pair_pattern_odd_units(style, units):
    with pytest.raises(ValueError, match=f"pattern='{style}'.*got {units}"):
        pair_pattern(style, units)


# mirror interleave
@pytest.mark.parametrize("ratios", [(1, 1), (1, 2), (2, 1), (1, 1, 1), (1, 3), (3, 1), (2, 3, 1)], ids=str)
def test_interleave(ratios):
    order = interleave(ratios)
    letters = [chr(ord("A") + branch) for branch in range(len(ratios))]
    rows = ["".join(letters[branch] for branch in order)]
    assert [order.count(branch) for branch in range(len(ratios))] == [2 * ratio for ratio in ratios]
    for letter in letters:
        assert centroid(rows, letter) == middle(rows)
    check_common_centroid("ratios", rows, letters)


# mirror rows over row pairs
@pytest.mark.parametrize("ratios, row_pairs", [
    ((1, 1), 2), ((3, 3), 2), ((1, 1, 1, 4, 1, 1), 2), ((2, 2), 4), ((2, 2, 4), 4), ((4, 2), 4), ((1, 3), 2),
], ids=str)
def test_mirror_orders(ratios, row_pairs):
    orders = mirror_orders(ratios, row_pairs)
    letters = [chr(ord("A") + branch) for branch in range(len(ratios))]
    rows = ["".join(letters[branch] for branch in order) for order in orders]
    assert len(rows) == row_pairs
    for order in orders:
        assert [order.count(branch) for branch in range(len(ratios))] == [2 * r // row_pairs for r in ratios]
    assert orders[::2] == [orders[0]] * (row_pairs // 2)
    assert orders[1::2] == [orders[0][::-1]] * (row_pairs // 2)
    for letter in letters:
        assert centroid(rows, letter) == middle(rows)


def test_mirror_orders_one_row_pair_is_interleave():
    assert mirror_orders((2, 3, 1), 1) == [interleave((2, 3, 1))]


# patterns that must fail
OFF_CENTRE = [["ABAB"], ["AABB"], ["AB", "AB"], ["ABBA", "AB"], ["ABBA", ""]]


@pytest.mark.parametrize("rows", OFF_CENTRE, ids="/".join)
def test_not_common_centroid(rows):
    with pytest.raises(ValueError, match="pattern="):
        check_common_centroid("pattern", rows, "AB")


def test_unequal_rows_named():
    with pytest.raises(ValueError, match="rows differ in length"):
        check_common_centroid("pattern", ["ABBA", "BA"], "AB")


def test_centroid_of_missing_group():
    with pytest.raises(ValueError, match="group C is empty"):
        centroid(["ABBA"], "C")


def test_centroid_is_exact():
    assert centroid(["AAB", "ABB"], "A") == (Fraction(1, 3), Fraction(1, 3))
