from fractions import Fraction

import pytest

from sasprim.patterns import (
    PATTERNS,
    PatternError,
    Placement,
    common_centroid,
    cross_quad,
    interdigitated,
    row,
)


def check(placement, ratio, groups):
    assert placement.groups == tuple(groups)
    for entry, name in zip(ratio, groups):
        assert placement.count(name) == entry * placement.multiplier
        assert placement.centroid(name) == placement.centre()
    assert all(len(row) == placement.cols for row in placement.grid)


def core(placement):
    if not placement.dummies:
        return placement.grid
    assert set(placement.grid[0]) == set(placement.grid[-1]) == {"dummy"}
    assert all(row[0] == row[-1] == "dummy" for row in placement.grid)
    return tuple(row[1:-1] for row in placement.grid[1:-1])


def point_symmetric(grid):
    rows, cols = len(grid), len(grid[0])
    return all(
        grid[row][col] == grid[rows - 1 - row][cols - 1 - col]
        for row in range(rows)
        for col in range(cols)
    )


def test_registry():
    assert PATTERNS == {
        "common_centroid": common_centroid,
        "interdigitated": interdigitated,
        "cross_quad": cross_quad,
        "row": row,
    }


# placement helpers

def test_placement_geometry():
    placement = Placement(
        grid=(("A", "B"), ("B", "A")), groups=("A", "B"), ratio=(1, 1),
        multiplier=2, dummies=False,
    )
    assert (placement.rows, placement.cols) == (2, 2)
    assert placement.cells("A") == [(0, 0), (1, 1)]
    assert placement.centroid("B") == (Fraction(1, 2), Fraction(1, 2))
    assert placement.centre() == (Fraction(1, 2), Fraction(1, 2))
    with pytest.raises(KeyError):
        placement.cells("C")


# interdigitated

@pytest.mark.parametrize("dummies", [True, False])
def test_interdigitated_abccba(dummies):
    placement = interdigitated([1, 1, 1], ["A", "B", "C"], dummies)
    check(placement, [1, 1, 1], "ABC")
    assert placement.multiplier == 2
    assert core(placement) == (("A", "B", "C", "C", "B", "A"),)
    assert placement.rows == (3 if dummies else 1)


@pytest.mark.parametrize("dummies", [True, False])
def test_interdigitated_abba(dummies):
    placement = interdigitated([1, 1], ["A", "B"], dummies)
    check(placement, [1, 1], "AB")
    assert core(placement) == (("A", "B", "B", "A"),)


def test_interdigitated_odd_group_at_centre():
    placement = interdigitated([1, 2], ["A", "B"], False)
    check(placement, [1, 2], "AB")
    assert placement.grid == (("B", "A", "B"),)


# common centroid

@pytest.mark.parametrize("dummies", [True, False])
def test_common_centroid_abc(dummies):
    placement = common_centroid([1, 1, 1], ["A", "B", "C"], dummies)
    check(placement, [1, 1, 1], "ABC")
    assert placement.multiplier == 2
    assert core(placement) == (("A", "B", "C"), ("C", "B", "A"))
    assert (placement.rows, placement.cols) == ((4, 5) if dummies else (2, 3))


@pytest.mark.parametrize("dummies", [True, False])
def test_common_centroid_resistors(dummies):
    placement = common_centroid([22, 114], ["R1", "R2"], dummies)
    check(placement, [22, 114], ["R1", "R2"])
    grid = core(placement)
    assert placement.multiplier == 1
    assert (len(grid), len(grid[0])) == (8, 17)
    assert point_symmetric(grid)
    assert placement.count("dummy") == (2 * 8 + 2 * 19 if dummies else 0)


@pytest.mark.parametrize("dummies", [True, False])
def test_common_centroid_bipolar(dummies):
    placement = common_centroid([1, 24], ["Q1", "Q2"], dummies)
    check(placement, [1, 24], ["Q1", "Q2"])
    grid = core(placement)
    assert placement.multiplier == 1
    assert (len(grid), len(grid[0])) == (5, 5)
    assert grid[2][2] == "Q1"
    assert (placement.rows, placement.cols) == ((7, 7) if dummies else (5, 5))


@pytest.mark.parametrize("ratio", [[9], [1, 3], [3, 5, 2], [95, 58, 6], [1, 4], [2, 3, 4]])
def test_common_centroid_other_ratios(ratio):
    groups = [f"G{index}" for index in range(len(ratio))]
    placement = common_centroid(ratio, groups, False)
    check(placement, ratio, groups)
    assert point_symmetric(placement.grid)


@pytest.mark.parametrize("ratio, groups, odd", [
    ([2, 8, 4, 4, 2, 1], ["N1", "N2", "CT", "CL", "SC", "SI"], "SI"),
    ([2, 2, 2, 4, 1], ["PA", "PB", "OT", "OL", "RD"], "RD"),
    ([1, 2, 2, 4], ["RD", "PA", "PB", "OL"], "RD"),
])
@pytest.mark.parametrize("dummies", [True, False])
def test_common_centroid_odd_group_at_centre(ratio, groups, odd, dummies):
    placement = common_centroid(ratio, groups, dummies)
    check(placement, ratio, groups)
    assert placement.multiplier == 1
    grid = core(placement)
    assert len(grid) % 2 == 1 and len(grid[0]) % 2 == 1
    assert grid[len(grid) // 2][len(grid[0]) // 2] == odd
    assert point_symmetric(grid)


def test_common_centroid_bias_nmirror():
    ratio, groups = [2, 8, 4, 4, 2, 2], ["N1", "N2", "CT", "CL", "SC", "SI"]
    placement = common_centroid(ratio, groups)
    check(placement, ratio, groups)
    assert placement.multiplier == 1
    grid = core(placement)
    assert (len(grid), len(grid[0])) == (4, 6)
    assert point_symmetric(grid)
    assert sum(token == "dummy" for tokens in grid for token in tokens) == 2


# row

def test_row_keeps_spec_order():
    placement = row([1, 1, 1, 1], ["S1", "S2", "S3", "S4"])
    assert placement.grid == (("S1", "S2", "S3", "S4"),)
    assert (placement.rows, placement.cols, placement.multiplier) == (1, 4, 1)
    assert placement.dummies is False


def test_row_places_each_group_side_by_side():
    placement = row([2, 1, 3], ["B", "A", "C"])
    assert placement.grid == (("B", "B", "A", "C", "C", "C"),)
    assert placement.centroid("C") == (4, 0)


def test_row_refuses_dummies():
    with pytest.raises(PatternError, match="dummies off"):
        row([1, 1], ["A", "B"], dummies=True)


# cross-quad

@pytest.mark.parametrize("dummies", [True, False])
def test_cross_quad(dummies):
    placement = cross_quad([1, 1], ["A", "B"], dummies)
    check(placement, [1, 1], "AB")
    assert core(placement) == (("A", "B"), ("B", "A"))
    assert (placement.rows, placement.cols) == ((4, 4) if dummies else (2, 2))


@pytest.mark.parametrize("ratio", [[1, 1, 1], [1, 2], [1], [3, 3]])
def test_cross_quad_refuses(ratio):
    with pytest.raises(PatternError):
        cross_quad(ratio, [f"G{index}" for index in range(len(ratio))])


# bad inputs

@pytest.mark.parametrize("function", [common_centroid, interdigitated, cross_quad, row])
@pytest.mark.parametrize("ratio, groups", [
    ([], []),
    ([1, 0], ["A", "B"]),
    ([1, -1], ["A", "B"]),
    ([1, 1.0], ["A", "B"]),
    ([1, True], ["A", "B"]),
    ([1, 1], ["A"]),
    ([1, 1], ["A", "A"]),
    ([1, 1], ["A", "dummy"]),
    ([1, 100000], ["A", "B"]),
])
def test_bad_inputs(function, ratio, groups):
    with pytest.raises(PatternError):
        function(ratio, groups)


def test_pattern_error_is_value_error():
    assert issubclass(PatternError, ValueError)
