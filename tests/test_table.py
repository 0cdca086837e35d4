# ----------------------------------------------------------------------
# test_table.py: NLDM table lookup tests
# ----------------------------------------------------------------------
import math

import pytest

from chelta.table import Table, TableError


# ----------------------------------------------------------------------
# 3x4 table
# ----------------------------------------------------------------------
INDEX_1 = [1.0, 2.0, 4.0]
INDEX_2 = [0.5, 1.0, 3.0, 6.0]
OFFSETS = [[ 0.00,  0.40, -0.20,  0.70],
           [ 0.30, -0.50,  0.10,  0.90],
           [-0.60,  0.20,  0.80, -0.10]]


def surface(x1, x2):
    return 7.0 * x1**2 + 5.0 * x2**3 + 3.0 * x1 * x2


V = [[surface(x1, x2) + OFFSETS[i][j] for j, x2 in enumerate(INDEX_2)]
     for i, x1 in enumerate(INDEX_1)]


@pytest.fixture
def table():
    return Table(INDEX_1, INDEX_2, V)


def test_middle_interval(table):
    # x1 = 1.25 is 1/4 of [1, 2], x2 = 2.5 is 3/4 of [1, 3]
    expected = (0.75 * 0.25 * V[0][1] + 0.25 * 0.25 * V[1][1]
                + 0.75 * 0.75 * V[0][2] + 0.25 * 0.75 * V[1][2])
    assert table.lookup(1.25, 2.5) == pytest.approx(expected, rel=1e-12)
    assert expected != pytest.approx(surface(1.25, 2.5), rel=1e-3)


def test_last_interval_both_axes(table):
    # x1 = 2.5 is 1/4 of [2, 4], x2 = 5.25 is 3/4 of [3, 6]
    expected = (0.75 * 0.25 * V[1][2] + 0.25 * 0.25 * V[2][2]
                + 0.75 * 0.75 * V[1][3] + 0.25 * 0.75 * V[2][3])
    assert table.lookup(2.5, 5.25) == pytest.approx(expected, rel=1e-12)
    assert expected != pytest.approx(surface(2.5, 5.25), rel=1e-3)


def test_grid_points(table):
    for i, x1 in enumerate(INDEX_1):
        for j, x2 in enumerate(INDEX_2):
            assert table.lookup(x1, x2) == pytest.approx(V[i][j], rel=1e-12)


# ----------------------------------------------------------------------
# Extrapolation
# ----------------------------------------------------------------------
@pytest.mark.parametrize("x1, x2, expected", [
    # past index_1 end, w1 = (5 - 2) / 2 on [2, 4]
    (5.0,  1.0,  -0.5 * V[1][1] + 1.5 * V[2][1]),
    # before index_1 start, w1 = (0.5 - 1) / 1 on [1, 2]
    (0.5,  3.0,   1.5 * V[0][2] - 0.5 * V[1][2]),
    # past index_2 end, w2 = (7.5 - 3) / 3 on [3, 6]
    (2.0,  7.5,  -0.5 * V[1][2] + 1.5 * V[1][3]),
    # before index_2 start, w2 = (0.25 - 0.5) / 0.5 on [0.5, 1]
    (4.0,  0.25,  1.5 * V[2][0] - 0.5 * V[2][1]),
    # past both ends, w1 = w2 = 1.5
    (5.0,  7.5,   0.25 * V[1][2] - 0.75 * V[2][2]
                - 0.75 * V[1][3] + 2.25 * V[2][3]),
    # before both starts, w1 = w2 = -0.5
    (0.5,  0.25,  2.25 * V[0][0] - 0.75 * V[1][0]
                - 0.75 * V[0][1] + 0.25 * V[1][1]),
])
def test_extrapolation(table, x1, x2, expected):
    assert table.lookup(x1, x2) == pytest.approx(expected, rel=1e-12)


def test_extrapolation_is_not_clamped(table):
    assert table.lookup(5.0, 1.0) > V[2][1]
    assert table.lookup(4.0, 7.5) > V[2][3]


# ----------------------------------------------------------------------
# 1-D and single-point axes
# ----------------------------------------------------------------------
@pytest.mark.parametrize("values", [[2.0, 3.0, 7.0], [[2.0, 3.0, 7.0]]])
def test_one_dimension(values):
    table = Table([0.5, 1.0, 3.0], values=values)
    assert table.ndim == 1
    assert table.lookup(0.75) == pytest.approx(2.5)
    assert table.lookup(2.0) == pytest.approx(5.0)
    assert table.lookup(3.0) == pytest.approx(7.0)
    assert table.lookup(4.0) == pytest.approx(9.0)
    assert table.lookup(0.25) == pytest.approx(1.5)


def test_single_point_axis_is_constant():
    assert Table([0.1], values=[4.0]).lookup(9.0) == 4.0
    table = Table([0.1], [0.5, 1.0, 3.0], [[1.0, 2.0, 4.0]])
    assert table.lookup(-3.0, 2.0) == pytest.approx(3.0)
    assert table.lookup(8.0, 2.0) == pytest.approx(3.0)


# ----------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------
@pytest.mark.parametrize("index_1, index_2, values, message", [
    ([],              None,       [],                            "empty"),
    ([1.0, 2.0],      [],         [[], []],                      "empty"),
    ([1.0, 1.0, 2.0], None,       [1.0, 2.0, 3.0],               "increasing"),
    ([1.0, 2.0],      [3.0, 2.0], [[1.0, 2.0], [3.0, 4.0]],      "increasing"),
    ([1.0, 2.0],      None,       [1.0, 2.0, 3.0],               "entries"),
    ([1.0, 2.0],      None,       [[1.0, 2.0], [3.0, 4.0]],      "one row"),
    ([1.0, 2.0],      [1.0, 2.0], [[1.0, 2.0]],                  "rows"),
    ([1.0, 2.0],      [1.0, 2.0], [[1.0, 2.0], [3.0]],           "entries"),
    ([1.0, 2.0],      [1.0, 2.0], [1.0, 2.0],                    "list of numbers"),
    ([1.0, 2.0],      [1.0, 2.0], [[1.0, math.nan], [3.0, 4.0]], "finite"),
    ([1.0, math.inf], None,       [1.0, 2.0],                    "finite"),
    ([1.0, 2.0],      [1.0, 2.0], [[1.0, "2.0"], [3.0, 4.0]],    "non-numeric"),
    (["1.0", 2.0],    None,       [1.0, 2.0],                    "non-numeric"),
    ([1.0, 2.0],      None,       None,                          "missing"),
])
def test_garbled_table(index_1, index_2, values, message):
    with pytest.raises(TableError, match=message):
        Table(index_1, index_2, values)


def test_table_error_is_value_error():
    assert issubclass(TableError, ValueError)


@pytest.mark.parametrize("x1, x2, message", [
    (1.5,      None, "needs x2"),
    (math.nan, 2.0,  "finite"),
    ("1.5",    2.0,  "non-numeric"),
])
def test_garbled_lookup_2d(table, x1, x2, message):
    with pytest.raises(TableError, match=message):
        table.lookup(x1, x2)


def test_x2_on_1d_table():
    with pytest.raises(TableError, match="no x2"):
        Table([1.0, 2.0], values=[1.0, 2.0]).lookup(1.5, 0.1)
