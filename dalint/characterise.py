"""The jobs of one cell at one corner, and the cell's results composed from what they return."""

from __future__ import annotations

import numpy as np

from . import arcs as arcs_module
from .cell import Setup
from .measure.capacitance import (calibration_curves, calibration_points, capacitance_points, capacitance_values,
                                  check_delays, check_points, pin_states)
from .measure.leakage import leakage_points, leakage_power, settled_leakage_points, settled_leakage_power
from .grid import EnergyOutcome, periodic_outcomes
from .measure.energy import charge_groups, energy_gate, internal_groups
from .measure.hidden import hidden_groups
from .results import CellResult, GateResult, Table, doubled_runs
from .spice.bench import Point

__all__ = ["CellResult", "GateResult", "Table", "calibration", "cell_job", "compose_power", "gather"]


class Requests:
    """Point lists asked for by one cell in one round, answered by one pool run."""

    def __init__(self):
        self.lists: list[list[Point]] = []
        self.answers: list[list[dict]] = []

    def ask(self, points: list[Point]) -> int:
        self.lists.append(points)
        return len(self.lists) - 1

    def points(self) -> list[Point]:
        return [point for points in self.lists for point in points]

    def take(self, results: list[dict]) -> None:
        start = 0
        for points in self.lists:
            self.answers.append(results[start:start + len(points)])
            start += len(points)

    def __getitem__(self, handle: int) -> list[dict]:
        return self.answers[handle]


def calibration(setup: Setup, shared: dict):
    points = calibration_points(setup)
    requests = Requests()
    handles = {edge: requests.ask(edge_points) for edge, edge_points in points.items()}
    requests.take((yield requests.points()))
    shared["curves"] = calibration_curves(points, {edge: requests[handle] for edge, handle in handles.items()})
    return shared["curves"]


def cell_job(setup: Setup, shared: dict):
    """A generator: capacitance and leakage of one cell in one round, then the second simulation of each
    written capacitance in another.

    `shared["curves"]` holds the inv_1 calibration by the time the first round is back."""
    result = CellResult(setup.cell.name, setup.corner.name)
    requests = Requests()
    capacitance = capacitance_points(setup)
    capacitance_handles = {key: requests.ask(points) for key, points in capacitance.items()}
    vectors = arcs_module.static_vectors(setup.cell.inputs)
    leakage_handle = requests.ask(leakage_points(setup))
    settled = settled_leakage_points(setup)
    settled_handle = requests.ask(settled)
    requests.take((yield requests.points()))

    pins = capacitance_values(setup, capacitance,
                              {key: requests[handle] for key, handle in capacitance_handles.items()}, shared["curves"])
    result.capacitance, result.charge, result.charge_state = pins.written, pins.charge, pins.state
    result.charges = pins.charges
    result.problems += pins.problems
    states = {pin: pin_states(setup, pin) for pin in setup.cell.inputs}
    for (pin, pin_edge), handle in capacitance_handles.items():
        result.doublings += doubled_runs("capacitance", [dict(pin=pin, edge=pin_edge, when=state.when)
                                                         for state in states[pin]], requests[handle])

    # second simulation: the inv_1 into a capacitor of each written value
    checks = check_points(setup, pins.written)
    second = Requests()
    check_handle = second.ask(list(checks.values()))
    second.take((yield second.points()))
    delays = check_delays(checks, dict(zip(checks, second[check_handle])), setup.cell.name)
    for pin, edges in pins.written.items():
        result.second_capacitance.append(dict(
            pin=pin, loads=dict(edges), values={edge: pins.delay[pin][edge] for edge in edges},
            second={edge: delays[(pin, edge)] for edge in edges}))
    result.leakage = [(vector, leakage_power(setup, vector, run))
                      for vector, run in zip(vectors, requests[leakage_handle])]
    result.settled_leakage = [(vector, settled_leakage_power(setup, vector, run))
                              for vector, run in zip(vectors, requests[settled_handle])]
    return result


# composing a cell

def gather(result, jobs_done) -> list[EnergyOutcome]:
    """Fold the step tests and timing tables of a cell's jobs into its result; the energy outcomes are handed back."""
    energies = []
    for done in jobs_done:
        tables = done if isinstance(done, list) else [done]
        for outcome in tables:
            result.step_tests += outcome.step_tests
            if isinstance(outcome, EnergyOutcome):
                result.doublings += outcome.doublings
                energies.append(outcome)
                if outcome.refinement:
                    result.refined[outcome.name] = outcome.added
                    result.refinement[outcome.name] = dict(outcome.refinement, added=outcome.added)
                continue
            result.refined[outcome.name] = outcome.added
            result.refinement[outcome.name] = dict(outcome.refinement, added=outcome.added)
            if outcome.table is not None:
                result.tables.append(outcome.table)
                result.gates[outcome.name] = outcome.gate
                result.state_gates[outcome.name] = outcome.state_gates
            if outcome.failed:
                result.failed[outcome.name] = outcome.failed
    return energies


def compose_power(setup, result, energies) -> list[str]:
    """Hidden groups first, since the output groups take off the input share; then the unseen gate."""
    misses = []
    leakage = dict(result.leakage)
    hidden = []
    for outcome in energies:
        if outcome.arc is None:
            if outcome.failed:
                misses.append(f"{outcome.name}: {outcome.failed}")
            else:
                hidden += hidden_groups(setup, outcome, leakage)
    result.power = list(hidden)
    for outcome in energies:
        if outcome.arc is None or outcome.without_timing:
            continue
        if outcome.failed:
            misses.append(f"{outcome.name}: {outcome.failed}")
        else:
            result.power += internal_groups(setup, outcome, leakage, hidden)
    result.power += charge_groups(setup, result.capacitance, result.charges)
    for group in result.power:
        if group.constant:
            continue
        gate = group.gate = energy_gate(group)
        if not gate["passed"]:
            worst = gate["worst"]
            misses.append(f"{group.name} {worst['edge']} energy {worst['error_fj']:+.3f} fJ "
                          f"({worst['error_pct']:+.2f} %) at slew {worst['slew'] * 1e12:.1f} ps"
                          + (f", load {worst['load'] * 1e15:.2f} fF" if worst["load"] is not None else ""))

    # With every arc left out for timing there is no output energy, and the load-slope check would stop
    # the run on a cell that should only be left out.
    if not misses and all(group.pin in setup.cell.inputs for group in result.power):
        misses.append("no output energy to write, as every arc is left out for timing")
    return misses


def compose_periodic(setup, result, energies) -> None:
    """Periodic tables of every arc written to the signed-off library; a table that fails leaves its arc out
    of the periodic library, with the reason."""
    written = {arc_of(table.name) for table in result.tables}
    for outcome in energies:
        if outcome.arc is None or outcome.without_timing or outcome.failed:
            continue
        for table in periodic_outcomes(setup, outcome):
            if arc_of(table.name) not in written:
                continue
            if table.failed:
                result.periodic_failed[table.name] = table.failed
            result.periodic.append(table)


def periodic_tables(result) -> list:
    """The periodic tables of the arcs whose both edges passed."""
    left_out = arcs_left_out(result.periodic_failed)
    return [outcome.table for outcome in result.periodic if arc_of(outcome.name) not in left_out]


def history(result) -> dict:
    """Periodic less first-edge value at every grid point of the default group, per table."""
    first = {table.name: table for table in result.tables}
    rows = {}
    for outcome in result.periodic:
        if outcome.table is None or outcome.name not in first:
            continue
        table, periodic = first[outcome.name], outcome.table
        row = {}
        for quantity in ("delay", "slew"):
            difference = getattr(periodic, quantity) - getattr(table, quantity)
            share = 100 * difference / getattr(table, quantity)
            k = np.unravel_index(np.argmax(np.abs(share)), share.shape)
            row[quantity] = dict(median_pct=float(np.median(share)), largest_pct=float(share[k]),
                                 largest_ps=float(1e12 * difference[k]), at_slew=float(table.index_1[k[0]]),
                                 at_load=float(table.index_2[k[1]]))
        rows[outcome.name] = row
    return rows


def arc_of(table_name: str) -> str:
    """output/related_pin/sense of a table name that ends in its input edge."""
    return table_name.rsplit("/", 1)[0]


def arcs_left_out(failed: dict[str, str]) -> dict[str, list[str]]:
    """A timing group is written whole or not at all, so one failed edge leaves out its arc."""
    left_out: dict[str, list[str]] = {}
    for table_name, reason in sorted(failed.items()):
        edge = table_name.rsplit("/", 1)[1]
        left_out.setdefault(arc_of(table_name), []).append(f"input {edge}: {reason}")
    return left_out


def cell_report(result) -> dict:
    return dict(
        tables={table.name: dict(worst=result.gates[table.name].worst, step=table.step,
                                 states={gate.when: gate.worst for gate in result.state_gates[table.name]})
                for table in result.tables},
        failed=result.failed,
        capacitance_ff={pin: {edge: value * 1e15 for edge, value in edges.items()}
                        for pin, edges in result.capacitance.items()},
        charge_ff={pin: {edge: value * 1e15 for edge, value in edges.items()} for pin, edges in result.charge.items()},
        charge_state={pin: {edge: state.when for edge, state in edges.items()}
                      for pin, edges in result.charge_state.items()},
        leakage_pw={state.when: power * 1e12 for state, power in result.leakage},
        power={group.name: dict(worst=gate["worst"], passed=gate["passed"],
                                first_toggle_excess_fj={edge: value * 1e15 for edge, value in group.excess.items()},
                                joint=list(group.joint))
               for group, gate in ((group, group.gate) for group in result.power) if not group.constant},
        pin_charge_fj={group.name: float(group.tables["rise"][2][0]) * 1e15
                       for group in result.power if group.constant},
        charge_by_state_ff={pin: {edge: {state.when or "-": value * 1e15 for state, value in states.items()}
                                  for edge, states in edges.items()} for pin, edges in result.charges.items()},
        step_tests=result.step_tests,
        refined={name: {axis: [value for value in values] for axis, values in added.items()}
                 for name, added in result.refined.items() if added["index_1"] or added["index_2"]},
        refinement=result.refinement,
        window_doublings=result.doublings,
        periodic=dict(tables={outcome.name: dict(worst=outcome.gate.worst if outcome.gate else None,
                                                 states={gate.when: gate.worst for gate in outcome.state_gates},
                                                 step=outcome.table.step if outcome.table else None)
                              for outcome in result.periodic},
                      failed=result.periodic_failed, history=history(result)),
        problems=result.problems,
    )
