"""Energy gates on the written library, read back from its file."""

from __future__ import annotations

from pathlib import Path

import numpy as np

from ..liberty.library import WrittenLibrary
from ..measure.energy import energy_share
from ..measure.interp import bilinear, linear
from .gate import GateError, read_record

LOAD_SLOPE_SHARE = 0.5


def written_power(cell, pin_name: str, related_pin: str | None, when: str | None):
    """The one internal_power group of a pin with this related pin and when."""
    pin = cell.pins.get(pin_name)
    name = f"{cell.name} {pin_name}/{related_pin or 'hidden'}" + (f" when {when}" if when else "")
    if pin is None:
        raise GateError(f"{name}: pin missing from the written library")
    groups = [group for group in pin.internal_power if group.related_pin == related_pin and group.when == when]
    if len(groups) != 1:
        raise GateError(f"{name}: {len(groups) or 'no'} internal_power groups in the written library")
    return groups[0]


def lookup(table, time_unit: float, capacitance_unit: float, energy_unit: float, slew, load=None):
    index_1 = np.asarray(table.index_1) * time_unit
    values = np.asarray(table.values) * energy_unit
    if table.index_2 is None or load is None:
        if table.index_2 is not None or load is not None:
            raise GateError(f"table {table.template}: lookup by {'slew and load' if load is not None else 'slew'} "
                            f"on a table of {'two' if table.index_2 is not None else 'one'} index")
        return linear(index_1, values, slew)
    return bilinear(index_1, np.asarray(table.index_2) * capacitance_unit, values, slew, load)


def check_power_written(library: WrittenLibrary, records: list[dict], header) -> list[dict]:
    """Every written energy table against its unseen runs: worst error within 5 % or 0.5 fJ, per edge."""
    t, c = header.time_unit, header.capacitance_unit
    e = c * header.voltage_unit ** 2
    rows = []
    for record in records:
        name = record["cell"]
        group_name = f"{record['pin']}/{record['related_pin'] or 'hidden'} when {record['when'] or '-'}"
        edge = record["edge"]
        try:
            group = written_power(library.cell(name), record["pin"], record["related_pin"], record["when"])
        except GateError as error:
            rows.append(dict(cell=name, group=group_name, edge=edge, passed=False, worst=None, reason=str(error)))
            continue
        table = group.tables.get(f"{edge}_power")
        if table is None:
            rows.append(dict(cell=name, group=group_name, edge=edge, passed=False, worst=None,
                             reason=f"{edge}_power missing"))
            continue
        if not record["points"]:
            raise GateError(f"{name} {record['pin']} {edge}: no unseen points")
        worst = None
        for point in record["points"]:
            predicted = float(lookup(table, t, c, e, point["slew"], point.get("load")))
            reference = point["energy"]
            error = predicted - reference
            ratio = energy_share(predicted, reference)
            row = dict(edge=edge, slew=point["slew"], load=point.get("load"), table=predicted, ngspice=reference,
                       error_fj=error * 1e15, error_pct=100 * error / reference if reference else float("inf"),
                       ratio=ratio)
            if worst is None or ratio > worst["ratio"]:
                worst = row
        rows.append(dict(cell=name, group=group_name, edge=edge, passed=bool(worst["ratio"] <= 1.0), worst=worst,
                         reason=None))
    return rows


def load_slope(library: WrittenLibrary, cell_name: str, header) -> dict:
    """Growth of an output's internal rise energy with load, at the middle slew between the two middle
    loads of its first group. It must stay under half of VDD^2, which a table still holding the load's
    C_L*VDD^2 exceeds."""
    cell = library.cell(cell_name)
    t, c = header.time_unit, header.capacitance_unit
    e = c * header.voltage_unit ** 2
    for pin_name in cell.outputs:
        for group in cell.pins[pin_name].internal_power:
            table = group.tables.get("rise_power")
            if table is None or table.index_2 is None:
                continue
            index_2 = np.asarray(table.index_2) * c
            slew = float(np.asarray(table.index_1)[len(table.index_1) // 2]) * t
            middle = len(index_2) // 2
            loads = index_2[middle - 1], index_2[middle]
            energies = [float(lookup(table, t, c, e, slew, load)) for load in loads]
            slope = (energies[1] - energies[0]) / (loads[1] - loads[0])
            vdd_squared = header.voltage ** 2
            return dict(pin=pin_name, related_pin=group.related_pin, when=group.when, edge="rise", slew=slew,
                        loads_ff=[load * 1e15 for load in loads], energies_fj=[value * 1e15 for value in energies],
                        slope_fj_per_ff=slope, vdd_squared_fj_per_ff=vdd_squared,
                        passed=bool(slope < LOAD_SLOPE_SHARE * vdd_squared))
    raise GateError(f"{cell_name}: no output rise_power table in the written library")


def load_power_records(path: Path) -> list[dict]:
    data = read_record(path)
    if not data.get("power"):
        raise GateError(f"{path}: no energy table recorded")
    return data["power"]
