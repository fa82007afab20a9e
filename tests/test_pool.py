import os
from collections import deque
import threading
import time
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from dalint.cell import cell_circuit, step_for, window
from dalint.measure.timing import timing_point
from dalint.spice.bench import Circuit, Instance, Load, Point, Probe, Source, point_key
from dalint.spice.cache import Cache
from dalint.spice.convergence import trials
from dalint.spice.ngspice import SpiceError
from dalint.spice.pool import Pool, PoolError, Task, Unit

CASES = Path(__file__).resolve().parent / "cases" / "pool"


def rc_circuit(temperature: float) -> Circuit:
    return Circuit(bench="cell", cell="rc_stage", corner="tt_025C_1v80", section="tt", temperature=temperature,
                   vdd=1.8, models=str(CASES / "models.lib"), netlist=str(CASES / "rc_stage.spice"),
                   instances=(Instance("Xdut", ("A", "Y", "VGND"), "rc_stage"),), source_pins=(("A", "A"),),
                   load_nodes=("Y",))


def rc_point(circuit: Circuit, load: float) -> Point:
    return Point(circuit=circuit, sources=(Source("A", "A", 0.0, 1.8, 10e-12, 50e-12),), loads=(Load("Y", load),),
                 analysis="tran", stop=1e-9, step=2e-12, probes=(Probe("A", "rise", 0.5), Probe("Y", "rise", 0.5)),
                 finals=("Y",), targets=(1.8,))


def rc_delay(point: Point, result: dict) -> float:
    return result["crossings"][point.probes[1].key] - result["crossings"][point.probes[0].key]


def clkinv_points(setup, count: int) -> list[Point]:
    circuit = cell_circuit(setup)
    arc = setup.arcs[0]
    points = []
    for k in range(count):
        edge = ("rise", "fall")[k % 2]
        slew = 0.02e-9 + 0.01e-9 * k
        load = 2e-15 + 1.5e-15 * k
        stop = window(setup, arc, arc.output_edge(edge), slew, load)
        points.append(timing_point(setup, circuit, arc, arc.states[0], edge, slew, load, stop,
                                   step_for(stop, 1.0, setup.slew_ramp(slew))))
    return points


@pytest.fixture(scope="module")
def reference(clkinv_setup, tmp_path_factory):
    """One freshly loaded session, never forked, runs every point."""
    points = clkinv_points(clkinv_setup, 40)
    with Pool(1, tmp_path_factory.mktemp("reference")) as pool:
        results = pool.run(points)
        figures = pool.figures()
    assert figures["sessions"] == 1 and figures["model_loads"] == 1 and figures["forked_runs"] == 0
    assert all("failed" not in result for result in results)
    return points, results


def test_forked_sessions_equal_a_fresh_one(reference, tmp_path):
    points, expected = reference
    with Pool(4, tmp_path) as pool:
        results = pool.run(points)
        figures = pool.figures()
    assert figures["model_loads"] == 1
    assert figures["sessions"] > 1
    assert figures["forked_runs"] > 0
    assert results == expected


class Killer(threading.Thread):
    """Kills sessions of a running pool: the first busy one, or every one that runs `victim`."""

    def __init__(self, pool: Pool, victim: Point | None = None, after: int = 4):
        super().__init__(daemon=True)
        self.pool, self.victim, self.after = pool, victim, after
        self.killed: list[int] = []
        self.finished = threading.Event()

    def run(self):
        for _ in range(200000):
            if self.finished.is_set() or (self.victim is None and self.killed):
                return
            if self.pool.simulated >= self.after:
                for pid, _, point in self.pool.sessions():
                    if pid and point is not None and (self.victim is None or point == self.victim) \
                            and pid not in self.killed:
                        os.kill(pid, 9)
                        self.killed.append(pid)
                        break
            time.sleep(0.001)


def test_killed_session_loses_no_point(reference, tmp_path):
    points, expected = reference
    with Pool(2, tmp_path) as pool:
        killer = Killer(pool)
        killer.start()
        results = pool.run(points)
        killer.finished.set()
        killer.join()
        figures = pool.figures()
    assert len(killer.killed) == 1
    assert figures["deaths"] == 1 and figures["resent"] == 1
    assert results == expected


def test_point_that_kills_every_session_fails_and_is_not_cached(reference, tmp_path):
    points, expected = reference
    victim = points[20]
    with Pool(2, tmp_path) as pool:
        killer = Killer(pool, victim=victim, after=0)
        killer.start()
        results = pool.run(points)
        killer.finished.set()
        killer.join()
        figures = pool.figures()
        version = pool.version
    assert len(killer.killed) == 3
    assert figures["resent"] == 2
    assert "died on this point 3 times" in results[20]["failed"]
    assert results[:20] + results[21:] == expected[:20] + expected[21:]
    cache = Cache(tmp_path / "cache" / "sim.sqlite")
    assert all(cache.get(point_key(trial, version)) is None for trial in trials(victim))


def test_more_units_than_places_with_one_job(tmp_path):
    circuits = [rc_circuit(25.0 + k) for k in range(5)]
    loads = (1e-15, 4e-15, 9e-15)

    def job(circuit_list):
        answers = yield [rc_point(circuit, load) for circuit in circuit_list for load in loads]
        return answers

    units = [Unit("first", [job(circuits[0:2])], circuits[0:2]), Unit("second", [job(circuits[2:3])], circuits[2:3]),
             Unit("third", [job(circuits[3:5])], circuits[3:5])]
    with Pool(1, tmp_path) as pool:
        results = pool.run_units(units)
        figures = pool.figures()
    assert pool.cap == 2
    assert figures["peak_sessions"] <= 2
    assert figures["model_loads"] == len(circuits)
    flat = [result for unit in results for result in unit[0]]
    assert len(flat) == 15 and all("failed" not in result for result in flat)

    # an RC stage's delay grows with its load
    delays = [rc_delay(rc_point(circuits[0], load), result) for load, result in zip(loads, results[0][0])]
    assert np.all(np.diff(delays) > 0)


def test_idle_extra_sessions_give_way_to_a_waiting_unit(tmp_path):
    circuits = [rc_circuit(30.0 + k) for k in range(5)]

    def job(circuit_list, count):
        return (yield [rc_point(circuit, (1 + k) * 1e-15) for circuit in circuit_list for k in range(count)])

    # the first unit forks to fill two jobs; the second needs every place of the pool
    units = [Unit("wide", [job(circuits[0:1], 40)], circuits[0:1]), Unit("full", [job(circuits[1:5], 2)], circuits[1:5])]
    with Pool(2, tmp_path) as pool:
        results = pool.run_units(units)
        figures = pool.figures()
    assert figures["peak_sessions"] <= 4
    assert figures["model_loads"] == 5
    assert all("failed" not in result for unit in results for result in unit[0])


def test_unit_larger_than_the_pool_is_refused(tmp_path):
    circuits = [rc_circuit(40.0 + k) for k in range(3)]
    with Pool(1, tmp_path) as pool:
        with pytest.raises(PoolError, match="needs 3 circuits"):
            pool.run_units([Unit("wide", [], circuits)])


def test_point_on_an_undeclared_circuit_is_refused(tmp_path):
    def job():
        return (yield [rc_point(rc_circuit(50.0), 1e-15)])

    with Pool(1, tmp_path) as pool:
        with pytest.raises(PoolError, match="did not declare"):
            pool.run_units([Unit("stray", [job()], [rc_circuit(51.0)])])


def test_cached_run_starts_no_session(tmp_path):
    points = [rc_point(rc_circuit(60.0), load) for load in (1e-15, 2e-15)]
    with Pool(1, tmp_path) as pool:
        first = pool.run(points)
    with Pool(1, tmp_path) as pool:
        again = pool.run(points)
        figures = pool.figures()
    assert again == first
    assert figures["sessions"] == 0 and figures["simulated"] == 0 and figures["cache_hits"] == 2


def test_no_session_outlives_its_pool(tmp_path):
    points = [rc_point(rc_circuit(70.0), (1 + k) * 1e-15) for k in range(30)]
    with Pool(3, tmp_path) as pool:
        pool.run(points)
        pids = [pid for pid, _, _ in pool.sessions()]
    assert len(pids) == 0
    assert pool.started_sessions > 1
    for pid in pool.pids:
        for _ in range(1000):
            if not running(pid):
                break
            time.sleep(0.01)
        else:
            pytest.fail(f"session {pid} still runs")


def running(pid: int) -> bool:
    try:
        state = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
    except FileNotFoundError:
        return False
    return state != "Z"


def test_circuit_that_does_not_load_stops_the_run(tmp_path):
    circuit = replace(rc_circuit(80.0), netlist=str(tmp_path / "missing.spice"))
    (tmp_path / "missing.spice").write_text("* not a subcircuit\n.subckt other A\n.ends\n")
    with Pool(1, tmp_path / "build") as pool:
        with pytest.raises(SpiceError, match="did not load"):
            pool.run([rc_point(circuit, 1e-15)])
        assert pool.sessions() == []


def test_a_session_dead_before_a_send_is_a_death_not_a_crash(tmp_path):
    # The session is killed after it reported ready and before the pool sends it a point, the window in
    # which a send met a closed pipe.
    circuit = rc_circuit(25.0)
    point = rc_point(circuit, 1e-15)
    with Pool(1, tmp_path) as pool:
        pool._spawn(circuit)
        handle = next(iter(pool.handles.values()))
        while not handle.ready:
            pool._listen()
        os.kill(handle.pid, 9)
        handle.process.join(timeout=10)
        assert not handle.process.is_alive()
        task = Task(point, [], 1)
        pool.queues.setdefault(circuit, deque())
        pool._send(handle, task)
        assert pool.deaths == 1 and handle.number not in pool.handles
        assert list(pool.queues[circuit]) == [task]


def test_figures_are_kept_per_group(tmp_path):
    circuits = [rc_circuit(60.0 + k) for k in range(3)]

    def job(circuit_list, count):
        return (yield [rc_point(circuit, (1 + k) * 1e-15) for circuit in circuit_list for k in range(count)])

    units = [Unit("hot", [job(circuits[0:1], 3)], circuits[0:1], group="tt_100C_1v80"),
             Unit("cold", [job(circuits[1:3], 2)], circuits[1:3], group="ss_n40C_1v28")]
    with Pool(2, tmp_path) as pool:
        pool.run_units(units)
        groups = pool.group_figures()
        figures = pool.figures()
    assert groups["tt_100C_1v80"]["simulated"] == 3 and groups["ss_n40C_1v28"]["simulated"] == 4
    assert groups["tt_100C_1v80"]["model_loads"] == 1 and groups["ss_n40C_1v28"]["model_loads"] == 2
    assert groups["tt_100C_1v80"]["units"] == groups["ss_n40C_1v28"]["units"] == 1
    assert sum(group["simulated"] for group in groups.values()) == figures["simulated"]
    total = sum(group["analysis_seconds"] for group in groups.values())
    assert total == pytest.approx(figures["analysis_seconds"])

    # a second pool on the same cache finds every point of each group there
    with Pool(2, tmp_path) as pool:
        pool.run_units([Unit("hot", [job(circuits[0:1], 3)], circuits[0:1], group="tt_100C_1v80")])
        again = pool.group_figures()
    assert again["tt_100C_1v80"]["simulated"] == 0 and again["tt_100C_1v80"]["cache_hits"] == 3


def test_a_group_span_starts_at_its_first_admission(tmp_path):
    circuits = [rc_circuit(70.0 + k) for k in range(2)]
    with Pool(1, tmp_path) as pool:
        assert pool._admit(Unit("first", [], circuits[0:1], group="tt_025C_1v80"))
        first = pool.groups["tt_025C_1v80"].first
        time.sleep(0.01)
        assert pool._admit(Unit("second", [], circuits[1:2], group="tt_025C_1v80"))
        assert pool.groups["tt_025C_1v80"].first == first
