"""One cell of a Liberty file, with its pins, tables and leakage."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dalint.kit import full_name
from dalint.liberty.parse import Group, LibertyError, _parse, number_list, read_slice

DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")

# Constraint arcs carry no timing_sense in Liberty, so theirs is None.
CONSTRAINT_TYPES = (
    "setup_rising", "setup_falling", "hold_rising", "hold_falling",
    "recovery_rising", "recovery_falling", "removal_rising", "removal_falling",
    "non_seq_setup_rising", "non_seq_setup_falling",
    "non_seq_hold_rising", "non_seq_hold_falling",
    "skew_rising", "skew_falling", "nochange_high_high", "nochange_high_low",
    "nochange_low_high", "nochange_low_low", "min_pulse_width", "minimum_period",
)


# A scalar table has an empty index_1 and a 0-d values array.
@dataclass
class Table:
    template: str
    index_1: np.ndarray
    index_2: np.ndarray | None
    values: np.ndarray


@dataclass
class TimingGroup:
    related_pin: str
    timing_sense: str | None
    timing_type: str
    when: str | None
    tables: dict[str, Table]
    line: int = 0
    sdf_cond: str | None = None


@dataclass
class PowerGroup:
    related_pin: str | None
    when: str | None
    tables: dict[str, Table]


@dataclass
class Pin:
    name: str
    direction: str
    function: str | None
    capacitance: float | None
    rise_capacitance: float | None
    fall_capacitance: float | None
    max_capacitance: float | None
    three_state: str | None
    timing: list[TimingGroup]
    internal_power: list[PowerGroup]
    attrs: dict[str, str]
    group: Group


@dataclass
class Leakage:
    when: str | None
    value: float


@dataclass
class Cell:
    name: str
    area: float
    attrs: dict[str, str]
    pg_pins: list[Group]
    pins: dict[str, Pin]
    leakage: list[Leakage]
    cell_leakage_power: float | None
    group: Group
    source: str

    @property
    def inputs(self) -> list[str]:
        return [name for name, pin in self.pins.items() if pin.direction == "input"]

    @property
    def outputs(self) -> list[str]:
        return [name for name, pin in self.pins.items() if pin.direction == "output"]


# Cell slicing

_BRACES = re.compile(rb'[{}]|"(?:[^"\\\n]|\\.)*"|/\*.*?\*/', re.DOTALL)


def _locate(data, name: str, path) -> tuple[int, int]:
    # Find the name with a plain search and then check the text around it,
    # because a regular expression over the whole file is many times slower.
    key = name.encode()
    opening = re.compile(rb'(?<![A-Za-z0-9_])cell\s*\(\s*"?$')
    closing = re.compile(rb'"?\s*\)\s*\{')
    found = []
    position = data.find(key)
    while position >= 0:
        end = position + len(key)
        before = data[max(0, position - 64) : position]
        after = closing.match(data, end)
        if opening.search(before) and after is not None:
            found.append((position, after.end() - 1))
        position = data.find(key, end)

    if not found:
        raise LibertyError(f"{path}: cell {name} not found")
    if len(found) > 1:
        raise LibertyError(f"{path}: cell {name} defined {len(found)} times")
    position, brace = found[0]
    start = data.rfind(b"cell", 0, position)

    depth = 0
    for match in _BRACES.finditer(data, brace):
        token = match.group()
        if token == b"{":
            depth += 1
        elif token == b"}":
            depth -= 1
            if depth == 0:
                return start, match.end()
    raise LibertyError(f"{path}: cell {name} is not closed before the end of the file")


def _cell_slice(path, name: str) -> tuple[str, int]:
    return read_slice(path, lambda data: _locate(data, name, Path(path)))


def cell_text(path, name: str) -> str:
    return _cell_slice(path, full_name(name))[0]


# Groups

def _optional_number(group: Group, name: str, where: str) -> float | None:
    if name not in group.attrs:
        return None
    return group.number(name, where)


def _table(group: Group, where: str) -> Table:
    where = f"{where}, {group.kind}"
    if len(group.args) != 1:
        raise LibertyError(f"{where}: template name missing")

    def one_list(part: str) -> np.ndarray | None:
        args = group.first_complex(part)
        if args is None:
            return None
        if len(args) != 1:
            raise LibertyError(f"{where}: {part} garbled: expected one quoted list")
        try:
            return number_list(args[0])
        except LibertyError as error:
            raise LibertyError(f"{where}: {part} garbled: {error}") from None

    index_1 = one_list("index_1")
    index_2 = one_list("index_2")
    rows = group.first_complex("values")
    if rows is None:
        raise LibertyError(f"{where}: values missing")
    try:
        values = [number_list(row) for row in rows]
    except LibertyError as error:
        raise LibertyError(f"{where}: values garbled: {error}") from None

    # Liberty's built-in scalar template has no index and one value.
    if group.args[0] == "scalar" and index_1 is None and index_2 is None:
        if len(values) != 1 or len(values[0]) != 1:
            raise LibertyError(f"{where}: values garbled: a scalar table holds one value")
        return Table(template="scalar", index_1=np.empty(0), index_2=None, values=values[0].reshape(()))

    if index_1 is None:
        raise LibertyError(f"{where}: index_1 missing")

    # Delay, transition and power tables run over slew and load, both positive, and Liberty asks for
    # a rising index.
    for part, index in (("index_1", index_1), ("index_2", index_2)):
        if index is None:
            continue
        if np.any(np.diff(index) <= 0):
            shown = ", ".join(f"{value:g}" for value in index)
            raise LibertyError(f"{where}: {part} garbled: {shown} is not strictly increasing")
        if index[0] <= 0:
            raise LibertyError(f"{where}: {part} garbled: {index[0]:g} is not positive")

    if index_2 is None:
        if len(values) != 1 or len(values[0]) != len(index_1):
            raise LibertyError(f"{where}: values garbled: expected one row of {len(index_1)}")
        table = values[0]
    else:
        if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
            raise LibertyError(
                f"{where}: values garbled: expected {len(index_1)} rows of {len(index_2)}"
            )
        table = np.vstack(values)
    return Table(template=group.args[0], index_1=index_1, index_2=index_2, values=table)


def _tables(group: Group, kinds: tuple[str, ...], where: str) -> dict[str, Table]:
    tables = {}
    for child in group.groups:
        if child.kind not in kinds:
            continue
        if child.kind in tables:
            raise LibertyError(f"{where}: {child.kind} given twice")
        tables[child.kind] = _table(child, where)
    return tables


def _group_where(group: Group, where: str) -> str:
    where = f"{where}, {group.kind} at line {group.line}"
    related = group.attrs.get("related_pin")
    return f"{where} (related_pin {related})" if related else where


def _timing(group: Group, where: str) -> TimingGroup:
    where = _group_where(group, where)
    timing_type = group.attr("timing_type", where)
    if timing_type in CONSTRAINT_TYPES:
        timing_sense = group.attrs.get("timing_sense")
    else:
        timing_sense = group.attr("timing_sense", where)
    return TimingGroup(
        related_pin=group.attr("related_pin", where),
        timing_sense=timing_sense,
        timing_type=timing_type,
        when=group.attrs.get("when"),
        tables=_tables(group, DELAY_TABLES, where),
        line=group.line,
        sdf_cond=group.attrs.get("sdf_cond"),
    )


def _power(group: Group, where: str) -> PowerGroup:
    where = _group_where(group, where)
    return PowerGroup(
        related_pin=group.attrs.get("related_pin"),
        when=group.attrs.get("when"),
        tables=_tables(group, POWER_TABLES, where),
    )


def _pin(group: Group, where: str) -> Pin:
    if len(group.args) != 1:
        raise LibertyError(f"{where}: pin at line {group.line} has no single name")
    name = group.args[0]
    where = f"{where}, pin {name}"
    return Pin(
        name=name,
        direction=group.attr("direction", where),
        function=group.attrs.get("function"),
        capacitance=_optional_number(group, "capacitance", where),
        rise_capacitance=_optional_number(group, "rise_capacitance", where),
        fall_capacitance=_optional_number(group, "fall_capacitance", where),
        max_capacitance=_optional_number(group, "max_capacitance", where),
        three_state=group.attrs.get("three_state"),
        timing=[_timing(child, where) for child in group.children("timing")],
        internal_power=[_power(child, where) for child in group.children("internal_power")],
        attrs=group.attrs,
        group=group,
    )


def read_cell(path, name: str) -> Cell:
    name = full_name(name)
    text, line = _cell_slice(path, name)
    group = _parse(text, str(path), first_line=line)
    if group.kind != "cell" or group.args != [name]:
        raise LibertyError(f"{path}: line {line}: expected cell {name}, found {group.kind} {group.args}")
    where = f"{path}: cell {name}"

    pins: dict[str, Pin] = {}
    for child in group.children("pin"):
        pin = _pin(child, where)
        if pin.name in pins:
            raise LibertyError(f"{where}: pin {pin.name} given twice")
        pins[pin.name] = pin

    leakage = []
    for child in group.children("leakage_power"):
        leakage_where = f"{where}, leakage_power at line {child.line}"
        leakage.append(Leakage(when=child.attrs.get("when"), value=child.number("value", leakage_where)))

    return Cell(
        name=name,
        area=group.number("area", where),
        attrs=group.attrs,
        pg_pins=group.children("pg_pin"),
        pins=pins,
        leakage=leakage,
        cell_leakage_power=_optional_number(group, "cell_leakage_power", where),
        group=group,
        source=str(path),
    )
