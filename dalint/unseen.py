"""Points off the grid, drawn from a fixed seed, and the gate that judges a table at them."""

from __future__ import annotations

import zlib

import numpy as np

from .cell import Limits
from .results import GateResult
from .measure import MeasureError

UNSEEN_SEED = 20240611
UNSEEN_PER_TABLE = 4


def unseen_draw(name: str, index_1: np.ndarray, index_2: np.ndarray) -> list[tuple[float, float]]:
    """Points off the grid in both axes; the first three sit in a last interval."""
    rng = np.random.default_rng([UNSEEN_SEED, zlib.crc32(name.encode())])
    last_1, last_2 = len(index_1) - 2, len(index_2) - 2
    intervals = [(last_1, last_2), (last_1, None), (None, last_2)] + [(None, None)] * (UNSEEN_PER_TABLE - 3)
    draw = []
    for i, j in intervals:
        i = int(rng.integers(0, last_1 + 1)) if i is None else i
        j = int(rng.integers(0, last_2 + 1)) if j is None else j
        u, v = rng.uniform(0.15, 0.85, size=2)
        draw.append((float(index_1[i] + u * (index_1[i + 1] - index_1[i])),
                     float(index_2[j] + v * (index_2[j + 1] - index_2[j]))))
    return draw


def unseen_slews(name: str, index_1: np.ndarray) -> list[float]:
    """Slews off the grid; the first sits in the last interval."""
    rng = np.random.default_rng([UNSEEN_SEED, zlib.crc32(name.encode())])
    last = len(index_1) - 2
    slews = []
    for k in range(UNSEEN_PER_TABLE):
        i = last if k == 0 else int(rng.integers(0, last + 1))
        slews.append(float(index_1[i] + rng.uniform(0.15, 0.85) * (index_1[i + 1] - index_1[i])))
    return slews


def judge(limits: Limits, table_delay, table_slew, draw, reference_delay, reference_slew) -> GateResult:
    """Worst unseen error of delay and slew, as a share of the tolerance at each point."""
    points = []
    worst = None
    for k, (x, y) in enumerate(draw):
        for quantity, predicted, reference in (("delay", table_delay[k], reference_delay[k]),
                                               ("slew", table_slew[k], reference_slew[k])):
            if not (np.isfinite(predicted) and np.isfinite(reference)):
                raise MeasureError(f"{quantity} at slew {x:.3e} s, load {y:.3e} F is not a number")
            error = predicted - reference
            ratio = abs(error) / limits.tolerance(reference)
            row = dict(slew=x, load=y, quantity=quantity, table=float(predicted), ngspice=float(reference),
                       error_ps=error * 1e12, error_pct=100 * error / reference, ratio=ratio)
            points.append(row)
            if worst is None or ratio > worst["ratio"]:
                worst = row
    if worst is None:
        raise MeasureError("no unseen points to judge")
    return GateResult(points, worst, bool(worst["ratio"] <= 1.0))


# records of the written file's gates

def unseen_tables(cell, result) -> list[dict]:
    return [dict(cell=cell.name, table=table.name, when=gate.when, output=table.arc.output,
                 related_pin=table.arc.related_pin, sense=table.arc.sense, output_edge=table.output_edge,
                 points=gate.unseen)
            for table in result.tables for gate in [result.gates[table.name]] + result.state_gates[table.name]]


def unseen_energies(cell, result) -> list[dict]:
    return [dict(cell=cell.name, pin=group.pin, related_pin=group.related_pin, when=group.state.when or None,
                 edge=edge, points=points)
            for group in result.power for edge, points in group.unseen.items()]
