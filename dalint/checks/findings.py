"""The worst finding of each table kind read again from the raw text of the kit file and of our library."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from ..findings import CLASSES, INDEX_TOLERANCE, UNITS, Finding, Units, index_text, shown, where_text
from ..kit import CELL_PREFIX

# Both sides are the same printed numbers scaled by the same units, so only float noise may part them.
AGREEMENT = 1e-9

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power",
          "rise_power+fall_power", "leakage_power", "cell_leakage_power", "capacitance", "rise_capacitance",
          "fall_capacitance")
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
PIN_ATTRIBUTES = ("capacitance", "rise_capacitance", "fall_capacitance")


class TextError(Exception):
    pass


# scanner

STRING = r'"(?:[^"\\]|\\.)*"'
TOKENS = re.compile(
    rf'/\*.*?\*/'
    rf'|(?P<head>(?<![\w.])(?P<kind>[A-Za-z_]\w*)\s*\((?P<args>(?:[^()"{{}};]|{STRING})*)\)\s*\{{)'
    rf'|{STRING}|[{{}}]',
    re.DOTALL)
CONTINUATION = re.compile(r"\\[ \t]*\r?\n")
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
LITERAL = re.compile(r"!?[A-Za-z_]\w*")
CELL_BEFORE = re.compile(r'(?<![\w.])cell\s*\(\s*"?$')
CELL_AFTER = re.compile(r'"?\s*\)\s*\{')


def unquote(text: str) -> str:
    text = text.strip()
    if len(text) >= 2 and text[0] == '"' and text[-1] == '"':
        text = text[1:-1]
    return CONTINUATION.sub("", text).replace('\\"', '"').strip()


def numbers(text: str, where: str) -> list[float]:
    values = []
    for item in text.split(","):
        item = item.strip()
        if not NUMBER.fullmatch(item):
            raise TextError(f"{where}: garbled number {item!r}")
        values.append(float(item))
    return values


@dataclass
class Group:
    """One group of the file: its name, arguments and the span of its body between the braces."""
    kind: str
    args: list[str]
    text: str
    start: int
    end: int
    where: str
    scanned: tuple[list["Group"], str] | None = field(default=None, repr=False, compare=False)

    def scan(self) -> tuple[list["Group"], str]:
        """The groups directly inside, and the body with them and its comments left out."""
        if self.scanned is None:
            self.scanned = self.read_body()
        return self.scanned

    def read_body(self) -> tuple[list["Group"], str]:
        children, kept = [], []
        depth, opened, copied = 0, None, self.start
        for match in TOKENS.finditer(self.text, self.start, self.end):
            token = match.group()
            if depth == 0 and token.startswith("/*"):
                kept.append(self.text[copied:match.start()] + " ")
                copied = match.end()
            elif match.group("head"):
                if depth == 0:
                    opened = match
                depth += 1
            elif token == "{":
                depth += 1
            elif token == "}":
                depth -= 1
                if depth < 0:
                    raise TextError(f"{self.where}: a brace closes more than was opened")
                if depth == 0 and opened is not None:
                    kind = opened.group("kind")
                    args = [unquote(arg) for arg in split_args(opened.group("args"))]
                    children.append(Group(kind, args, self.text, opened.end(), match.start(),
                                          f"{self.where}, {' '.join([kind] + args)}"))
                    kept.append(self.text[copied:opened.start()] + " ")
                    copied = match.end()
                    opened = None
        if depth != 0:
            raise TextError(f"{self.where}: a group inside is not closed")
        kept.append(self.text[copied:self.end])
        return children, "".join(kept)

    def children(self, kind: str) -> list["Group"]:
        return [child for child in self.scan()[0] if child.kind == kind]

    def attribute(self, name: str) -> str | None:
        found = re.findall(rf'(?<![\w.]){re.escape(name)}\s*:\s*({STRING}|[^;\n{{}}]*)', self.scan()[1])
        if len(found) > 1:
            raise TextError(f"{self.where}: attribute {name} given {len(found)} times")
        return unquote(found[0]) if found else None

    def number(self, name: str) -> float:
        text = self.attribute(name)
        if text is None:
            raise TextError(f"{self.where}: attribute {name} missing")
        if not NUMBER.fullmatch(text):
            raise TextError(f"{self.where}: attribute {name} garbled: {text!r}")
        return float(text)

    def strings(self, name: str) -> list[str] | None:
        """The quoted arguments of a complex attribute such as values ("...", "...")."""
        found = re.findall(rf'(?<![\w.]){re.escape(name)}\s*\(((?:[^()"]|{STRING})*)\)', self.scan()[1])
        if not found:
            return None
        if len(found) > 1:
            raise TextError(f"{self.where}: {name} given {len(found)} times")
        quoted = re.findall(STRING, found[0])
        between = CONTINUATION.sub("", re.sub(STRING, "", found[0]))
        if not quoted or between.strip(" \t\r\n,"):
            raise TextError(f"{self.where}: {name} garbled: expected quoted lists")
        return [unquote(item) for item in quoted]

    def child(self, kind: str, pick, what: str) -> "Group":
        found = [group for group in self.children(kind) if pick(group)]
        if not found:
            raise TextError(f"{self.where}: no {what}")
        if len(found) > 1:
            raise TextError(f"{self.where}: {len(found)} groups match {what}")
        return found[0]


def split_args(text: str) -> list[str]:
    parts = re.findall(rf'\s*({STRING}|[^,"]+)\s*(?:,|$)', text.strip())
    return [part for part in parts if part.strip()]


def find_cell(text: str, name: str, path: Path) -> Group:
    heads = []
    position = text.find(name)
    while position >= 0:
        end = position + len(name)
        before = CELL_BEFORE.search(text[max(0, position - 64):position])
        after = CELL_AFTER.match(text, end)
        if before and after:
            heads.append(after.end())
        position = text.find(name, end)
    if not heads:
        raise TextError(f"{path}: cell {name} not found")
    if len(heads) > 1:
        raise TextError(f"{path}: cell {name} given {len(heads)} times")

    depth = 1
    for match in TOKENS.finditer(text, heads[0]):
        token = match.group()
        if match.group("head") or token == "{":
            depth += 1
        elif token == "}":
            depth -= 1
            if depth == 0:
                return Group("cell", [name], text, heads[0], match.start(), f"{path}: cell {name}")
    raise TextError(f"{path}: cell {name} is not closed")


# when strings

def literals(when: str | None):
    """A conjunction as a set of literals, so that "!B&C" and "C&!B" are one state; anything else as written."""
    text = re.sub(r"\s+", "", when or "")
    if not text:
        return frozenset()
    terms = text.split("&")
    if all(LITERAL.fullmatch(term) for term in terms):
        return frozenset(terms)
    return text


def same_when(text: str | None, when: str) -> bool:
    return literals(text) == literals(when)


# tables

@dataclass
class TextTable:
    index: list[list[float]]
    values: list[list[float]]
    where: str

    def at(self, position: tuple[int, ...]) -> float:
        if len(position) != len(self.index):
            raise TextError(f"{self.where}: position {position} does not fit a table of {len(self.index)} axes")
        if not position:
            return self.values[0][0]
        for k, (place, axis) in enumerate(zip(position, self.index), start=1):
            if not 0 <= place < len(axis):
                raise TextError(f"{self.where}: position {position} lies outside index_{k} of {len(axis)} points")
        if len(position) == 1:
            return self.values[0][position[0]]
        return self.values[position[0]][position[1]]


def read_table(group: Group) -> TextTable:
    index = []
    for name in ("index_1", "index_2"):
        lists = group.strings(name)
        if lists is None:
            break
        if len(lists) != 1:
            raise TextError(f"{group.where}: {name} garbled: expected one quoted list")
        index.append(numbers(lists[0], f"{group.where}, {name}"))
    rows = group.strings("values")
    if rows is None:
        raise TextError(f"{group.where}: values missing")
    values = [numbers(row, f"{group.where}, values") for row in rows]

    # Tables that lean on the index of their template are not read here, and fail on the shape below.
    if not index:
        shape = [1]
    elif len(index) == 1:
        shape = [len(index[0])]
    else:
        shape = [len(index[1])] * len(index[0])
    if [len(row) for row in values] != shape:
        raise TextError(f"{group.where}: values garbled: rows of {[len(row) for row in values]} values, "
                        f"the index asks for {shape}")
    return TextTable(index, values, group.where)


def shipped_at(group: Group, table: str, row: Finding, units: Units) -> float:
    """The kit file's value at the row's own position, after its index is seen to be the row's."""
    found = read_table(group.child(table, lambda child: True, f"table {table}"))
    if len(row.index) != len(found.index):
        raise TextError(f"{found.where}: {len(found.index)} axes, the row has {len(row.index)}")
    for k, (place, (value, quantity)) in enumerate(zip(row.position, row.index), start=1):
        axis = found.index[k - 1]
        if not 0 <= place < len(axis):
            raise TextError(f"{found.where}: position {row.position} lies outside index_{k} of {len(axis)} points")
        printed = axis[place] * getattr(units, quantity)
        if not agrees(printed, value):
            raise TextError(f"{found.where}: index_{k} at {place} is {shown(printed, quantity)} "
                            f"{UNITS[quantity][0]}, the row has {shown(value, quantity)} {UNITS[quantity][0]}")
    return found.at(row.position) * getattr(units, row.quantity)


def ours_at(group: Group, table: str, row: Finding, units: Units) -> float:
    """Our value at the point of our own index that matches the row's shipped index."""
    found = read_table(group.child(table, lambda child: True, f"table {table}"))
    if len(row.index) != len(found.index):
        raise TextError(f"{found.where}: {len(found.index)} axes, the shipped table has {len(row.index)}")
    position = []
    for k, (value, quantity) in enumerate(row.index, start=1):
        axis = [point * getattr(units, quantity) for point in found.index[k - 1]]
        near = [place for place, point in enumerate(axis) if abs(point - value) <= INDEX_TOLERANCE * abs(value)]
        if len(near) != 1:
            raise TextError(f"{found.where}: {len(near)} points of index_{k} match the shipped "
                            f"{shown(value, quantity)} {UNITS[quantity][0]}")
        position.append(near[0])
    return found.at(tuple(position)) * getattr(units, row.quantity)


def agrees(first: float, second: float) -> bool:
    return abs(first - second) <= AGREEMENT * max(abs(first), abs(second))


# groups of a row

def timing_of(pin: Group, row: Finding, when: str) -> Group:
    # Only combinational groups are compared, so a constraint or three-state group of the same pins is no match.
    def pick(group: Group) -> bool:
        return (group.attribute("related_pin") == row.related_pin
                and (group.attribute("timing_sense") or "") == row.sense
                and same_when(group.attribute("when"), when)
                and (group.attribute("timing_type") or "combinational") == "combinational")

    return pin.child("timing", pick, f"timing group with related_pin {row.related_pin}, timing_sense "
                     f"{row.sense or 'none'} and when {when or 'none'}")


def power_of(pin: Group, row: Finding, when: str) -> Group:
    def pick(group: Group) -> bool:
        return (group.attribute("related_pin") or "") == row.related_pin and same_when(group.attribute("when"), when)

    return pin.child("internal_power", pick, f"internal_power group with related_pin {row.related_pin or 'none'} "
                     f"and when {when or 'none'}")


def leakage_of(cell: Group, when: str) -> Group:
    return cell.child("leakage_power", lambda group: same_when(group.attribute("when"), when),
                      f"leakage_power group with when {when or 'none'}")


def pin_of(cell: Group, name: str) -> Group:
    return cell.child("pin", lambda group: group.args == [name], f"pin {name}")


def value_of(cell: Group, row: Finding, when: str, at, units: Units) -> float:
    """One value of the row's table in one group, taken with `at` (shipped_at or ours_at)."""
    if row.table == "cell_leakage_power":
        return cell.number("cell_leakage_power") * units.power
    if row.table == "leakage_power":
        return leakage_of(cell, when).number("value") * units.power
    pin = pin_of(cell, row.pin)
    if row.table in PIN_ATTRIBUTES:
        return pin.number(row.table) * units.capacitance
    if row.table in DELAY_TABLES:
        return at(timing_of(pin, row, when), row.table, row, units)
    if row.table in POWER_TABLES:
        return at(power_of(pin, row, when), row.table, row, units)
    if row.table == "rise_power+fall_power":
        group = power_of(pin, row, when)
        return sum(at(group, table, row, units) for table in POWER_TABLES)
    raise TextError(f"table {row.table} is not one the second source reads")


# the check

def label(row: Finding) -> str:
    return f"{row.table} ({row.kind})" if row.table in POWER_TABLES else row.table


def worst_rows(rows: list[Finding]) -> list[Finding]:
    """The compared row of largest absolute percent error of each kind; the first of equal ones."""
    worst: dict[tuple[str, str], Finding] = {}
    for row in rows:
        if not row.compared:
            continue
        key = (row.kind, row.table)
        if key not in worst or abs(row.error_pct) > abs(worst[key].error_pct):
            worst[key] = row

    def order(key):
        kind, table = key
        return (CLASSES.index(kind) if kind in CLASSES else len(CLASSES),
                TABLES.index(table) if table in TABLES else len(TABLES), kind, table)

    return [worst[key] for key in sorted(worst, key=order)]


class Source:
    """One Liberty file read once, with its cells found on demand."""

    def __init__(self, path: Path, name: str):
        self.path, self.name = Path(path), name
        self.text: str | None = None
        self.failure = ""
        self.cells: dict[str, Group] = {}

    def cell(self, name: str) -> Group:
        if self.text is None and not self.failure:
            try:
                self.text = self.path.read_text()
            except (OSError, UnicodeDecodeError) as error:
                self.failure = f"{self.path}: cannot read the {self.name}: {error}"
        if self.failure:
            raise TextError(self.failure)
        if name not in self.cells:
            self.cells[name] = find_cell(self.text, name, self.path)
        return self.cells[name]


def check_row(row: Finding, shipped: Source, ours: Source, shipped_units: Units, our_units: Units) -> dict:
    result = dict(kind=row.table, type=row.kind, label=label(row), cell=row.cell.removeprefix(CELL_PREFIX),
                  where=" ".join(part for part in (where_text(row), index_text(row)) if part) or "cell",
                  quantity=row.quantity, shipped=row.raw_shipped, file=None, measured=row.measured,
                  library=None, passed=False, reason="")
    reasons = []

    try:
        if row.raw_shipped is None:
            raise TextError("the row keeps no shipped value as the file gives it")
        result["file"] = value_of(shipped.cell(row.cell), row, row.when, shipped_at, shipped_units)
        if not agrees(row.raw_shipped, result["file"]):
            reasons.append(f"shipped {display(row.raw_shipped, row.quantity)} against "
                           f"{display(result['file'], row.quantity)} in the kit file")
    except TextError as error:
        reasons.append(f"kit file: {error}")

    try:
        groups = row.ours_when
        if row.table in ("cell_leakage_power",) + PIN_ATTRIBUTES:
            groups = ("",)
        elif not groups:
            raise TextError("the row names no group of ours")
        cell = ours.cell(row.cell)
        values = [value_of(cell, row, when, ours_at, our_units) for when in groups]
        result["library"] = sum(values) / len(values)
        if not agrees(row.measured, result["library"]):
            reasons.append(f"measured {display(row.measured, row.quantity)} against "
                           f"{display(result['library'], row.quantity)} in our library"
                           + (f" (mean of {len(values)} groups)" if len(values) > 1 else ""))
    except TextError as error:
        reasons.append(f"our library: {error}")

    result["passed"] = not reasons
    result["reason"] = "; ".join(reasons)
    return result


def second_source(rows: list[Finding], shipped_path: Path, library_path: Path, shipped_units: Units,
                  our_units: Units) -> list[dict]:
    """One checked row per table kind among the compared rows, in report order."""
    shipped = Source(shipped_path, "kit file")
    ours = Source(library_path, "our library")
    return [check_row(row, shipped, ours, shipped_units, our_units) for row in worst_rows(rows)]


def display(value: float | None, quantity: str) -> str:
    if value is None or not math.isfinite(value):
        return "not read" if value is None else str(value)
    return f"{shown(value, quantity)} {UNITS[quantity][0]}"


def failure_text(result: dict) -> str:
    return f"second source {result['cell']} {result['label']} at {result['where']}: {result['reason']}"
