import json
import math
from dataclasses import replace
from pathlib import Path

import pytest

from conftest import planning_setup
from dalint.cell import other, other_load
from dalint.chain import define_chain
from dalint.grid import STEP_TEST_HALVINGS
from dalint.measure.energy import toggle_half, toggle_loads, toggle_step
from dalint.ring import RingError
from dalint.ring.split import (BENCH_INTERVAL, DRIVEN, FIRST_EDGE, NEXT_STAGE, PARTS, RING_INTERVAL, RUNS,
                               STAGE_IN, STAGE_OUT, StagePoint, split_job, split_parts, split_unit,
                               stage_circuit)
from dalint.spice.bench import standalone_deck
from dalint.spice.pool import Pool

NOR4B = "sky130_fd_sc_hd__nor4b_4"
CASES = Path(__file__).resolve().parent / "cases" / "ring_split"
PS = 1e-12
PERIOD = 3759.5e-12
STAGES = 11

POINTS = [StagePoint("rise", 60e-12, 9.0e-15, 250e-12, 280e-12),
          StagePoint("fall", 150e-12, 8.5e-15, 85e-12, 88e-12)]

# made-up delays of every run, unequal in run and edge
DELAYS = {
    "rise": {FIRST_EDGE: 277e-12, BENCH_INTERVAL: 252e-12, RING_INTERVAL: 254.5e-12, NEXT_STAGE: 256e-12,
             DRIVEN: 249e-12},
    "fall": {FIRST_EDGE: 87e-12, BENCH_INTERVAL: 84e-12, RING_INTERVAL: 84.2e-12, NEXT_STAGE: 86e-12,
             DRIVEN: 88.5e-12},
}


# the parts from given delays

def test_parts_add_up_to_the_whole_error():
    split = split_parts(STAGES, POINTS, PERIOD, DELAYS)
    periodic = STAGES * (250e-12 + 85e-12)
    assert split["periodic"] == pytest.approx(periodic, abs=1e-20)
    assert split["error"]["seconds"] == pytest.approx(periodic - PERIOD, abs=1e-20)
    assert sum(part["seconds"] for part in split["parts"].values()) == pytest.approx(
        split["error"]["seconds"], abs=1e-20)
    assert sum(part["percent"] for part in split["parts"].values()) == pytest.approx(
        split["error"]["percent"], abs=1e-9)
    assert list(split["parts"]) == [*PARTS, "remainder"]

    # with the first-edge table and history beside, the same runs split the first-edge error
    first = (split["beside"]["first_table"]["seconds"] + split["beside"]["history"]["seconds"]
             + sum(split["parts"][name]["seconds"] for name in split["parts"] if name != "table"))
    assert first == pytest.approx(split["first_error"]["seconds"], abs=1e-20)


def test_each_part_is_its_own_difference_times_the_stages():
    split = split_parts(STAGES, POINTS, PERIOD, DELAYS)
    rise, fall = DELAYS["rise"], DELAYS["fall"]
    expected = {
        "table": (250e-12 - rise[BENCH_INTERVAL]) + (85e-12 - fall[BENCH_INTERVAL]),
        "interval": (rise[BENCH_INTERVAL] - rise[RING_INTERVAL]) + (fall[BENCH_INTERVAL] - fall[RING_INTERVAL]),
        "pin_capacitance": (rise[RING_INTERVAL] - rise[NEXT_STAGE]) + (fall[RING_INTERVAL] - fall[NEXT_STAGE]),
        "waveform": (rise[NEXT_STAGE] - rise[DRIVEN]) + (fall[NEXT_STAGE] - fall[DRIVEN]),
    }
    for name, value in expected.items():
        assert split["parts"][name]["seconds"] == pytest.approx(STAGES * value, abs=1e-20), name
    assert split["parts"]["remainder"]["seconds"] == pytest.approx(
        STAGES * (rise[DRIVEN] + fall[DRIVEN]) - PERIOD, abs=1e-20)
    assert split["beside"]["history"]["seconds"] == pytest.approx(
        STAGES * (rise[FIRST_EDGE] - rise[BENCH_INTERVAL] + fall[FIRST_EDGE] - fall[BENCH_INTERVAL]), abs=1e-20)
    assert split["edges"]["rise"]["per_stage"]["history"] == pytest.approx(25e-12, abs=1e-20)
    assert split["parts"]["interval"]["percent"] == pytest.approx(
        100 * split["parts"]["interval"]["seconds"] / PERIOD)


def delays_with(rise: dict) -> dict:
    return {"rise": {**DELAYS["rise"], **rise}, "fall": DELAYS["fall"]}


@pytest.mark.parametrize("order", ["interval larger", "waveform larger"])
def test_largest_part_in_either_order(order):
    # table, pin capacitance and remainder are nil, so interval (+) and waveform (-) compete
    small = [replace(point, table_delay=DELAYS[point.input_edge][BENCH_INTERVAL]) for point in POINTS]
    bench = DELAYS["rise"][BENCH_INTERVAL]
    interval, waveform = (3e-12, 2e-12) if order == "interval larger" else (2e-12, 3e-12)
    rise = {**DELAYS["rise"], RING_INTERVAL: bench - interval, NEXT_STAGE: bench - interval,
            DRIVEN: bench - interval + waveform}
    fall = {**DELAYS["fall"], **{run: DELAYS["fall"][BENCH_INTERVAL] for run in (RING_INTERVAL, NEXT_STAGE, DRIVEN)}}
    period = STAGES * (rise[DRIVEN] + fall[DRIVEN])
    split = split_parts(STAGES, small, period, {"rise": rise, "fall": fall})
    assert split["parts"]["interval"]["seconds"] == pytest.approx(STAGES * interval, abs=1e-20)
    assert split["parts"]["waveform"]["seconds"] == pytest.approx(-STAGES * waveform, abs=1e-20)
    assert split["largest"] == ("interval" if order == "interval larger" else "waveform")


@pytest.mark.parametrize("value", [None, float("nan"), float("inf"), "250e-12"])
def test_a_missing_or_garbled_delay_fails(value):
    delays = delays_with({NEXT_STAGE: value})
    if value is None:
        del delays["rise"][NEXT_STAGE]
    with pytest.raises(RingError, match="input rise, next_stage run"):
        split_parts(STAGES, POINTS, PERIOD, delays)


@pytest.mark.parametrize("points", [POINTS[:1], [POINTS[0], POINTS[0]], [POINTS[0], replace(POINTS[1], input_edge="up")]])
def test_stage_points_other_than_one_rise_and_one_fall_fail(points):
    with pytest.raises(RingError, match="one rise and one fall"):
        split_parts(STAGES, points, PERIOD, DELAYS)


@pytest.mark.parametrize("period", [0.0, -PERIOD, float("nan")])
def test_a_period_that_is_not_positive_fails(period):
    with pytest.raises(RingError, match="period"):
        split_parts(STAGES, POINTS, period, DELAYS)


# the unit and its runs on made-up results

@pytest.fixture(scope="module")
def setup(tmp_path_factory):
    setup = planning_setup(NOR4B)
    netlist = tmp_path_factory.mktemp("ports") / f"{NOR4B}.spice"
    netlist.write_text(f".subckt {NOR4B} A B C D_N VGND VNB VPB VPWR Y\n.ends\n")
    setup.netlist = netlist
    return setup


@pytest.fixture(scope="module")
def chain(setup):
    return define_chain(setup.cell, "A", "Y", "B=0 C=0 D_N=1", STAGES, ring=True)


@pytest.mark.parametrize("change, message", [
    (dict(stages=9), "9 stages, but the chain has 11"),
    (dict(wire=-1e-15), "wire"),
    (dict(wire=float("nan")), "wire"),
    (dict(period=float("inf")), "period"),
    (dict(points=POINTS[1:]), "one rise and one fall"),
    (dict(points=[replace(POINTS[0], slew=0.0), POINTS[1]]), "input rise slew"),
    (dict(points=[POINTS[0], replace(POINTS[1], load=float("nan"))]), "input fall load"),
    (dict(points=[replace(POINTS[0], first_delay=None), POINTS[1]]), "input rise first_delay"),
])
def test_split_unit_refuses_garbled_inputs(setup, chain, change, message):
    given = dict(wire=0.0, stages=STAGES, points=POINTS, period=PERIOD) | change
    with pytest.raises(RingError, match=message):
        split_unit(setup, chain, given["wire"], given["stages"], given["points"], given["period"])


def test_a_ring_of_one_stage_is_refused(setup):
    one = define_chain(setup.cell, "A", "Y", "B=0 C=0 D_N=1", 1, ring=True)
    with pytest.raises(RingError, match="1 stages make no ring"):
        split_unit(setup, one, 0.0, 1, POINTS, PERIOD)


def test_one_unit_on_three_circuits(setup, chain):
    unit = split_unit(setup, chain, 2e-15, STAGES, POINTS, PERIOD)
    assert len(unit.jobs) == 1
    assert sorted(circuit.bench for circuit in unit.circuits) == ["cell", "driven stage", "stage"]


def test_stage_decks_hold_the_ring_stages(setup, chain):
    job = split_job(setup, chain, 2e-15, STAGES, POINTS, PERIOD)
    points = next(job)
    assert len(points) == 2 * len(RUNS) * 2
    driven = next(point for point in points if point.circuit.bench == "driven stage")
    deck = standalone_deck(driven)
    assert deck.splitlines()[0] == f"* dalint driven stage bench: {NOR4B} at tt_025C_1v80"
    # side inputs on the rails, each stage's input on the net before it
    assert f"Xprevious ramp VGND VGND VPWR VGND VNB VPB VPWR stage_in {NOR4B}" in deck
    assert f"Xstage stage_in VGND VGND VPWR VGND VNB VPB VPWR stage_out {NOR4B}" in deck
    assert f"Xnext stage_out VGND VGND VPWR VGND VNB VPB VPWR next_out {NOR4B}" in deck
    assert "Cstage_in stage_in 0 2e-15" in deck and "Cstage_out stage_out 0 2e-15" in deck
    assert "Cnext_out next_out 0 9e-15" in deck
    # the inverting previous stage gets a falling first ramp at the ring's half period, at the slew of
    # the fall point, which its own input has in the ring
    ramp = setup.slew_ramp(POINTS[1].slew)
    assert f"Vramp_u u_ramp 0 PULSE(0 1 1e-11 {ramp:.9g} {ramp:.9g} " in deck and " 3.7595e-09)" in deck
    assert "Vramp_lo lo_ramp 0 1.8" in deck and "Vramp_hi hi_ramp 0 0" in deck

    plain = standalone_deck(next(point for point in points if point.circuit.bench == "stage"))
    ramp = setup.slew_ramp(POINTS[0].slew)
    assert "Xprevious" not in plain and f"Vramp_u u_stage_in 0 PULSE(0 1 1e-11 {ramp:.9g} " in plain
    assert "Vramp_lo lo_stage_in 0 0" in plain and "Vramp_hi hi_stage_in 0 1.8" in plain
    assert "Cstage_in" not in plain and "Cstage_out stage_out 0 2e-15" in plain


def test_runs_at_the_ring_interval_keep_the_bench_step(setup, chain):
    points = next(split_job(setup, chain, 0.0, STAGES, POINTS, PERIOD))
    rise = points[:2 * len(RUNS)]
    bench, ring = rise[2], rise[4]
    assert bench.sources[0].half < PERIOD / 2 == ring.sources[0].half
    assert bench.step < toggle_step(PERIOD / 2)
    assert all(point.step == bench.step for point in rise[2::2])
    assert all(point.step == pytest.approx(bench.step / 2) for point in rise[3::2])


def test_runs_at_a_shorter_ring_interval_take_its_step(setup, chain):
    period = 1e-9
    points = next(split_job(setup, chain, 0.0, STAGES, POINTS, period))
    rise = points[:2 * len(RUNS)]
    bench = rise[2]
    assert bench.sources[0].half > period / 2
    ramp = bench.sources[0].ramp
    assert bench.step == toggle_step(bench.sources[0].half, ramp=ramp)
    assert all(point.step == toggle_step(period / 2, ramp=ramp) < bench.step for point in rise[4::2])


def edge_of(point, points) -> str:
    """The input edge of the stage point a run belongs to, from its ramp; a driven stage's previous stage
    ramps at the other edge's slew."""
    ramps = dict(points)
    ramp = next(source.ramp for source in point.sources if source.pin in ("A", "ramp"))
    return other(ramps[ramp]) if point.circuit.bench == "driven stage" else ramps[ramp]


def run_of(point) -> str:
    bench = point.circuit.bench
    if bench == "stage":
        return NEXT_STAGE
    if bench == "driven stage":
        return DRIVEN
    if not point.marks:
        return FIRST_EDGE
    half = next(source.half for source in point.sources if source.pin == "A")
    return RING_INTERVAL if half == PERIOD / 2 else BENCH_INTERVAL


def fake_result(point, delay: float, recorded: str, doublings: int = 0) -> dict:
    """Crossings of every probe: outputs `delay` after their inputs on the recorded edge, 100 ps elsewhere."""
    crossings = {}
    for probe in point.probes:
        start = probe.after + 20e-12
        output = probe.node in ("Y", STAGE_OUT)
        input_edge = other(probe.direction) if output else probe.direction
        extra = (delay if input_edge == recorded else 100e-12) if output else 0.0
        if probe.node == STAGE_IN and probe.fraction != 0.5:
            extra = 40e-12 * probe.fraction
        crossings[probe.key] = start + extra + ((probe.fraction - 0.5) * 10e-12 if output else 0.0)
    return dict(crossings=crossings, marks=list(point.marks), doublings=doublings)


def drive(setup, chain, delay_at, change=lambda run, edge, factor, result: result):
    """Runs split_job on made-up results: `delay_at(run, edge, factor)` gives each run's delay."""
    ramps = [(setup.slew_ramp(point.slew), point.input_edge) for point in POINTS]
    job = split_job(setup, chain, 0.0, STAGES, POINTS, PERIOD)
    points = next(job)
    reference = {}
    rounds = []
    while True:
        rounds.append(points)
        results = []
        for point in points:
            run, edge = run_of(point), edge_of(point, ramps)
            reference.setdefault((run, edge), point.step)
            factor = point.step / reference[(run, edge)]
            result = fake_result(point, delay_at(run, edge, factor), edge)
            results.append(change(run, edge, factor, result))
        try:
            points = job.send(results)
        except StopIteration as stop:
            return stop.value, rounds


def test_runs_that_hold_give_the_split(setup, chain):
    split, rounds = drive(setup, chain, lambda run, edge, factor: DELAYS[edge][run])
    assert len(rounds) == 1
    expected = split_parts(STAGES, POINTS, PERIOD, DELAYS)
    for name, part in expected["parts"].items():
        assert split["parts"][name]["seconds"] == pytest.approx(part["seconds"], abs=1e-18), name
    assert split["edges"]["rise"]["step_factors"] == {run: 1.0 for run in RUNS}
    assert split["edges"]["rise"]["doublings"] == {run: 0 for run in RUNS}
    assert split["edges"]["fall"]["halves"]["ring"] == PERIOD / 2
    assert split["edges"]["rise"]["input_slew"] == pytest.approx(
        40e-12 * (setup.header.slew_upper_rise - setup.header.slew_lower_rise) / setup.header.slew_derate)
    assert split["edges"]["fall"]["input_slew"] == pytest.approx(
        40e-12 * (setup.header.slew_upper_fall - setup.header.slew_lower_fall) / setup.header.slew_derate)


@pytest.mark.parametrize("run", RUNS)
def test_a_failed_run_fails_the_split(setup, chain, run):
    def change(this, edge, factor, result):
        return {"failed": "Y at 0.4100 V, not settled to 0.000 V"} if (this, edge) == (run, "fall") else result

    split, _ = drive(setup, chain, lambda run, edge, factor: DELAYS[edge][run], change)
    assert "parts" not in split and "beside" not in split
    assert split["failed"].startswith(f"input fall, {run} run at 1 of the step: ")
    assert "not settled" in split["failed"]


def test_a_missing_crossing_fails_the_split(setup, chain):
    def change(run, edge, factor, result):
        if (run, edge) == (DRIVEN, "rise"):
            result["crossings"] = {key: value for key, value in result["crossings"].items()
                                   if not key.startswith("stage_out")}
        return result

    split, _ = drive(setup, chain, lambda run, edge, factor: DELAYS[edge][run], change)
    assert "parts" not in split and "input rise, driven run" in split["failed"]
    assert "never crosses" in split["failed"]


@pytest.mark.parametrize("run, fails", [(BENCH_INTERVAL, False), (RING_INTERVAL, True), (NEXT_STAGE, True),
                                        (DRIVEN, True)])
def test_a_doubled_window_fails_only_a_run_at_the_ring_interval(setup, chain, run, fails):
    def change(this, edge, factor, result):
        return dict(result, doublings=1) if this == run else result

    split, _ = drive(setup, chain, lambda run, edge, factor: DELAYS[edge][run], change)
    if fails:
        assert "parts" not in split and "window doubled 1 times" in split["failed"]
    else:
        # the bench's own interval doubles with its window, as the table's run did
        assert "failed" not in split and split["edges"]["rise"]["doublings"][run] == 1
        halves = split["edges"]["rise"]["halves"]
        assert halves["bench"] == pytest.approx(2 * toggle_half(setup, "A", POINTS[0].slew,
                                                                toggle_loads(setup, "Y", POINTS[0].load)))


@pytest.mark.parametrize("half_step, rounds", [(0.199e-12, 1), (0.201e-12, 2)])
def test_step_test_just_within_and_just_past_its_bound(setup, chain, half_step, rounds):
    # 0.2 ps is the larger bound below 40 ps, so the fall delay here is made small
    delays = {"rise": DELAYS["rise"], "fall": {**DELAYS["fall"], NEXT_STAGE: 30e-12}}

    def delay_at(run, edge, factor):
        moved = (run, edge) == (NEXT_STAGE, "fall") and factor <= 0.5
        return delays[edge][run] + (half_step if moved else 0.0)

    split, asked = drive(setup, chain, delay_at)
    assert len(asked) == rounds and "failed" not in split
    if rounds == 2:
        # only the run that disagreed runs again, at half its step and a quarter
        assert len(asked[1]) == 2 and all(run_of(point) == NEXT_STAGE for point in asked[1])
        assert split["edges"]["fall"]["step_factors"][NEXT_STAGE] == 0.5
        assert split["edges"]["fall"]["delays"][NEXT_STAGE] == pytest.approx(30e-12 + half_step, abs=1e-18)
    else:
        assert split["edges"]["fall"]["delays"][NEXT_STAGE] == pytest.approx(30e-12, abs=1e-18)


def test_step_test_of_the_input_slew(setup, chain):
    def change(run, edge, factor, result):
        if (run, edge) == (DRIVEN, "rise"):
            key = next(key for key in result["crossings"] if key.startswith("stage_in") and ":0.800000" in key)
            result["crossings"][key] += 8e-12 * factor
        return result

    split, asked = drive(setup, chain, lambda run, edge, factor: DELAYS[edge][run], change)
    assert len(asked) == STEP_TEST_HALVINGS + 1
    assert split["failed"].startswith("input rise, driven run: step test: input slew ")
    assert "delay" not in split["failed"]


def test_step_test_that_never_holds_fails_the_split(setup, chain):
    split, asked = drive(setup, chain, lambda run, edge, factor: DELAYS[edge][run] + (
        100e-12 * factor if (run, edge) == (FIRST_EDGE, "rise") else 0.0))
    assert len(asked) == STEP_TEST_HALVINGS + 1
    assert "parts" not in split
    assert split["failed"].startswith("input rise, first_edge run: step test: delay ")
    assert f"after {STEP_TEST_HALVINGS} halvings" in split["failed"]


# the nor4b_4 ring through A, simulated

def real_points() -> tuple[dict, list[StagePoint]]:
    case = json.loads((CASES / "nor4b_4.json").read_text())
    return case, [StagePoint(**point) for point in case["points"]]


@pytest.fixture(scope="module")
def nor4b_split(nor4b_setup, tmp_path_factory):
    case, points = real_points()
    ring = define_chain(nor4b_setup.cell, "A", "Y", case["side_state"], case["stages"], ring=True)
    with Pool(2, tmp_path_factory.mktemp("ring_split")) as pool:
        (split,), = pool.run_units([split_unit(nor4b_setup, ring, case["wire"], case["stages"], points,
                                               case["period"])])
    return split


def test_nor4b_ring_split_runs_and_adds_up(nor4b_split):
    split = nor4b_split
    assert "failed" not in split, split.get("failed")
    assert sum(part["seconds"] for part in split["parts"].values()) == pytest.approx(
        split["error"]["seconds"], abs=1e-18)
    assert all(math.isfinite(part["percent"]) for part in split["parts"].values())


def test_nor4b_ring_interval_part_near_the_plan(nor4b_split):
    # the plan measured 0.66 % of the period on this ring; shorter levels make the bench faster
    interval = nor4b_split["parts"]["interval"]["percent"]
    assert -0.81 <= interval <= -0.51


def test_nor4b_ring_history_near_the_plan(nor4b_split):
    # the plan's open chain took 284.1 ps on a first output rise and 259.3 ps on a repeated one
    history = nor4b_split["edges"]["fall"]["per_stage"]["history"]
    assert 19.8e-12 <= history <= 29.8e-12


def test_other_outputs_get_nets_of_their_own_at_the_smallest_load(tmp_path):
    adder = planning_setup("sky130_fd_sc_hd__fa_1")
    adder.netlist = tmp_path / "fa_1.spice"
    adder.netlist.write_text(".subckt sky130_fd_sc_hd__fa_1 A B CIN VGND VNB VPB VPWR COUT SUM\n.ends\n")
    ring = define_chain(adder.cell, "A", "SUM", "B=1 CIN=0", 5, ring=True)
    circuit = stage_circuit(adder, ring, True)
    point = next(point for point in next(split_job(adder, ring, 0.0, 5, POINTS, PERIOD))
                 if point.circuit == circuit)
    deck = standalone_deck(point)
    smallest = other_load(adder, "COUT")
    for name, into, out in (("previous", "ramp", "stage_in"), ("stage", "stage_in", "stage_out"),
                            ("next", "stage_out", "next_out")):
        assert f"X{name} {into} VPWR VGND VGND VNB VPB VPWR {name}_COUT {out} sky130_fd_sc_hd__fa_1" in deck
        assert f"C{name}_COUT {name}_COUT 0 {smallest:.9g}" in deck
