"""Timing tables on the kit's index, refined where bilinear interpolation misses, then gated."""

from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from .cell import kit_index
from .results import GateResult, Table, doubled_runs
from .measure import MeasureError
from .measure.energy import toggle_at, toggle_raw
from .measure.periodic import RECORDED, periodic_timing
from .measure.interp import bilinear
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
    cells = [cell for cell, _ in missed]
    points = edge_middles(index_1, index_2, cells)
    wanted = []
    for k, (_, share) in enumerate(missed):
        share_1 = miss_share(limits, index_1, index_2, delay, slew, points[2 * k], edge_delay[2 * k], edge_slew[2 * k])
        share_2 = miss_share(limits, index_1, index_2, delay, slew, points[2 * k + 1], edge_delay[2 * k + 1],
                             edge_slew[2 * k + 1])
        if share_1 >= share_2:
            wanted.append((share, 1, float(points[2 * k][0])))
        else:
            wanted.append((share, 2, float(points[2 * k + 1][1])))
    wanted += [(share, 1, value) for value, share in load_edge]

    add = {1: [], 2: []}
    room = {1: MAX_AXIS_POINTS - len(index_1), 2: MAX_AXIS_POINTS - len(index_2)}
    for _, axis, value in sorted(wanted, key=lambda item: -item[0]):
        if value not in add[axis] and len(add[axis]) < room[axis]:
            add[axis].append(value)
    return sorted(add[1]), sorted(add[2])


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
            outcome.added["index_1"] += add_1
            outcome.added["index_2"] += add_2
            index_1 = np.array(sorted(set(index_1.tolist()) | set(add_1)))
            index_2 = np.array(sorted(set(index_2.tolist()) | set(add_2)))

        # A count limit is never a pass: a check point still over the whole bound leaves the arc out.
        worst = outcome.refinement["worst_check"]
        if outcome.refinement["limit"] and worst["share"] > 1.0:
            outcome.failed = (f"refinement stopped at its limit of {outcome.refinement['limit']} with a check "
                              f"point still off: {miss_text(worst)}")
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

FIRST = {"rise": 0, "fall": 1}
STEP_ENERGY_PCT = 0.5
STEP_ENERGY_J = 0.05e-15


@dataclass
class EnergyOutcome:
    """Raw toggle runs of one arc's states (output energy) or one pin's holding states (hidden energy).

    `grids` and `draws` are keyed by input edge; raw runs by (state index, slew, load)."""
    name: str
    pin: str
    states: tuple
    arc: object = None
    grids: dict = field(default_factory=dict)
    draws: dict = field(default_factory=dict)
    grid: dict = field(default_factory=dict)
    unseen: dict = field(default_factory=dict)
    step_tests: list[dict] = field(default_factory=list)
    failed: str | None = None
    without_timing: bool = False
    doublings: list[dict] = field(default_factory=list)
    periodic_failed: str | None = None
    step_factor: float = 1.0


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
    """Both timing tables of an arc, then the energy of its states on their grids."""
    outcomes = yield from lockstep(table_job(setup, circuit, arc, "rise"), table_job(setup, circuit, arc, "fall"))
    power = yield from energy_job(setup, circuit, arc, outcomes)
    return outcomes + [power]


def within_energy_step(a: float, b: float) -> bool:
    return abs(a - b) <= max(STEP_ENERGY_PCT / 100 * abs(b), STEP_ENERGY_J)


def _toggle_runs(setup, circuit, pin, states, output, pairs, factor, arc=None):
    keys = [(s, x, y) for s in range(len(states)) for x, y in pairs]
    return keys, [toggle_at(setup, circuit, pin, states[s], x, output, y, factor, arc) for s, x, y in keys]


def _raw_runs(setup, pin, states, keys, points, results, outcome):
    """Energy of every run, and the timing of its second pair where the run times an arc.

    A run whose second pair cannot be timed leaves the arc out of the periodic library only."""
    raw = {}
    for key, point, result in zip(keys, points, results, strict=True):
        what = f"{setup.cell.name} {outcome.name} toggle at state {states[key[0]].when or '-'}"
        try:
            raw[key] = toggle_raw(setup, point, result, pin, states[key[0]], what)
        except MeasureError as error:
            outcome.failed = str(error)[:500]
            return None
        if outcome.arc is not None:
            try:
                raw[key]["timing"] = periodic_timing(setup.header, outcome.arc, result, what)
            except MeasureError as error:
                raw[key]["timing"] = None
                outcome.periodic_failed = outcome.periodic_failed or str(error)[:500]
    return raw


def periodic_step(coarse: dict, fine: dict) -> tuple[bool, float]:
    """Whether the second pair's delay and slew agree at half the step, and the largest difference."""
    agree, worst = True, 0.0
    for key, halved in fine.items():
        for edge in RECORDED:
            if coarse[key]["timing"] is None or halved["timing"] is None:
                return False, float("nan")
            for a, b in zip(coarse[key]["timing"][edge], halved["timing"][edge]):
                agree &= within_step(a, b)
                worst = max(worst, abs(a - b))
    return agree, worst


def toggle_job(setup, circuit, outcome, output, grids, draws, checks):
    """Toggle runs on the grid points, the unseen points and the step test, halving the step until the
    recorded edges agree at half the step."""
    pairs = list(dict.fromkeys(pair for grid in grids.values() for pair in grid))
    unseen_pairs = list(dict.fromkeys(pair for draw in draws.values() for pair in draw))
    again = unseen_pairs + [pair for pair in checks if pair not in unseen_pairs]
    factor = 1.0
    for halving in range(STEP_TEST_HALVINGS + 1):
        # a second pair that could not be timed is judged on this round's runs alone
        outcome.periodic_failed = None
        arc = outcome.arc
        grid_keys, grid_points = _toggle_runs(setup, circuit, outcome.pin, outcome.states, output, pairs, factor, arc)
        unseen_keys, unseen_points = _toggle_runs(setup, circuit, outcome.pin, outcome.states, output,
                                                  unseen_pairs, factor, arc)
        fine_keys, fine_points = _toggle_runs(setup, circuit, outcome.pin, outcome.states, output, again,
                                              factor / 2, arc)
        results = yield grid_points + unseen_points + fine_points
        runs = []
        for keys, points, part in ((grid_keys, grid_points, results[:len(grid_points)]),
                                   (unseen_keys, unseen_points,
                                    results[len(grid_points):len(grid_points) + len(unseen_points)]),
                                   (fine_keys, fine_points, results[len(grid_points) + len(unseen_points):])):
            raw = _raw_runs(setup, outcome.pin, outcome.states, keys, points, part, outcome)
            if raw is None:
                return outcome
            runs.append(raw)
        grid, unseen, fine = runs
        for keys, part in ((grid_keys, results[:len(grid_points)]),
                           (unseen_keys, results[len(grid_points):len(grid_points) + len(unseen_points)]),
                           (fine_keys, results[len(grid_points) + len(unseen_points):])):
            outcome.doublings += doubled_runs("toggle", [dict(table=outcome.name, when=outcome.states[s].when,
                                                              slew=x, load=y, step_factor=factor)
                                                         for s, x, y in keys], part)
        coarse = {**grid, **unseen}
        worst = 0.0
        agree = True
        for key, halved in fine.items():
            for k in RECORDED.values():
                a = coarse[key]["supply"][k] - coarse[key]["load"][k]
                b = halved["supply"][k] - halved["load"][k]
                agree &= within_energy_step(a, b)
                worst = max(worst, abs(a - b))
        outcome.step_tests.append(dict(table=outcome.name, step_factor=factor, agree=bool(agree),
                                       worst_fj=worst * 1e15))

        # The periodic tables come from the same runs, so their step test may halve the step too. Where
        # only they still disagree at the last halving, the energy stands and the periodic arc is left out.
        timed = arc is not None and outcome.periodic_failed is None
        timing_agree = True
        if timed:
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


def periodic_name(energy_name: str) -> str:
    return energy_name.rsplit("/", 1)[0] + "/periodic"


def energy_job(setup, circuit, arc, outcomes):
    """Toggle runs of every state of an arc, on the union of its two timing grids."""
    outcome = EnergyOutcome(f"{arc.output}/{arc.related_pin}/{arc.sense}/energy", arc.related_pin, arc.states, arc)
    for timing in outcomes:
        if timing.table is None or timing.failed:
            # the arc is left out and listed with its timing miss
            outcome.without_timing = True
            return outcome
        table = timing.table
        outcome.grids[table.input_edge] = (table.index_1, table.index_2)
    grids, checks = {}, []
    for edge, (index_1, index_2) in outcome.grids.items():
        grids[edge] = [(float(x), float(y)) for x in index_1 for y in index_2]
        outcome.draws[edge] = unseen_draw(f"{setup.cell.name}/{setup.corner.name}/{outcome.name}/{edge}",
                                          index_1, index_2)
        checks += [(float(index_1[i]), float(index_2[j])) for i, j in step_test_cells(index_1, index_2)]
    return (yield from toggle_job(setup, circuit, outcome, arc.output, grids, outcome.draws, checks))


def hidden_job(setup, circuit, pin, states, index_1):
    """Toggle runs of every holding state of a pin, by slew alone."""
    outcome = EnergyOutcome(f"{pin}/hidden", pin, tuple(states))
    index_1 = np.asarray(index_1, dtype=float)
    outcome.grids = {edge: (index_1, None) for edge in ("rise", "fall")}
    slews = unseen_slews(f"{setup.cell.name}/{setup.corner.name}/{outcome.name}", index_1)
    outcome.draws = {edge: [(x, None) for x in slews] for edge in ("rise", "fall")}
    grid = {edge: [(float(x), None) for x in index_1] for edge in ("rise", "fall")}
    checks = [(float(index_1[0]), None), (float(index_1[len(index_1) // 2]), None)]
    return (yield from toggle_job(setup, circuit, outcome, None, grid, outcome.draws, checks))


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
