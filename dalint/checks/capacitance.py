"""Written pin capacitance against a second simulation, read back from the library file."""

from __future__ import annotations

import math

from ..liberty.library import WrittenLibrary
from .gate import GateError

# The calibration curve is read between its points, which moved the inv_1 delay by at most 0.3 % on the CI
# sample; rise and fall delays of one pin differ by far more than 1 %, so a swapped edge still shows.
SECOND_SIMULATION_BOUND = 0.01
# the written value must be the one the second run loaded, to print precision
SAME_LOAD = 1e-9


def check_capacitance(library: WrittenLibrary, records: list[dict], header) -> list[dict]:
    """One row a pin: the kit's inv_1 into a capacitor of the value read back from the library must take the
    same delay, per edge, as it took on average into the pin over its sensitizing states."""
    rows = []
    for record in records:
        cell = library.cell(record["cell"])
        pin = cell.pins.get(record["pin"])
        if pin is None:
            raise GateError(f"{record['cell']}: pin {record['pin']} missing from the written library")
        written, differences, problems = {}, {}, []
        for edge in ("rise", "fall"):
            value = getattr(pin, f"{edge}_capacitance")
            if value is None:
                raise GateError(f"{record['cell']} {record['pin']}: no {edge}_capacitance in the written library")
            written[edge] = value * header.capacitance_unit
            try:
                load, delay, second = (float(record[key][edge]) for key in ("loads", "values", "second"))
            except (KeyError, TypeError, ValueError) as error:
                raise GateError(f"{record['cell']} {record['pin']}: capacitance record garbled ({error})") from None
            if not all(math.isfinite(number) and number > 0 for number in (load, delay, second)):
                raise GateError(f"{record['cell']} {record['pin']} {edge}: capacitance record holds a value "
                                "that is not a positive number")
            if not math.isclose(written[edge], load, rel_tol=SAME_LOAD):
                problems.append(f"{edge}: written {written[edge] * 1e15:.4f} fF is not the "
                                f"{load * 1e15:.4f} fF simulated")
            differences[edge] = abs(second - delay) / delay
        passed = not problems and all(value <= SECOND_SIMULATION_BOUND for value in differences.values())
        rows.append(dict(cell=record["cell"], pin=record["pin"], written=written, differences=differences,
                         delays=dict(record["values"]), second=dict(record["second"]), problems=problems,
                         passed=passed))
    return rows
