"""The ring CSV: one ring per row, read against the kit's pins and functions."""

from __future__ import annotations

import csv
import math
import re
from dataclasses import dataclass
from pathlib import Path

from ..arcs import FunctionError, find_arcs
from ..cell import check_kit_cell
from ..chain import Chain, ChainError, define_chain
from ..kit import CELL_PREFIX, find_kit, full_name
from ..liberty.parse import LibertyError, finite
from ..liberty.read import read_cell
from . import RingError

REQUIRED = ("cell", "stages", "vdd_v", "temp_c", "frequency_hz", "idd_per_stage_a")
OPTIONAL = ("input_pin", "output_pin", "side_state", "wire_cap_per_stage_f")
ARC_COLUMNS = ("input_pin", "output_pin", "side_state")

# pins and functions are the same at every corner, so one kit file serves
PIN_CORNER = "tt_025C_1v80"


@dataclass(frozen=True)
class RingRow:
    line: int
    cell: str
    stages: int
    vdd: float
    temperature: float
    frequency: float
    current_per_stage: float
    chain: Chain
    wire: float
    wire_source: str

    @property
    def short(self) -> str:
        return self.cell.removeprefix(CELL_PREFIX)

    @property
    def state(self) -> dict[str, int]:
        return self.chain.side.as_dict()

    @property
    def side_text(self) -> str:
        return " ".join(f"{pin}={value}" for pin, value in self.chain.side.values)

    @property
    def name(self) -> str:
        arc = f"{self.short} {self.chain.input}->{self.chain.output}"
        return f"{arc} {self.side_text}" if self.side_text else arc


@dataclass(frozen=True)
class Refused:
    line: int
    cell: str
    reason: str


class _Refusal(Exception):
    pass


# file and header

def _records(path: Path) -> tuple[list[str], list[tuple[int, list[str]]]]:
    if not path.is_file():
        raise RingError(f"{path}: ring CSV missing")
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise RingError(f"{path}: cannot read: {error}") from None
    reader = csv.reader(text.splitlines(keepends=True))
    try:
        header = next(reader, None)
        records = []
        for record in reader:
            if any(field.strip() for field in record):
                records.append((reader.line_num, record))
    except csv.Error as error:
        raise RingError(f"{path}: line {reader.line_num}: garbled: {error}") from None
    if header is None or not any(field.strip() for field in header):
        raise RingError(f"{path}: empty, not even a header line")
    if not records:
        raise RingError(f"{path}: no rows below the header")
    return [field.strip() for field in header], records


def _check_header(path: Path, columns: list[str]) -> None:
    for column in columns:
        if columns.count(column) > 1:
            raise RingError(f"{path}: column {column or '(blank)'} given {columns.count(column)} times")
    unknown = [column for column in columns if column not in REQUIRED + OPTIONAL]
    if unknown:
        raise RingError(f"{path}: unknown column {', '.join(unknown)} (columns: {', '.join(REQUIRED + OPTIONAL)})")
    missing = [column for column in REQUIRED if column not in columns]
    if missing:
        raise RingError(f"{path}: required column {', '.join(missing)} missing")


# values

def _number(values: dict, column: str, problems: list[str], positive: bool = True) -> float:
    text = values[column]
    value = finite(text)
    if value is None or (positive and value <= 0):
        kind = "a finite positive number" if positive else "a finite number"
        problems.append(f"{column} {text!r} is not {kind}")
        return math.nan
    return value


def _stages(text: str, problems: list[str]) -> int:
    if re.fullmatch(r"\+?\d+", text) is None:
        problems.append(f"stages {text!r} is not an integer")
        return 0
    stages = int(text)
    if stages < 3 or stages % 2 == 0:
        problems.append(f"stages {stages} is not an odd number of at least 3, as a ring needs")
    return stages


def _wire(values: dict, wire_default: float | None, problems: list[str]) -> tuple[float, str]:
    text = values.get("wire_cap_per_stage_f", "")
    if text:
        value = finite(text)
        if value is None or value < 0:
            problems.append(f"wire_cap_per_stage_f {text!r} is not a finite number of at least zero")
        return (value if value is not None else math.nan), "row"
    if wire_default is None:
        problems.append("no wire_cap_per_stage_f in the row and no --wire-cap given")
        return math.nan, ""
    return wire_default, "--wire-cap"


# arc

def _implied_arc(cell) -> tuple[str, str, str]:
    short = cell.name.removeprefix(CELL_PREFIX)
    try:
        found = find_arcs(cell.inputs, {output: cell.pins[output].function for output in cell.outputs})
    except FunctionError as error:
        raise _Refusal(f"{short}: {error}") from None
    inverting = [arc for arc in found if arc.sense == "negative_unate"]
    columns = "so the row must give input_pin, output_pin and side_state"
    if not inverting:
        raise _Refusal(f"{short} has no inverting arc, so it makes no ring")
    if len(inverting) > 1:
        names = ", ".join(f"{arc.related_pin}->{arc.output}" for arc in inverting)
        raise _Refusal(f"{short} has {len(inverting)} inverting arcs ({names}), {columns}")
    arc = inverting[0]
    if len(arc.states) > 1:
        states = ", ".join(f"'{' '.join(f'{pin}={value}' for pin, value in state.values)}'" for state in arc.states)
        raise _Refusal(f"{short} {arc.related_pin}->{arc.output} inverts in {len(arc.states)} side states "
                       f"({states}), {columns}")
    state = " ".join(f"{pin}={value}" for pin, value in arc.states[0].values)
    return arc.related_pin, arc.output, state


def _chain(cell, values: dict, stages: int) -> Chain:
    given = [column for column in ARC_COLUMNS if values.get(column, "")]
    if not given:
        input_pin, output_pin, state = _implied_arc(cell)
    elif "input_pin" in given and "output_pin" in given:
        input_pin, output_pin, state = values["input_pin"], values["output_pin"], values.get("side_state", "")
    else:
        absent = [column for column in ("input_pin", "output_pin") if column not in given]
        raise _Refusal(f"the row gives {' and '.join(given)} but no {' or '.join(absent)}")
    try:
        return define_chain(cell, input_pin, output_pin, state, stages, ring=True)
    except (ChainError, FunctionError) as error:
        raise _Refusal(str(error)) from None


# rows

class _KitCells:
    def __init__(self, liberty: Path):
        self.liberty = liberty
        self.cells = {}

    def __call__(self, name: str):
        if name not in self.cells:
            try:
                cell = read_cell(self.liberty, name)
                check_kit_cell(cell)
                self.cells[name] = cell
            except (LibertyError, FunctionError) as error:
                self.cells[name] = _Refusal(f"not a kit cell we can ring: {error}")
        found = self.cells[name]
        if isinstance(found, _Refusal):
            raise found
        return found


def _row(line: int, values: dict, wire_default: float | None, cells: _KitCells) -> RingRow:
    problems = []
    stages = _stages(values["stages"], problems)
    vdd = _number(values, "vdd_v", problems)
    temperature = _number(values, "temp_c", problems, positive=False)
    frequency = _number(values, "frequency_hz", problems)
    current = _number(values, "idd_per_stage_a", problems)
    wire, wire_source = _wire(values, wire_default, problems)
    if not values["cell"]:
        problems.append("cell is blank")
    if problems:
        raise _Refusal("; ".join(problems))

    cell = cells(full_name(values["cell"]))
    chain = _chain(cell, values, stages)
    return RingRow(line=line, cell=cell.name, stages=stages, vdd=vdd, temperature=temperature, frequency=frequency,
                   current_per_stage=current, chain=chain, wire=wire, wire_source=wire_source)


def read_rings(path, wire_default: float | None = None, liberty=None) -> tuple[list[RingRow], list[Refused]]:
    """Every row of a ring CSV, read or refused with its line and reason.

    A fault of the file as a whole (missing, empty, a missing, repeated or unknown column) raises RingError."""
    path = Path(path)
    if wire_default is not None and not (math.isfinite(wire_default) and wire_default >= 0):
        raise RingError(f"--wire-cap {wire_default:g} F is not a finite number of at least zero")
    columns, records = _records(path)
    _check_header(path, columns)
    if liberty is None:
        liberty = find_kit().liberty(PIN_CORNER)
    cells = _KitCells(Path(liberty))

    rows, refused = [], []
    for line, record in records:
        cell = record[columns.index("cell")].strip() if len(record) > columns.index("cell") else ""
        if len(record) != len(columns):
            refused.append(Refused(line, cell, f"{len(record)} fields, but the header names {len(columns)} columns"))
            continue
        values = {column: field.strip() for column, field in zip(columns, record)}
        try:
            rows.append(_row(line, values, wire_default, cells))
        except _Refusal as refusal:
            refused.append(Refused(line, cell, str(refusal)))
    return rows, refused
