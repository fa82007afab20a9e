"""Table lookup as OpenSTA does it, with linear extrapolation past either end."""

import numpy as np


def _axis(name, index):
    axis = np.asarray(index, dtype=float)
    if axis.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {axis.shape}")
    if axis.size < 2:
        raise ValueError(f"{name} needs at least 2 points, got {axis.size}")
    if not np.isfinite(axis).all():
        raise ValueError(f"{name} holds a value that is not finite: {axis.tolist()}")
    if (np.diff(axis) <= 0).any():
        raise ValueError(f"{name} is not strictly increasing: {axis.tolist()}")
    return axis


def _table(values, shape):
    table = np.asarray(values, dtype=float)
    if table.shape != shape:
        raise ValueError(f"table has shape {table.shape}, its index needs {shape}")
    if np.isnan(table).any():
        raise ValueError(f"table holds NaN at {[tuple(int(i) for i in point) for point in np.argwhere(np.isnan(table))]}")
    return table


def _points(name, point):
    points = np.asarray(point, dtype=float)
    if np.isnan(points).any():
        raise ValueError(f"lookup point {name} holds NaN")
    return points


def _interval(axis, points):
    # the first and last intervals also serve points beyond the ends
    lower = np.clip(np.searchsorted(axis, points, side="right") - 1, 0, axis.size - 2)
    fraction = (points - axis[lower]) / (axis[lower + 1] - axis[lower])
    return lower, fraction


def _result(values):
    return float(values) if values.ndim == 0 else values


def linear(index_1, values, x):
    axis = _axis("index_1", index_1)
    table = _table(values, (axis.size,))
    i, dx = _interval(axis, _points("x", x))
    return _result((1 - dx) * table[i] + dx * table[i + 1])


def bilinear(index_1, index_2, values, x, y):
    axis_1 = _axis("index_1", index_1)
    axis_2 = _axis("index_2", index_2)
    table = _table(values, (axis_1.size, axis_2.size))
    x_points = _points("x", x)
    y_points = _points("y", y)
    if x_points.shape != y_points.shape:
        raise ValueError(f"lookup points differ in shape: x {x_points.shape}, y {y_points.shape}")

    i, dx = _interval(axis_1, x_points)
    j, dy = _interval(axis_2, y_points)
    return _result(
        (1 - dx) * (1 - dy) * table[i, j]
        + dx * (1 - dy) * table[i + 1, j]
        + (1 - dx) * dy * table[i, j + 1]
        + dx * dy * table[i + 1, j + 1]
    )
