"""Leakage power of a static input vector, from raw source currents."""

from __future__ import annotations

from .timing import MeasureError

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
