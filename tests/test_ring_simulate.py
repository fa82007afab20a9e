import math
import re
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from conftest import CLKINV, INV
from dalint.chain import define_chain
from dalint.cli import main
from dalint.measure import MeasureError
from dalint.measure.ring import (DRIFT_PCT, MEASURED_PERIODS, SETTLING_PERIODS, ShortWindow, ring_figures,
                                 ring_trains)
from dalint.ring import RingError
from dalint.ring import simulate as simulate_module
from dalint.ring.simulate import (COLUMNS, RingPlan, csv_text, ring_circuit, ring_job, ring_point, ring_window,
                                  simulate_rings)
from dalint.spice.bench import point_key, standalone_deck, write_standalone
from dalint.spice.cache import result_fault
from dalint.spice.pool import Pool, Unit
from dalint.spice.session import train_record

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "dalint.limits.toml"
CONFIG = ROOT / "signoff" / "dalint.toml"
CORNER = "tt_025C_1v80"
VDD = 1.8
STAGES = 11
NS = 1e-9
NODE = "n11"
TRAINS = ring_trains(NODE)
EDGE = 20e-12
LEAK = 1e-6
EDGE_CHARGE = 50e-15


# made-up stage nets

def wave_of(periods, tail=2 * NS):
    """A stage net that starts high and falls half a period before each rise; rises follow the given
    periods. Each fall draws EDGE_CHARGE from the supply as a triangle, over a steady LEAK."""
    rises = np.cumsum(periods)
    falls = rises - np.asarray(periods) / 2
    corners = [(0.0, VDD)]
    for fall, rise in zip(falls, rises):
        corners += [(fall - EDGE / 2, VDD), (fall + EDGE / 2, 0.0), (rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD)]
    time = np.arange(0.0, rises[-1] + tail, 1e-12)
    wave = np.interp(time, *zip(*corners))
    pulse = np.zeros_like(time)
    for fall in falls:
        pulse += np.clip(1 - np.abs(time - fall) / EDGE, 0, None) * EDGE_CHARGE / EDGE
    return time, wave, -(LEAK + pulse)


def record(time, wave, supply, finals=None):
    # the well takes half the leakage, so a ring that read VPWR alone would fall short
    currents = {"VPWR": supply + LEAK / 2, "VPB": np.full_like(supply, -LEAK / 2)}
    trains = {train.key: train_record(time, wave, train.fraction * VDD, train.direction, train.count, currents)
              for train in TRAINS.all}
    return {"trains": trains, "finals": finals or {f"n{k}": float(wave[-1]) for k in range(1, STAGES + 1)}}


def periods_of(measured, settling=None, extra=3):
    """Times between rises: the start-up up to the first, the settling periods, the measured ones and
    a few more."""
    if settling is None:
        settling = [NS * (1 + 0.3 / (k + 1)) for k in range(SETTLING_PERIODS)]
    assert len(settling) == SETTLING_PERIODS
    return [0.8 * NS] + list(settling) + list(measured) + [measured[-1]] * extra


def test_period_current_and_energy_of_a_steady_ring():
    result = record(*wave_of(periods_of([NS] * MEASURED_PERIODS)))
    figures = ring_figures(result, TRAINS, STAGES, VDD)
    assert figures.periods == MEASURED_PERIODS
    assert figures.period == pytest.approx(NS, rel=1e-9)
    assert figures.frequency == pytest.approx(1e9, rel=1e-9)
    # one fall's charge and the leakage over a period, for the whole ring
    cycle = EDGE_CHARGE + LEAK * NS
    assert figures.energy_per_cycle == pytest.approx(VDD * cycle, rel=1e-6)
    assert figures.current_per_stage == pytest.approx(cycle / NS / STAGES, rel=1e-6)
    assert figures.current_per_stage * STAGES * VDD * figures.period == pytest.approx(figures.energy_per_cycle)


def test_settling_periods_are_dropped():
    steady = ring_figures(record(*wave_of(periods_of([NS] * MEASURED_PERIODS))), TRAINS, STAGES, VDD)
    slow_start = periods_of([NS] * MEASURED_PERIODS, settling=[(3 - 2.5 * (k % 2)) * NS for k in range(SETTLING_PERIODS)])
    assert ring_figures(record(*wave_of(slow_start)), TRAINS, STAGES, VDD).period == pytest.approx(steady.period)


def test_too_few_periods_ask_for_a_longer_window():
    periods = periods_of([NS] * MEASURED_PERIODS, extra=0)[:-1]
    with pytest.raises(ShortWindow, match=f"{SETTLING_PERIODS + MEASURED_PERIODS} rising crossings"):
        ring_figures(record(*wave_of(periods)), TRAINS, STAGES, VDD)
    # one more period is enough
    ring_figures(record(*wave_of(periods + [NS])), TRAINS, STAGES, VDD)


def test_a_ring_with_no_crossing_never_oscillates():
    time = np.arange(0.0, 20 * NS, 1e-12)
    result = record(time, np.full_like(time, VDD), np.full_like(time, -LEAK))
    with pytest.raises(MeasureError, match="never oscillates") as caught:
        ring_figures(result, TRAINS, STAGES, VDD)
    assert not isinstance(caught.value, ShortWindow)


def test_a_ring_settled_at_a_mid_level_fails():
    # a one-stage ring falls from its start-up level to about 0.84 V and rests there
    time = np.arange(0.0, 20 * NS, 1e-12)
    wave = np.interp(time, [0, 50e-12, 150e-12], [VDD, VDD, 0.838])
    result = record(time, wave, np.full_like(time, -LEAK), finals={"n1": 0.838})
    with pytest.raises(MeasureError, match=r"settles at a mid level.*0\.838 V") as caught:
        ring_figures(result, TRAINS, STAGES, VDD)
    assert not isinstance(caught.value, ShortWindow)


def test_a_mid_level_on_one_net_of_a_short_window_is_no_settle():
    periods = periods_of([NS] * MEASURED_PERIODS, extra=0)[:-1]
    time, wave, supply = wave_of(periods)
    finals = {f"n{k}": 0.0 if k % 2 else VDD for k in range(1, STAGES + 1)}
    finals["n4"] = 0.9
    with pytest.raises(ShortWindow):
        ring_figures(record(time, wave, supply, finals), TRAINS, STAGES, VDD)


def test_a_ring_that_does_not_swing_from_rail_to_rail_fails():
    # a damped swing about 0.9 V still crosses the middle
    time = np.arange(0.0, 25 * NS, 1e-12)
    wave = 0.9 + 0.5 * np.sin(2 * np.pi * time / NS)
    with pytest.raises(MeasureError, match="does not swing from rail to rail"):
        ring_figures(record(time, wave, np.full_like(time, -LEAK)), TRAINS, STAGES, VDD)


def drifting(step):
    """Measured periods that grow by `step` a period (shrink where negative)."""
    return [NS + step * (k - (MEASURED_PERIODS - 1) / 2) for k in range(MEASURED_PERIODS)]


def drift_step(share):
    # the two halves' means lie half the measured periods apart
    return share * NS / (MEASURED_PERIODS // 2)


@pytest.mark.parametrize("sign", [1, -1])
def test_drifting_periods_fail_in_either_direction(sign):
    step = sign * drift_step(1.1 * DRIFT_PCT / 100)
    with pytest.raises(MeasureError, match="still drift"):
        ring_figures(record(*wave_of(periods_of(drifting(step)))), TRAINS, STAGES, VDD)


@pytest.mark.parametrize("sign", [1, -1])
def test_periods_that_drift_less_than_the_share_pass(sign):
    step = sign * drift_step(0.9 * DRIFT_PCT / 100)
    figures = ring_figures(record(*wave_of(periods_of(drifting(step)))), TRAINS, STAGES, VDD)
    assert figures.period == pytest.approx(NS, rel=1e-6)
    assert figures.drift == pytest.approx(sign * 0.9 * DRIFT_PCT / 100, rel=1e-3)


def garble(result, how):
    middle = result["trains"][TRAINS.middle.key]
    if how == "no trains":
        del result["trains"]
    elif how == "no middle train":
        del result["trains"][TRAINS.middle.key]
    elif how == "text time":
        middle["times"][5] = "5e-9"
    elif how == "nan time":
        middle["times"][5] = math.nan
    elif how == "times out of order":
        middle["times"][4], middle["times"][5] = middle["times"][5], middle["times"][4]
    elif how == "more times than asked":
        middle["times"].append(middle["times"][-1] + NS)
        for charges in middle["charges"].values():
            charges.append(charges[-1])
    elif how == "no VPB charge":
        del middle["charges"]["VPB"]
    elif how == "short charges":
        middle["charges"]["VPWR"].pop()
    elif how == "no finals":
        del result["finals"]
    elif how == "failed":
        result["failed"] = "stopped at 1 ns of 20 ns"
    return result


@pytest.mark.parametrize("how", ["no trains", "no middle train", "text time", "nan time", "times out of order",
                                 "more times than asked", "no VPB charge", "short charges", "no finals", "failed"])
def test_a_missing_or_garbled_record_fails(how):
    result = garble(record(*wave_of(periods_of([NS] * MEASURED_PERIODS))), how)
    with pytest.raises(MeasureError) as caught:
        ring_figures(result, TRAINS, STAGES, VDD)
    assert not isinstance(caught.value, ShortWindow)


def test_a_supply_that_delivers_nothing_fails():
    time, wave, supply = wave_of(periods_of([NS] * MEASURED_PERIODS))
    with pytest.raises(MeasureError, match="not a positive charge"):
        ring_figures(record(time, wave, -supply), TRAINS, STAGES, VDD)


def test_the_cache_refuses_a_garbled_train():
    point = replace(ring_point_stub(), trains=TRAINS.all, charges=("VPWR", "VPB"))
    good = dict(record(*wave_of(periods_of([NS] * MEASURED_PERIODS))), end=1.0, stop=1.0, crossings={},
                charges={"VPWR": 0.0, "VPB": 0.0})
    assert result_fault(good, point) is None
    assert "holds no trains table" in result_fault({key: value for key, value in good.items() if key != "trains"},
                                                   point)
    good["trains"][TRAINS.high.key]["charges"]["VPB"] = [0.0]
    assert "train" in result_fault(good, point)


def ring_point_stub():
    from dalint.spice.bench import Circuit, Point
    circuit = Circuit(bench="ring", cell="nokit_1", corner=CORNER, section="tt", temperature=25.0, vdd=VDD,
                      models="models.lib", netlist="cells.spice", instances=(), source_pins=(),
                      load_nodes=(NODE,), template="ring.sp")
    return Point(circuit=circuit, sources=(), loads=(), analysis="tran", stop=1e-9, step=1e-12)


# refusals, before anything is extracted or simulated

def plan(**changes):
    base = RingPlan("sky130_fd_sc_hd__nor4b_4", 11, "A", "Y", "B=0 C=0 D_N=1", 0.0)
    return replace(base, **changes)


@pytest.mark.parametrize("changes, message", [
    (dict(stages=10), "odd integer of at least 3"),
    (dict(stages=1), "odd integer of at least 3"),
    (dict(stages=11.0), "odd integer of at least 3"),
    (dict(side_state="B=0 C=0 D_N=0"), "does not sensitize"),
    (dict(cell="sky130_fd_sc_hd__xnor3_1", output_pin="X", side_state="B=1 C=0"), "would not oscillate"),
    (dict(wire=-1e-15), "finite number of at least zero"),
    (dict(wire=math.nan), "finite number of at least zero"),
])
def test_bad_rings_are_refused_before_any_run(tmp_path, changes, message):
    with pytest.raises(RingError, match=message):
        simulate_rings([plan(), plan(**changes)], CORNER, tmp_path, 1, CONFIG, LIMITS)
    assert not (tmp_path / "extracted").exists() and not (tmp_path / "cache").exists()


@pytest.mark.parametrize("arguments, message", [
    (["--stages", "4"], "odd integer of at least 3"),
    (["--stages", "1"], "odd integer of at least 3"),
    (["--wire-cap", "0,-1e-15"], "at least zero"),
    (["--wire-cap", "0,2f"], "not a number"),
    (["--wire-cap", "2e-15,2e-15"], "given twice"),
    (["buf_8"], "makes no ring"),
])
def test_cli_refuses_bad_input_with_exit_2(tmp_path, capsys, arguments, message):
    assert main(["ring", "simulate", "--build", str(tmp_path), "--jobs", "1", "--limits", str(LIMITS),
                 "--config", str(CONFIG), *arguments]) == 2
    assert message in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_cli_writes_a_row_for_every_measured_ring_and_fails_on_the_rest(tmp_path, capsys, monkeypatch):
    def made_up(plans, corner, build, jobs, config, limits, progress=print):
        rings = []
        for number, ring in enumerate(plans):
            if ring.wire:
                rings.append({"failed": "the ring never oscillates"})
                continue
            rings.append(dict(cell=ring.cell, stages=ring.stages, input_pin=ring.input_pin,
                              output_pin=ring.output_pin, side_state=ring.side_state, wire=ring.wire, vdd=1.8,
                              temperature=25.0, period=NS * (number + 1), frequency=1 / (NS * (number + 1)),
                              current_per_stage=1e-5, energy_per_cycle=1.8 * 1e-5 * 11 * NS, periods=10,
                              step_factor=1.0))
        return rings

    monkeypatch.setattr(simulate_module, "simulate_rings", made_up)
    out = tmp_path / "rings.csv"
    assert main(["ring", "simulate", "clkinv_8", "nor4b_4", "--build", str(tmp_path), "--out", str(out),
                 "--limits", str(LIMITS), "--config", str(CONFIG)]) == 1
    printed = capsys.readouterr().out
    assert "ring nor4b_4 A->Y B=0 C=0 D_N=1, 11 stages, 2 fF a stage: FAILED: the ring never oscillates" in printed
    lines = out.read_text().splitlines()
    assert lines[0] == ",".join(COLUMNS)
    assert lines[1:] == [f"clkinv_8,11,1.8,25.0,{1 / NS!r},1e-05,A,Y,,0.0",
                         f"nor4b_4,11,1.8,25.0,{1 / (3 * NS)!r},1e-05,A,Y,B=0 C=0 D_N=1,0.0"]


def test_csv_of_no_measured_ring_has_its_header_alone():
    assert csv_text([{"failed": "never oscillates"}]) == ",".join(COLUMNS) + "\n"


# the bench

@pytest.fixture(scope="module")
def clkinv_ring(clkinv_setup):
    chain = define_chain(clkinv_setup.cell, "A", "Y", "", STAGES, ring=True, tail=False)
    return clkinv_setup, chain


def test_ring_deck_loops_its_stages_and_kicks_one(clkinv_ring):
    setup, chain = clkinv_ring
    circuit = ring_circuit(setup, chain)
    deck = standalone_deck(ring_point(circuit, 0.0, ring_window(setup, chain, 0.0), 1.0))
    assert deck.startswith("* dalint ring bench: sky130_fd_sc_hd__clkinv_8 at tt_025C_1v80\n")
    stages = re.findall(r"^Xstage(\d+) (\S+) .* (\S+) sky130_fd_sc_hd__clkinv_8$", deck, flags=re.M)
    assert [(int(k), net_in, net_out) for k, net_in, net_out in stages] == [
        (k, f"n{k - 1 or STAGES}", f"n{k}") for k in range(1, STAGES + 1)]
    # a zero wire is still a named capacitor, so one loaded circuit serves every wire
    assert re.findall(r"^Cn(\d+) n\d+ 0 (\S+)$", deck, flags=re.M) == [(str(k), "0") for k in range(1, STAGES + 1)]
    levels = {int(k): float(v) for k, v in re.findall(r"^\.ic v\(n(\d+)\)=(\S+)$", deck, flags=re.M)}
    against = [k for k in range(1, STAGES + 1) if levels[k] == levels[k - 1 or STAGES]]
    assert sorted(levels) == list(range(1, STAGES + 1)) and against == [1]


def test_the_record_keys_the_cache(clkinv_ring):
    setup, chain = clkinv_ring
    point = ring_point(ring_circuit(setup, chain), 0.0, 10 * NS, 1.0)
    assert point_key(point, "ngspice-45") != point_key(replace(point, trains=()), "ngspice-45")
    assert point_key(point, "ngspice-45") != point_key(replace(point, trains=ring_trains("n1").all), "ngspice-45")


def test_session_record_equals_the_standalone_deck(clkinv_setup, tmp_path):
    # a short three-stage ring keeps the deck small
    chain = define_chain(clkinv_setup.cell, "A", "Y", "", 3, ring=True, tail=False)
    point = ring_point(ring_circuit(clkinv_setup, chain), 2e-15, 3 * NS, 1.0)
    with Pool(1, tmp_path / "build") as pool:
        session = pool.run([point])[0]
    done = subprocess.run(["ngspice", "-b", str(write_standalone(point, tmp_path / "ring.sp"))],
                          capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    printed = dict(re.findall(r"^(\w+)\s+=\s+(\S+)", done.stdout, flags=re.M))

    compared = 0
    for index, train in enumerate(point.trains):
        record_ = session["trains"][train.key]
        assert len(record_["times"]) >= 5
        for k, time in enumerate(record_["times"], start=1):
            assert float(printed[f"t{index}_{k}"]) == pytest.approx(time, abs=0.05e-12)
            for source in point.charges:
                largest = max(abs(value) for value in record_["charges"]["VPWR"])
                assert float(printed[f"t{index}_{k}_q_{source.lower()}"]) == pytest.approx(
                    record_["charges"][source][k - 1], abs=2e-3 * largest)
            compared += 1
    assert compared >= 15


def test_a_simulated_one_stage_ring_settles_at_a_mid_level(clkinv_setup, tmp_path):
    # the plans refuse it; its job is run here directly to show the measurement fails it too
    chain = define_chain(clkinv_setup.cell, "A", "Y", "", 1, ring=True, tail=False)
    with Pool(1, tmp_path / "build") as pool:
        ((outcome,),), = pool.run_units([Unit("one stage", [ring_job(clkinv_setup, chain, (0.0,))],
                                           {ring_circuit(clkinv_setup, chain)})])
    assert "settles at a mid level" in outcome["failed"]
    level = float(re.search(r"\(([0-9.]+) V\)", outcome["failed"]).group(1))
    assert 0.7 < level < 1.0


# one real ring

@pytest.fixture(scope="module")
def clkinv_rings(clkinv_setup, tmp_path_factory):
    build = tmp_path_factory.mktemp("rings")
    (build / "extracted").mkdir()
    for name in (CLKINV, INV):
        shutil.copy(clkinv_setup.netlist.parent / f"{name}.spice", build / "extracted")
    plans = [RingPlan(CLKINV, STAGES, "A", "Y", "", wire) for wire in (0.0, 2e-15)]
    return simulate_rings(plans, CORNER, build, 2, CONFIG, LIMITS, progress=None)


def test_clkinv_ring_runs_at_a_finite_frequency(clkinv_rings):
    for ring in clkinv_rings:
        assert "failed" not in ring, ring
        assert math.isfinite(ring["frequency"]) and ring["frequency"] == pytest.approx(1 / ring["period"])
        assert ring["periods"] >= 10 and ring["step_factor"] <= 1
        # per stage, and the whole ring's energy a cycle
        assert ring["current_per_stage"] * STAGES * ring["vdd"] * ring["period"] == pytest.approx(
            ring["energy_per_cycle"], rel=1e-9)
    bare, wired = clkinv_rings
    assert wired["period"] > bare["period"]
    # both wires share one step test, on the run with the coarser step
    assert [ring["step_tested"] for ring in clkinv_rings].count(True) == 1
    tested = next(ring for ring in clkinv_rings if ring["step_tested"])
    assert tested["period_half_step"] == pytest.approx(tested["period"], rel=0.005)


def test_clkinv_ring_energy_grows_by_the_wires_charge(clkinv_rings):
    # Each stage net charges and discharges its wire once a cycle, so the wire adds N C VDD^2 to the
    # ring's energy a cycle. The slower edges add a little short-circuit charge, which only adds to it.
    # A factor of 2 or a missing stage count lands far outside these bounds.
    bare, wired = clkinv_rings
    added = wired["energy_per_cycle"] - bare["energy_per_cycle"]
    expected = STAGES * 2e-15 * VDD ** 2
    assert 0.98 * expected < added < 1.10 * expected
    # the whole ring's energy holds every stage's pin (clkinv_8 A lies between 15 and 30 fF in our runs)
    assert STAGES * 15e-15 * VDD ** 2 < bare["energy_per_cycle"] < STAGES * 2 * 30e-15 * VDD ** 2
