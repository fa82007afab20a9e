"""Leakage power of a static input vector, from source currents or charges."""

from __future__ import annotations

import math

from . import MeasureError

LEAKAGE_SOURCES = ("VPWR", "VPB", "VGND", "VNB")


def source_voltages(setup, vector) -> dict[str, float]:
    """Every source of the cell bench and its level in this vector."""
    values = vector.as_dict()
    voltages = {"VPWR": setup.vdd, "VPB": setup.vdd, "VGND": 0.0, "VNB": 0.0}
    voltages.update({f"V{pin}": setup.vdd if values[pin] else 0.0 for pin in setup.cell.inputs})
    return voltages


def leakage_power(setup, vector, run: dict) -> float:
    """Power delivered by every source; a source's current flows from its + node through it."""
    if "failed" in run:
        raise MeasureError(f"{setup.cell.name} leakage {vector.when}: {run['failed']}")
    voltages = source_voltages(setup, vector)
    missing = set(voltages) - set(run["currents"])
    if missing:
        raise MeasureError(f"{setup.cell.name} leakage {vector.when}: no current of {sorted(missing)}")
    return -sum(voltage * run["currents"][name] for name, voltage in voltages.items())


def settled_leakage_power(setup, vector, run: dict) -> float:
    """Mean power delivered by every source between the first and last mark of a held transient."""
    what = f"{setup.cell.name} settled leakage {vector.when}"
    if "failed" in run:
        raise MeasureError(f"{what}: {run['failed']}")
    marks = run.get("marks", [])
    if len(marks) < 2:
        raise MeasureError(f"{what}: the run needs two marks to average between")
    start, end = marks[0], marks[-1]

    voltages = source_voltages(setup, vector)
    charges = run.get("marked", {}).get("charges", {})
    missing = set(voltages) - set(charges)
    if missing:
        raise MeasureError(f"{what}: no charge of {sorted(missing)}")
    energy = 0.0
    for name, voltage in voltages.items():
        moved = charges[name][-1] - charges[name][0]
        if not math.isfinite(moved):
            raise MeasureError(f"{what}: charge of {name} is not a number")
        energy -= voltage * moved
    return energy / (end - start)
