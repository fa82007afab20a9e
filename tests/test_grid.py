import numpy as np
import pytest

from conftest import planning_setup
from dalint.cell import EDGE_DELAY, Limits, kit_index, step_for
from dalint.grid import (MAX_AXIS_POINTS, REFINE_ROUNDS, STEP_ENERGY_J, STEP_ENERGY_PCT, STEP_TEST_PCT, STEP_TEST_PS,
                         centres, check_cells, check_points, edge_middles, missed_cells, refinement, table_job,
                         within_energy_step, within_step)
from dalint.spice.bench import Circuit

LIMITS = Limits(arc_error_pct=5, arc_error_ps=2)
INDEX_1 = np.array([0.01, 0.05, 0.2, 1.0]) * 1e-9
INDEX_2 = np.array([1.0, 5.0, 20.0, 100.0]) * 1e-15


def test_check_cells_cover_diagonal_first_and_last_intervals():
    cells = check_cells(np.arange(7.0), np.arange(7.0))
    assert {(k, k) for k in range(6)} <= set(cells)
    for edge in (0, 5):
        assert {(edge, j) for j in range(6)} <= set(cells)
        assert {(i, edge) for i in range(6)} <= set(cells)
    assert len(cells) == 24


def test_check_points_add_the_first_load_index():
    index_1, index_2 = np.array([1.0, 2.0, 4.0, 8.0]), np.array([10.0, 20.0, 40.0])
    cells, points = check_points(index_1, index_2)
    assert points[:len(cells)] == centres(index_1, index_2, cells)
    assert points[len(cells):] == [(1.5, 10.0), (3.0, 10.0), (6.0, 10.0)]


def test_check_cells_on_unequal_axes():
    cells = check_cells(np.arange(4.0), np.arange(7.0))
    assert (0, 0) in cells and (2, 5) in cells
    assert all(0 <= i <= 2 and 0 <= j <= 5 for i, j in cells)


def run(function, index_1=INDEX_1, index_2=INDEX_2):
    grid_1, grid_2 = np.meshgrid(index_1, index_2, indexing="ij")
    table = function(grid_1, grid_2)
    cells = check_cells(index_1, index_2)
    measured = np.array([function(x, y) for x, y in centres(index_1, index_2, cells)])
    missed = missed_cells(LIMITS, index_1, index_2, table, table, cells, measured, measured)
    edges = np.array([function(x, y) for x, y in edge_middles(index_1, index_2, [cell for cell, _ in missed])])
    return refinement(LIMITS, index_1, index_2, table, table, missed, edges, edges)


def test_curved_in_slew_refines_slew():
    add_1, add_2 = run(lambda x, y: 20e-12 + 0.3 * x ** 2 / 1e-9 + 2000 * y)
    assert add_1 and not add_2
    assert 0.6e-9 in add_1


def test_curved_in_load_refines_load():
    add_1, add_2 = run(lambda x, y: 20e-12 + 0.1 * x + 2000 * y ** 2 / 100e-15)
    assert add_2 and not add_1
    assert 60e-15 in add_2


def test_bilinear_data_needs_no_points():
    assert run(lambda x, y: 20e-12 + 0.1 * x + 2000 * y + 1e12 * x * y) == ([], [])


def test_cap_keeps_the_worst_cells():
    index_1 = np.geomspace(0.01e-9, 1.5e-9, MAX_AXIS_POINTS - 1)
    add_1, add_2 = run(lambda x, y: 20e-12 + 0.3 * x ** 2 / 1e-9 + 2000 * y, index_1=index_1)
    assert add_1 == [pytest.approx(0.5 * (index_1[-2] + index_1[-1]), rel=1e-9, abs=0)]
    assert not add_2


@pytest.mark.parametrize("a, b, agree", [(100e-12, 100.4e-12, True), (100e-12, 100.6e-12, False),
                                         (10e-12, 10.19e-12, True), (10e-12, 10.21e-12, False)])
def test_step_agreement_limits(a, b, agree):
    assert within_step(a, b) is agree


def at_the_limit(within, a, b, percent, floor, limit):
    """`within` holds exactly at its bound and fails one double past it."""
    percent = percent / 100 * abs(b)
    bound = percent if limit == "percent" else floor
    assert bound == max(percent, floor)
    assert abs(a - b) == bound
    assert within(a, b)

    past = np.nextafter(a, 2 * a - b)
    assert abs(past - b) > bound
    assert not within(past, b)


# 0.2 ps uses nearly every bit of a double, so its sum with anything much larger rounds. The
# picosecond case therefore sits at an unphysically short 0.2 ps.
@pytest.mark.parametrize("a, b, limit", [(91.455e-12, 91e-12, "percent"), (90.545e-12, 91e-12, "percent"),
                                         (0.4e-12, 0.2e-12, "picosecond")])
def test_step_agreement_exactly_at_the_limit(a, b, limit):
    at_the_limit(within_step, a, b, STEP_TEST_PCT, STEP_TEST_PS * 1e-12, limit)


# The values are picked so that the difference is exactly the bound in doubles. The percent of 0.5 % is of b
# alone, so a above b and a below b are separate cases, as are negative energies.
@pytest.mark.parametrize("a, b, limit", [(31.557e-15, 31.4e-15, "percent"), (31.243e-15, 31.4e-15, "percent"),
                                         (-31.557e-15, -31.4e-15, "percent"), (-31.243e-15, -31.4e-15, "percent"),
                                         (0.1e-15, 0.05e-15, "femtojoule"), (0.05e-15, 0.1e-15, "femtojoule"),
                                         (0.05e-15, 0.0, "femtojoule"), (-0.05e-15, 0.0, "femtojoule"),
                                         (-0.1e-15, -0.05e-15, "femtojoule")])
def test_energy_step_agreement_exactly_at_the_limit(a, b, limit):
    at_the_limit(within_energy_step, a, b, STEP_ENERGY_PCT, STEP_ENERGY_J, limit)


def test_cap_keeps_the_worst_cells_when_the_first_is_worst():
    index_1 = np.geomspace(0.01e-9, 1.5e-9, MAX_AXIS_POINTS - 1)
    # two kinks: a large one inside the first interval, a smaller one inside the last
    first = 0.5 * (index_1[0] + index_1[1])
    last = 0.5 * (index_1[-2] + index_1[-1])
    add_1, add_2 = run(lambda x, y: 200e-12 + 5.0 * np.abs(x - first) + 0.05 * np.abs(x - last) + 2000 * y,
                       index_1=index_1)
    assert add_1 == [pytest.approx(0.5 * (index_1[0] + index_1[1]), rel=1e-9, abs=0)]
    assert not add_2


# Step test through the whole table job

CELL = "sky130_fd_sc_hd__clkinv_8"
CIRCUIT = Circuit(bench="cell", cell=CELL, corner="tt_025C_1v80", section="tt", temperature=25.0, vdd=1.8,
                  models="models.spice", netlist="cells.spice", instances=(), source_pins=(("A", "A"),),
                  load_nodes=("Y",))
STEP_ERROR = 1e-12


@pytest.fixture(scope="module")
def liberty_setup():
    return planning_setup(CELL)


def bilinear_delay(slew, load):
    return 12e-12 + 0.25 * slew + 3e3 * load + 1e12 * slew * load


def bilinear_slew(slew, load):
    return 8e-12 + 0.1 * slew + 5e3 * load + 0.5e12 * slew * load


def simulate(setup, points, fault, extra=None):
    """Crossings of a cell whose delay and slew are bilinear, except that every run at the grid point
    `fault` moves by STEP_ERROR once its step is half the coarse one or less, and `extra(slew, load)` is
    added to the delay."""
    waveform = setup.header.driver_waveform
    ramps = [setup.slew_ramp(slew) for slew in waveform.slews]
    results = []
    for point in points:
        ramp = point.sources[0].ramp
        slew = float(np.interp(ramp, ramps, waveform.slews))
        load = point.loads[0].value
        delay = bilinear_delay(slew, load) + (extra(slew, load) if extra else 0.0)
        if (fault is not None and np.isclose(slew, fault[0], rtol=1e-9, atol=0) and load == fault[1]
                and point.step <= step_for(point.stop, 0.5, ramp)):
            delay += STEP_ERROR
        start = EDGE_DELAY + ramp / 2
        end = start + delay
        times = [start, end, end, end + bilinear_slew(slew, load) * setup.header.slew_derate]
        results.append({"crossings": {probe.key: time for probe, time in zip(point.probes, times)}})
    return results


def run_table(setup, fault, extra=None):
    job = table_job(setup, CIRCUIT, setup.arcs[0], "rise")
    points = next(job)
    while True:
        try:
            points = job.send(simulate(setup, points, fault, extra))
        except StopIteration as stop:
            return stop.value


@pytest.mark.parametrize("position", ["first", "middle", None])
def test_step_test_runs_the_first_and_middle_grid_points(liberty_setup, position):
    setup = liberty_setup
    index_1, index_2 = kit_index(setup, setup.arcs[0], "fall")
    assert len(index_1) == len(index_2) == 7
    grid = {"first": (0, 0), "middle": (3, 3)}
    fault = None
    if position is not None:
        i, j = grid[position]
        fault = (index_1[i], index_2[j])
        assert STEP_ERROR > max(STEP_TEST_PCT / 100 * bilinear_delay(*fault), STEP_TEST_PS * 1e-12)

    outcome = run_table(setup, fault)
    assert outcome.failed is None
    assert outcome.gate.passed
    assert outcome.added == {"index_1": [], "index_2": []}
    agree = [entry["agree"] for entry in outcome.step_tests]
    factors = [entry["step_factor"] for entry in outcome.step_tests]
    if position is None:
        assert agree == [True] and factors == [1.0]
        assert outcome.step_tests[0]["worst_ps"] == pytest.approx(0.0, abs=1e-6)
    else:
        assert agree == [False, True] and factors == [1.0, 0.5]
        assert outcome.step_tests[0]["worst_ps"] == pytest.approx(STEP_ERROR * 1e12, rel=1e-6)


# Refinement through the whole table job, on bends that only some check points see

BEND = 20e-12


def tent(slew, low, high):
    """1 at the middle of (low, high), falling straight to 0 at both ends and outside."""
    middle, half = 0.5 * (low + high), 0.5 * (high - low)
    return np.maximum(0.0, 1.0 - np.abs(slew - middle) / half)


def first_load_interval(load, index_2):
    """1 on the first load index, falling straight to 0 at the second and beyond, so a bend that it
    scales is bilinear once its slew is on the grid."""
    return np.clip((index_2[1] - load) / (index_2[1] - index_2[0]), 0.0, 1.0)


def nested_bends(index_1, index_2, interval, depth):
    """Tents that each appear only once the one before is on the grid: the first spans the slew
    interval, each further one the lower half of the one before."""
    low, high = index_1[interval], index_1[interval + 1]
    spans = []
    for _ in range(depth):
        spans.append((low, high))
        high = 0.5 * (low + high)

    def extra(slew, load):
        return BEND * sum(tent(slew, a, b) for a, b in spans) * first_load_interval(load, index_2)
    return extra, [0.5 * (a + b) for a, b in spans]


def test_bend_on_the_first_load_index_is_refined(liberty_setup):
    setup = liberty_setup
    index_1, index_2 = kit_index(setup, setup.arcs[0], "fall")
    extra, added = nested_bends(index_1, index_2, 3, 1)

    # the check points of the diagonal and the last intervals never see it
    rows, columns = len(index_1) - 1, len(index_2) - 1
    old = {(k, k) for k in range(rows)} | {(rows - 1, j) for j in range(columns)} | {(i, columns - 1)
                                                                                   for i in range(rows)}
    assert all(extra(x, y) == 0.0 for x, y in centres(index_1, index_2, sorted(old)))

    outcome = run_table(setup, None, extra)
    assert outcome.failed is None and outcome.gate.passed
    assert outcome.added == {"index_1": [pytest.approx(added[0], rel=1e-12)], "index_2": []}
    assert outcome.refinement["rounds"] == 1 and outcome.refinement["limit"] is None


def test_refinement_that_converges_in_its_last_round_passes(liberty_setup):
    setup = liberty_setup
    index_1, index_2 = kit_index(setup, setup.arcs[0], "fall")
    extra, added = nested_bends(index_1, index_2, 3, REFINE_ROUNDS)
    outcome = run_table(setup, None, extra)
    assert outcome.failed is None and outcome.gate.passed
    assert outcome.added["index_1"] == pytest.approx(added, rel=1e-12)
    assert outcome.refinement["rounds"] == REFINE_ROUNDS and outcome.refinement["limit"] is None
    assert outcome.refinement["worst_check"]["share"] <= 0.5


def test_refinement_that_still_misses_after_its_rounds_leaves_the_arc_out(liberty_setup):
    setup = liberty_setup
    index_1, index_2 = kit_index(setup, setup.arcs[0], "fall")
    extra, added = nested_bends(index_1, index_2, 3, REFINE_ROUNDS + 1)
    outcome = run_table(setup, None, extra)
    assert outcome.table is None
    assert outcome.refinement["limit"] == f"{REFINE_ROUNDS} rounds"
    worst = outcome.refinement["worst_check"]
    assert worst["share"] > 1.0
    assert worst["slew"] == pytest.approx(added[-1], rel=1e-12) and worst["load"] == index_2[0]
    assert outcome.failed.startswith(f"refinement stopped at its limit of {REFINE_ROUNDS} rounds")
    assert f"at slew {1e12 * added[-1]:.1f} ps, load {1e15 * index_2[0]:.3f} fF" in outcome.failed


def mild_last_bend(index_1, index_2):
    """Nested bends one round past the limit, whose last tent peaks at 0.75 of the bound (5 % of the delay
    there): refinement wants more, but the table is within its whole bound. Returns the bends and the values
    that refinement can add."""
    extra, added = nested_bends(index_1, index_2, 3, REFINE_ROUNDS + 1)
    last = nested_bends(index_1, index_2, 3, REFINE_ROUNDS)[0]
    x, y = added[-1], index_2[0]
    height = 0.75 * 0.05 * (bilinear_delay(x, y) + last(x, y)) / (1 - 0.75 * 0.05)
    assert height > 2e-12

    def mild(slew, load):
        return last(slew, load) + height / BEND * (extra(slew, load) - last(slew, load))
    return mild, added


def test_refinement_within_its_bound_at_the_limit_passes(liberty_setup):
    setup = liberty_setup
    mild, _ = mild_last_bend(*kit_index(setup, setup.arcs[0], "fall"))
    outcome = run_table(setup, None, mild)
    assert outcome.failed is None
    assert outcome.refinement["limit"] == f"{REFINE_ROUNDS} rounds"
    assert 0.5 < outcome.refinement["worst_check"]["share"] <= 1.0


def test_refinement_that_fills_an_axis_leaves_the_arc_out(liberty_setup):
    setup = liberty_setup
    index_1, index_2 = kit_index(setup, setup.arcs[0], "fall")
    room = MAX_AXIS_POINTS - len(index_1)
    bends = [nested_bends(index_1, index_2, interval, 1)[0] for interval in range(room + 1)]
    outcome = run_table(setup, None, lambda slew, load: sum(bend(slew, load) for bend in bends))
    assert len(outcome.added["index_1"]) == room
    assert outcome.refinement["limit"] == f"{MAX_AXIS_POINTS} values an axis"
    assert outcome.table is None and outcome.failed.startswith("refinement stopped at its limit")


def test_an_edge_middle_over_the_bound_when_an_axis_is_full_leaves_the_arc_out(liberty_setup):
    # Five load-edge bends fill the slew axis in the first round. A sixth bend peaks on the second load
    # index, where its cell centres miss by about 0.8 of the bound and the middle of their shared edge by
    # 1.6. Refinement can add nothing more, and the edge middle it simulated must still be judged.
    setup = liberty_setup
    index_1, index_2 = kit_index(setup, setup.arcs[0], "fall")
    room = MAX_AXIS_POINTS - len(index_1)
    bends = [nested_bends(index_1, index_2, interval, 1)[0] for interval in range(room)]
    last = room
    middle = 0.5 * (index_1[last] + index_1[last + 1])
    base = bilinear_delay(middle, index_2[1])
    height = 1.6 * 0.05 * base / (1 - 1.6 * 0.05)

    def extra(slew, load):
        return (sum(bend(slew, load) for bend in bends)
                + height * tent(slew, index_1[last], index_1[last + 1])
                * np.interp(load, index_2[:3], [0.0, 1.0, 0.0], left=0.0, right=0.0))
    outcome = run_table(setup, None, extra)
    assert len(outcome.added["index_1"]) == room
    assert outcome.refinement["limit"] == f"{MAX_AXIS_POINTS} values an axis"
    worst = outcome.refinement["worst_check"]
    assert worst["share"] == pytest.approx(1.6, rel=1e-3)
    assert worst["slew"] == pytest.approx(middle, rel=1e-12) and worst["load"] == index_2[1]
    assert outcome.table is None and outcome.failed.startswith("refinement stopped at its limit")


def test_a_step_test_halving_earns_no_new_rounds(liberty_setup):
    setup = liberty_setup
    index_1, index_2 = kit_index(setup, setup.arcs[0], "fall")
    mild, added = mild_last_bend(index_1, index_2)
    outcome = run_table(setup, (index_1[0], index_2[0]), mild)
    assert [entry["agree"] for entry in outcome.step_tests] == [False, True]
    assert outcome.failed is None
    assert outcome.added["index_1"] == pytest.approx(added[:REFINE_ROUNDS], rel=1e-12)
    assert outcome.refinement["rounds"] == REFINE_ROUNDS and outcome.refinement["halvings"] == 1
    assert outcome.refinement["limit"] == f"{REFINE_ROUNDS} rounds"
