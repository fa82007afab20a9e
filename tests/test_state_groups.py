from pathlib import Path

import numpy as np
import pytest

from dalint import arcs
from dalint.cell import EDGE_DELAY, Limits, Setup
from dalint.characterise import CellResult, Table
from dalint.checks.gate import GateError, written_table
from dalint.grid import measured_variants, miss_share, table_job, variants
from dalint.kit import find_kit, parse_corner
from dalint.liberty.header import read_header
from dalint.liberty.read import read_cell
from dalint.liberty.write import sdf_condition, templates_of, write_fragment, write_library
from dalint.spice.bench import Circuit

CELL = "sky130_fd_sc_hd__xnor3_1"
CORNER = parse_corner("tt_025C_1v80")
LIMITS = Limits(5, 2)


@pytest.fixture(scope="module")
def setup():
    liberty = find_kit().liberty(CORNER.name)
    cell = read_cell(liberty, CELL)
    setup = Setup(cell=cell, corner=CORNER, header=read_header(liberty, CORNER), models=Path("models.spice"),
                  netlist=Path("cells.spice"), driver_netlist=Path("inv_1.spice"), limits=LIMITS)
    setup.arcs = arcs.find_arcs(cell.inputs, {"X": cell.pins["X"].function})
    return setup


@pytest.fixture(scope="module")
def arc(setup):
    return next(arc for arc in setup.arcs if arc.related_pin == "A" and arc.sense == "positive_unate")


# table job with two states

BEND = 300e-12


def base_delay(slew, load):
    return 30e-12 + 0.25 * slew + 3e3 * load + 1e12 * slew * load


def base_slew(slew, load):
    return 8e-12 + 0.1 * slew + 5e3 * load + 0.5e12 * slew * load


def simulate(setup, arc, points, bent):
    """The first state is 400 ps slower everywhere; the second bends in load when `bent`."""
    waveform = setup.header.driver_waveform
    ramps = [setup.slew_ramp(slew) for slew in waveform.slews]
    largest = float(setup.cell.pins["X"].timing[0].tables["cell_rise"].index_2[-1]) * setup.header.capacitance_unit
    results = []
    for point in points:
        sources = {source.pin: source for source in point.sources}
        ramp = sources[arc.related_pin].ramp
        slew = float(np.interp(ramp, ramps, waveform.slews))
        load = next(item.value for item in point.loads if item.node == arc.output)
        side = {pin: int(source.v1 > 0.9) for pin, source in sources.items() if pin != arc.related_pin}
        state = next(k for k, candidate in enumerate(arc.states) if candidate.as_dict() == side)
        delay = base_delay(slew, load) + (400e-12 if state == 0 else 0.0)
        if state == 1 and bent:
            delay += BEND * (load / largest) ** 2
        start = EDGE_DELAY + ramp / 2
        end = start + delay
        times = [start, end, end, end + base_slew(slew, load) * setup.header.slew_derate]
        results.append({"crossings": {probe.key: time for probe, time in zip(point.probes, times)}})
    return results


def run_table(setup, arc, bent):
    circuit = Circuit(bench="cell", cell=CELL, corner=CORNER.name, section="tt", temperature=25.0, vdd=1.8,
                      models="models.spice", netlist="cells.spice", instances=(), source_pins=(), load_nodes=())
    job = table_job(setup, circuit, arc, "rise")
    points = next(job)
    while True:
        try:
            points = job.send(simulate(setup, arc, points, bent))
        except StopIteration as stop:
            return stop.value


def test_two_states_each_get_a_gated_table(setup, arc):
    assert len(arc.states) == 2
    outcome = run_table(setup, arc, bent=False)
    assert outcome.failed is None
    assert outcome.added == {"index_1": [], "index_2": []}
    assert [gate.when for gate in outcome.state_gates] == [state.when for state in arc.states]
    assert all(gate.passed for gate in outcome.state_gates)
    table = outcome.table
    assert table.state_delay.shape == (2,) + table.delay.shape
    np.testing.assert_array_equal(table.delay, table.state_delay[0])
    assert np.all(table.state_delay[1] < table.state_delay[0])


def test_a_bend_in_a_faster_state_is_refined(setup, arc):
    outcome = run_table(setup, arc, bent=True)
    # the slowest state is bilinear, so only the second state's own table asks for points
    assert outcome.added["index_2"] and not outcome.added["index_1"]
    assert outcome.failed is None
    assert all(gate.passed for gate in outcome.state_gates)
    assert outcome.state_gates[1].worst["ratio"] > outcome.state_gates[0].worst["ratio"]


def test_miss_share_takes_the_worst_variant():
    index_1 = np.array([0.0, 1.0])
    index_2 = np.array([0.0, 1.0])
    flat = np.full((2, 2), 100.0)
    stacked = np.stack([flat, flat + 50.0])
    limits = Limits(5, 0)
    point = (0.5, 0.5)
    # the second delay table misses 200 by 50, five times its 5 % bound, whichever order the tables come in
    assert miss_share(limits, index_1, index_2, stacked, stacked, point, [100.0, 200.0], [100.0, 150.0]) == \
        pytest.approx(5.0, rel=1e-9, abs=0)
    assert miss_share(limits, index_1, index_2, stacked[::-1], stacked[::-1], point, [200.0, 100.0],
                      [150.0, 100.0]) == pytest.approx(5.0, rel=1e-9, abs=0)
    with pytest.raises(ValueError):
        miss_share(limits, index_1, index_2, stacked, stacked, point, [100.0], [100.0])


def test_variants_stack_slowest_first():
    delays = np.array([[1.0, 5.0], [2.0, 3.0]])
    slews = np.array([[10.0, 50.0], [20.0, 30.0]])
    measured_delay, measured_slew = measured_variants(delays, slews)
    np.testing.assert_array_equal(measured_delay, [[2.0, 1.0, 2.0], [5.0, 5.0, 3.0]])
    np.testing.assert_array_equal(measured_slew, [[20.0, 10.0, 20.0], [50.0, 50.0, 30.0]])
    table = np.ones((2, 2))
    stacked_delay, _ = variants(table, table, table[None], table[None])
    assert stacked_delay.shape == (1, 2, 2)


# written groups

@pytest.fixture(scope="module")
def written(setup, arc, tmp_path_factory):
    index_1 = np.array([0.01, 0.1, 1.0]) * 1e-9
    index_2 = np.array([1.0, 10.0, 100.0]) * 1e-15
    result = CellResult(CELL, CORNER.name)
    for edge, offset in (("rise", 0.0), ("fall", 4e-12)):
        states = np.stack([100e-12 + offset + 0.2 * index_1[:, None] + 2000 * index_2[None, :],
                           60e-12 + offset + 0.1 * index_1[:, None] + 1000 * index_2[None, :]])
        slews = states / 2
        result.tables.append(Table(arc, edge, index_1, index_2, states.max(axis=0), slews.max(axis=0),
                                   np.zeros((3, 3), int), 1.0, states, slews))
    result.capacitance = {pin: {"rise": 2e-15, "fall": 2e-15} for pin in setup.cell.inputs}
    folder = tmp_path_factory.mktemp("states")
    fragment = folder / "xnor3_1.lib"
    write_fragment(fragment, setup.cell, setup.header, result)
    path = folder / "dalint__tt_025C_1v80.lib"
    write_library(path, setup.header, "dalint__tt_025C_1v80", [fragment], templates_of([result]))
    return path, result


def test_state_groups_read_back_beside_the_default(written, arc, setup):
    path, result = written
    cell = read_cell(path, CELL)
    groups = [group for group in cell.pins["X"].timing if group.related_pin == "A"]
    assert [group.when for group in groups] == [None] + [state.when for state in arc.states]
    text = path.read_text()
    for state in arc.states:
        assert f'sdf_cond : "{sdf_condition(state)}";' in text
    t = setup.header.time_unit
    for k, state in enumerate(arc.states):
        # the rise input edge makes a positive unate output rise
        delay, _ = written_table(cell, "X", "A", "positive_unate", "rise", state.when)
        np.testing.assert_allclose(np.asarray(delay.values) * t, result.tables[0].state_delay[k], rtol=1e-6, atol=0)
    delay, _ = written_table(cell, "X", "A", "positive_unate", "fall", None)
    np.testing.assert_allclose(np.asarray(delay.values) * t, result.tables[1].delay, rtol=1e-6, atol=0)


def test_sdf_condition_names_every_side_pin(arc):
    state = arc.states[0]
    condition = sdf_condition(state)
    assert condition.count("==") == len(state.values) == 2
    assert all(f"{pin} == 1'b{level}" in condition for pin, level in state.values)


def test_missing_or_doubled_state_group_fails(written, arc):
    path, _ = written
    cell = read_cell(path, CELL)
    with pytest.raises(GateError, match="missing"):
        written_table(cell, "X", "A", "positive_unate", "rise", "B&!B")
    groups = cell.pins["X"].timing
    groups.append(groups[1])
    with pytest.raises(GateError, match="2 timing groups"):
        written_table(cell, "X", "A", "positive_unate", "rise", arc.states[0].when)


def test_binate_pin_with_one_state_a_sense_gets_when_groups(mux2i_select_library):
    path, found = mux2i_select_library
    timing = read_cell(path, "sky130_fd_sc_hd__mux2i_2").pins["Y"].timing
    groups = [(group.timing_sense, group.when) for group in timing if group.related_pin == "S"]
    expected = []
    for arc in found:
        expected += [(arc.sense, None), (arc.sense, arc.states[0].when)]
    assert sorted(groups, key=str) == sorted(expected, key=str)
    assert path.read_text().count("sdf_cond") == 2
