import numpy as np
import pytest

from dalint.characterise import Limits
from dalint.grid import (MAX_AXIS_POINTS, centres, check_cells, edge_middles, missed_cells, refinement,
                         within_step)

LIMITS = Limits(arc_error_pct=5, arc_error_ps=2)
INDEX_1 = np.array([0.01, 0.05, 0.2, 1.0]) * 1e-9
INDEX_2 = np.array([1.0, 5.0, 20.0, 100.0]) * 1e-15


def test_check_cells_cover_diagonal_and_last_intervals():
    cells = check_cells(np.arange(7.0), np.arange(7.0))
    assert {(k, k) for k in range(6)} <= set(cells)
    assert {(5, j) for j in range(6)} <= set(cells)
    assert {(i, 5) for i in range(6)} <= set(cells)
    assert len(cells) == 16


def test_check_cells_on_unequal_axes():
    cells = check_cells(np.arange(4.0), np.arange(7.0))
    assert (0, 0) in cells and (2, 5) in cells
    assert all(0 <= i <= 2 and 0 <= j <= 5 for i, j in cells)


def run(function, index_1=INDEX_1, index_2=INDEX_2):
    grid_1, grid_2 = np.meshgrid(index_1, index_2, indexing="ij")
    table = function(grid_1, grid_2)
    cells = check_cells(index_1, index_2)
    measured = np.array([function(x, y) for x, y in centres(index_1, index_2, cells)])
    missed = missed_cells(LIMITS, index_1, index_2, table, table, cells, measured, measured)
    edges = np.array([function(x, y) for x, y in edge_middles(index_1, index_2, [cell for cell, _ in missed])])
    return refinement(LIMITS, index_1, index_2, table, table, missed, edges, edges)


def test_curved_in_slew_refines_slew():
    add_1, add_2 = run(lambda x, y: 20e-12 + 0.3 * x ** 2 / 1e-9 + 2000 * y)
    assert add_1 and not add_2
    assert 0.6e-9 in add_1


def test_curved_in_load_refines_load():
    add_1, add_2 = run(lambda x, y: 20e-12 + 0.1 * x + 2000 * y ** 2 / 100e-15)
    assert add_2 and not add_1
    assert 60e-15 in add_2


def test_bilinear_data_needs_no_points():
    assert run(lambda x, y: 20e-12 + 0.1 * x + 2000 * y + 1e12 * x * y) == ([], [])


def test_cap_keeps_the_worst_cells():
    index_1 = np.geomspace(0.01e-9, 1.5e-9, MAX_AXIS_POINTS - 1)
    add_1, add_2 = run(lambda x, y: 20e-12 + 0.3 * x ** 2 / 1e-9 + 2000 * y, index_1=index_1)
    assert add_1 == [pytest.approx(0.5 * (index_1[-2] + index_1[-1]), rel=1e-9, abs=0)]
    assert not add_2


@pytest.mark.parametrize("a, b, agree", [(100e-12, 100.4e-12, True), (100e-12, 100.6e-12, False),
                                         (10e-12, 10.19e-12, True), (10e-12, 10.21e-12, False)])
def test_step_agreement_limits(a, b, agree):
    assert within_step(a, b) is agree


def test_cap_keeps_the_worst_cells_when_the_first_is_worst():
    index_1 = np.geomspace(0.01e-9, 1.5e-9, MAX_AXIS_POINTS - 1)
    # two kinks: a large one inside the first interval, a smaller one inside the last
    first = 0.5 * (index_1[0] + index_1[1])
    last = 0.5 * (index_1[-2] + index_1[-1])
    add_1, add_2 = run(lambda x, y: 200e-12 + 5.0 * np.abs(x - first) + 0.05 * np.abs(x - last) + 2000 * y,
                       index_1=index_1)
    assert add_1 == [pytest.approx(0.5 * (index_1[0] + index_1[1]), rel=1e-9, abs=0)]
    assert not add_2
