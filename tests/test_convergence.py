import pytest

from dalint.spice.bench import Circuit, Point, Probe
from dalint.spice.convergence import WINDOW_DOUBLINGS, converge, problem

CIRCUIT = Circuit(bench="cell", cell="nokit_1", corner="tt_025C_1v80", section="tt", temperature=25.0, vdd=1.8,
                  models="models.spice", netlist="cell.spice", instances=(), source_pins=(), load_nodes=())
PROBE = Probe("Y", "fall", 0.5)
POINT = Point(circuit=CIRCUIT, sources=(), loads=(), analysis="tran", stop=1e-9, step=1e-12, probes=(PROBE,),
              finals=("Y",), targets=(0.0,))


def raw(stop=1e-9, end=None, crossing=0.5e-9, final=0.0):
    return {"crossings": {PROBE.key: crossing}, "charges": {}, "finals": {"Y": final},
            "end": stop if end is None else end, "stop": stop}


def test_good_point_has_no_problem():
    assert problem(POINT, raw()) is None


@pytest.mark.parametrize("final, settled", [(0.0179, True), (0.0181, False), (-0.0181, False)])
def test_settling_limit(final, settled):
    assert (problem(POINT, raw(final=final)) is None) is settled


def test_short_run_missing_crossing_and_error_fail():
    assert "stopped" in problem(POINT, raw(end=0.9e-9))
    assert "no crossing" in problem(POINT, raw(crossing=None))
    assert problem(POINT, {"error": "doAnalyses: TRAN: Timestep too small"}).startswith("ngspice")


def test_window_doubles_until_settled():
    seen = []

    def lookup(trial):
        seen.append(trial.stop)
        return raw(stop=trial.stop, final=0.0 if trial.stop >= 4e-9 else 0.5)

    result = converge(lookup, POINT)
    assert result["doublings"] == 2
    assert seen == pytest.approx([1e-9, 2e-9, 4e-9], rel=1e-12, abs=0)


def test_window_gives_up_after_three_doublings():
    seen = []

    def lookup(trial):
        seen.append(trial.stop)
        return raw(stop=trial.stop, final=0.5)

    assert "not settled" in converge(lookup, POINT)["failed"]
    assert len(seen) == WINDOW_DOUBLINGS + 1 == 4


def test_ngspice_error_is_not_retried():
    seen = []

    def lookup(trial):
        seen.append(trial.stop)
        return {"error": "singular matrix"}

    assert converge(lookup, POINT)["failed"].startswith("ngspice")
    assert len(seen) == 1


def test_uncached_point_is_undecided():
    assert converge(lambda trial: None, POINT) is None


def test_a_toggle_train_that_doubles_reports_the_marks_it_ran_with():
    from dalint.spice.bench import Source
    point = Point(circuit=CIRCUIT, sources=(Source("A", "A", 0.0, 1.8, 1e-11, 2e-11, half=1e-9),), loads=(),
                  analysis="tran", stop=1e-11 + 4e-9, step=1e-12, finals=("Y",), targets=(0.0,),
                  marks=tuple(1e-11 + k * 1e-9 for k in range(5)), mark_targets=((0.0,),) * 5)

    def lookup(trial):
        settled = trial.sources[0].half >= 2e-9
        levels = [0.0 if settled else 0.5] * 5
        return {"crossings": {}, "charges": {}, "finals": {"Y": 0.0}, "end": trial.stop, "stop": trial.stop,
                "marked": {"charges": {}, "levels": {"Y": levels}}}

    result = converge(lookup, point)
    assert result["doublings"] == 1
    assert result["marks"] == pytest.approx([1e-11 + k * 2e-9 for k in range(5)])
