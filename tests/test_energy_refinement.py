import numpy as np
import pytest

from conftest import planning_setup
from dalint import arcs
from dalint.cell import kit_energy_index, kit_index, other_load
from dalint.grid import (ENERGY_AXIS_POINTS, REFINE_ROUNDS, EnergyOutcome, additions, capped, energy_check_points,
                         energy_job, energy_miss, energy_missed, energy_tables, hidden_job)
from dalint.measure import MeasureError
from dalint.measure.energy import joint_outputs
from dalint.measure.interp import bilinear
from dalint.results import Table
from test_periodic import CIRCUIT, fake_toggles

CLKINV = "sky130_fd_sc_hd__clkinv_8"
NOR4B = "sky130_fd_sc_hd__nor4b_4"
FJ = 1e-15


@pytest.fixture(scope="module")
def clkinv():
    return planning_setup(CLKINV)


@pytest.fixture(scope="module")
def nor4b():
    return planning_setup(NOR4B)


# made-up internal energies, by input edge, slew and load (None by slew alone)

def plane(edge, slew, load):
    base = 10.0 if edge == "rise" else -5.0
    return (base + 4.0 * slew / 1e-9 + 0.02 * (load or 0.0) / FJ) * FJ


def knee(edge, slew, load):
    """Bends in load around 50 fF on the rise and by slew on a held pin."""
    if load is None:
        return (2.0 + 30.0 * (slew / 1e-9) ** 2) * FJ
    bend = 40.0 * 50e-15 / (load + 50e-15) if edge == "rise" else 0.0
    return plane(edge, slew, load) + bend * FJ


def cliff(edge, slew, load):
    """A step of 6 fJ at 100 fF, which no index can follow."""
    return plane(edge, slew, load) + (6.0 * FJ if edge == "rise" and load > 100e-15 else 0.0)


def toggles(setup, points, states, energy, by_load=True):
    """Toggle results whose recorded edges draw `energy` from the supply, with no load charge."""
    results = fake_toggles(setup, points, states)
    waveform = setup.header.driver_waveform
    ramps = [setup.slew_ramp(slew) for slew in waveform.slews]
    for point, result in zip(points, results):
        if point.analysis == "op":
            continue
        pin = next(source for source in point.sources if source.half)
        slew = float(np.interp(pin.ramp, ramps, waveform.slews))
        load = next(load.value for load in point.loads if load.node == setup.cell.outputs[0]) if by_load else None
        charge = [0.0]
        for k in range(len(point.marks) - 1):
            charge.append(charge[-1] - energy("rise" if k % 2 == 0 else "fall", slew, load) / setup.vdd)
        result["marked"] = dict(charges={source: charge if source == "VPWR" else [0.0] * len(charge)
                                         for source in point.charges},
                                levels={out: [0.0] * len(charge) for out in point.finals})
    return results


def run(job, setup, states, energy, by_load=True):
    points = next(job)
    while True:
        try:
            points = job.send(toggles(setup, points, states, energy, by_load))
        except StopIteration as stop:
            return stop.value


def energy_outcome(setup, energy):
    arc = setup.arcs[0]
    timing = []
    for edge in ("rise", "fall"):
        index_1, index_2 = kit_index(setup, arc, arc.output_edge(edge))
        table = Table(arc, edge, index_1, index_2, *(np.zeros((len(index_1), len(index_2))),) * 3, 1.0)
        timing.append(type("Done", (), dict(table=table, failed=None))())
    return run(energy_job(setup, CIRCUIT, arc, timing), setup, arc.states, energy)


def table_of(outcome, energy, edge):
    index_1, index_2 = outcome.index
    return np.array([[energy(edge, x, y) for y in index_2] for x in index_1])


# the index an arc's energy starts from

def test_energy_index_starts_on_the_kit_power_index(clkinv):
    arc = clkinv.arcs[0]
    index_1, index_2 = kit_energy_index(clkinv, arc)
    timing_1, timing_2 = kit_index(clkinv, arc, "rise")
    # the kit prints its power index to more digits than its delay index, and the delay index's values win
    assert index_1.tolist() == timing_1.tolist() and index_2.tolist() == timing_2.tolist()
    power = clkinv.cell.pins["Y"].internal_power[0].tables["fall_power"]
    assert float(power.index_1[1]) != pytest.approx(float(timing_1[1]) / clkinv.header.time_unit, rel=1e-9, abs=0)


# check points and additions

def test_every_cell_centre_and_the_first_load_edge_are_checked():
    index_1, index_2 = np.array([1.0, 2.0, 4.0]), np.array([10.0, 20.0, 40.0, 80.0])
    cells, points = energy_check_points(index_1, index_2)
    assert len(cells) == 6 and points[:6] == [(1.5, 15.0), (1.5, 30.0), (1.5, 60.0), (3.0, 15.0), (3.0, 30.0),
                                              (3.0, 60.0)]
    assert points[6:] == [(1.5, 10.0), (3.0, 10.0)]
    cells, points = energy_check_points(index_1, None)
    assert points == [(1.5, None), (3.0, None)]


@pytest.mark.parametrize("shares, axis", [((0.9, 0.3), 1), ((0.3, 0.9), 2)])
def test_a_missed_cell_gains_the_midpoint_of_its_worse_axis(shares, axis):
    index_1, index_2 = np.array([1.0, 2.0, 4.0]), np.array([10.0, 20.0, 40.0])
    add_1, add_2 = additions(index_1, index_2, [((1, 0), 1.2)], [shares], cap=ENERGY_AXIS_POINTS)
    assert (add_1, add_2) == (([3.0], []) if axis == 1 else ([], [15.0]))


@pytest.mark.parametrize("order", [1, -1])
def test_a_cell_is_refined_just_past_half_the_bound(order):
    cells = [(0, 0), (0, 1)][::order]
    misses = [dict(share=0.49, slew=1.0), dict(share=0.51, slew=2.0)][::order]
    edges = [dict(share=0.51, slew=3.0), dict(share=0.49, slew=4.0)][::order]
    missed, edge = energy_missed(cells, misses + edges)
    assert missed == [((0, 1), 0.51)] and edge == [(3.0, 0.51)]


def test_additions_stop_at_the_cap_worst_first():
    index_1 = np.arange(ENERGY_AXIS_POINTS - 1, dtype=float)
    wanted = [(0.6, 1, 0.5), (2.0, 1, 5.5), (1.0, 1, 3.5)]
    assert capped(index_1, None, wanted, ENERGY_AXIS_POINTS) == ([5.5], [])
    assert capped(index_1, None, list(reversed(wanted)), ENERGY_AXIS_POINTS) == ([5.5], [])


def test_energy_miss_takes_the_worst_state_and_edge_in_either_order(clkinv):
    states = (arcs.State((("B", 0),)), arcs.State((("B", 1),)))
    outcome = EnergyOutcome("Y/A/negative_unate/energy", "A", states)
    index_1, index_2 = np.array([1e-11, 1e-10]), np.array([1e-15, 1e-14])
    flat = np.full((2, 2), 10 * FJ)
    point = (5e-11, 5e-15)

    def runs(values):
        # edges 2 and 3 give supply less load, as leakage is zero here
        return {(s, *point): dict(supply=[0.0, 0.0, values[s][0], values[s][1]], load=[0.0] * 4,
                                  marks=[0.0, 1e-9, 2e-9, 3e-9, 4e-9], ramp=1e-11)
                for s in range(2)}

    leakage = {vector: 0.0 for vector in arcs.static_vectors(clkinv.cell.inputs)}
    tables = {(s, edge): (flat, None) for s in range(2) for edge in ("rise", "fall")}
    for values, state, edge in (([(10.2 * FJ, 10 * FJ), (10 * FJ, 11.5 * FJ)], 1, "fall"),
                                ([(10 * FJ, 11.5 * FJ), (10.2 * FJ, 10 * FJ)], 0, "fall"),
                                ([(11.5 * FJ, 10 * FJ), (10 * FJ, 10.2 * FJ)], 0, "rise")):
        miss = energy_miss(clkinv, outcome, index_1, index_2, tables, point, runs(values), leakage)
        assert (miss["edge"], miss["when"]) == (edge, states[state].when)
        assert miss["share"] == pytest.approx(1.5 * FJ / max(0.05 * 11.5 * FJ, 0.5 * FJ), rel=1e-3)
        assert miss["ngspice"] == pytest.approx(11.5 * FJ)


def test_energy_that_is_not_a_number_fails(clkinv):
    outcome = EnergyOutcome("Y/A/negative_unate/energy", "A", (arcs.State(()),))
    index_1, index_2 = np.array([1e-11, 1e-10]), np.array([1e-15, 1e-14])
    point = (5e-11, 5e-15)
    runs = {(0, *point): dict(supply=[0.0, 0.0, float("nan"), 1e-15], load=[0.0] * 4,
                              marks=[0.0, 1e-9, 2e-9, 3e-9, 4e-9], ramp=1e-11)}
    leakage = {vector: 0.0 for vector in arcs.static_vectors(clkinv.cell.inputs)}
    tables = {(0, edge): (np.ones((2, 2)) * FJ, None) for edge in ("rise", "fall")}
    with pytest.raises(MeasureError, match="not a number"):
        energy_miss(clkinv, outcome, index_1, index_2, tables, point, runs, leakage)


# the energy job

def test_a_plane_adds_nothing(clkinv):
    outcome = energy_outcome(clkinv, plane)
    assert outcome.failed is None
    assert outcome.added == {"index_1": [], "index_2": []}
    assert outcome.refinement["worst_check"]["share"] < 1e-6
    assert len(outcome.energy_draws) == 4


def test_a_knee_in_load_gains_loads_where_it_bends(clkinv):
    outcome = energy_outcome(clkinv, knee)
    assert outcome.failed is None and outcome.added["index_2"]
    # the energy is linear in slew, so no slew is added
    assert not outcome.added["index_1"]
    index_1, index_2 = outcome.index
    assert len(index_2) == len(kit_energy_index(clkinv, clkinv.arcs[0])[1]) + len(outcome.added["index_2"])

    # off the grid in both axes and in the last interval, the refined table holds the knee
    table = table_of(outcome, knee, "rise")
    for x, y in [(0.5 * (index_1[2] + index_1[3]), 0.5 * (index_2[3] + index_2[4])),
                 (0.5 * (index_1[-2] + index_1[-1]), 0.5 * (index_2[-2] + index_2[-1]))]:
        expected = knee("rise", x, y)
        assert abs(float(bilinear(index_1, index_2, table, x, y)) - expected) <= max(0.05 * abs(expected), 0.5 * FJ)


def test_a_step_no_index_follows_leaves_the_energy_out(clkinv):
    outcome = energy_outcome(clkinv, cliff)
    assert outcome.failed.startswith("energy refinement stopped at its limit")
    assert outcome.refinement["limit"] in (f"{REFINE_ROUNDS} rounds", f"{ENERGY_AXIS_POINTS} values an axis")
    assert outcome.refinement["worst_check"]["share"] > 1.0


def test_a_held_pin_gains_slew_midpoints(nor4b):
    holding = arcs.holding_states(nor4b.cell.inputs, {"Y": nor4b.cell.pins["Y"].function})
    pin = next(pin for pin, states in holding.items() if states)
    index_1 = kit_index(nor4b, next(arc for arc in nor4b.arcs if arc.related_pin == pin), "rise")[0]
    outcome = run(hidden_job(nor4b, CIRCUIT, pin, holding[pin], index_1), nor4b, tuple(holding[pin]), knee,
                  by_load=False)
    assert outcome.failed is None and outcome.added["index_1"] and not outcome.added["index_2"]
    assert outcome.index[1] is None
    slews = outcome.index[0]
    assert set(index_1.tolist()) < set(slews.tolist())
    values = [knee("rise", x, None) for x in slews]
    for x in 0.5 * (slews[:-1] + slews[1:]):
        expected = knee("rise", x, None)
        assert abs(np.interp(x, slews, values) - expected) <= max(0.05 * abs(expected), 0.5 * FJ)


def test_a_joint_event_is_judged_as_written_after_its_split():
    setup = planning_setup("sky130_fd_sc_hd__fa_1")
    # SUM from A switches COUT too where B and CIN differ, which is its negative unate arc
    found = {arc.sense: arc for arc in setup.arcs if arc.output == "SUM" and arc.related_pin == "A"}
    index_1, index_2 = np.array([1e-11, 1e-10, 1e-9]), np.array([0.5e-15, 5e-15, 50e-15])
    point = (5e-11, 20e-15)
    leakage = {vector: 0.0 for vector in arcs.static_vectors(setup.cell.inputs)}

    def run(x, y):
        return dict(supply=[0.0, 0.0, plane("rise", x, y), plane("fall", x, y)], load=[0.0] * 4,
                    marks=[0.0, 1e-9, 2e-9, 3e-9, 4e-9], ramp=1e-11)

    tables = {}
    for sense, arc in found.items():
        outcome = EnergyOutcome(f"SUM/A/{sense}/energy", "A", arc.states, arc)
        runs = {(s, float(x), float(y)): run(x, y) for s in range(len(arc.states))
                for x, y in [(x, y) for x in index_1 for y in index_2] + [point]}
        tables[sense] = energy_tables(setup, outcome, runs, leakage, index_1, index_2)
    assert all(whole is None for _, whole in tables["positive_unate"].values())
    written, whole = tables["negative_unate"][(0, "rise")]
    base = other_load(setup, "SUM")
    assert written[1, 1] == pytest.approx(whole[1, 1] - 0.5 * np.interp(base, index_2, whole[1]))

    # the written quantity at the point: its event less half of the load-independent rest
    miss = energy_miss(setup, outcome, index_1, index_2, {(0, "rise"): (written, whole)}, point, runs, leakage)
    x, y = point
    expected = plane("rise", x, y) - 0.5 * float(bilinear(index_1, index_2, whole, x, base))
    assert miss["ngspice"] == pytest.approx(expected) and miss["share"] < 1e-6
