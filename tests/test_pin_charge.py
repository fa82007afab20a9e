from dataclasses import replace

import numpy as np
import pytest

from conftest import planning_setup
from dalint.arcs import State
from dalint.cell import meter, sensitizing_states
from dalint.kit import find_kit
from dalint.measure import MeasureError
from dalint.measure.capacitance import capacitance_points, capacitance_values, pin_states
from dalint.measure.energy import charge_groups

XNOR3 = "sky130_fd_sc_hd__xnor3_1"
NOR4B = "sky130_fd_sc_hd__nor4b_4"
CURVE = (np.array([10e-12, 20e-12, 40e-12]), np.array([1e-15, 3e-15, 7e-15]))


def kit_planned(name):
    """A kit cell on the kit's plain netlist, enough to plan its capacitance bench."""
    netlist = find_kit().spice_netlist
    return replace(planning_setup(name), netlist=netlist, driver_netlist=netlist)


def runs(points, delays, charges):
    """Made-up bench results: the pin's delay and its charge over swing, in farads, at 1.8 V."""
    results = []
    for point, delay, charge in zip(points, delays, charges):
        start, end = (probe.key for probe in point.probes)
        results.append({"crossings": {start: 100e-12, end: 100e-12 + delay},
                        "charges": {meter(point.probes[1].node): -charge * 1.8}})
    return results


def test_holding_states_follow_the_sensitizing_ones_on_the_bench():
    setup = kit_planned(NOR4B)
    states = pin_states(setup, "A")
    sensitizing = sensitizing_states(setup, "A")
    assert states[:len(sensitizing)] == sensitizing and len(sensitizing) == 1 and len(states) == 8
    assert len(capacitance_points(setup)[("A", "rise")]) == 8


@pytest.mark.parametrize("order", [(15e-12, 30e-12), (30e-12, 15e-12)])
def test_written_figure_maps_the_slowest_sensitizing_state_in_either_order(order):
    # C of xnor3_1 sensitizes in all four states of A and B; the slowest one sets the figure either way
    setup = kit_planned(XNOR3)
    plans = {key: points for key, points in capacitance_points(setup).items() if key[0] == "C"}
    delays = [order[0], 20e-12, order[1], 12e-12]
    charges = [4.2e-15, 2.8e-15, 4.1e-15, 2.9e-15]
    results = {key: runs(points, delays, charges) for key, points in plans.items()}
    values = capacitance_values(setup, plans, results, {"rise": CURVE, "fall": CURVE})
    assert values.written["C"]["rise"] == pytest.approx(5e-15, rel=1e-9)
    assert values.delay["C"]["rise"] == pytest.approx(30e-12, rel=1e-9)
    states = pin_states(setup, "C")
    assert values.charges["C"]["rise"] == {state: pytest.approx(charge, rel=1e-9)
                                           for state, charge in zip(states, charges)}
    assert values.charge["C"]["rise"] == pytest.approx(4.2e-15, rel=1e-9)


def test_a_holding_state_gives_a_charge_and_never_the_written_figure():
    # the seven holding states of nor4b_4 A are far slower here, and still only its one sensitizing state counts
    setup = kit_planned(NOR4B)
    plans = {key: points for key, points in capacitance_points(setup).items() if key[0] == "A"}
    delays = [20e-12] + [39e-12] * 7
    charges = [9.4e-15] + [8.1e-15] * 7
    results = {key: runs(points, delays, charges) for key, points in plans.items()}
    values = capacitance_values(setup, plans, results, {"rise": CURVE, "fall": CURVE})
    assert values.written["A"]["rise"] == pytest.approx(3e-15, rel=1e-9)
    assert len(values.charges["A"]["fall"]) == 8


def test_a_delay_outside_the_calibration_fails():
    setup = kit_planned(XNOR3)
    plans = {key: points for key, points in capacitance_points(setup).items() if key[0] == "C"}
    results = {key: runs(points, [50e-12] * 4, [3e-15] * 4) for key, points in plans.items()}
    with pytest.raises(MeasureError, match="outside the inv_1 calibration"):
        capacitance_values(setup, plans, results, {"rise": CURVE, "fall": CURVE})


def test_a_run_with_no_charge_fails():
    setup = kit_planned(XNOR3)
    plans = {key: points for key, points in capacitance_points(setup).items() if key[0] == "C"}
    results = {key: runs(points, [20e-12] * 4, [3e-15] * 4) for key, points in plans.items()}
    del results[("C", "rise")][2]["charges"]
    with pytest.raises(MeasureError, match="no charge"):
        capacitance_values(setup, plans, results, {"rise": CURVE, "fall": CURVE})


# Hand figures at 1.8 V: C written at 3.40 fF, charge 4.21 fF at A=0 B=1 and 2.82 fF at A=0 B=0, so the rise
# books +0.81 fF and -0.58 fF times 3.24 V^2, +2.6244 fJ and -1.8792 fJ, and the fall books nothing.
def test_pin_charge_groups_book_the_charge_beyond_the_written_figure():
    setup = planning_setup(XNOR3)
    differ, same = State((("A", 0), ("B", 1))), State((("A", 0), ("B", 0)))
    written = {"C": {"rise": 3.40e-15, "fall": 3.10e-15}}
    charges = {"C": {"rise": {differ: 4.21e-15, same: 2.82e-15}, "fall": {differ: 4.20e-15, same: 2.83e-15}}}
    groups = {group.state: group for group in charge_groups(setup, written, charges)}
    assert set(groups) == {differ, same}
    for state, term in ((differ, 2.6244e-15), (same, -1.8792e-15)):
        group = groups[state]
        assert (group.pin, group.related_pin, group.constant) == ("C", "C", True)
        index_1, index_2, values = group.tables["rise"]
        assert index_2 is None and len(index_1) == 2 and index_1[0] < index_1[1]
        assert values == pytest.approx([term, term], rel=1e-9)
        assert group.tables["fall"][2] == pytest.approx([0.0, 0.0], abs=0)
