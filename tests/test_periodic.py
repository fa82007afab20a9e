import numpy as np
import pytest

from conftest import planning_setup
from dalint.characterise import CellResult, arcs_left_out, compose_periodic, history, periodic_tables
from dalint.grid import STEP_TEST_PCT, STEP_TEST_PS, EnergyOutcome, energy_job, periodic_outcomes, periodic_step
from dalint.measure import MeasureError
from dalint.measure.periodic import periodic_probes, periodic_timing
from dalint.measure.timing import trip_points
from dalint.results import Table
from dalint.spice.bench import Circuit, Probe
from dalint.spice.session import crossing

XNOR = "sky130_fd_sc_hd__xnor3_1"
CLKINV = "sky130_fd_sc_hd__clkinv_8"


# crossings after a time, linear and cubic

def sampled_edge(step, centre=100e-12, width=30e-12):
    time_ = np.arange(0, 300e-12, step)
    return time_, 0.9 * (1 + np.tanh((time_ - centre) / width))


def true_crossing(level, centre=100e-12, width=30e-12):
    return centre + width * np.arctanh(level / 0.9 - 1)


def test_cubic_crossing_is_nearer_the_edge_than_linear_on_coarse_samples():
    time_, wave = sampled_edge(20e-12)
    exact = true_crossing(0.36)
    linear = crossing(time_, wave, 0.36, "rise")
    cubic = crossing(time_, wave, 0.36, "rise", cubic=True)
    assert abs(cubic - exact) < 0.2 * abs(linear - exact)
    assert abs(linear - exact) > 0.3e-12


def test_crossing_after_skips_an_earlier_edge_and_misses_when_none_follows():
    time_ = np.linspace(0, 10, 101)
    wave = np.where((time_ > 2) & (time_ < 4) | (time_ > 6) & (time_ < 8), 1.8, 0.0)
    assert crossing(time_, wave, 0.9, "rise") == pytest.approx(2.05)
    assert crossing(time_, wave, 0.9, "rise", after=4.5) == pytest.approx(6.05)
    assert crossing(time_, wave, 0.9, "fall", after=4.5) == pytest.approx(7.95)
    assert crossing(time_, wave, 0.9, "rise", after=8.5) is None


def test_crossing_already_past_its_level_at_the_start_time_waits_for_the_next_edge():
    time_ = np.linspace(0, 10, 101)
    wave = np.where((time_ > 2) & (time_ < 4) | (time_ > 6) & (time_ < 8), 1.8, 0.0)
    assert crossing(time_, wave, 0.9, "rise", after=3.0) == pytest.approx(6.05)


def test_probe_key_of_a_first_edge_probe_is_unchanged():
    assert Probe("Y", "rise", 0.5).key == "Y:rise:0.500000"
    assert Probe("Y", "rise", 0.5, 1e-9).key != Probe("Y", "rise", 0.5, 2e-9).key
    assert Probe("Y", "rise", 0.5, 1e-9, True).key != Probe("Y", "rise", 0.5, 1e-9).key


# the toggle bench's second pair

@pytest.fixture(scope="module")
def xnor_setup():
    return planning_setup(XNOR)


@pytest.fixture(scope="module")
def clkinv_setup():
    return planning_setup(CLKINV)


CIRCUIT = Circuit(bench="cell", cell="made-up", corner="tt_025C_1v80", section="tt", temperature=25, vdd=1.8,
                  models="models.lib", netlist="cells.spice", instances=(), source_pins=(), load_nodes=())


def delay_of(state: int, input_edge: str, slew: float, load: float, bend: float = 0.0) -> float:
    """A made-up periodic delay, bilinear but for `bend`, unequal in state and edge."""
    base = 5e-12 if input_edge == "rise" else 8e-12
    return base + 2e-12 * state + 0.1 * slew + 0.3e3 * load + bend


def slew_of(state: int, input_edge: str, slew: float, load: float) -> float:
    return 3e-12 + 1e-12 * state + (0.05 if input_edge == "rise" else 0.08) * slew + 0.5e3 * load


def fake_toggles(setup, points, states, faults=None):
    """Toggle results whose second pair follows delay_of and slew_of; `faults` maps a point's state, slew
    and load to a change of its rise delay."""
    header = setup.header
    waveform = header.driver_waveform
    ramps = [setup.slew_ramp(slew) for slew in waveform.slews]
    results = []
    for point in points:
        if point.analysis == "op":
            results.append(dict(currents={name: 0.0 for name in point.currents}))
            continue
        pin = next(source for source in point.sources if source.half)
        slew = float(np.interp(pin.ramp, ramps, waveform.slews))
        arc_output = point.probes[1].node if point.probes else None
        load = next((load.value for load in point.loads if load.node == arc_output), 0.0)
        state = next(k for k, candidate in enumerate(states)
                     if all(source.v1 == (setup.vdd if candidate.as_dict()[source.pin] else 0.0)
                            for source in point.sources if source.pin != pin.pin))
        crossings = {}
        for k, probe in enumerate(point.probes):
            if k % 4 == 0:
                input_edge = probe.direction
                start = probe.after + pin.ramp / 2
                crossings[probe.key] = start
                trips = trip_points(header, input_edge, point.probes[k + 1].direction)
                bend = sum(change for (s, x, y), change in (faults or {}).items()
                           if s == state and np.isclose(x, slew, rtol=1e-9, atol=0) and y == load)
                delay = delay_of(state, input_edge, slew, load, bend if input_edge == "rise" else 0.0)
                width = slew_of(state, input_edge, slew, load) * trips.derate
                times = [start + delay, start + delay - width / 2, start + delay + width / 2]
                if point.probes[k + 1].direction == "fall":
                    times = [times[0], times[2], times[1]]
            else:
                crossings[probe.key] = times[k % 4 - 1]
        marks = list(point.marks)
        levels = {out: [0.0 if k % 2 == 0 else setup.vdd for k in range(len(marks))] for out in point.finals}
        results.append(dict(crossings=crossings, marks=marks,
                            marked=dict(charges={source: [-1e-15 * k for k in range(len(marks))]
                                                 if source == "VPWR" else [0.0] * len(marks)
                                                 for source in point.charges}, levels=levels)))
    return results


def run_energy(setup, arc, faults=None):
    timing = []
    for edge in ("rise", "fall"):
        table = Table(arc, edge, np.array([10e-12, 100e-12, 1000e-12]), np.array([1e-15, 10e-15, 60e-15]),
                      *(np.zeros((3, 3)),) * 3, 1.0)
        timing.append(type("Done", (), dict(table=table, failed=None))())
    job = energy_job(setup, CIRCUIT, arc, timing)
    points = next(job)
    while True:
        try:
            points = job.send(fake_toggles(setup, points, arc.states, faults))
        except StopIteration as stop:
            return stop.value


def xnor_arc(setup):
    return next(arc for arc in setup.arcs if arc.related_pin == "A" and len(arc.states) > 1)


def test_second_pair_is_timed_per_input_edge(xnor_setup):
    arc = xnor_arc(xnor_setup)
    outcome = run_energy(xnor_setup, arc)
    assert outcome.failed is None and outcome.periodic_failed is None
    tables = periodic_outcomes(xnor_setup, outcome)
    assert [table.name.rsplit("/", 1)[1] for table in tables] == ["rise", "fall"]
    for table in tables:
        assert table.failed is None
        x, y = table.table.index_1[1], table.table.index_2[2]
        for s in range(len(arc.states)):
            assert table.table.state_delay[s, 1, 2] == pytest.approx(delay_of(s, table.table.input_edge, x, y))
            assert table.table.state_slew[s, 1, 2] == pytest.approx(slew_of(s, table.table.input_edge, x, y))


def test_default_group_holds_the_slowest_state_in_either_order(xnor_setup):
    arc = xnor_arc(xnor_setup)
    outcome = run_energy(xnor_setup, arc)
    rise = periodic_outcomes(xnor_setup, outcome)[0].table
    slowest = int(np.argmax(rise.state_delay[:, 0, 0]))
    assert slowest == len(arc.states) - 1
    assert rise.delay[0, 0] == rise.state_delay[slowest, 0, 0]

    # the first state made slower at one point takes that point
    x, y = float(rise.index_1[0]), float(rise.index_2[0])
    outcome = run_energy(xnor_setup, arc, {(0, x, y): 5e-12})
    rise = periodic_outcomes(xnor_setup, outcome)[0].table
    assert rise.state[0, 0] == 0 and rise.delay[0, 0] == rise.state_delay[0, 0, 0]
    assert rise.state[1, 1] == len(arc.states) - 1


def test_a_bend_at_the_unseen_points_fails_the_periodic_gate(xnor_setup):
    arc = xnor_arc(xnor_setup)
    clean = run_energy(xnor_setup, arc)
    draw = clean.draws["rise"]
    faults = {(s, x, y): 3e-12 for s in range(len(arc.states)) for x, y in draw}
    tables = periodic_outcomes(xnor_setup, run_energy(xnor_setup, arc, faults))
    assert tables[0].failed.startswith("periodic unseen delay error")
    assert tables[1].failed is None


def test_missing_second_pair_leaves_only_the_periodic_arc_out(clkinv_setup):
    arc = clkinv_setup.arcs[0]
    outcome = EnergyOutcome("Y/A/negative_unate/energy", "A", arc.states, arc)
    result = dict(crossings={}, marks=[1e-10, 2e-10, 3e-10, 4e-10, 5e-10])
    with pytest.raises(MeasureError, match="second pair"):
        periodic_timing(clkinv_setup.header, arc, result, "clkinv_8 toggle")
    with pytest.raises(MeasureError, match="no marks"):
        periodic_timing(clkinv_setup.header, arc, dict(crossings={}), "clkinv_8 toggle")
    outcome.periodic_failed = "clkinv_8 toggle: input rise of the second pair: Y never crosses 50% (fall)"
    tables = periodic_outcomes(clkinv_setup, outcome)
    assert all(table.failed == outcome.periodic_failed and table.table is None for table in tables)


def test_an_output_edge_that_ends_after_the_next_mark_fails(clkinv_setup):
    arc = clkinv_setup.arcs[0]
    marks = [1e-10, 2e-10, 3e-10, 4e-10, 5e-10]
    probes = periodic_probes(clkinv_setup.header, arc, marks)
    times = [3.1e-10, 3.3e-10, 3.2e-10, 3.4e-10, 4.1e-10, 5.2e-10, 4.3e-10, 4.4e-10]
    result = dict(crossings={probe.key: time for probe, time in zip(probes, times)}, marks=marks)
    with pytest.raises(MeasureError, match="ends after the next edge"):
        periodic_timing(clkinv_setup.header, arc, result, "clkinv_8 toggle")
    times[5] = 4.2e-10
    timing = periodic_timing(clkinv_setup.header, arc, dict(result, crossings={
        probe.key: time for probe, time in zip(probes, times)}), "clkinv_8 toggle")
    assert timing["rise"][0] == pytest.approx(0.2e-10)
    assert timing["fall"][0] == pytest.approx(0.1e-10)


def step_case(a, b):
    return {"rise": (a, 50e-12), "fall": (60e-12, 20e-12)}, {"rise": (b, 50e-12), "fall": (60e-12, 20e-12)}


@pytest.mark.parametrize("a, b, agree", [
    (100e-12, 100e-12 * (1 + 0.99 * STEP_TEST_PCT / 100), True),
    (100e-12, 100e-12 * (1 + 1.01 * STEP_TEST_PCT / 100), False),
    (100e-12 * (1 + 1.01 * STEP_TEST_PCT / 100), 100e-12, False),
    (20e-12, 20e-12 + 0.99 * STEP_TEST_PS * 1e-12, True),
    (20e-12 + 1.01 * STEP_TEST_PS * 1e-12, 20e-12, False),
])
def test_periodic_step_test_limits(a, b, agree):
    coarse, fine = step_case(a, b)
    assert periodic_step({1: dict(timing=coarse)}, {1: dict(timing=fine)})[0] is agree


def test_periodic_step_test_without_a_second_pair_disagrees():
    coarse, _ = step_case(1e-10, 1e-10)
    agree, worst = periodic_step({1: dict(timing=coarse)}, {1: dict(timing=None)})
    assert not agree and np.isnan(worst)


# composing the periodic library and its history

def test_history_is_periodic_less_first_edge_at_the_largest_share(clkinv_setup):
    arc = clkinv_setup.arcs[0]
    outcome = run_energy(clkinv_setup, arc)
    result = CellResult(CLKINV, "tt_025C_1v80")
    for edge in ("rise", "fall"):
        index_1, index_2 = outcome.grids[edge]
        first = np.array([[delay_of(0, edge, x, y) * 1.1 for y in index_2] for x in index_1])
        first[2, 2] = delay_of(0, edge, index_1[2], index_2[2]) * 1.3
        slews = np.array([[slew_of(0, edge, x, y) for y in index_2] for x in index_1])
        result.tables.append(Table(arc, edge, index_1, index_2, first, slews, np.zeros((3, 3), int), 1.0))
    compose_periodic(clkinv_setup, result, [outcome])
    assert not result.periodic_failed
    assert len(periodic_tables(result)) == 2
    rows = history(result)
    rise = rows["Y/A/negative_unate/rise"]["delay"]
    assert rise["largest_pct"] == pytest.approx(100 * (1 / 1.3 - 1))
    assert rise["median_pct"] == pytest.approx(100 * (1 / 1.1 - 1))
    assert rows["Y/A/negative_unate/fall"]["slew"]["largest_ps"] == pytest.approx(0.0, abs=1e-9)


def test_a_failed_periodic_edge_leaves_its_arc_out_of_the_periodic_tables(clkinv_setup):
    arc = clkinv_setup.arcs[0]
    draw = run_energy(clkinv_setup, arc).draws["rise"]
    outcome = run_energy(clkinv_setup, arc, {(0, x, y): 3e-12 for x, y in draw})
    result = CellResult(CLKINV, "tt_025C_1v80")
    for edge in ("rise", "fall"):
        index_1, index_2 = outcome.grids[edge]
        result.tables.append(Table(arc, edge, index_1, index_2, np.ones((3, 3)), np.ones((3, 3)),
                                   np.zeros((3, 3), int), 1.0))
    compose_periodic(clkinv_setup, result, [outcome])
    assert list(arcs_left_out(result.periodic_failed)) == ["Y/A/negative_unate"]
    assert periodic_tables(result) == []
    assert len(result.tables) == 2

