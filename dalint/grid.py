"""Timing tables on the kit's index, refined where bilinear interpolation misses, then gated."""

from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from .characterise import (
    STEP_TEST_HALVINGS, STEP_TEST_PCT, STEP_TEST_PS, GateResult, Table, heldout_draw, judge, kit_index,
    reduce_slowest, sweep_points,
)
from .measure.interp import bilinear

REFINE_ROUNDS = 3
MAX_AXIS_POINTS = 12
REFINE_SHARE = 0.5


@dataclass
class Outcome:
    name: str
    table: Table | None = None
    gate: GateResult | None = None
    failed: str | None = None
    step_tests: list[dict] = field(default_factory=list)
    added: dict[str, list[float]] = field(default_factory=lambda: {"index_1": [], "index_2": []})


def check_cells(index_1: np.ndarray, index_2: np.ndarray) -> list[tuple[int, int]]:
    """Diagonal cells and every cell of the last interval of each axis."""
    rows, columns = len(index_1) - 1, len(index_2) - 1
    diagonal = max(rows, columns)
    cells = {(round(k * (rows - 1) / max(diagonal - 1, 1)), round(k * (columns - 1) / max(diagonal - 1, 1)))
             for k in range(diagonal)}
    cells |= {(rows - 1, j) for j in range(columns)} | {(i, columns - 1) for i in range(rows)}
    return sorted(cells)


def check_coordinates(index_1, index_2, cells):
    """Per cell: its centre, the middle of its index_1 edge and the middle of its index_2 edge."""
    points = []
    for i, j in cells:
        middle_1 = 0.5 * (index_1[i] + index_1[i + 1])
        middle_2 = 0.5 * (index_2[j] + index_2[j + 1])
        points += [(middle_1, middle_2), (middle_1, index_2[j]), (index_1[i], middle_2)]
    return points


def within_step(a: float, b: float) -> bool:
    return abs(a - b) <= max(STEP_TEST_PCT / 100 * abs(b), STEP_TEST_PS * 1e-12)


def refinement(limits, index_1, index_2, delay, slew, cells, check_delay, check_slew):
    """Index values to add: a missed cell gains the midpoint of the axis whose edge misses more."""
    add_1, add_2 = set(), set()
    for k, (i, j) in enumerate(cells):
        centre, edge_1, edge_2 = (3 * k, 3 * k + 1, 3 * k + 2)
        coordinates = check_coordinates(index_1, index_2, [(i, j)])

        def share(n, point):
            x, y = point
            worst = 0.0
            for table, measured in ((delay, check_delay[n]), (slew, check_slew[n])):
                predicted = bilinear(index_1, index_2, table, x, y)
                worst = max(worst, abs(predicted - measured) / limits.tolerance(measured))
            return worst

        if share(centre, coordinates[0]) <= REFINE_SHARE:
            continue
        if share(edge_1, coordinates[1]) >= share(edge_2, coordinates[2]):
            add_1.add(float(coordinates[0][0]))
        else:
            add_2.add(float(coordinates[0][1]))
    return sorted(add_1), sorted(add_2)


def table_job(setup, circuit, arc, input_edge):
    """A generator: yields point lists, receives their results, returns an Outcome."""
    name = f"{arc.output}/{arc.related_pin}/{arc.sense}/{input_edge}"
    outcome = Outcome(name)
    index_1, index_2 = kit_index(setup, arc, arc.output_edge(input_edge))
    factor = 1.0

    for halving in range(STEP_TEST_HALVINGS + 1):
        for round_ in range(REFINE_ROUNDS + 1):
            grid_slew, grid_load = np.meshgrid(index_1, index_2, indexing="ij")
            count = grid_slew.size
            grid = sweep_points(setup, circuit, arc, input_edge, grid_slew.ravel(), grid_load.ravel(), factor)
            cells = check_cells(index_1, index_2)
            coordinates = check_coordinates(index_1, index_2, cells)
            checks = sweep_points(setup, circuit, arc, input_edge, np.array([x for x, _ in coordinates]),
                                  np.array([y for _, y in coordinates]), factor)
            results = yield grid + checks
            delay, slew, pick, reasons = reduce_slowest(setup, arc, input_edge, results[:len(grid)], count)
            check_delay, check_slew, _, check_reasons = reduce_slowest(
                setup, arc, input_edge, results[len(grid):], len(coordinates))
            if reasons or check_reasons:
                outcome.failed = "; ".join(reasons + check_reasons)[:500]
                return outcome
            shape = grid_slew.shape
            delay, slew, pick = delay.reshape(shape), slew.reshape(shape), pick.reshape(shape)
            if round_ == REFINE_ROUNDS:
                break
            add_1, add_2 = refinement(setup.limits, index_1, index_2, delay, slew, cells, check_delay, check_slew)
            add_1 = add_1[: max(0, MAX_AXIS_POINTS - len(index_1))]
            add_2 = add_2[: max(0, MAX_AXIS_POINTS - len(index_2))]
            if not add_1 and not add_2:
                break
            outcome.added["index_1"] += add_1
            outcome.added["index_2"] += add_2
            index_1 = np.array(sorted(set(index_1.tolist()) | set(add_1)))
            index_2 = np.array(sorted(set(index_2.tolist()) | set(add_2)))

        stops = np.array([point.stop for point in grid[:count]]).reshape(shape)
        table = Table(arc, input_edge, index_1, index_2, delay, slew, pick, factor, stops)

        draw = heldout_draw(f"{setup.cell.name}/{setup.corner.name}/{name}", index_1, index_2)
        middle = (len(index_1) // 2, len(index_2) // 2)
        slews = np.array([x for x, _ in draw])
        loads = np.array([y for _, y in draw])
        heldout = sweep_points(setup, circuit, arc, input_edge, slews, loads, factor)
        fine = sweep_points(setup, circuit, arc, input_edge, np.append(slews, index_1[middle[0]]),
                            np.append(loads, index_2[middle[1]]), factor / 2)
        results = yield heldout + fine
        reference_delay, reference_slew, _, reasons = reduce_slowest(
            setup, arc, input_edge, results[:len(heldout)], len(draw))
        fine_delay, fine_slew, _, fine_reasons = reduce_slowest(
            setup, arc, input_edge, results[len(heldout):], len(draw) + 1)
        if reasons or fine_reasons:
            outcome.failed = "held-out runs: " + "; ".join(reasons + fine_reasons)[:500]
            return outcome

        coarse = np.concatenate([reference_delay, [delay[middle]], reference_slew, [slew[middle]]])
        halved = np.concatenate([fine_delay, fine_slew])
        agree = all(within_step(a, b) for a, b in zip(coarse, halved))
        outcome.step_tests.append(dict(table=name, step_factor=factor, agree=bool(agree),
                                       worst_ps=float(np.max(np.abs(coarse - halved)) * 1e12)))
        if agree:
            break
        factor /= 2
    else:
        outcome.failed = f"step test did not hold after {STEP_TEST_HALVINGS} halvings"
        return outcome

    xs, ys = slews, loads
    gate = judge(setup.limits, bilinear(index_1, index_2, delay, xs, ys),
                 bilinear(index_1, index_2, slew, xs, ys), draw, reference_delay, reference_slew)
    gate.heldout = [dict(slew=x, load=y, delay=float(d), slew_ngspice=float(s))
                    for (x, y), d, s in zip(draw, reference_delay, reference_slew)]
    outcome.table = table
    outcome.gate = gate
    if not gate.passed:
        worst = gate.worst
        outcome.failed = (f"held-out {worst['quantity']} error {worst['error_pct']:+.2f} % "
                          f"({worst['error_ps']:+.2f} ps) at slew {worst['slew'] * 1e12:.1f} ps, "
                          f"load {worst['load'] * 1e15:.2f} fF")
    return outcome
