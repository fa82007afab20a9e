"""The written library read back against the numbers the run printed into it."""

from __future__ import annotations

import hashlib
import re
from pathlib import Path

import numpy as np

from ..liberty.header import header_text
from ..liberty.library import WrittenLibrary
from ..liberty.parse import LibertyError
from ..liberty.write import liberty_number, power_key, timing_key
from .gate import GateError, read_record

_CELL = re.compile(r'(?<![A-Za-z0-9_])cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)\s*\{')


def header_digest(library: Path) -> str:
    return hashlib.sha256(header_text(library).encode()).hexdigest()


def cell_names(library: Path) -> list[str]:
    return _CELL.findall(library.read_text())


def entries_of(cell) -> dict[str, dict]:
    """Every number of a cell read back, under the keys the writer books them by."""
    entries: dict[str, dict] = {}

    def add(key, entry):
        if key in entries:
            raise GateError(f"{cell.source}: cell {cell.name}: {key} given twice")
        entries[key] = entry

    def add_tables(prefix, tables):
        for name, table in tables.items():
            add(f"{prefix}/{name}", dict(index_1=list(table.index_1),
                                         index_2=None if table.index_2 is None else list(table.index_2),
                                         values=np.asarray(table.values).tolist()))

    add("area", dict(values=cell.area))
    if "cell_footprint" in cell.attrs:
        add("cell_footprint", dict(text=cell.attrs["cell_footprint"]))
    for group in cell.pg_pins:
        for key, value in group.attrs.items():
            add(f"pg_pin {group.args[0] if group.args else ''}/{key}", dict(text=value))
    if cell.cell_leakage_power is not None:
        add("cell_leakage_power", dict(values=cell.cell_leakage_power))
    for leakage in cell.leakage:
        add(f"leakage_power when {leakage.when}", dict(values=leakage.value))
    for pin in cell.pins.values():
        add(f"pin {pin.name}/direction", dict(text=pin.direction))
        if pin.function is not None:
            add(f"pin {pin.name}/function", dict(text=pin.function))
        for name in ("related_ground_pin", "related_power_pin", "power_down_function"):
            if name in pin.attrs:
                add(f"pin {pin.name}/{name}", dict(text=pin.attrs[name]))
        for name in ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance"):
            if getattr(pin, name) is not None:
                add(f"pin {pin.name}/{name}", dict(values=getattr(pin, name)))
        for group in pin.timing:
            prefix = f"pin {pin.name}/{timing_key(group.related_pin, group.timing_sense, group.when)}"
            add(f"{prefix}/timing_type", dict(text=group.timing_type))
            if group.sdf_cond is not None:
                add(f"{prefix}/sdf_cond", dict(text=group.sdf_cond))
            add_tables(prefix, group.tables)
        for group in pin.internal_power:
            add_tables(f"pin {pin.name}/{power_key(group.related_pin, group.when)}", group.tables)
    return entries


def differences(written: dict, read: dict) -> list[str]:
    """What differs between one booked entry and the one read back."""
    found = []
    if "text" in written and written["text"] != read.get("text"):
        found.append(f"reads {read.get('text')!r}, the run wrote {written['text']!r}")
    for part in ("index_1", "index_2", "values"):
        if part not in written:
            continue
        expected, actual = written[part], read.get(part)
        if expected is None or actual is None:
            if expected is not actual:
                found.append(f"{part} {'missing' if actual is None else 'not written by the run'}")
            continue
        expected, actual = np.asarray(expected, dtype=float), np.asarray(actual, dtype=float)
        if expected.shape != actual.shape:
            found.append(f"{part} holds {actual.shape or 'one value'}, the run wrote {expected.shape or 'one value'}")
            continue

        # The writer prints every number as text that reads back as the same double, so any
        # difference at all is an edit.
        off = actual != expected
        if np.any(off):
            where = tuple(int(k) for k in np.argwhere(off)[0]) if expected.ndim else ()
            found.append(f"{part}{list(where) if where else ''} reads {liberty_number(actual[where])}, "
                         f"the run wrote {liberty_number(expected[where])}")
    return found


def load_written(path: Path) -> dict:
    """What the run printed into its library, from the run's record."""
    written = read_record(path).get("written")
    if written is None:
        raise GateError(f"{path}: no written section")
    return written


def check_read_back(library: WrittenLibrary, written: dict) -> list[str]:
    """Problems: a table, value, cell or header of the library that is not what the run wrote. The header
    digest and the cell names come from the file's text, the cells from the library as read."""
    path = library.path
    if not library.present:
        raise GateError(f"{path}: written library missing")
    for key in ("header_sha256", "cells"):
        if key not in written:
            raise GateError(f"{path}: the run's record of it has no {key}")
    problems = []
    if header_digest(path) != written["header_sha256"]:
        problems.append(f"{path}: header differs from the one the run wrote")
    names = cell_names(path)
    for name in sorted(set(names) - set(written["cells"])):
        problems.append(f"{path}: cell {name} was not written by the run")
    for name, booked in written["cells"].items():
        if name not in names:
            problems.append(f"{path}: cell {name} missing")
            continue
        try:
            read = entries_of(library.cell(name))
        except (LibertyError, GateError) as error:
            problems.append(str(error))
            continue
        for key in sorted(set(read) - set(booked)):
            problems.append(f"{path}: {name} {key} was not written by the run")
        for key, entry in booked.items():
            if key not in read:
                problems.append(f"{path}: {name} {key} missing")
                continue
            problems += [f"{path}: {name} {key}: {text}" for text in differences(entry, read[key])]
    return problems
