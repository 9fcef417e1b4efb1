import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from layout_rules import tie_distance, wide_spacing  # noqa: E402


# TIE DISTANCE
def test_far_corner_of_a_strip():
    assert tie_distance([(0, 0, 10, 1)], [(-2, 0, -1, 1)]) == pytest.approx(11.0)


def test_diagonal_distance():
    assert tie_distance([(3, 4, 3.5, 4.5)], [(-1, -1, 0, 0)]) == pytest.approx((3.5 ** 2 + 4.5 ** 2) ** 0.5)


def test_middle_between_two_ties():
    assert tie_distance([(0, 0, 10, 1)], [(-1, 0, 0, 1), (10, 0, 11, 1)]) == pytest.approx(5.0)


@pytest.mark.parametrize("areas", [[(0, 0, 2, 1), (30, 0, 31, 1)], [(30, 0, 31, 1), (0, 0, 2, 1)]])
def test_worst_area_in_either_order(areas):
    assert tie_distance(areas, [(-1, 0, 0, 1)]) == pytest.approx(31.0)


def test_area_over_a_tie_is_zero():
    assert tie_distance([(0, 0, 1, 1)], [(-1, -1, 2, 2)]) == 0.0


def test_no_tie_fails():
    with pytest.raises(ValueError):
        tie_distance([(0, 0, 1, 1)], [])


def test_garbled_box_fails():
    with pytest.raises(ValueError):
        tie_distance([(1, 0, 0, 1)], [(-1, 0, 0, 1)])


# WIDE-LINE SPACING
WIDE = [(0, 0, 10, 1)]


def test_space_above_a_wide_line():
    assert wide_spacing([WIDE, [(0, 1.3, 5, 1.5)]], 0.3, 1.0) == pytest.approx(0.3)


def test_space_beside_a_vertical_wide_line():
    assert wide_spacing([[(0, 0, 1, 10)], [(1.25, 2, 1.45, 8)]], 0.3, 1.0) == pytest.approx(0.25)


@pytest.mark.parametrize("order", [1, -1])
def test_least_of_two_neighbours_in_either_order(order):
    shapes = [WIDE, [(0, 1.5, 5, 1.7)], [(0, -0.4, 5, -0.2)]][::order]
    assert wide_spacing(shapes, 0.3, 1.0) == pytest.approx(0.2)


def test_short_run_is_not_counted():
    assert wide_spacing([WIDE, [(0, 1.1, 0.8, 1.3)], [(0, 2.0, 5, 2.2)]], 0.3, 1.0) == pytest.approx(1.0)


def test_narrow_lines_give_none():
    assert wide_spacing([[(0, 0, 10, 0.3)], [(0, 0.5, 10, 0.8)]], 0.3, 1.0) is None


def test_own_shape_is_not_a_neighbour():
    assert wide_spacing([[(0, 0, 10, 1), (0, 1, 0.2, 3)], [(0, 2.0, 5, 2.2)]], 0.3, 1.0) == pytest.approx(1.0)


@pytest.mark.parametrize("run, expected", [(11, 0.5), (9, None)])
def test_ten_micron_rule(run, expected):
    assert wide_spacing([[(0, 0, 12, 12)], [(0, 12.5, run, 12.8)]], 10.0, 10.0) == expected


def test_garbled_shape_fails():
    with pytest.raises(ValueError):
        wide_spacing([WIDE, [(5, 2, 0, 3)]], 0.3, 1.0)
