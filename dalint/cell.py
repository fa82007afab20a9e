"""The cell under test at one corner: its benches, the kit index and the simulation windows."""

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import arcs as arcs_module
from .arcs import Arc, FunctionError, State
from .kit import CELL_PREFIX
from .liberty.parse import LibertyError
from .liberty.read import DELAY_TABLES, read_cell
from .measure import MeasureError
from .measure.interp import bilinear
from .netlist import RAILS, checked_ports
from .spice.bench import Circuit, Instance

EDGE_DELAY = 10e-12
MAX_STEP = 10e-12
STEPS_PER_WINDOW = 400
STEPS_PER_RAMP = 20
DRIVER = CELL_PREFIX + "inv_1"
CHECK = "check"
DRIVER_PINS = ("A", "Y")
MIN_EDGE_TIME = 20e-12


def other(edge: str) -> str:
    return "fall" if edge == "rise" else "rise"


@dataclass(frozen=True)
class Limits:
    arc_error_pct: float
    arc_error_ps: float

    def tolerance(self, reference: float) -> float:
        return max(self.arc_error_pct / 100 * abs(reference), self.arc_error_ps * 1e-12)


@dataclass
class Setup:
    cell: object
    corner: object
    header: object
    models: Path
    netlist: Path
    driver_netlist: Path
    limits: Limits
    arcs: list[Arc] = field(default_factory=list)
    edge_times: dict = field(default_factory=dict, repr=False, compare=False)
    driver_cell: object = field(default=None, repr=False, compare=False)

    @property
    def vdd(self) -> float:
        return self.header.voltage

    @property
    def driver(self):
        """The kit's inv_1 from the Liberty file the cell under test was read from, read once."""
        if self.driver_cell is None:
            driver = read_cell(self.cell.source, DRIVER)
            check_kit_cell(driver)
            self.driver_cell = driver
        return self.driver_cell

    def slew_ramp(self, slew: float) -> float:
        return self.header.driver_waveform.rail_time(slew)

    @property
    def shape(self) -> tuple[float, ...]:
        return self.header.driver_waveform.shape()


# circuits

def bench_ports(netlist: Path, cell) -> tuple[str, ...]:
    return checked_ports(netlist, cell.name, [*cell.pins, *(group.args[0] for group in cell.pg_pins)])


def driver_ports(netlist: Path) -> tuple[str, ...]:
    return checked_ports(netlist, DRIVER, DRIVER_PINS + RAILS)


def cell_circuit(setup: Setup) -> Circuit:
    cell = setup.cell
    ports = bench_ports(setup.netlist, cell)
    return Circuit(
        bench="cell", cell=cell.name, corner=setup.corner.name, section=setup.corner.process,
        temperature=setup.header.temperature, vdd=setup.vdd, shape=setup.shape, models=str(setup.models),
        netlist=str(setup.netlist), instances=(Instance("Xdut", ports, cell.name),),
        source_pins=tuple((pin, pin) for pin in cell.inputs), load_nodes=tuple(cell.outputs),
    )


def driver_circuit(setup: Setup, with_cell: bool) -> Circuit:
    """The kit's inv_1 driving either a capacitor (calibration) or each input of the cell."""
    driver = driver_ports(setup.driver_netlist)
    if not with_cell:
        ports = tuple({"A": "in", "Y": "pin"}.get(port, port) for port in driver)
        return Circuit(
            bench="calibrate", cell=DRIVER, corner=setup.corner.name, section=setup.corner.process,
            temperature=setup.header.temperature, vdd=setup.vdd, shape=setup.shape, models=str(setup.models),
            netlist=str(setup.driver_netlist), instances=(Instance("Xdrv", ports, DRIVER),),
            source_pins=(("in", "in"),), load_nodes=("pin",),
        )
    cell = setup.cell
    instances = []
    for pin in cell.inputs:
        ports = tuple({"A": f"in_{pin}", "Y": f"drv_{pin}"}.get(port, port) for port in driver)
        instances.append(Instance(f"Xdrv_{pin}", ports, DRIVER))
    # one more inv_1 drives a capacitor of the written value, the second simulation of each figure
    ports = tuple({"A": f"in_{CHECK}", "Y": CHECK}.get(port, port) for port in driver)
    instances.append(Instance(f"Xdrv_{CHECK}", ports, DRIVER))
    instances.append(Instance("Xdut", bench_ports(setup.netlist, cell), cell.name))
    return Circuit(
        bench="capacitance", cell=cell.name, corner=setup.corner.name, section=setup.corner.process,
        temperature=setup.header.temperature, vdd=setup.vdd, shape=setup.shape, models=str(setup.models),
        netlist=str(setup.netlist), instances=tuple(instances),
        source_pins=tuple((f"in_{pin}", f"in_{pin}") for pin in (*cell.inputs, CHECK)),
        load_nodes=(*cell.outputs, CHECK), extra_includes=(str(setup.driver_netlist),),
        meters=tuple((meter(pin), f"drv_{pin}", pin) for pin in cell.inputs),
    )


def meter(pin: str) -> str:
    """The 0 V source between a pin and its inv_1, whose current is the pin's."""
    return f"Vq_{pin}"


def level(setup: Setup, value: int) -> float:
    return setup.vdd if value else 0.0


# kit index and windows

def kit_group(cell, arc: Arc):
    pin = cell.pins[arc.output]
    same_pin = [group for group in pin.timing if group.related_pin == arc.related_pin]
    for group in same_pin:
        if group.timing_sense == arc.sense:
            return group
    if same_pin:
        return same_pin[0]
    if pin.timing:
        return pin.timing[0]
    raise MeasureError(f"{cell.name}: the kit has no timing group on {arc.output} to take an index from")


def check_kit_cell(cell) -> None:
    """Refuse a kit cell that lacks anything characterisation takes from it, before any run."""
    where = f"{cell.source}: cell {cell.name}"

    # pins and rails
    for pin in cell.pins.values():
        if pin.direction not in ("input", "output"):
            raise LibertyError(f"{where}, pin {pin.name}: direction {pin.direction!r} is neither input nor output")
        for attribute in ("capacitance", "rise_capacitance", "fall_capacitance"):
            value = getattr(pin, attribute)
            if value is not None and value < 0:
                raise LibertyError(f"{where}, pin {pin.name}: {attribute} {value:g} is negative")
        if pin.three_state is not None:
            raise LibertyError(f"{where}, pin {pin.name}: three-state output (three_state \"{pin.three_state}\"), "
                               "and three-state pins are not characterised yet")
        if pin.direction == "output" and pin.function is None:
            raise LibertyError(f"{where}, pin {pin.name}: output without a function")
        if pin.direction == "input" and all(getattr(pin, attribute) is None for attribute in
                                            ("capacitance", "rise_capacitance", "fall_capacitance")):
            raise LibertyError(f"{where}, pin {pin.name}: input without a capacitance to size its testbench from")
    for group in cell.pg_pins:
        if len(group.args) != 1:
            raise LibertyError(f"{where}: pg_pin at line {group.line} has no single name")
    rails = [group.args[0] for group in cell.pg_pins]
    if sorted(rails) != sorted(RAILS):
        raise LibertyError(f"{where}: pg_pins are {', '.join(rails) or 'none'}, "
                           f"but the testbench drives {', '.join(RAILS)} and nothing else")

    # arcs and the kit tables they take indexes and guesses from
    try:
        found = arcs_module.find_arcs(cell.inputs, {out: cell.pins[out].function for out in cell.outputs})
    except FunctionError as error:
        raise LibertyError(f"{where}: {error}") from None
    related = {arc.related_pin for arc in found}
    for pin in cell.inputs:
        if pin not in related:
            raise LibertyError(f"{where}, pin {pin}: input that moves no output in any state, so no arc "
                               "gives its testbench an index")
    used = []
    for output in cell.outputs:
        if not cell.pins[output].timing:
            raise LibertyError(f"{where}, pin {output}: no timing group to take an index from")
        used.append((output, cell.pins[output].timing[0]))
    used += [(arc.output, kit_group(cell, arc)) for arc in found]
    for output, group in used:
        group_where = f"{where}, pin {output}, timing at line {group.line} (related_pin {group.related_pin})"
        for name in DELAY_TABLES:
            table = group.tables.get(name)
            if table is None:
                raise LibertyError(f"{group_where}: {name} missing")
            if table.index_2 is None:
                raise LibertyError(f"{group_where}: {name} has no index_2, but characterisation needs a table "
                                   "of slew by load")
            if min(len(table.index_1), len(table.index_2)) < 2:
                raise LibertyError(f"{group_where}: {name} is {len(table.index_1)} by {len(table.index_2)}, but "
                                   "characterisation needs two or more values on each index")


def kit_index(setup: Setup, arc: Arc, output_edge: str) -> tuple[np.ndarray, np.ndarray]:
    table = kit_group(setup.cell, arc).tables[f"cell_{output_edge}"]
    return (np.asarray(table.index_1) * setup.header.time_unit,
            np.asarray(table.index_2) * setup.header.capacitance_unit)


def kit_energy_index(setup: Setup, arc: Arc) -> tuple[np.ndarray, np.ndarray]:
    """The index of the kit's power tables of an arc's output and related pin, both edges merged; the kit's
    timing index of both edges where it has none."""
    timing = [kit_group(setup.cell, arc).tables[f"cell_{edge}"] for edge in ("rise", "fall")]
    tables = [table for group in setup.cell.pins[arc.output].internal_power if group.related_pin == arc.related_pin
              for name, table in group.tables.items() if name in ("rise_power", "fall_power")
              and table.index_2 is not None] or timing
    axes = []
    for axis, unit in (("index_1", setup.header.time_unit), ("index_2", setup.header.capacitance_unit)):
        # The kit prints some power indexes to more digits than its delay indexes (0.02305058 against
        # 0.0230506), so such a value takes the delay index's, whose runs the timing tables already made.
        known = {float(value) for table in timing for value in getattr(table, axis)}
        values = set()
        for table in tables:
            for value in map(float, getattr(table, axis)):
                values.add(next((same for same in known if abs(same - value) <= 1e-5 * abs(value)), value))
        axes.append(np.array(sorted(values)) * unit)
    return axes[0], axes[1]


def kit_edge_time(setup: Setup, arc: Arc, output_edge: str, slew: float, load: float) -> float:
    """The kit's delay plus slew of an edge; it sizes windows and nothing else."""
    key = (arc, output_edge, slew, load)
    if key not in setup.edge_times:
        setup.edge_times[key] = group_edge_time(setup, kit_group(setup.cell, arc), output_edge, slew, load)
    return setup.edge_times[key]


def group_edge_time(setup: Setup, group, output_edge: str, slew: float, load: float) -> float:
    return sum(kit_value(setup, group.tables[name], slew, load)
               for name in (f"cell_{output_edge}", f"{output_edge}_transition"))


def kit_value(setup: Setup, table, slew: float, load: float) -> float:
    time, capacitance = setup.header.time_unit, setup.header.capacitance_unit
    return float(bilinear(np.asarray(table.index_1) * time, np.asarray(table.index_2) * capacitance,
                          np.asarray(table.values) * time, slew, load))


def edge_window(setup: Setup, slew: float, guess: float) -> float:
    return EDGE_DELAY + setup.slew_ramp(slew) + 3 * max(guess, MIN_EDGE_TIME) + MIN_EDGE_TIME


def window(setup: Setup, arc: Arc, output_edge: str, slew: float, load: float) -> float:
    """A first guess of the time an edge needs; the convergence check doubles it if short."""
    return edge_window(setup, slew, kit_edge_time(setup, arc, output_edge, slew, load))


# the driver's own kit tables

def driver_group(setup: Setup):
    driver = setup.driver
    for group in driver.pins["Y"].timing:
        if group.related_pin == "A":
            return group
    raise LibertyError(f"{driver.source}: cell {driver.name}, pin Y: no timing group related to A")


def driver_edge_time(setup: Setup, pin_edge: str, slew: float, load: float) -> float:
    """The kit inv_1's delay plus slew of an edge at its output, driven at `slew`."""
    key = (DRIVER, pin_edge, slew, load)
    if key not in setup.edge_times:
        setup.edge_times[key] = group_edge_time(setup, driver_group(setup), pin_edge, slew, load)
    return setup.edge_times[key]


def driver_slew(setup: Setup, pin_edge: str, slew: float, load: float) -> float:
    return kit_value(setup, driver_group(setup).tables[f"{pin_edge}_transition"], slew, load)


def driver_window(setup: Setup, pin_edge: str, slew: float, load: float) -> float:
    """The window of the inv_1 alone on a capacitor, sized as window() sizes a cell's."""
    return edge_window(setup, slew, driver_edge_time(setup, pin_edge, slew, load))


def kit_pin_capacitance(cell, pin: str) -> float:
    """The kit's capacitance of an input pin, in the Liberty file's unit."""
    found = cell.pins[pin]
    values = [value for value in (found.capacitance, found.rise_capacitance, found.fall_capacitance)
              if value is not None]
    if not values:
        raise LibertyError(f"{cell.source}: cell {cell.name}, pin {pin}: no capacitance")
    return max(values)


# loads, levels and states

def other_load(setup: Setup, output: str) -> float:
    pin = setup.cell.pins[output]
    if not pin.timing:
        raise MeasureError(f"{setup.cell.name}: no kit index for output {output}")
    return float(pin.timing[0].tables["cell_rise"].index_2[0]) * setup.header.capacitance_unit


def final_value(setup: Setup, output: str, side: dict, related: str, value: int) -> int:
    values = {pin: bool(level_) for pin, level_ in side.items()}
    values[related] = bool(value)
    return int(arcs_module.parse_function(setup.cell.pins[output].function).evaluate(values))


def step_for(stop: float, factor: float, ramp: float | None = None) -> float:
    """Largest time step: a share of the window, of the input ramp, and never above 10 ps."""
    step = min(MAX_STEP, stop / STEPS_PER_WINDOW)
    if ramp is not None:
        step = min(step, ramp / STEPS_PER_RAMP)
    return step * factor


def vector_of(setup: Setup, values: dict[str, int]) -> State:
    return State(tuple((pin, int(values[pin])) for pin in setup.cell.inputs))


def sensitizing_states(setup: Setup, pin: str) -> list[State]:
    states = []
    for arc in setup.arcs:
        if arc.related_pin == pin:
            states.extend(state for state in arc.states if state not in states)
    return states
