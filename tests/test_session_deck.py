import re
import subprocess

import pytest

from dalint.characterise import cell_circuit, step_for, timing_point, window
from dalint.spice.bench import standalone_deck
from dalint.spice.pool import Pool


@pytest.fixture(scope="module")
def setup(clkinv_setup):
    return clkinv_setup


def test_session_point_equals_standalone_deck(setup, tmp_path):
    arc = setup.arcs[0]
    slew, load = 0.1e-9, 20e-15
    stop = window(setup, arc, "fall", slew, load)
    point = timing_point(setup, cell_circuit(setup), arc, arc.states[0], "rise", slew, load, stop,
                         step_for(stop, 1.0, setup.slew_ramp(slew)))

    with Pool(1, tmp_path / "build") as pool:
        session = pool.run([point])[0]
    assert "failed" not in session
    assert session["doublings"] == 0

    deck = tmp_path / "point.sp"
    deck.write_text(standalone_deck(point))
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    printed = dict(re.findall(r"^(\w+)\s+=\s+(\S+)", done.stdout, flags=re.M))

    for index, probe in enumerate(point.probes):
        assert float(printed[f"x{index}"]) == pytest.approx(session["crossings"][probe.key], abs=0.05e-12)
    # the well supply's net charge is a small difference of two flows, so the bound is 0.2 % of the largest
    largest = max(abs(value) for value in session["charges"].values())
    for source in point.charges:
        assert float(printed[f"q_{source.lower()}"]) == pytest.approx(session["charges"][source], abs=2e-3 * largest)

    # input trip at half the ramp after the edge starts; the output falls after it
    ramp = setup.slew_ramp(slew)
    assert session["crossings"][point.probes[0].key] == pytest.approx(10e-12 + ramp / 2, rel=1e-6, abs=0)
    assert session["crossings"][point.probes[1].key] > session["crossings"][point.probes[0].key]


def capacitance(setup, tmp_path):
    from dalint.characterise import (CellResult, Requests, calibration_curves, calibration_points,
                                     capacitance_points, capacitance_values, charge_points, charge_values)

    calibration = calibration_points(setup)
    plans = capacitance_points(setup)
    charge = charge_points(setup, "A")
    requests = Requests()
    calibration_handles = {edge: requests.ask(points) for edge, points in calibration.items()}
    plan_handles = {key: requests.ask(points) for key, points in plans.items()}
    charge_handle = requests.ask(list(charge.values()))
    with Pool(2, tmp_path / "build") as pool:
        requests.take(pool.run(requests.points()))
    calibration_results = {edge: requests[handle] for edge, handle in calibration_handles.items()}
    plan_results = {key: requests[handle] for key, handle in plan_handles.items()}
    result = CellResult(setup.cell.name, setup.corner.name)
    capacitance_values(setup, plans, plan_results, calibration_curves(calibration, calibration_results), result)
    measured = charge_values(setup, "A", dict(zip(charge, requests[charge_handle])))
    return result.capacitance["A"], measured


@pytest.fixture(scope="module")
def clkinv_capacitance(setup, tmp_path_factory):
    return capacitance(setup, tmp_path_factory.mktemp("capacitance"))


def test_capacitance_rise_methods_agree(clkinv_capacitance):
    matched, charge = clkinv_capacitance
    assert matched["rise"] == pytest.approx(charge["rise"], rel=0.10, abs=0)
    # the kit's own figure for clkinv_8 A is about 20 fF; a factor of 2 either way fails here
    assert 15e-15 < matched["rise"] < 30e-15


@pytest.mark.xfail(strict=True, reason="listed miss: check:capacitance-methods in signoff/pending; delay matching "
                   "to 50 % sees less of the hvt PMOS gate charge than the whole falling swing does")
def test_capacitance_fall_methods_agree(clkinv_capacitance):
    matched, charge = clkinv_capacitance
    assert matched["fall"] == pytest.approx(charge["fall"], rel=0.10, abs=0)
