import numpy as np
import pytest

from conftest import planning_setup
from dalint.cell import EDGE_DELAY, kit_index
from dalint.grid import table_job
from dalint.characterise import arcs_left_out
from dalint.spice.bench import Circuit

CELL = "sky130_fd_sc_hd__a2bb2oi_1"
CIRCUIT = Circuit(bench="cell", cell=CELL, corner="tt_025C_1v80", section="tt", temperature=25.0, vdd=1.8,
                  models="models.spice", netlist="cells.spice", instances=(), source_pins=(), load_nodes=("Y",))
SLOWER = 1.5


@pytest.fixture(scope="module")
def setup():
    return planning_setup(CELL)


@pytest.fixture(scope="module")
def arc(setup):
    # B1 to Y has three sensitizing states, so every state gets its own group and gate
    arc = next(arc for arc in setup.arcs if arc.related_pin == "B1")
    assert arc.state_groups and len(arc.states) == 3
    return arc


def base_delay(slew, load):
    return 12e-12 + 0.25 * slew + 3e3 * load + 1e12 * slew * load


def base_slew(slew, load):
    return 8e-12 + 0.1 * slew + 5e3 * load + 0.5e12 * slew * load


def state_of(arc, point) -> int:
    side = {source.pin: int(source.v1 > 0) for source in point.sources if source.pin != arc.related_pin}
    return next(k for k, state in enumerate(arc.states) if state.as_dict() == side)


def off_grid(value, index) -> bool:
    """Neither an index value nor the middle of an interval, as the unseen draw places its points."""
    middles = 0.5 * (index[:-1] + index[1:])
    return value not in index and value not in middles


class Bench:
    """Bilinear crossings in which state 0 is the slowest everywhere.

    `slow_unseen` multiplies the delay of a state at every point off the grid (the unseen points),
    in the coarse and in the halved run alike. `fail` maps "grid" or "check" to the state whose first
    such point of the first round fails."""

    def __init__(self, setup, arc, slow_unseen=None, fail=()):
        self.setup, self.arc = setup, arc
        self.slow_unseen = slow_unseen or {}
        self.fail = dict(fail)
        self.index_1, self.index_2 = kit_index(setup, arc, arc.output_edge("rise"))
        self.round = 0
        self.faulted = 0

    def run(self, points):
        self.round += 1
        waveform = self.setup.header.driver_waveform
        ramps = [self.setup.slew_ramp(slew) for slew in waveform.slews]
        results = []
        for point in points:
            related = next(source for source in point.sources if source.pin == self.arc.related_pin)
            slew = float(np.interp(related.ramp, ramps, waveform.slews))
            load = next(load.value for load in point.loads if load.node == self.arc.output)
            state = state_of(self.arc, point)
            place = "grid" if load in self.index_2 else "check"
            if self.round == 1 and self.fail.get(place) == state:
                del self.fail[place]
                results.append(self.failure(place, point))
                continue
            delay = base_delay(slew, load) * (SLOWER if state == 0 else 1.0)
            if state in self.slow_unseen and off_grid(load, self.index_2):
                delay *= self.slow_unseen[state]
                self.faulted += 1
            start = EDGE_DELAY + related.ramp / 2
            end = start + delay
            times = [start, end, end, end + base_slew(slew, load) * self.setup.header.slew_derate]
            results.append({"crossings": {probe.key: time for probe, time in zip(point.probes, times)}})
        return results

    @staticmethod
    def failure(place, point):
        # a grid point stops in ngspice, a check point comes back without its output crossings
        if place == "grid":
            return {"failed": "planted stop on a grid point"}
        return {"crossings": {point.probes[0].key: EDGE_DELAY}}


def drive(setup, arc, bench):
    job = table_job(setup, CIRCUIT, arc, "rise")
    points = next(job)
    while True:
        try:
            points = job.send(bench.run(points))
        except StopIteration as stop:
            return stop.value


def test_bilinear_states_pass_every_gate(setup, arc):
    outcome = drive(setup, arc, Bench(setup, arc))
    assert outcome.failed is None
    assert outcome.gate.passed and len(outcome.state_gates) == 3
    assert all(gate.passed for gate in outcome.state_gates)


# runs that fail to measure

@pytest.mark.parametrize("places", [("grid",), ("check",), ("grid", "check")])
def test_failed_runs_in_the_first_round_are_all_named(setup, arc, places):
    states = {"grid": 1, "check": 2}
    bench = Bench(setup, arc, fail={place: states[place] for place in places})
    outcome = drive(setup, arc, bench)
    assert not bench.fail
    assert outcome.table is None and outcome.failed
    expected = {"grid": f"state {arc.states[1].when}: planted stop on a grid point",
                "check": f"state {arc.states[2].when}: Y never crosses"}
    for place in ("grid", "check"):
        assert (expected[place] in outcome.failed) is (place in places), outcome.failed


def test_both_failed_runs_of_one_state_are_named(setup, arc):
    bench = Bench(setup, arc, fail={"grid": 2, "check": 2})
    outcome = drive(setup, arc, bench)
    when = arc.states[2].when
    assert f"state {when}: planted stop on a grid point" in outcome.failed
    assert f"state {when}: Y never crosses" in outcome.failed


# a state's own gate

@pytest.mark.parametrize("slow_unseen, named", [({1: 1.3}, 1), ({2: 1.3}, 2), ({1: 1.3, 2: 1.2}, 1),
                                                ({1: 1.2, 2: 1.3}, 2)])
def test_state_gate_miss_names_its_state_in_the_failure_and_the_left_out_arc(setup, arc, slow_unseen, named):
    bench = Bench(setup, arc, slow_unseen=slow_unseen)
    outcome = drive(setup, arc, bench)
    assert bench.faulted > 0
    assert outcome.gate.passed, outcome.gate.worst
    passed = [gate.passed for gate in outcome.state_gates]
    assert passed == [k not in slow_unseen for k in range(3)]
    assert [gate.when for gate in outcome.state_gates] == [state.when for state in arc.states]

    when = arc.states[named].when
    assert outcome.failed.startswith("unseen delay error")
    assert outcome.failed.endswith(f" fF in state {when}"), outcome.failed

    left_out = arcs_left_out({outcome.name: outcome.failed})
    assert left_out == {"Y/B1/negative_unate": [f"input rise: {outcome.failed}"]}
