"""Written leakage of every static vector against a settled transient, read back from the library file."""

from __future__ import annotations

import math

from ..arcs import FunctionError, static_vectors, when_holds
from ..liberty.library import WrittenLibrary
from .gate import GateError

# The bound is 5 % or 5 pA at the supply. At 25 C the states of nor4b_4 lie closer than the floor,
# so the hot corner is where a swapped when can move a value past it.
LEAKAGE_BOUND = 0.05
LEAKAGE_FLOOR_A = 5e-12


def leakage_bound(second: float, vdd: float) -> float:
    return max(LEAKAGE_BOUND * abs(second), LEAKAGE_FLOOR_A * vdd)


def vector_key(values: dict[str, int]) -> tuple:
    return tuple(sorted((pin, int(level)) for pin, level in values.items()))


def check_leakage(library: WrittenLibrary, records: list[dict], header) -> list[dict]:
    """Per cell, one row a static vector and the worst of them."""
    checked = []
    for record in records:
        cell = library.cell(record["cell"])
        second = {vector_key(vector["values"]): vector["power"] for vector in record["vectors"]}
        rows = [judge_vector(cell, vector, second.get(vector_key(vector.as_dict())), header)
                for vector in static_vectors(cell.inputs)]

        # max keeps the first of equal ratios, so a tie goes to the earlier vector
        worst = max(rows, key=lambda row: row["ratio"])
        checked.append(dict(cell=cell.name, rows=rows, worst=worst, passed=all(row["passed"] for row in rows)))
    return checked


def judge_vector(cell, vector, second: float | None, header) -> dict:
    row = dict(cell=cell.name, when=vector.when, group=None, written=None, second=second, difference=None,
               bound=None, ratio=math.inf, passed=False, reason=None)
    if second is None or not math.isfinite(second):
        row["reason"] = "no settled transient for this vector"
        return row
    row["bound"] = leakage_bound(second, header.voltage)

    inputs = {pin: bool(level) for pin, level in vector.values}
    holding = []
    for group in cell.leakage:
        try:
            if group.when is None or when_holds(group.when, inputs):
                holding.append(group)
        except FunctionError as error:
            raise GateError(f"{cell.name}: leakage_power when {group.when!r} unreadable: {error}") from None
    if not holding:
        row["reason"] = "no leakage_power group holds"
        return row
    if len(holding) > 1:
        row["reason"] = (f"{len(holding)} leakage_power groups hold ("
                         + ", ".join(group.when or "no when" for group in holding) + ")")
        return row

    written = holding[0].value * header.leakage_unit
    difference = written - second
    ratio = abs(difference) / row["bound"]
    row.update(group=holding[0].when, written=written, difference=difference, ratio=ratio, passed=bool(ratio <= 1.0))
    return row


def failure_text(row: dict) -> str:
    name = f"{row['cell']} leakage when {row['when']}"
    if row["second"] is None:
        return f"{name}: {row['reason']}"
    settled = f"{row['second'] * 1e12:.2f} pW from a settled transient (bound {row['bound'] * 1e12:.2f} pW)"
    if row["reason"]:
        return f"{name}: {row['reason']}, against {settled}"
    return f"{name}: written {row['written'] * 1e12:.2f} pW against {settled}"


def report_row(row: dict) -> dict:
    def picowatts(value):
        return None if value is None else value * 1e12

    return dict(when=row["when"], group=row["group"], written_pw=picowatts(row["written"]),
                settled_pw=picowatts(row["second"]), difference_pw=picowatts(row["difference"]),
                bound_pw=picowatts(row["bound"]), passed=row["passed"], reason=row["reason"])
