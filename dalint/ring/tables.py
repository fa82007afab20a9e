"""A ring predicted from the tables of one Liberty file: stage delays, slews, energy per cycle and current."""

from __future__ import annotations

import math

from ..arcs import FunctionError, parse_function, when_holds
from ..measure.interp import bilinear, linear

FIXED_POINT_ITERATIONS = 50
FIXED_POINT_PS = 0.001
TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class PredictionError(Exception):
    pass


# groups that hold in the ring's state

def _holds(when: str | None, state: dict[str, int], where: str) -> bool:
    if when is None:
        return True
    try:
        return when_holds(when, state)
    except FunctionError as error:
        raise PredictionError(f"{where}: when {when!r}: {error}") from None


def _state_text(state: dict[str, int]) -> str:
    return " ".join(f"{pin}={value}" for pin, value in state.items()) or "no side inputs"


def timing_group(cell, chain):
    """The timing group of the ring's arc: the one whose when holds in the ring's state, else the arc's group
    without a when."""
    state = chain.side.as_dict()
    sense = "negative_unate" if chain.inverting else "positive_unate"
    where = f"{cell.name} {chain.input}->{chain.output} ({sense})"
    pin = cell.pins.get(chain.output)
    if pin is None:
        raise PredictionError(f"{where}: output pin {chain.output} missing")
    groups = [group for group in pin.timing if group.related_pin == chain.input and group.timing_sense == sense]
    holding = [group for group in groups if group.when is not None and _holds(group.when, state, where)]
    plain = [group for group in groups if group.when is None]
    chosen = holding or plain
    if not chosen:
        raise PredictionError(f"{where}: no timing group for {_state_text(state)} in the library")
    if len(chosen) > 1:
        kind = "groups whose when holds" if holding else "groups without a when"
        lines = ", ".join(str(group.line) for group in chosen)
        raise PredictionError(f"{where}: {len(chosen)} {kind} in {_state_text(state)} (lines {lines})")
    group = chosen[0]
    missing = [name for name in TIMING_TABLES if name not in group.tables]
    if missing:
        raise PredictionError(f"{where}: timing group at line {group.line} lacks {', '.join(missing)}")
    return group


def pin_load(cell, pin_name: str, edge: str, capacitance_unit: float) -> float:
    """The pin's capacitance for an edge of its own, in farads."""
    pin = cell.pins.get(pin_name)
    if pin is None:
        raise PredictionError(f"{cell.name}: pin {pin_name} missing")
    value = getattr(pin, f"{edge}_capacitance")
    if value is None:
        value = pin.capacitance
    if value is None:
        raise PredictionError(f"{cell.name} pin {pin_name}: neither {edge}_capacitance nor capacitance given")
    return value * capacitance_unit


# table lookups in SI units

def _lookup_2d(table, header, value_unit: float, slew: float, load: float) -> float:
    if table.index_2 is None:
        raise PredictionError(f"table {table.template} has one index, but slew and load are asked for")
    try:
        return float(bilinear(table.index_1 * header.time_unit, table.index_2 * header.capacitance_unit,
                              table.values * value_unit, slew, load))
    except ValueError as error:
        raise PredictionError(f"table {table.template}: {error}") from None


def _lookup_1d(table, header, value_unit: float, slew: float) -> float:
    if table.index_2 is not None:
        raise PredictionError(f"table {table.template} has two indexes, but only a slew is given")
    try:
        return float(linear(table.index_1 * header.time_unit, table.values * value_unit, slew))
    except ValueError as error:
        raise PredictionError(f"table {table.template}: {error}") from None


# fixed point of the slews

def settle(rise_slew, fall_slew, start: float) -> tuple[float, float, int]:
    """Output slews of a ring stage: the rise slew from the fall slew on the input, and back, until neither
    moves by more than FIXED_POINT_PS, within FIXED_POINT_ITERATIONS rounds."""
    tolerance = FIXED_POINT_PS * 1e-12
    rise, fall = math.nan, start
    for count in range(1, FIXED_POINT_ITERATIONS + 1):
        next_rise = rise_slew(fall)
        next_fall = fall_slew(next_rise)
        if not all(math.isfinite(value) and value > 0 for value in (next_rise, next_fall)):
            raise PredictionError(f"slews left the positive numbers in round {count} "
                                  f"(rise {next_rise * 1e12:.4g} ps, fall {next_fall * 1e12:.4g} ps)")
        if abs(next_rise - rise) <= tolerance and abs(next_fall - fall) <= tolerance:
            return next_rise, next_fall, count
        rise, fall = next_rise, next_fall
    raise PredictionError(f"slews did not settle to {FIXED_POINT_PS} ps in {FIXED_POINT_ITERATIONS} rounds "
                          f"(last rise {rise * 1e12:.6g} ps, fall {fall * 1e12:.6g} ps)")


# energy

def _switching(cell, chain) -> dict[str, str]:
    """Each output that switches when the ring's input rises, with its edge."""
    state = chain.side.as_dict()
    edges = {}
    for output in cell.outputs:
        if cell.pins[output].function is None:
            raise PredictionError(f"{cell.name} {output}: no function")
        try:
            function = parse_function(cell.pins[output].function)
            low = function.evaluate({**state, chain.input: 0})
            high = function.evaluate({**state, chain.input: 1})
        except FunctionError as error:
            raise PredictionError(f"{cell.name} {output}: {error}") from None
        if low != high:
            edges[output] = "rise" if high else "fall"
    return edges


def _leakage(cell, vector: dict[str, int], unit: float) -> float:
    where = f"{cell.name} leakage in {_state_text(vector)}"
    holding = [group for group in cell.leakage if group.when is not None and _holds(group.when, vector, where)]
    chosen = holding or [group for group in cell.leakage if group.when is None]
    if len(chosen) != 1:
        raise PredictionError(f"{where}: {len(chosen) or 'no'} leakage_power groups hold")
    return chosen[0].value * unit


def _other_edge(edge: str) -> str:
    return "fall" if edge == "rise" else "rise"


def stage_energy(cell, chain, header, slews: dict[str, float], loads: dict[str, float],
                 durations: dict[int, float]) -> dict[str, float]:
    """One stage's energy over one period of the ring, in joules.

    `slews` holds the slew of each edge of a node, which is one stage's output and the next one's input, `loads`
    the output's load on each of its edges, and `durations` the time the input spends at each level."""
    state = chain.side.as_dict()
    energy_unit = header.capacitance_unit * header.voltage_unit ** 2
    vdd = header.voltage
    internal = 0.0

    # every switching output's groups from the ring's input, on both input edges
    edges = _switching(cell, chain)
    for output, edge_on_rise in edges.items():
        groups = [group for group in cell.pins[output].internal_power if group.related_pin == chain.input
                  and _holds(group.when, state, f"{cell.name} {output}/{chain.input}")]
        if not groups:
            raise PredictionError(f"{cell.name} {output}: no internal_power group from {chain.input} holds in "
                                  f"{_state_text(state)}")
        for input_edge in ("rise", "fall"):
            output_edge = edge_on_rise if input_edge == "rise" else _other_edge(edge_on_rise)
            load = loads[output_edge] if output == chain.output else 0.0
            for group in groups:
                table = group.tables.get(f"{output_edge}_power")
                if table is None:
                    raise PredictionError(f"{cell.name} {output}/{chain.input} when {group.when}: "
                                          f"{output_edge}_power missing")
                internal += _lookup_2d(table, header, energy_unit, slews[input_edge], load)

    # the input pin's own groups, hidden energy and the charge beyond its written capacitance
    for group in cell.pins[chain.input].internal_power:
        if group.related_pin not in (None, chain.input) or not _holds(group.when, state,
                                                                       f"{cell.name} {chain.input}"):
            continue
        for input_edge in ("rise", "fall"):
            table = group.tables.get(f"{input_edge}_power")
            if table is None:
                raise PredictionError(f"{cell.name} {chain.input} when {group.when}: {input_edge}_power missing")
            internal += _lookup_1d(table, header, energy_unit, slews[input_edge])

    # the load's charge, taken from the supply on the ring output's rise
    load = loads["rise"] * vdd ** 2

    leakage = sum(_leakage(cell, {**state, chain.input: level}, header.leakage_unit) * durations[level]
                  for level in (0, 1))
    return dict(internal=internal, load=load, leakage=leakage, total=internal + load + leakage)


# the whole ring

def predict_ring(cell, header, chain, wire: float) -> dict:
    """Period, frequency, energy per cycle and current per stage of a ring of `chain.stages` stages of the cell
    through the chain's arc, each stage loaded by the next one's input and `wire`."""
    stages = chain.stages
    group = timing_group(cell, chain)
    tables = group.tables
    unit = header.time_unit

    # the output's load for its edge is the next stage's input moving the same way
    loads = {edge: pin_load(cell, chain.input, edge, header.capacitance_unit) + wire for edge in ("rise", "fall")}

    def rise_slew(fall):
        return _lookup_2d(tables["rise_transition"], header, unit, fall, loads["rise"])

    def fall_slew(rise):
        return _lookup_2d(tables["fall_transition"], header, unit, rise, loads["fall"])

    start = float(tables["fall_transition"].index_1[0]) * unit
    rise, fall, rounds = settle(rise_slew, fall_slew, start)

    # an output rises on its input's fall, whose slew is the previous stage's fall
    delay_rise = _lookup_2d(tables["cell_rise"], header, unit, fall, loads["rise"])
    delay_fall = _lookup_2d(tables["cell_fall"], header, unit, rise, loads["fall"])
    period = stages * (delay_rise + delay_fall)
    if not (math.isfinite(period) and period > 0 and delay_rise > 0 and delay_fall > 0):
        raise PredictionError(f"stage delays {delay_rise * 1e12:.4g} ps (rise) and {delay_fall * 1e12:.4g} ps "
                              "(fall) give no period")

    # A node is high from its rise until the edge has come round all N stages, (N + 1) / 2 of them falls.
    high = (stages + 1) / 2 * delay_fall + (stages - 1) / 2 * delay_rise
    durations = {1: high, 0: period - high}
    energy = stage_energy(cell, chain, header, {"rise": rise, "fall": fall}, loads, durations)
    energy_per_cycle = stages * energy["total"]
    return dict(period=period, frequency=1 / period, energy_per_cycle=energy_per_cycle,
                current_per_stage=energy_per_cycle / (header.voltage * period) / stages,
                delay_rise=delay_rise, delay_fall=delay_fall, slew_rise=rise, slew_fall=fall, rounds=rounds,
                load_rise=loads["rise"], load_fall=loads["fall"], when=group.when,
                internal=stages * energy["internal"], load_energy=stages * energy["load"],
                leakage=stages * energy["leakage"])


def stage_delays(cell, header, chain, prediction: dict) -> dict[str, float]:
    """Stage delays by input edge from this library, at another library's fixed point of slews and loads."""
    tables = timing_group(cell, chain).tables
    unit = header.time_unit
    return {"rise": _lookup_2d(tables["cell_fall"], header, unit, prediction["slew_rise"], prediction["load_fall"]),
            "fall": _lookup_2d(tables["cell_rise"], header, unit, prediction["slew_fall"], prediction["load_rise"])}
