"""The convergence check every point passes before its values are used."""

from __future__ import annotations

import math

from .bench import Point

WINDOW_DOUBLINGS = 3
SETTLE_FRACTION = 0.01


def problem(point: Point, result: dict) -> str | None:
    """Why a raw result cannot be used, or None."""
    if "error" in result:
        first = result["error"].splitlines()[0] if result["error"] else "error"
        return f"ngspice: {first}"
    for place, value in numbers(result):
        if not math.isfinite(value):
            return f"{place} is {value}, not a finite number"
    if point.analysis == "op":
        return None
    if abs(result["end"] - point.stop) > 1e-6 * point.stop:
        return f"stopped at {result['end']:.4g} s of {point.stop:.4g} s"
    missing = [key for key, value in result["crossings"].items() if value is None]
    if missing:
        return f"no crossing {', '.join(missing)}"
    for node, target in zip(point.finals, point.targets):
        if abs(result["finals"][node] - target) > SETTLE_FRACTION * point.circuit.vdd:
            return f"{node} at {result['finals'][node]:.4f} V, not settled to {target:.3f} V"
    for k, (mark, targets) in enumerate(zip(point.marks, point.mark_targets)):
        for node, target in zip(point.finals, targets):
            value = result["marked"]["levels"][node][k]
            if abs(value - target) > SETTLE_FRACTION * point.circuit.vdd:
                return f"{node} at {value:.4f} V at {mark:.4g} s, not settled to {target:.3f} V"
    return None


def numbers(value, place: str = ""):
    """Every number a result holds, with its place (such as `marked levels Y[2]`)."""
    if isinstance(value, dict):
        for key, item in value.items():
            yield from numbers(item, f"{place} {key}".strip())
    elif isinstance(value, list):
        for k, item in enumerate(value):
            yield from numbers(item, f"{place}[{k}]")
    elif isinstance(value, (int, float)) and not isinstance(value, bool):
        yield place, value


def trials(point: Point) -> list[Point]:
    if point.analysis != "tran":
        return [point]
    return [point.stretched(2**doubling) for doubling in range(WINDOW_DOUBLINGS + 1)]


def converge(lookup, point: Point) -> dict | None:
    """Run a point, doubling its window until every trip point exists and every output settles.

    `lookup(trial)` gives a raw result, or None when it is neither cached nor simulated, and then
    so does this."""
    reason = None
    for doubling, trial in enumerate(trials(point)):
        result = lookup(trial)
        if result is None:
            return None
        reason = problem(trial, result)
        if reason is None:
            # the marks of the trial that held, since a doubled window moves them
            return dict(result, doublings=doubling, marks=list(trial.marks))
        if "error" in result:
            break
    return {"failed": reason}
