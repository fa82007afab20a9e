import re
import subprocess

import pytest

from dalint.cell import cell_circuit, step_for, window
from dalint.checks.capacitance import SECOND_SIMULATION_BOUND
from dalint.measure.timing import timing_point
from conftest import CLKINV, extracted_setup
from dalint.spice.bench import standalone_deck, write_standalone
from dalint.spice.pool import Pool


@pytest.fixture(scope="module")
def setup(clkinv_setup):
    return clkinv_setup


def one_point(setup, input_edge, slew, load, build):
    """A timing point of the first arc, and its result from a session."""
    arc = setup.arcs[0]
    stop = window(setup, arc, arc.output_edge(input_edge), slew, load)
    point = timing_point(setup, cell_circuit(setup), arc, arc.states[0], input_edge, slew, load, stop,
                         step_for(stop, 1.0, setup.slew_ramp(slew)))
    with Pool(1, build) as pool:
        return point, pool.run([point])[0]


def test_session_point_equals_standalone_deck(setup, tmp_path):
    slew, load = 0.1e-9, 20e-15
    point, session = one_point(setup, "rise", slew, load, tmp_path / "build")
    assert "failed" not in session
    assert session["doublings"] == 0

    printed = command_line(write_standalone(point, tmp_path / "point.sp"))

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


def command_line(deck) -> dict[str, str]:
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=deck.parent)
    assert done.returncode == 0, done.stdout + done.stderr
    return dict(re.findall(r"^(\w+)\s+=\s+(\S+)", done.stdout, flags=re.M))


def test_sessions_read_the_models_in_the_kit_compatibility_mode(extracted_folder, tmp_path):
    # At ff_100C_1v65 the compatibility mode of the kit's spinit moves this rise by about 4 ps, so a session
    # that lost it would stand apart from the command line given the kit's mode.
    setup = extracted_setup(extracted_folder, CLKINV, "ff_100C_1v65")
    point, session = one_point(setup, "fall", 1075e-12, 0.5e-15, tmp_path / "build")
    session_delay = session["crossings"][point.probes[1].key] - session["crossings"][point.probes[0].key]

    (tmp_path / "kit").mkdir()
    kit_mode = command_line(write_standalone(point, tmp_path / "kit" / "point.sp"))
    (tmp_path / "plain").mkdir()
    plain = tmp_path / "plain" / "point.sp"
    plain.write_text(standalone_deck(point))
    default_mode = command_line(plain)

    def delay(printed):
        return float(printed["x1"]) - float(printed["x0"])
    assert session_delay == pytest.approx(delay(kit_mode), abs=0.05e-12)
    assert session_delay == pytest.approx(61.81e-12, abs=0.1e-12)
    assert delay(kit_mode) - delay(default_mode) > 3e-12


def capacitance(setup, tmp_path):
    from dalint.characterise import Requests
    from dalint.measure.capacitance import (calibration_curves, calibration_points, capacitance_points,
                                            capacitance_values, check_delays, check_points)

    calibration = calibration_points(setup)
    plans = capacitance_points(setup)
    requests = Requests()
    calibration_handles = {edge: requests.ask(points) for edge, points in calibration.items()}
    plan_handles = {key: requests.ask(points) for key, points in plans.items()}
    with Pool(2, tmp_path / "build") as pool:
        requests.take(pool.run(requests.points()))
        calibration_results = {edge: requests[handle] for edge, handle in calibration_handles.items()}
        plan_results = {key: requests[handle] for key, handle in plan_handles.items()}
        curves = calibration_curves(calibration, calibration_results)
        pins = capacitance_values(setup, plans, plan_results, curves)
        checks = check_points(setup, pins.written)
        delays = check_delays(checks, dict(zip(checks, pool.run(list(checks.values())))), setup.cell.name)
    return pins, curves, delays


@pytest.fixture(scope="module")
def clkinv_capacitance(setup, tmp_path_factory):
    return capacitance(setup, tmp_path_factory.mktemp("capacitance"))


def test_written_capacitance_loads_the_inv_1_as_the_pin_does(clkinv_capacitance):
    pins, curves, delays = clkinv_capacitance
    for edge in ("rise", "fall"):
        assert delays[("A", edge)] == pytest.approx(pins.delay["A"][edge], rel=SECOND_SIMULATION_BOUND, abs=0)
    # the kit's own figure for clkinv_8 A is about 20 fF; a factor of 2 either way fails here
    written = pins.written["A"]
    assert 12e-15 < written["rise"] < 30e-15 and 12e-15 < written["fall"] < 30e-15
    # rise and fall differ by far more than the bound, so a swapped pair would show
    assert abs(delays[("A", "rise")] - pins.delay["A"]["fall"]) > 0.1 * pins.delay["A"]["fall"]


def test_charge_over_swing_is_reported_beside_the_written_figure(clkinv_capacitance):
    pins, _, _ = clkinv_capacitance
    # much of the hvt PMOS gate charge of a falling pin arrives after the 50 % point that the driver's delay sees
    assert pins.written["A"]["fall"] < 0.8 * pins.charge["A"]["fall"]
    assert pins.written["A"]["rise"] == pytest.approx(pins.charge["A"]["rise"], rel=0.10, abs=0)
