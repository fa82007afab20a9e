"""Pin capacitance from raw results: charge over swing, and delay matching against a calibration curve."""

from __future__ import annotations

import math

import numpy as np

from . import MeasureError


def pin_charge(result: dict, source: str, vdd: float, what: str) -> float:
    """The charge a source gave the pin over the whole run, over the supply."""
    if "failed" in result:
        raise MeasureError(f"{what}: {result['failed']}")
    charge = result.get("charges", {}).get(source)
    if charge is None or not math.isfinite(charge):
        raise MeasureError(f"{what}: no charge through {source}")
    return abs(charge) / vdd


def matched_capacitance(delay: float, curve: tuple[np.ndarray, np.ndarray], what: str) -> float:
    """The load at which the driver alone shows the same delay (the thesis, section 3.1.2)."""
    delays, loads = curve
    if not delays[0] <= delay <= delays[-1]:
        raise MeasureError(f"{what}: delay {delay:.3e} s outside the inv_1 calibration")
    return float(np.interp(delay, delays, loads))


def agreement(written: dict[str, float], second: dict[str, float], bound: float) -> dict:
    """Relative difference per edge of the written capacitance from a second simulation."""
    if set(written) != {"rise", "fall"} or set(second) != {"rise", "fall"}:
        raise MeasureError("capacitance check needs both edges of the written and the second figure")
    for edge in ("rise", "fall"):
        for value in (written[edge], second[edge]):
            if not (math.isfinite(value) and value > 0):
                raise MeasureError(f"capacitance check: {edge} value {value!r} is not a positive number")
    differences = {edge: abs(written[edge] - second[edge]) / second[edge] for edge in ("rise", "fall")}
    return dict(differences=differences, passed=all(value <= bound for value in differences.values()))
