"""Timing tables on the kit's index, refined where bilinear interpolation misses, then gated."""

from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from .characterise import (
    STEP_TEST_HALVINGS, STEP_TEST_PCT, STEP_TEST_PS, GateResult, Table, unseen_draw, judge, kit_index,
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


def centres(index_1, index_2, cells):
    return [(0.5 * (index_1[i] + index_1[i + 1]), 0.5 * (index_2[j] + index_2[j + 1])) for i, j in cells]


def edge_middles(index_1, index_2, cells):
    """Per cell: the middle of its lower index_1 edge, then the middle of its lower index_2 edge."""
    points = []
    for i, j in cells:
        points += [(0.5 * (index_1[i] + index_1[i + 1]), index_2[j]), (index_1[i], 0.5 * (index_2[j] + index_2[j + 1]))]
    return points


def miss_share(limits, index_1, index_2, delay, slew, point, measured_delay, measured_slew) -> float:
    """The larger interpolation error of delay and slew at a point, as a share of the bound."""
    x, y = point
    return max(abs(bilinear(index_1, index_2, table, x, y) - measured) / limits.tolerance(measured)
               for table, measured in ((delay, measured_delay), (slew, measured_slew)))


def missed_cells(limits, index_1, index_2, delay, slew, cells, centre_delay, centre_slew):
    """Cells whose centre misses by more than half the bound, with that share."""
    missed = []
    for k, (cell, point) in enumerate(zip(cells, centres(index_1, index_2, cells))):
        share = miss_share(limits, index_1, index_2, delay, slew, point, centre_delay[k], centre_slew[k])
        if share > REFINE_SHARE:
            missed.append((cell, share))
    return missed


def refinement(limits, index_1, index_2, delay, slew, missed, edge_delay, edge_slew):
    """Index values to add, worst cell first: each missed cell gains the midpoint of the axis whose
    edge misses more, up to the cap of values on an axis."""
    cells = [cell for cell, _ in missed]
    points = edge_middles(index_1, index_2, cells)
    add_1, add_2 = [], []
    order = sorted(range(len(missed)), key=lambda k: -missed[k][1])
    for k in order:
        (i, j), _ = missed[k]
        share_1 = miss_share(limits, index_1, index_2, delay, slew, points[2 * k], edge_delay[2 * k], edge_slew[2 * k])
        share_2 = miss_share(limits, index_1, index_2, delay, slew, points[2 * k + 1], edge_delay[2 * k + 1],
                             edge_slew[2 * k + 1])
        if share_1 >= share_2:
            value, axis, limit = float(points[2 * k][0]), add_1, MAX_AXIS_POINTS - len(index_1)
        else:
            value, axis, limit = float(points[2 * k + 1][1]), add_2, MAX_AXIS_POINTS - len(index_2)
        if value not in axis and len(axis) < limit:
            axis.append(value)
    return sorted(add_1), sorted(add_2)


def within_step(a: float, b: float) -> bool:
    return abs(a - b) <= max(STEP_TEST_PCT / 100 * abs(b), STEP_TEST_PS * 1e-12)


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
            middles = centres(index_1, index_2, cells)
            checks = sweep_points(setup, circuit, arc, input_edge, np.array([x for x, _ in middles]),
                                  np.array([y for _, y in middles]), factor)
            results = yield grid + checks
            delay, slew, pick, reasons = reduce_slowest(setup, arc, input_edge, results[:len(grid)], count)
            centre_delay, centre_slew, _, check_reasons = reduce_slowest(
                setup, arc, input_edge, results[len(grid):], len(middles))
            if reasons or check_reasons:
                outcome.failed = "; ".join(reasons + check_reasons)[:500]
                return outcome
            shape = grid_slew.shape
            delay, slew, pick = delay.reshape(shape), slew.reshape(shape), pick.reshape(shape)
            if round_ == REFINE_ROUNDS:
                break
            missed = missed_cells(setup.limits, index_1, index_2, delay, slew, cells, centre_delay, centre_slew)
            if not missed:
                break

            edges = edge_middles(index_1, index_2, [cell for cell, _ in missed])
            results = yield sweep_points(setup, circuit, arc, input_edge, np.array([x for x, _ in edges]),
                                         np.array([y for _, y in edges]), factor)
            edge_delay, edge_slew, _, reasons = reduce_slowest(setup, arc, input_edge, results, len(edges))
            if reasons:
                outcome.failed = "; ".join(reasons)[:500]
                return outcome
            add_1, add_2 = refinement(setup.limits, index_1, index_2, delay, slew, missed, edge_delay, edge_slew)
            if not add_1 and not add_2:
                break
            outcome.added["index_1"] += add_1
            outcome.added["index_2"] += add_2
            index_1 = np.array(sorted(set(index_1.tolist()) | set(add_1)))
            index_2 = np.array(sorted(set(index_2.tolist()) | set(add_2)))

        table = Table(arc, input_edge, index_1, index_2, delay, slew, pick, factor)

        draw = unseen_draw(f"{setup.cell.name}/{setup.corner.name}/{name}", index_1, index_2)
        middle = (len(index_1) // 2, len(index_2) // 2)
        slews = np.array([x for x, _ in draw])
        loads = np.array([y for _, y in draw])
        unseen = sweep_points(setup, circuit, arc, input_edge, slews, loads, factor)
        fine = sweep_points(setup, circuit, arc, input_edge, np.append(slews, [index_1[0], index_1[middle[0]]]),
                            np.append(loads, [index_2[0], index_2[middle[1]]]), factor / 2)
        results = yield unseen + fine
        reference_delay, reference_slew, _, reasons = reduce_slowest(
            setup, arc, input_edge, results[:len(unseen)], len(draw))
        fine_delay, fine_slew, _, fine_reasons = reduce_slowest(
            setup, arc, input_edge, results[len(unseen):], len(draw) + 2)
        if reasons or fine_reasons:
            outcome.failed = "unseen runs: " + "; ".join(reasons + fine_reasons)[:500]
            return outcome

        coarse = np.concatenate([reference_delay, [delay[0, 0], delay[middle]], reference_slew,
                                 [slew[0, 0], slew[middle]]])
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

    gate = judge(setup.limits, bilinear(index_1, index_2, delay, slews, loads),
                 bilinear(index_1, index_2, slew, slews, loads), draw, reference_delay, reference_slew)
    gate.unseen = [dict(slew=x, load=y, delay=float(d), slew_ngspice=float(s))
                   for (x, y), d, s in zip(draw, reference_delay, reference_slew)]
    outcome.table = table
    outcome.gate = gate
    if not gate.passed:
        worst = gate.worst
        outcome.failed = (f"unseen {worst['quantity']} error {worst['error_pct']:+.2f} % "
                          f"({worst['error_ps']:+.2f} ps) at slew {worst['slew'] * 1e12:.1f} ps, "
                          f"load {worst['load'] * 1e15:.2f} fF")
    return outcome
