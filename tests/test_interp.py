import numpy as np
import pytest

from dalint.measure.interp import bilinear, linear

# 1 + 2x + 0.1y + 0.04xy on an unevenly spaced grid, with +2 added at (2, 20)
INDEX_1 = [1.0, 2.0, 4.0]
INDEX_2 = [10.0, 20.0, 50.0]
TABLE = [
    [4.4, 5.8, 10.0],
    [6.8, 10.6, 14.0],
    [11.6, 14.2, 22.0],
]

# x, y, value: a hand calculation from the four corners of the interval
POINTS = [
    (1.25, 12.0, 5.4),
    (3.5, 12.0, 10.98),
    (1.25, 44.0, 10.2),
    (3.5, 44.0, 18.66),
    (5.0, 62.0, 30.0),
    (0.5, 5.0, 3.1),
]


@pytest.mark.parametrize("x, y, expected", POINTS)
def test_bilinear_off_grid(x, y, expected):
    assert bilinear(INDEX_1, INDEX_2, TABLE, x, y) == pytest.approx(expected, abs=1e-12)


def test_bilinear_grid_points():
    for i, x in enumerate(INDEX_1):
        for j, y in enumerate(INDEX_2):
            assert bilinear(INDEX_1, INDEX_2, TABLE, x, y) == pytest.approx(TABLE[i][j], abs=1e-12)


def test_bilinear_arrays():
    x, y, expected = (np.array(column).reshape(2, 3) for column in zip(*POINTS))
    result = bilinear(INDEX_1, INDEX_2, TABLE, x, y)
    assert result.shape == (2, 3)
    assert result == pytest.approx(expected, abs=1e-12)


def test_linear():
    values = [3.0, 5.0, 4.0]
    for x, expected in [(1.5, 4.0), (3.0, 4.5), (4.0, 4.0), (5.0, 3.5), (0.0, 1.0)]:
        assert linear(INDEX_1, values, x) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize(
    "index_1, index_2, table, message",
    [
        ([1.0, 1.0, 4.0], INDEX_2, TABLE, "strictly increasing"),
        (INDEX_1, [10.0, 50.0, 20.0], TABLE, "strictly increasing"),
        (INDEX_1, INDEX_2[:2], TABLE, "shape"),
        ([1.0], INDEX_2, [TABLE[0]], "at least 2"),
        (INDEX_1, INDEX_2, [row[:] for row in TABLE[:2]] + [[11.6, float("nan"), 22.0]], "NaN"),
    ],
)
def test_bilinear_rejects(index_1, index_2, table, message):
    with pytest.raises(ValueError, match=message):
        bilinear(index_1, index_2, table, 1.5, 15.0)


def test_lookup_points_rejected():
    with pytest.raises(ValueError, match="shape"):
        bilinear(INDEX_1, INDEX_2, TABLE, np.ones(2), np.ones(3))
    with pytest.raises(ValueError, match="NaN"):
        bilinear(INDEX_1, INDEX_2, TABLE, float("nan"), 15.0)
    with pytest.raises(ValueError, match="strictly increasing"):
        linear([1.0, 3.0, 2.0], [3.0, 5.0, 4.0], 1.5)
    with pytest.raises(ValueError, match="shape"):
        linear(INDEX_1, [3.0, 5.0], 1.5)
