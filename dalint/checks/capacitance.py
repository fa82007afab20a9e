"""Written pin capacitance against a second simulation, read back from the library file."""

from __future__ import annotations

from ..liberty.library import WrittenLibrary
from ..measure.capacitance import agreement
from .gate import GateError

# On the CI sample an ideal ramp and the kit's inv_1 put the same charge on a pin to within 0.4 %,
# and rise and fall differ by up to 1.9 % (nor4b_4 A), so 1 % still sees a swapped edge there.
SECOND_SIMULATION_BOUND = 0.01


def check_capacitance(library: WrittenLibrary, records: list[dict], header) -> list[dict]:
    """One row a pin: written rise and fall capacitance against the ideal-ramp charge in the same state."""
    rows = []
    for record in records:
        cell = library.cell(record["cell"])
        pin = cell.pins.get(record["pin"])
        if pin is None:
            raise GateError(f"{record['cell']}: pin {record['pin']} missing from the written library")
        written = {}
        for edge in ("rise", "fall"):
            value = getattr(pin, f"{edge}_capacitance")
            if value is None:
                raise GateError(f"{record['cell']} {record['pin']}: no {edge}_capacitance in the written library")
            written[edge] = value * header.capacitance_unit
        second = {edge: float(value) for edge, value in record["values"].items()}
        result = agreement(written, second, SECOND_SIMULATION_BOUND)
        rows.append(dict(cell=record["cell"], pin=record["pin"], written=written, second=second,
                         states=record.get("states", {}), **result))
    return rows
