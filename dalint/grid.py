"""Timing tables on the kit's index, refined where bilinear interpolation misses, then gated."""

from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from .arcs import static_vectors
from .cell import kit_energy_index, kit_index, other_load
from .results import GateResult, Table, doubled_runs
from .measure import MeasureError
from .measure.energy import energy_share, joint_outputs, joint_split, toggle_at, toggle_energy, toggle_raw
from .measure.leakage import leakage_points, leakage_power
from .measure.periodic import RECORDED, periodic_timing
from .measure.interp import bilinear, linear
from .measure.timing import reduce_states, slowest_of, sweep_points
from .unseen import judge, unseen_draw, unseen_slews

REFINE_ROUNDS = 3
MAX_AXIS_POINTS = 12
REFINE_SHARE = 0.5
STEP_TEST_HALVINGS = 3
STEP_TEST_PCT = 0.5
STEP_TEST_PS = 0.2


@dataclass
class Outcome:
    name: str
    table: Table | None = None
    gate: GateResult | None = None
    failed: str | None = None
    step_tests: list[dict] = field(default_factory=list)
    state_gates: list[GateResult] = field(default_factory=list)
    added: dict[str, list[float]] = field(default_factory=lambda: {"index_1": [], "index_2": []})
    refinement: dict = field(default_factory=dict)


def check_cells(index_1: np.ndarray, index_2: np.ndarray) -> list[tuple[int, int]]:
    """Diagonal cells, and every cell of the first and the last interval of each axis."""
    rows, columns = len(index_1) - 1, len(index_2) - 1
    diagonal = max(rows, columns)
    cells = {(round(k * (rows - 1) / max(diagonal - 1, 1)), round(k * (columns - 1) / max(diagonal - 1, 1)))
             for k in range(diagonal)}
    for i in {0, rows - 1}:
        cells |= {(i, j) for j in range(columns)}
    for j in {0, columns - 1}:
        cells |= {(i, j) for i in range(rows)}
    return sorted(cells)


def load_edge_points(index_1: np.ndarray, index_2: np.ndarray) -> list[tuple[float, float]]:
    """Midpoints of the slew intervals on the first load index.

    Delay bends most against slew at the smallest load, and no cell centre lies on that edge."""
    return [(0.5 * (index_1[i] + index_1[i + 1]), index_2[0]) for i in range(len(index_1) - 1)]


def check_points(index_1, index_2):
    """The cells whose centres are checked, and every check point: those centres, then the load edge."""
    cells = check_cells(index_1, index_2)
    return cells, centres(index_1, index_2, cells) + load_edge_points(index_1, index_2)


def centres(index_1, index_2, cells):
    return [(0.5 * (index_1[i] + index_1[i + 1]), 0.5 * (index_2[j] + index_2[j + 1])) for i, j in cells]


def edge_middles(index_1, index_2, cells):
    """Per cell: the middle of its lower index_1 edge, then the middle of its lower index_2 edge."""
    points = []
    for i, j in cells:
        points += [(0.5 * (index_1[i] + index_1[i + 1]), index_2[j]), (index_1[i], 0.5 * (index_2[j] + index_2[j + 1]))]
    return points


def check_miss(limits, index_1, index_2, delay, slew, point, measured_delay, measured_slew) -> dict:
    """The largest interpolation error of delay and slew at a point, with its share of the bound.

    Tables may be stacked on a leading axis (the slowest state, then each state), with one measured
    value a table. `variant` 0 is the first table of the stack."""
    x, y = point
    delays, slews = _stacked(delay), _stacked(slew)
    measured = zip(np.atleast_1d(measured_delay), np.atleast_1d(measured_slew))
    worst = None
    for variant, (table_delay, table_slew, (value_delay, value_slew)) in enumerate(
            zip(delays, slews, measured, strict=True)):
        for quantity, table, value in (("delay", table_delay, value_delay), ("slew", table_slew, value_slew)):
            predicted = float(bilinear(index_1, index_2, table, x, y))
            share = abs(predicted - value) / limits.tolerance(value)
            if not np.isfinite(share):
                raise MeasureError(f"{quantity} at slew {x:.3e} s, load {y:.3e} F is not a number")
            if worst is None or share > worst["share"]:
                worst = dict(slew=float(x), load=float(y), quantity=quantity, variant=variant, table=predicted,
                             ngspice=float(value), share=float(share))
    return worst


def miss_share(limits, index_1, index_2, delay, slew, point, measured_delay, measured_slew) -> float:
    """The largest interpolation error of delay and slew at a point, as a share of the bound."""
    return check_miss(limits, index_1, index_2, delay, slew, point, measured_delay, measured_slew)["share"]


def _stacked(table) -> np.ndarray:
    table = np.asarray(table)
    return table[None] if table.ndim == 2 else table


def variants(delay, slew, state_delay, state_slew):
    """The slowest-state tables and, where an arc has more than one state, every state's own."""
    if len(state_delay) == 1:
        return delay[None], slew[None]
    return np.concatenate([delay[None], state_delay]), np.concatenate([slew[None], state_slew])


def measured_variants(delays, slews):
    """Per point, the slowest state's value and then every state's, as variants() stacks them."""
    slowest_delay, slowest_slew, _ = slowest_of(delays, slews)
    if len(delays) == 1:
        return slowest_delay[:, None], slowest_slew[:, None]
    return np.column_stack([slowest_delay, delays.T]), np.column_stack([slowest_slew, slews.T])


def step_test_cells(index_1, index_2) -> list[tuple[int, int]]:
    """Grid points that run again at half the step beside the unseen points: the first and the middle."""
    return [(0, 0), (len(index_1) // 2, len(index_2) // 2)]


def missed_cells(limits, index_1, index_2, delay, slew, cells, centre_delay, centre_slew):
    """Cells whose centre misses by more than half the bound, with that share."""
    missed = []
    for k, (cell, point) in enumerate(zip(cells, centres(index_1, index_2, cells))):
        share = miss_share(limits, index_1, index_2, delay, slew, point, centre_delay[k], centre_slew[k])
        if share > REFINE_SHARE:
            missed.append((cell, share))
    return missed


def missed_load_edge(limits, index_1, index_2, delay, slew, edge_delay, edge_slew):
    """Slew midpoints on the first load index that miss by more than half the bound, with that share."""
    missed = []
    for k, point in enumerate(load_edge_points(index_1, index_2)):
        share = miss_share(limits, index_1, index_2, delay, slew, point, edge_delay[k], edge_slew[k])
        if share > REFINE_SHARE:
            missed.append((float(point[0]), share))
    return missed


def refinement(limits, index_1, index_2, delay, slew, missed, edge_delay, edge_slew, load_edge=()):
    """Index values to add, worst miss first, up to the cap of values on an axis.

    A missed cell gains the midpoint of the axis whose edge misses more. A missed midpoint on the first
    load index (`load_edge`, its slew and share) gains its own slew."""
    points = edge_middles(index_1, index_2, [cell for cell, _ in missed])
    shares = [tuple(miss_share(limits, index_1, index_2, delay, slew, points[2 * k + side], edge_delay[2 * k + side],
                               edge_slew[2 * k + side]) for side in (0, 1))
              for k in range(len(missed))]
    return additions(index_1, index_2, missed, shares, load_edge)


def additions(index_1, index_2, missed, edge_shares, load_edge=(), cap=MAX_AXIS_POINTS):
    """The values that missed cells and load-edge midpoints ask for, given each missed cell's pair of edge
    shares (its lower index_1 edge, then its lower index_2 edge)."""
    points = edge_middles(index_1, index_2, [cell for cell, _ in missed])
    wanted = []
    for k, ((_, share), (share_1, share_2)) in enumerate(zip(missed, edge_shares, strict=True)):
        if share_1 >= share_2:
            wanted.append((share, 1, float(points[2 * k][0])))
        else:
            wanted.append((share, 2, float(points[2 * k + 1][1])))
    wanted += [(share, 1, value) for value, share in load_edge]
    return capped(index_1, index_2, wanted, cap)


def capped(index_1, index_2, wanted, cap=MAX_AXIS_POINTS):
    """(share, axis, value) wishes, worst first, within the room left on each axis."""
    add = {1: [], 2: []}
    room = {1: cap - len(index_1), 2: 0 if index_2 is None else cap - len(index_2)}
    for _, axis, value in sorted(wanted, key=lambda item: -item[0]):
        if value not in add[axis] and len(add[axis]) < room[axis]:
            add[axis].append(value)
    return sorted(add[1]), sorted(add[2])


def extended(added, index_1, index_2, add_1, add_2):
    """The index with the added values, which `added` records too."""
    added["index_1"] += add_1
    added["index_2"] += add_2
    index_1 = np.array(sorted(set(index_1.tolist()) | set(add_1)))
    if index_2 is not None:
        index_2 = np.array(sorted(set(index_2.tolist()) | set(add_2)))
    return index_1, index_2


def stopped_off(refinement: dict, text, what: str) -> str | None:
    """A count limit is never a pass: a check point still over the whole bound is a miss."""
    worst = refinement["worst_check"]
    if refinement["limit"] and worst["share"] > 1.0:
        return f"{what} stopped at its limit of {refinement['limit']} with a check point still off: {text(worst)}"
    return None


def worst_check(limits, index_1, index_2, tables, points, measured_delays, measured_slews, arc) -> dict:
    """The check point that misses most, with the state whose table it is ('' for the default group)."""
    worst = max((check_miss(limits, index_1, index_2, *tables, point, measured_delays[k], measured_slews[k])
                 for k, point in enumerate(points)), key=lambda miss: miss["share"])
    worst["when"] = arc.states[worst["variant"] - 1].when if worst["variant"] else ""
    return worst


def miss_text(miss: dict) -> str:
    error = miss["table"] - miss["ngspice"]
    return (f"{miss['quantity']} {1e12 * miss['table']:.2f} ps from the table against {1e12 * miss['ngspice']:.2f} ps, "
            f"{100 * error / miss['ngspice']:+.2f} % ({miss['share']:.2f} of the bound) at slew "
            f"{1e12 * miss['slew']:.1f} ps, load {1e15 * miss['load']:.3f} fF"
            + (f" in state {miss['when']}" if miss["when"] else ""))


def within_step(a: float, b: float) -> bool:
    return abs(a - b) <= max(STEP_TEST_PCT / 100 * abs(b), STEP_TEST_PS * 1e-12)


def table_job(setup, circuit, arc, input_edge):
    """A generator: yields point lists, receives their results, returns an Outcome."""
    name = f"{arc.output}/{arc.related_pin}/{arc.sense}/{input_edge}"
    outcome = Outcome(name)
    index_1, index_2 = kit_index(setup, arc, arc.output_edge(input_edge))
    factor = 1.0

    # Rounds are counted over the table's whole life, so a step-test halving does not earn new ones.
    rounds = 0
    outcome.refinement = dict(rounds=0, limit=None, worst_check=None, halvings=0)
    for halving in range(STEP_TEST_HALVINGS + 1):
        outcome.refinement["halvings"] = halving
        while True:
            grid_slew, grid_load = np.meshgrid(index_1, index_2, indexing="ij")
            count = grid_slew.size
            grid = sweep_points(setup, circuit, arc, input_edge, grid_slew.ravel(), grid_load.ravel(), factor)
            cells, checked = check_points(index_1, index_2)
            checks = sweep_points(setup, circuit, arc, input_edge, np.array([x for x, _ in checked]),
                                  np.array([y for _, y in checked]), factor)
            results = yield grid + checks
            grid_delays, grid_slews, reasons = reduce_states(setup, arc, input_edge, results[:len(grid)], count)
            check_delays, check_slews, check_reasons = reduce_states(
                setup, arc, input_edge, results[len(grid):], len(checked))
            if reasons or check_reasons:
                outcome.failed = "; ".join(reasons + check_reasons)[:500]
                return outcome
            shape = grid_slew.shape
            delay, slew, pick = (values.reshape(shape) for values in slowest_of(grid_delays, grid_slews))
            state_delay = grid_delays.reshape((-1,) + shape)
            state_slew = grid_slews.reshape((-1,) + shape)
            tables = variants(delay, slew, state_delay, state_slew)
            measured_delays, measured_slews = measured_variants(check_delays, check_slews)
            worst = worst_check(setup.limits, index_1, index_2, tables, checked, measured_delays, measured_slews, arc)
            outcome.refinement.update(rounds=rounds, worst_check=worst)
            centre_count = len(cells)
            missed = missed_cells(setup.limits, index_1, index_2, *tables, cells,
                                  measured_delays[:centre_count], measured_slews[:centre_count])
            missed_edge = missed_load_edge(setup.limits, index_1, index_2, *tables,
                                           measured_delays[centre_count:], measured_slews[centre_count:])
            if not missed and not missed_edge:
                break
            if rounds == REFINE_ROUNDS:
                outcome.refinement["limit"] = f"{REFINE_ROUNDS} rounds"
                break

            edges = edge_middles(index_1, index_2, [cell for cell, _ in missed])
            results = yield sweep_points(setup, circuit, arc, input_edge, np.array([x for x, _ in edges]),
                                         np.array([y for _, y in edges]), factor)
            edge_delays, edge_slews, reasons = reduce_states(setup, arc, input_edge, results, len(edges))
            if reasons:
                outcome.failed = "; ".join(reasons)[:500]
                return outcome
            edge_measured = measured_variants(edge_delays, edge_slews)
            add_1, add_2 = refinement(setup.limits, index_1, index_2, *tables, missed, *edge_measured, missed_edge)
            if not add_1 and not add_2:
                # the edge middles were simulated on this index too, so they are judged with the rest
                if edges:
                    worst = max(worst, worst_check(setup.limits, index_1, index_2, tables, edges, *edge_measured,
                                                   arc), key=lambda miss: miss["share"])
                outcome.refinement.update(limit=f"{MAX_AXIS_POINTS} values an axis", worst_check=worst)
                break
            rounds += 1
            index_1, index_2 = extended(outcome.added, index_1, index_2, add_1, add_2)

        outcome.failed = stopped_off(outcome.refinement, miss_text, "refinement")
        if outcome.failed:
            return outcome

        table = Table(arc, input_edge, index_1, index_2, delay, slew, pick, factor, state_delay, state_slew)

        draw = unseen_draw(f"{setup.cell.name}/{setup.corner.name}/{name}", index_1, index_2)
        again = step_test_cells(index_1, index_2)
        slews = np.array([x for x, _ in draw])
        loads = np.array([y for _, y in draw])
        unseen = sweep_points(setup, circuit, arc, input_edge, slews, loads, factor)
        fine = sweep_points(setup, circuit, arc, input_edge, np.append(slews, [index_1[i] for i, _ in again]),
                            np.append(loads, [index_2[j] for _, j in again]), factor / 2)
        results = yield unseen + fine
        reference_delays, reference_slews, reasons = reduce_states(
            setup, arc, input_edge, results[:len(unseen)], len(draw))
        fine_delays, fine_slews, fine_reasons = reduce_states(
            setup, arc, input_edge, results[len(unseen):], len(draw) + len(again))
        if reasons or fine_reasons:
            outcome.failed = "unseen runs: " + "; ".join(reasons + fine_reasons)[:500]
            return outcome

        coarse = np.concatenate([
            np.column_stack([reference_delays] + [state_delay[:, i, j] for i, j in again]).ravel(),
            np.column_stack([reference_slews] + [state_slew[:, i, j] for i, j in again]).ravel()])
        halved = np.concatenate([fine_delays.ravel(), fine_slews.ravel()])
        agree = all(within_step(a, b) for a, b in zip(coarse, halved, strict=True))
        outcome.step_tests.append(dict(table=name, step_factor=factor, agree=bool(agree),
                                       worst_ps=float(np.max(np.abs(coarse - halved)) * 1e12)))
        if agree:
            break
        factor /= 2
    else:
        outcome.failed = f"step test did not hold after {STEP_TEST_HALVINGS} halvings"
        return outcome

    outcome.table = table
    gate_table(setup, outcome, draw, reference_delays, reference_slews, "unseen")
    return outcome


def gate_table(setup, outcome: Outcome, draw, reference_delays, reference_slews, what: str) -> None:
    """The default group's and every state group's gate at the unseen points; the worst miss fails the table."""
    table, arc = outcome.table, outcome.table.arc
    index_1, index_2 = table.index_1, table.index_2
    reference_delay, reference_slew, _ = slowest_of(reference_delays, reference_slews)
    gates = [gate_of(setup, index_1, index_2, table.delay, table.slew, draw, reference_delay, reference_slew, None)]
    if arc.state_groups:
        gates += [gate_of(setup, index_1, index_2, table.state_delay[k], table.state_slew[k], draw,
                          reference_delays[k], reference_slews[k], state.when)
                  for k, state in enumerate(arc.states)]
    outcome.gate, outcome.state_gates = gates[0], gates[1:]
    missed = [gate for gate in gates if not gate.passed]
    if missed:
        gate = max(missed, key=lambda gate: gate.worst["ratio"])
        worst = gate.worst
        outcome.failed = (f"{what} {worst['quantity']} error {worst['error_pct']:+.2f} % "
                          f"({worst['error_ps']:+.2f} ps) at slew {worst['slew'] * 1e12:.1f} ps, "
                          f"load {worst['load'] * 1e15:.2f} fF"
                          + (f" in state {gate.when}" if gate.when else ""))


def gate_of(setup, index_1, index_2, delay, slew, draw, reference_delay, reference_slew, when):
    slews = np.array([x for x, _ in draw])
    loads = np.array([y for _, y in draw])
    gate = judge(setup.limits, bilinear(index_1, index_2, delay, slews, loads),
                 bilinear(index_1, index_2, slew, slews, loads), draw, reference_delay, reference_slew)
    gate.unseen = [dict(slew=x, load=y, delay=float(d), slew_ngspice=float(s))
                   for (x, y), d, s in zip(draw, reference_delay, reference_slew)]
    gate.when = when
    return gate


# energy tables

STEP_ENERGY_PCT = 0.5
STEP_ENERGY_J = 0.05e-15
ENERGY_AXIS_POINTS = 16


@dataclass
class EnergyOutcome:
    """Raw toggle runs of one arc's states (output energy) or one pin's holding states (hidden energy).

    The energy tables of every state and edge share `index` (index_2 is None for hidden energy) and are
    gated at `energy_draws`. `grids` and `draws` are the timing grids and unseen points of the periodic
    tables, keyed by input edge. Raw runs are keyed by (state index, slew, load)."""
    name: str
    pin: str
    states: tuple
    arc: object = None
    grids: dict = field(default_factory=dict)
    draws: dict = field(default_factory=dict)
    index: tuple = (None, None)
    energy_draws: list = field(default_factory=list)
    grid: dict = field(default_factory=dict)
    unseen: dict = field(default_factory=dict)
    step_tests: list[dict] = field(default_factory=list)
    failed: str | None = None
    without_timing: bool = False
    doublings: list[dict] = field(default_factory=list)
    periodic_failed: str | None = None
    step_factor: float = 1.0
    added: dict[str, list[float]] = field(default_factory=lambda: {"index_1": [], "index_2": []})
    refinement: dict = field(default_factory=dict)


def lockstep(*jobs):
    """Several jobs advanced together, one round asking for all their points; returns their values."""
    values = [None] * len(jobs)
    asked = {}
    for k, job in enumerate(jobs):
        try:
            asked[k] = next(job)
        except StopIteration as stop:
            values[k] = stop.value
    while asked:
        results = yield [point for points in asked.values() for point in points]
        start = 0
        following = {}
        for k, points in asked.items():
            part = results[start:start + len(points)]
            start += len(points)
            try:
                following[k] = jobs[k].send(part)
            except StopIteration as stop:
                values[k] = stop.value
        asked = following
    return values


def arc_job(setup, circuit, arc):
    """Both timing tables of an arc, then the energy of its states."""
    outcomes = yield from lockstep(table_job(setup, circuit, arc, "rise"), table_job(setup, circuit, arc, "fall"))
    power = yield from energy_job(setup, circuit, arc, outcomes)
    return outcomes + [power]


def within_energy_step(a: float, b: float) -> bool:
    return abs(a - b) <= max(STEP_ENERGY_PCT / 100 * abs(b), STEP_ENERGY_J)


def grid_pairs(index_1, index_2) -> list[tuple[float, float | None]]:
    if index_2 is None:
        return [(float(x), None) for x in index_1]
    return [(float(x), float(y)) for x in index_1 for y in index_2]


def energy_check_points(index_1, index_2):
    """Every cell with its centre, then the slew midpoints on the first load index (none by slew alone)."""
    if index_2 is None:
        cells = [(i, None) for i in range(len(index_1) - 1)]
        return cells, [(0.5 * (index_1[i] + index_1[i + 1]), None) for i, _ in cells]
    cells = [(i, j) for i in range(len(index_1) - 1) for j in range(len(index_2) - 1)]
    return cells, centres(index_1, index_2, cells) + load_edge_points(index_1, index_2)


def energy_tables(setup, outcome, runs, leakage, index_1, index_2) -> dict[tuple[int, str], tuple]:
    """Internal energy before the input share, per state and input edge, on an index: the table as written
    and the table before the split of an event that switches another output too (else None)."""
    tables = {}
    for s, state in enumerate(outcome.states):
        joint = outcome.arc is not None and joint_outputs(setup, outcome.arc, state)
        for edge, k in RECORDED.items():
            values = [toggle_energy(setup, runs[(s, x, y)], k, outcome.pin, state, leakage)
                      for x, y in grid_pairs(index_1, index_2)]
            values = np.array(values).reshape((len(index_1), -1) if index_2 is not None else (-1,))
            if joint:
                tables[(s, edge)] = (joint_split(values, index_2, other_load(setup, outcome.arc.output)), values)
            else:
                tables[(s, edge)] = (values, None)
    return tables


def energy_miss(setup, outcome, index_1, index_2, tables, point, runs, leakage) -> dict:
    """The largest interpolation error of any state's and edge's energy at a point, as a share of the bound."""
    x, y = point
    worst = None
    for (s, edge), (table, whole) in tables.items():
        value = toggle_energy(setup, runs[(s, float(x), None if y is None else float(y))], RECORDED[edge],
                              outcome.pin, outcome.states[s], leakage)
        if whole is not None:
            value -= 0.5 * float(bilinear(index_1, index_2, whole, x, other_load(setup, outcome.arc.output)))
        predicted = float(linear(index_1, table, x) if index_2 is None else bilinear(index_1, index_2, table, x, y))
        share = energy_share(predicted, value)
        if not np.isfinite(share):
            raise MeasureError(f"{outcome.name}: energy at slew {x:.3e} s is not a number")
        if worst is None or share > worst["share"]:
            worst = dict(slew=float(x), load=None if y is None else float(y), edge=edge,
                         when=outcome.states[s].when, table=predicted, ngspice=float(value), share=float(share))
    return worst


def energy_missed(cells, misses) -> tuple[list, list]:
    """Cells whose centre misses by more than half the bound, then load-edge slews that do, with their shares."""
    missed = [(cell, miss["share"]) for cell, miss in zip(cells, misses) if miss["share"] > REFINE_SHARE]
    edge = [(miss["slew"], miss["share"]) for miss in misses[len(cells):] if miss["share"] > REFINE_SHARE]
    return missed, edge


def energy_miss_text(miss: dict) -> str:
    return (f"energy after an input {miss['edge']} {1e15 * miss['table']:.3f} fJ from the table against "
            f"{1e15 * miss['ngspice']:.3f} fJ ({miss['share']:.2f} of the bound) at slew {1e12 * miss['slew']:.1f} ps"
            + (f", load {1e15 * miss['load']:.3f} fF" if miss["load"] is not None else "")
            + (f" in state {miss['when']}" if miss["when"] else ""))


def _toggle_runs(setup, circuit, outcome, output, pairs, factor, timed):
    """Toggle runs of every state at every pair; a pair in `timed` also times the second pair."""
    keys = [(s, x, y) for s in range(len(outcome.states)) for x, y in pairs]
    return keys, [toggle_at(setup, circuit, outcome.pin, outcome.states[s], x, output, y, factor,
                            outcome.arc if (x, y) in timed else None) for s, x, y in keys]


def _raw_runs(setup, states, keys, points, results, outcome):
    """Energy of every run, and the timing of its second pair where the run times an arc.

    A run whose second pair cannot be timed leaves the arc out of the periodic library only."""
    raw = {}
    for key, point, result in zip(keys, points, results, strict=True):
        what = f"{setup.cell.name} {outcome.name} toggle at state {states[key[0]].when or '-'}"
        try:
            raw[key] = toggle_raw(setup, point, result, outcome.pin, states[key[0]], what)
        except MeasureError as error:
            outcome.failed = str(error)[:500]
            return None
        if point.probes:
            try:
                raw[key]["timing"] = periodic_timing(setup.header, outcome.arc, result, what)
            except MeasureError as error:
                raw[key]["timing"] = None
                outcome.periodic_failed = outcome.periodic_failed or str(error)[:500]
    return raw


def periodic_step(coarse: dict, fine: dict) -> tuple[bool, float]:
    """Whether the second pair's delay and slew agree at half the step, and the largest difference, over
    the runs that time it."""
    agree, worst = True, 0.0
    for key, halved in fine.items():
        if "timing" not in halved:
            continue
        for edge in RECORDED:
            if coarse[key]["timing"] is None or halved["timing"] is None:
                return False, float("nan")
            for a, b in zip(coarse[key]["timing"][edge], halved["timing"][edge]):
                agree &= within_step(a, b)
                worst = max(worst, abs(a - b))
    return agree, worst


def toggle_job(setup, circuit, outcome, output):
    """Toggle runs on the energy index, refined where interpolation of energy misses, and on the timing grids;
    then the unseen points and the step test, halving the step until both agree at half the step."""
    index_1, index_2 = outcome.index
    timed = set()
    periodic_pairs, periodic_checks = [], []
    if outcome.arc is not None:
        timed = {pair for grid in outcome.grids.values() for pair in grid_pairs(*grid)}
        periodic_pairs = list(dict.fromkeys(pair for draw in outcome.draws.values() for pair in draw))
        timed |= set(periodic_pairs)
        periodic_checks = [(float(grid[0][i]), float(grid[1][j])) for grid in outcome.grids.values()
                           for i, j in step_test_cells(*grid)]
    vectors = static_vectors(setup.cell.inputs)
    leakage = None
    factor = 1.0
    rounds = 0
    outcome.refinement = dict(rounds=0, limit=None, worst_check=None, halvings=0)
    for halving in range(STEP_TEST_HALVINGS + 1):
        outcome.refinement["halvings"] = halving
        # a second pair that could not be timed is judged on this round's runs alone
        outcome.periodic_failed = None

        # refinement at this step
        while True:
            pairs = list(dict.fromkeys([pair for grid in outcome.grids.values() for pair in grid_pairs(*grid)]
                                       + grid_pairs(index_1, index_2)))
            cells, checked = energy_check_points(index_1, index_2)
            grid_keys, grid_points = _toggle_runs(setup, circuit, outcome, output, pairs, factor, timed)
            check_keys, check_points = _toggle_runs(setup, circuit, outcome, output, checked, factor, timed)
            leakage_asked = leakage_points(setup, circuit) if leakage is None else []
            results = yield grid_points + check_points + leakage_asked
            if leakage is None:
                leakage = {vector: leakage_power(setup, vector, run)
                           for vector, run in zip(vectors, results[len(results) - len(leakage_asked):], strict=True)}
            grid = _raw_runs(setup, outcome.states, grid_keys, grid_points, results[:len(grid_points)], outcome)
            checks = _raw_runs(setup, outcome.states, check_keys, check_points,
                               results[len(grid_points):len(grid_points) + len(check_points)], outcome)
            if grid is None or checks is None:
                return outcome
            outcome.doublings += _doublings(outcome, grid_keys + check_keys,
                                            results[:len(grid_points) + len(check_points)], factor)
            try:
                tables = energy_tables(setup, outcome, grid, leakage, index_1, index_2)
                misses = [energy_miss(setup, outcome, index_1, index_2, tables, point, checks, leakage)
                          for point in checked]
            except MeasureError as error:
                outcome.failed = str(error)[:500]
                return outcome
            worst = max(misses, key=lambda miss: miss["share"])
            outcome.refinement.update(rounds=rounds, worst_check=worst)
            missed, missed_edge = energy_missed(cells, misses)
            if not missed and not missed_edge:
                break
            if rounds == REFINE_ROUNDS:
                outcome.refinement["limit"] = f"{REFINE_ROUNDS} rounds"
                break

            if index_2 is None:
                wanted = [(share, 1, float(0.5 * (index_1[i] + index_1[i + 1]))) for (i, _), share in missed]
                add_1, add_2 = capped(index_1, index_2, wanted, ENERGY_AXIS_POINTS)
            else:
                edges = edge_middles(index_1, index_2, [cell for cell, _ in missed])
                edge_keys, edge_points = _toggle_runs(setup, circuit, outcome, output, edges, factor, timed)
                results = yield edge_points
                edge_runs = _raw_runs(setup, outcome.states, edge_keys, edge_points, results, outcome)
                if edge_runs is None:
                    return outcome
                outcome.doublings += _doublings(outcome, edge_keys, results, factor)
                try:
                    edge_misses = [energy_miss(setup, outcome, index_1, index_2, tables, point, edge_runs, leakage)
                                   for point in edges]
                except MeasureError as error:
                    outcome.failed = str(error)[:500]
                    return outcome
                shares = [(edge_misses[2 * k]["share"], edge_misses[2 * k + 1]["share"]) for k in range(len(missed))]
                add_1, add_2 = additions(index_1, index_2, missed, shares, missed_edge, ENERGY_AXIS_POINTS)
                worst = max([worst] + edge_misses, key=lambda miss: miss["share"])
            if not add_1 and not add_2:
                outcome.refinement.update(limit=f"{ENERGY_AXIS_POINTS} values an axis", worst_check=worst)
                break
            rounds += 1
            index_1, index_2 = extended(outcome.added, index_1, index_2, add_1, add_2)

        outcome.failed = stopped_off(outcome.refinement, energy_miss_text, "energy refinement")
        if outcome.failed:
            return outcome
        outcome.index = (index_1, index_2)

        # unseen points and the step test
        outcome.energy_draws = energy_draw(setup, outcome)
        unseen_pairs = list(dict.fromkeys(periodic_pairs + outcome.energy_draws))
        again = unseen_pairs + [pair for pair in periodic_checks + energy_step_pairs(index_1, index_2)
                                if pair not in unseen_pairs]
        unseen_keys, unseen_points = _toggle_runs(setup, circuit, outcome, output, unseen_pairs, factor, timed)
        fine_keys, fine_points = _toggle_runs(setup, circuit, outcome, output, list(dict.fromkeys(again)),
                                              factor / 2, timed)
        results = yield unseen_points + fine_points
        unseen = _raw_runs(setup, outcome.states, unseen_keys, unseen_points, results[:len(unseen_points)], outcome)
        fine = _raw_runs(setup, outcome.states, fine_keys, fine_points, results[len(unseen_points):], outcome)
        if unseen is None or fine is None:
            return outcome
        outcome.doublings += _doublings(outcome, unseen_keys, results[:len(unseen_points)], factor)
        outcome.doublings += _doublings(outcome, fine_keys, results[len(unseen_points):], factor / 2)
        coarse = {**grid, **unseen}
        worst_step = 0.0
        agree = True
        for key, halved in fine.items():
            for k in RECORDED.values():
                a = coarse[key]["supply"][k] - coarse[key]["load"][k]
                b = halved["supply"][k] - halved["load"][k]
                agree &= within_energy_step(a, b)
                worst_step = max(worst_step, abs(a - b))
        outcome.step_tests.append(dict(table=outcome.name, step_factor=factor, agree=bool(agree),
                                       worst_fj=worst_step * 1e15))

        # The periodic tables come from the same runs, so their step test may halve the step too. Where
        # only they still disagree at the last halving, the energy stands and the periodic arc is left out.
        periodic = outcome.arc is not None and outcome.periodic_failed is None
        timing_agree = True
        if periodic:
            timing_agree, timing_worst = periodic_step(coarse, fine)
            outcome.step_tests.append(dict(table=periodic_name(outcome.name), step_factor=factor,
                                           agree=bool(timing_agree), worst_ps=timing_worst * 1e12))
        if agree and (timing_agree or halving == STEP_TEST_HALVINGS):
            outcome.grid, outcome.unseen, outcome.step_factor = grid, unseen, factor
            if not timing_agree:
                outcome.periodic_failed = f"periodic step test did not hold after {STEP_TEST_HALVINGS} halvings"
            return outcome
        factor /= 2
    outcome.failed = f"energy step test did not hold after {STEP_TEST_HALVINGS} halvings"
    return outcome


def _doublings(outcome, keys, results, factor) -> list[dict]:
    """Runs whose window was doubled, each once, though a refinement round asks for its grid again."""
    rows = doubled_runs("toggle", [dict(table=outcome.name, when=outcome.states[s].when, slew=x, load=y,
                                        step_factor=factor) for s, x, y in keys], results)
    return [row for row in rows if row not in outcome.doublings]


def energy_draw(setup, outcome) -> list[tuple[float, float | None]]:
    """Unseen points of the energy tables, shared by both edges, on the energy index."""
    index_1, index_2 = outcome.index
    name = f"{setup.cell.name}/{setup.corner.name}/{outcome.name}"
    if index_2 is None:
        return [(x, None) for x in unseen_slews(name, index_1)]
    return unseen_draw(name, index_1, index_2)


def energy_step_pairs(index_1, index_2) -> list[tuple[float, float | None]]:
    if index_2 is None:
        return [(float(index_1[0]), None), (float(index_1[len(index_1) // 2]), None)]
    return [(float(index_1[i]), float(index_2[j])) for i, j in step_test_cells(index_1, index_2)]


def periodic_name(energy_name: str) -> str:
    return energy_name.rsplit("/", 1)[0] + "/periodic"


def energy_job(setup, circuit, arc, outcomes):
    """Toggle runs of every state of an arc, on the energy index and on both timing grids."""
    outcome = EnergyOutcome(f"{arc.output}/{arc.related_pin}/{arc.sense}/energy", arc.related_pin, arc.states, arc)
    for timing in outcomes:
        if timing.table is None or timing.failed:
            # the arc is left out and listed with its timing miss
            outcome.without_timing = True
            return outcome
        table = timing.table
        outcome.grids[table.input_edge] = (table.index_1, table.index_2)
    for edge, (index_1, index_2) in outcome.grids.items():
        outcome.draws[edge] = unseen_draw(f"{setup.cell.name}/{setup.corner.name}/{outcome.name}/{edge}",
                                          index_1, index_2)
    outcome.index = kit_energy_index(setup, arc)
    return (yield from toggle_job(setup, circuit, outcome, arc.output))


def hidden_job(setup, circuit, pin, states, index_1):
    """Toggle runs of every holding state of a pin, by slew alone."""
    outcome = EnergyOutcome(f"{pin}/hidden", pin, tuple(states))
    outcome.index = (np.asarray(index_1, dtype=float), None)
    return (yield from toggle_job(setup, circuit, outcome, None))


# periodic tables

def periodic_outcomes(setup, outcome: EnergyOutcome) -> list[Outcome]:
    """Delay and slew tables of an arc's second pair, on the grid of its first-edge table of the same edge,
    gated at the energy tables' unseen points; the step test ran with the toggle runs."""
    arc = outcome.arc
    tables = []
    for input_edge in RECORDED:
        name = f"{arc.output}/{arc.related_pin}/{arc.sense}/{input_edge}"
        result = Outcome(name)
        tables.append(result)
        if outcome.periodic_failed:
            result.failed = outcome.periodic_failed
            continue
        index_1, index_2 = outcome.grids[input_edge]
        shape = (len(outcome.states), len(index_1), len(index_2))
        state_delay, state_slew = np.empty(shape), np.empty(shape)
        for s in range(len(outcome.states)):
            for i, x in enumerate(index_1):
                for j, y in enumerate(index_2):
                    state_delay[s, i, j], state_slew[s, i, j] = outcome.grid[(s, float(x), float(y))]["timing"][input_edge]
        delay, slew, pick = (values.reshape(shape[1:]) for values in slowest_of(
            state_delay.reshape(len(outcome.states), -1), state_slew.reshape(len(outcome.states), -1)))
        result.table = Table(arc, input_edge, index_1, index_2, delay, slew, pick, outcome.step_factor,
                             state_delay, state_slew)

        draw = outcome.draws[input_edge]
        reference = np.array([[outcome.unseen[(s, x, y)]["timing"][input_edge] for x, y in draw]
                              for s in range(len(outcome.states))])
        gate_table(setup, result, draw, reference[:, :, 0], reference[:, :, 1], "periodic unseen")
    return tables
