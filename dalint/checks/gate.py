"""The accuracy gate on the written library, read back from its file."""

from __future__ import annotations

import json
from pathlib import Path

import numpy as np

from ..cell import Limits
from ..liberty.library import WrittenLibrary
from ..measure.interp import bilinear
from ..unseen import judge


class GateError(Exception):
    pass


def written_table(cell, output: str, related: str, sense: str, output_edge: str, when: str | None = None):
    """The delay and slew tables of one timing group; `when` None is the group without a condition."""
    pin = cell.pins.get(output)
    name = f"{cell.name} {output}/{related}/{sense}" + (f" when {when}" if when else "")
    if pin is None:
        raise GateError(f"{cell.name}: output {output} missing from the written library")
    groups = [group for group in pin.timing
              if group.related_pin == related and group.timing_sense == sense and group.when == when]
    if len(groups) > 1:
        raise GateError(f"{name}: {len(groups)} timing groups in the written library")
    if not groups:
        raise GateError(f"{name}: timing group missing from the written library")
    try:
        return groups[0].tables[f"cell_{output_edge}"], groups[0].tables[f"{output_edge}_transition"]
    except KeyError as error:
        raise GateError(f"{name}: table {error} missing") from None


def check_written(library: WrittenLibrary, records: list[dict], limits: Limits, header) -> list[dict]:
    """Judge every written table against its unseen runs; one row per table."""
    rows = []
    for record in records:
        name = record["cell"]
        delay_table, slew_table = written_table(library.cell(name), record["output"], record["related_pin"],
                                                record["sense"], record["output_edge"], record.get("when"))
        t, c = header.time_unit, header.capacitance_unit
        xs = np.array([point["slew"] for point in record["points"]])
        ys = np.array([point["load"] for point in record["points"]])
        if len(xs) == 0:
            raise GateError(f"{name} {record['table']}: no unseen points")
        predicted = [bilinear(np.asarray(table.index_1) * t, np.asarray(table.index_2) * c,
                              np.asarray(table.values) * t, xs, ys) for table in (delay_table, slew_table)]
        gate = judge(limits, predicted[0], predicted[1], list(zip(xs, ys)),
                     [point["delay"] for point in record["points"]],
                     [point["slew_ngspice"] for point in record["points"]])
        rows.append(dict(cell=name, table=record["table"], when=record.get("when"), passed=bool(gate.passed),
                         worst=gate.worst))
    return rows


def read_record(path: Path) -> dict:
    if not path.is_file():
        raise GateError(f"{path}: unseen record missing")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise GateError(f"{path}: not readable: {error}") from None


def load_records(path: Path) -> tuple[list[dict], Path]:
    """The unseen points of every written table, and the library they belong to.

    The record names its library relative to the build folder it lies in (BUILD/reports/CORNER/unseen.json),
    so a copied or moved build folder is judged on its own library."""
    data = read_record(path)
    for key in ("tables", "library"):
        if key not in data:
            raise GateError(f"{path}: no {key} section")
    if not data["tables"]:
        raise GateError(f"{path}: no table recorded")
    name = Path(data["library"])
    if name.is_absolute() or ".." in name.parts:
        raise GateError(f"{path}: library {name} is not a path inside the build folder")
    return data["tables"], path.parent.parent.parent / name
