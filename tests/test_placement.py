from collections import Counter
from fractions import Fraction

import pytest

from puddle.primitives import cap_array, cc_pair, mirror, placement


def row_pairs(total):
    return [(c, total - 1 - c) for c in range(total // 2)]


def grid_pairs(rows, columns):
    return [((r, c), (rows - 1 - r, columns - 1 - c)) for r in range(rows) for c in range(columns)
            if (r, c) < (rows - 1 - r, columns - 1 - c)]


def centroids(groups):
    placed = {}
    for site, g in groups.items():
        placed.setdefault(g, []).append(site if isinstance(site, tuple) else (site,))
    return {g: tuple(Fraction(sum(axis), len(sites)) for axis in zip(*sites)) for g, sites in placed.items()}


def drawn(rows):
    return ["".join("." if k is None else str(k) for k in row) for row in rows]


# CENTROIDS
@pytest.mark.parametrize("counts", [[2, 2], [1, 2, 2], [1, 4, 4], [2, 9], [7], [3, 4, 6], [10, 10, 1], [2, 2, 6], [0, 4]])
def test_every_group_on_a_row_is_centred(counts):
    total = sum(counts)
    groups = placement.hand_out(counts, row_pairs(total), total // 2 if total % 2 else None)
    assert Counter(groups.values()) == {g: count for g, count in enumerate(counts) if count}
    assert set(centroids(groups).values()) == {(Fraction(total - 1, 2),)}


@pytest.mark.parametrize("counts, rows, columns", [([22, 7], 5, 7), ([2, 2], 2, 2), ([3, 4, 6], 3, 5), ([8, 25], 5, 7)])
def test_every_group_on_a_grid_is_centred(counts, rows, columns):
    groups = placement.hand_out(counts, grid_pairs(rows, columns), (rows // 2, columns // 2))
    assert Counter(groups.values()) == dict(enumerate(counts))
    assert set(centroids(groups).values()) == {(Fraction(rows - 1, 2), Fraction(columns - 1, 2))}


def test_spare_sites_are_left_out():
    groups = placement.hand_out([2, 4], grid_pairs(3, 3), (1, 1))
    assert len(groups) == 6
    assert (1, 1) not in groups


# TURNS
def test_groups_take_turns_in_proportion():
    assert [placement.hand_out([2, 4], row_pairs(6))[c] for c in range(3)] == [1, 0, 1]
    assert [placement.hand_out([4, 2], row_pairs(6))[c] for c in range(3)] == [0, 1, 0]
    assert [placement.hand_out([4, 6], row_pairs(10))[c] for c in range(5)] == [1, 0, 1, 0, 1]
    assert [placement.hand_out([6, 4], row_pairs(10))[c] for c in range(5)] == [0, 1, 0, 1, 0]


def test_lower_group_first_on_a_tie():
    assert [placement.hand_out([2, 2], row_pairs(4))[c] for c in range(2)] == [0, 1]
    assert [placement.hand_out([4, 4, 4], row_pairs(12))[c] for c in range(6)] == [0, 1, 2, 0, 1, 2]
    assert [placement.hand_out([2, 6], row_pairs(8))[c] for c in range(4)] == [1, 0, 1, 1]
    assert [placement.hand_out([6, 2], row_pairs(8))[c] for c in range(4)] == [0, 0, 1, 0]


# REFUSALS
@pytest.mark.parametrize("counts, centre", [([1, 2], 0), ([2, 3, 2], 1), ([2, 2], None), ([5], 0), ([0, 2], None)])
def test_centre_group(counts, centre):
    assert placement.centre_group(counts) == centre


@pytest.mark.parametrize("counts", [[1, 1], [1, 3], [3, 3, 2], [2, 1, 1], [1, 1, 1]])
def test_two_odd_counts_are_refused(counts):
    with pytest.raises(ValueError, match=f"counts {':'.join(map(str, counts))} can't be centred: at most one count may be odd"):
        placement.centre_group(counts)
    with pytest.raises(ValueError, match="can't be centred"):
        placement.hand_out(counts, row_pairs(sum(counts)), sum(counts) // 2)


def test_too_few_pairs_are_refused():
    with pytest.raises(ValueError, match="2 pairs of sites can't hold counts 2:4"):
        placement.hand_out([2, 4], row_pairs(5))


def test_odd_count_without_a_centre_is_refused():
    with pytest.raises(ValueError, match="need a centre site"):
        placement.hand_out([1, 2], row_pairs(3))


# CALLERS AGAINST THEIR CELLS
@pytest.mark.parametrize("units, rows", [
    (2, ["ABBA"]),
    (4, ["ABBA", "BAAB"]),
    (8, ["ABBAABBA", "BAABBAAB"]),
])
def test_cc_pair_cells(units, rows):
    assert cc_pair.pattern(units) == rows


@pytest.mark.parametrize("units, row", [
    ([1, 2, 2], [1, 2, 0, 2, 1]),
    ([1, 4, 4], [1, 2, 1, 2, 0, 2, 1, 2, 1]),
])
def test_mirror_cells(units, row):
    assert mirror.pattern(units) == row


@pytest.mark.parametrize("counts, rows", [
    ([22, 7], [".........",
               "..01001..",
               ".001000..",
               ".0001000.",
               "..000100.",
               "..10010..",
               "........."]),
    ([2, 2], ["....",
              ".01.",
              ".10.",
              "...."]),
])
def test_cap_array_cells(counts, rows):
    assert drawn(cap_array.pattern(counts)) == rows


@pytest.mark.parametrize("call, error, message", [
    (lambda: cc_pair.pattern(3), cc_pair.PairError, "3 units a side can't be centred: use 2, or an even count of 4 or more"),
    (lambda: cc_pair.pattern(1), cc_pair.PairError, "1 units a side can't be centred: use 2, or an even count of 4 or more"),
    (lambda: cc_pair.pattern(0), cc_pair.PairError, "0 units a side can't be centred: use 2, or an even count of 4 or more"),
    (lambda: mirror.pattern([1, 1]), mirror.MirrorError, "a mirror of 1:1 units can't be centred: at most one count may be odd"),
    (lambda: cap_array.pattern([21, 7], "cap_array x"), cap_array.ArrayError,
     "cap_array x: counts 21:7 can't be centred: at most one count may be odd"),
])
def test_callers_refuse_in_their_own_words(call, error, message):
    with pytest.raises(error) as refused:
        call()
    assert str(refused.value) == message
