"""Supply energy of each edge of a toggle run, and the internal energy left after the load and leakage."""

from __future__ import annotations

import math

import numpy as np

from ..arcs import when_holds
from . import MeasureError

SUPPLIES = ("VPWR", "VPB")


def edge_supply(result: dict, vdd: float, what: str) -> list[float]:
    """Energy VPWR and VPB deliver between consecutive marks."""
    if "failed" in result:
        raise MeasureError(f"{what}: {result['failed']}")
    marked = result.get("marked")
    if not marked or any(source not in marked["charges"] for source in SUPPLIES):
        raise MeasureError(f"{what}: no supply charge at the marks")
    charge = np.sum([np.asarray(marked["charges"][source], dtype=float) for source in SUPPLIES], axis=0)
    if not np.all(np.isfinite(charge)):
        raise MeasureError(f"{what}: supply charge is not a number")
    return (-vdd * np.diff(charge)).tolist()


def edge_load(result: dict, vdd: float, loads: dict[str, float], rising: list[set[str]], what: str) -> list[float]:
    """Charge the supply put on each rising output's load over each edge, times VDD.

    Measured from the output's own levels, so an edge whose window ends short of the rail books only the
    charge it delivered. A falling or held output takes nothing from the supply."""
    levels = result["marked"]["levels"]
    energies = []
    for k, outputs in enumerate(rising):
        energy = 0.0
        for output in outputs:
            if output not in levels:
                raise MeasureError(f"{what}: no level of {output} at the marks")
            energy += loads[output] * vdd * (levels[output][k + 1] - levels[output][k])
        energies.append(energy)
    return energies


def leakage_energy(before: float, after: float, start: float, middle: float, end: float) -> float:
    """Leakage over an edge's window: the old vector's up to the input ramp's middle, the new one's after."""
    return before * (middle - start) + after * (end - middle)


def input_share(groups, values: dict[str, int], edge: str, slew: float) -> float:
    """What an STA power tool adds from the input pin's own groups for this toggle: every group whose
    when holds, or has no when. `groups` holds (when, {edge: callable of slew}) pairs."""
    share = 0.0
    logic = {pin: bool(value) for pin, value in values.items()}
    for when, tables in groups:
        if when is None or when_holds(when, logic):
            share += tables[edge](slew)
    return share


def joint_split(table: np.ndarray, index_2: np.ndarray, base_load: float) -> np.ndarray:
    """An output's share of an event that switches another output too: its own table less half of its
    value at the smallest load, which is the part no load of its own changes."""
    rest = np.array([np.interp(base_load, index_2, row) for row in np.atleast_2d(table)])
    return table - 0.5 * rest[:, None]


def within(value: float, reference: float, pct: float, floor: float) -> bool:
    if not (math.isfinite(value) and math.isfinite(reference)):
        raise MeasureError(f"energy {value!r} or {reference!r} is not a number")
    return abs(value - reference) <= max(pct / 100 * abs(reference), floor)
