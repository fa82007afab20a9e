"""Probable causes of a difference between a shipped table and ours, each a rule on the numbers."""

from __future__ import annotations

import numpy as np

# rise and fall swapped: the crossed comparison must beat the straight one by this factor, on both edges
SWAP_RATIO = 0.5

# side state: a faster state's table must beat the default group's by this factor
SIDE_STATE_RATIO = 0.5

# history: our periodic table must beat our first-edge table by this factor
HISTORY_RATIO = 0.5

# device models: one sign, and the percent errors of the whole table within this many points of each other
MODEL_SPREAD_PCT = 10.0

# power convention: the fitted per-edge offset must lie within this share of C_L VDD^2 / 2
CONVENTION_TOLERANCE = 0.1

AGREES = "agrees"
SWAPPED = "rise and fall swapped"
SIDE_STATE = "side state"
HISTORY = "history"
WHEN_MISMATCH = "when mismatch"
DEVICE_MODELS = "device models"
UNEXPLAINED = "unexplained"

# Causes whose rules need a part that is not built yet; the report names them as not run.
NOT_RUN = {
    "parasitics": "needs the plain-netlist library, which is not built yet",
    "grid too coarse": "comes with the grid rules, which are not built yet",
    "last interval not linear": "comes with the grid rules, which are not built yet",
}


def rms(errors) -> float:
    values = np.asarray(errors, dtype=float)
    return float(np.sqrt(np.mean(values ** 2)))


def best_match(errors: dict[str, np.ndarray]) -> tuple[str, float]:
    """The candidate whose percent errors have the least RMS; a tie goes to the first name in order."""
    if not errors:
        raise ValueError("no candidates to match")
    scores = sorted((rms(values), name) for name, values in errors.items())
    score, name = scores[0]
    return name, score


def swapped(rise_straight, rise_crossed, fall_straight, fall_crossed, bound_pct: float) -> bool:
    """Shipped rise matches our fall and shipped fall our rise, both far better than straight."""
    straight = (rms(rise_straight), rms(fall_straight))
    crossed = (rms(rise_crossed), rms(fall_crossed))
    if max(straight) <= bound_pct:
        return False
    return all(cross < SWAP_RATIO * direct for cross, direct in zip(crossed, straight))


def side_state(default_errors, state_errors: dict[str, np.ndarray], bound_pct: float) -> str | None:
    """The `when` of a state that the shipped table matches far better than our default group, if any."""
    if not state_errors:
        return None
    default = rms(default_errors)
    if default <= bound_pct:
        return None
    name, score = best_match(state_errors)
    return name if score < SIDE_STATE_RATIO * default else None


def history(first_edge_errors, periodic_errors, bound_pct: float) -> bool:
    """The shipped table matches our repeated-edge table far better than our first-edge one."""
    first_edge = rms(first_edge_errors)
    if first_edge <= bound_pct:
        return False
    return rms(periodic_errors) < HISTORY_RATIO * first_edge


def when_mismatch(shipped: float, own: str, measured: dict[str, float], agrees) -> str | None:
    """Another vector whose measured leakage the shipped value matches, where its own vector's does not."""
    if agrees(shipped, measured[own]):
        return None
    others = {when: value for when, value in measured.items() if when != own and agrees(shipped, value)}
    if not others:
        return None
    return min(sorted(others), key=lambda when: abs(shipped - others[when]))


def device_models(errors_pct) -> bool:
    """One sign over the whole table and a similar percent everywhere."""
    values = np.asarray(errors_pct, dtype=float).ravel()
    if values.size == 0 or not np.all(np.isfinite(values)):
        return False
    one_sign = bool(np.all(values > 0) or np.all(values < 0))
    return one_sign and float(values.max() - values.min()) <= MODEL_SPREAD_PCT


def convention_ratios(loads, rise_difference, fall_difference, vdd: float) -> tuple[float, float]:
    """Fitted per-edge offset over load, as a share of VDD^2 / 2, for rise (+) and fall (-).

    Each slew row gets a straight line through its (load, shipped - measured) points, and the median slope
    over the rows is taken, so that one row bent by short-circuit current does not decide."""
    loads = np.asarray(loads, dtype=float)
    half = vdd ** 2 / 2
    ratios = []
    for difference, sign in ((rise_difference, 1.0), (fall_difference, -1.0)):
        rows = np.atleast_2d(np.asarray(difference, dtype=float))
        slopes = [np.polyfit(loads, row, 1)[0] for row in rows]
        ratios.append(sign * float(np.median(slopes)) / half)
    return ratios[0], ratios[1]


def power_convention(loads, rise_difference, fall_difference, vdd: float) -> tuple[bool, bool]:
    """Whether the shipped rise table books +C_L VDD^2 / 2, and whether the fall table books -C_L VDD^2 / 2."""
    if len(loads) < 2:
        return False, False
    rise, fall = convention_ratios(loads, rise_difference, fall_difference, vdd)
    return abs(rise - 1) <= CONVENTION_TOLERANCE, abs(fall - 1) <= CONVENTION_TOLERANCE
