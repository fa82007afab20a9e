import dataclasses
import math
import tomllib

import pytest

from dalint.cell import other_load
from dalint.checks.repeated import (RepeatedError, RepeatedPoint, check_repeated, deck_step, plan_copy,
                                    printed_results, render_deck, run_repeated, worst_repeated)
from dalint.measure.energy import toggle_half, toggle_loads
from dalint.qa import read_limits
from conftest import ROOT, planning_setup
from dalint.spice.models import MARK

NOR4B = "sky130_fd_sc_hd__nor4b_4"
FA = "sky130_fd_sc_hd__fa_1"
SIDE = {"B": 0, "C": 0, "D_N": 1}
CASES = tomllib.loads((ROOT / "tests" / "cases" / "repeated" / "printed.toml").read_text())


@pytest.fixture(scope="module")
def limits():
    return read_limits(ROOT / "signoff" / "dalint.limits.toml")


@pytest.fixture(scope="module")
def nor4b_plan():
    return planning_setup(NOR4B)


def with_netlist(setup, folder, ports):
    """The setup with a netlist that holds only the cell's .subckt line, enough to render its deck."""
    path = folder / f"{setup.cell.name}.spice"
    path.write_text(f".subckt {setup.cell.name} {' '.join(ports)}\n.ends\n")
    return dataclasses.replace(setup, netlist=path)


def nor4b_point(input_edge, half=1.2547642950646217e-9, delay=0.0, transition=0.0, **changes):
    point = RepeatedPoint("Y", "A", dict(SIDE), input_edge, 69e-12, 9e-15, half, delay, transition)
    return dataclasses.replace(point, **changes)


def judged(limits, table, deck):
    """One row from a table's delay and transition against the deck's, in seconds."""
    point = nor4b_point("fall", delay=table[0], transition=table[1])
    return check_repeated([point], [dict(delay=deck[0], transition=deck[1])], limits)[0]


# bound

@pytest.mark.parametrize("reference, bound", [(100e-12, 5e-12), (20e-12, 2e-12)], ids=["5 %", "2 ps"])
@pytest.mark.parametrize("sign", [1, -1], ids=["over", "under"])
@pytest.mark.parametrize("quantity", [0, 1], ids=["delay", "transition"])
def test_bound_either_side(limits, reference, bound, sign, quantity):
    deck = (reference, reference)
    for share, passed in ((0.98, True), (1.02, False)):
        table = list(deck)
        table[quantity] = reference + sign * share * bound
        row = judged(limits, tuple(table), deck)
        assert row["passed"] is passed
        assert row["share"] == pytest.approx(share, rel=1e-9)


# worst

def test_greater_share_of_a_row_wins_in_both_orders(limits):
    deck = (100e-12, 100e-12)
    for table, share in (((102e-12, 104e-12), 0.8), ((104e-12, 102e-12), 0.8)):
        row = judged(limits, table, deck)
        assert row["share"] == pytest.approx(share)
        assert row["errors"]["delay"]["share"] != row["errors"]["transition"]["share"]


def test_worst_point_in_both_orders(limits):
    small = (nor4b_point("fall", delay=101e-12, transition=100e-12), dict(delay=100e-12, transition=100e-12))
    large = (nor4b_point("rise", delay=50e-12, transition=53.75e-12), dict(delay=50e-12, transition=50e-12))
    for order in ((small, large), (large, small)):
        rows = check_repeated([point for point, _ in order], [result for _, result in order], limits)
        worst = worst_repeated(rows)
        assert worst["input_edge"] == "rise"
        assert worst["share"] == pytest.approx(1.5)
        assert not worst["passed"]


def test_a_point_not_measured_is_worst_and_fails(limits):
    measured = (nor4b_point("fall", delay=101e-12, transition=100e-12), dict(delay=100e-12, transition=100e-12))
    failed = (nor4b_point("rise"), dict(failed="c1_out: out of interval"))
    for order in ((measured, failed), (failed, measured)):
        rows = check_repeated([point for point, _ in order], [result for _, result in order], limits)
        worst = worst_repeated(rows)
        assert worst["input_edge"] == "rise" and not worst["passed"] and worst["share"] is None
        assert "out of interval" in worst["reason"]


@pytest.mark.parametrize("table, deck", [((math.nan, 50e-12), (50e-12, 50e-12)),
                                         ((50e-12, 50e-12), (50e-12, math.inf)),
                                         ((50e-12, 50e-12), (None, 50e-12))],
                         ids=["table", "deck", "missing"])
def test_a_value_that_is_not_a_number_fails(limits, table, deck):
    row = judged(limits, table, deck)
    assert not row["passed"] and row["share"] is None and "not a number" in row["reason"]


def test_nothing_to_judge_fails(limits):
    with pytest.raises(RepeatedError, match="no repeated-edge points"):
        worst_repeated([])
    with pytest.raises(RepeatedError, match="1 points but 0"):
        check_repeated([nor4b_point("rise")], [], limits)


# printed output

def edited(case):
    lines = CASES["stdout"].splitlines()
    drop, replace, repeat = case.get("drop", []), case.get("replace", {}), case.get("repeat", [])
    out = []
    for line in lines:
        name = line.split("=")[0].strip()
        if name in drop or line.strip() in drop:
            continue
        if name in replace:
            line = f"{name} = {replace[name]}"
        out.append(line)
        if name in repeat:
            out.append(line)
    return "\n".join(out)


def two_copies(setup):
    return [plan_copy(setup, nor4b_point(edge), index) for index, edge in enumerate(("fall", "rise"))]


def test_printed_crossings_give_delay_and_transition(nor4b_plan):
    results = printed_results(two_copies(nor4b_plan), CASES["returncode"], CASES["stdout"], CASES["stderr"])
    rise, fall = results
    assert rise["delay"] == pytest.approx(1.582009027752e-9 - 1.322264315e-9, abs=1e-18)
    assert rise["transition"] == pytest.approx(1.713870303828e-9 - 1.490752782591e-9, abs=1e-18)
    assert fall["delay"] == pytest.approx(1.372662846154e-9 - 1.322264315e-9, abs=1e-18)
    # a falling output crosses its upper slew point first
    assert fall["transition"] == pytest.approx(1.387479904080e-9 - 1.352900840036e-9, abs=1e-18)


@pytest.mark.parametrize("case", CASES["case"], ids=[case["name"] for case in CASES["case"]])
def test_printed_output_that_fails(nor4b_plan, limits, case):
    results = printed_results(two_copies(nor4b_plan), case.get("returncode", 0), edited(case),
                              case.get("stderr", ""))
    for index, result in enumerate(results):
        if index in case["fails"]:
            assert case["words"] in result["failed"]
        else:
            assert "failed" not in result
    # the values in the table match the clean run, so only the failed points fail
    points = [nor4b_point("fall", delay=259.7e-12, transition=223.1e-12),
              nor4b_point("rise", delay=50.4e-12, transition=34.6e-12)]
    rows = check_repeated(points, results, limits)
    assert [not row["passed"] for row in rows] == [index in case["fails"] for index in range(2)]


# points a deck cannot measure

@pytest.mark.parametrize("changes, words", [
    (dict(input_edge="up"), "neither rise nor fall"),
    (dict(related_pin="E"), "no input E"),
    (dict(output="X"), "no output X"),
    (dict(state={"B": 0, "C": 0}), "each of B, C, D_N"),
    (dict(state={"B": 0, "C": 0, "D_N": 2}), "each of B, C, D_N"),
    (dict(state={"B": 1, "C": 0, "D_N": 1}), "sensitizes 0 arcs"),
    (dict(slew=0.0), "slew 0.0 is not a positive number"),
    (dict(load=math.nan), "load nan"),
    (dict(half=100e-12), "the edges overlap"),
])
def test_a_point_no_deck_can_measure_fails(nor4b_plan, tmp_path, limits, changes, words):
    point = dataclasses.replace(nor4b_point("rise", delay=50e-12, transition=35e-12), **changes)
    results = run_repeated(nor4b_plan, [point], tmp_path)
    assert words in results[0]["failed"]
    assert not check_repeated([point], results, limits)[0]["passed"]
    assert not list(tmp_path.iterdir())


def test_missing_ngspice_fails(nor4b_plan, tmp_path, monkeypatch, limits):
    setup = with_netlist(nor4b_plan, tmp_path, ("A", "B", "C", "D_N", "VGND", "VNB", "VPB", "VPWR", "Y"))
    monkeypatch.setenv("PATH", str(tmp_path / "nothing"))
    points = [nor4b_point("fall", delay=260e-12, transition=223e-12), nor4b_point("rise", delay=50e-12,
                                                                                  transition=35e-12)]
    results = run_repeated(setup, points, tmp_path / "deck")
    assert all("ngspice cannot run" in result["failed"] for result in results)
    assert not any(row["passed"] for row in check_repeated(points, results, limits))


def test_deck_that_fails_in_ngspice(nor4b_plan, tmp_path, limits):
    setup = with_netlist(nor4b_plan, tmp_path, ("A", "B", "C", "D_N", "VGND", "VNB", "VPB", "VPWR", "Y"))
    setup = dataclasses.replace(setup, models=tmp_path / "nokit.lib.spice")
    points = [nor4b_point("fall", delay=260e-12, transition=223e-12)]
    results = run_repeated(setup, points, tmp_path / "deck")
    assert "ngspice run failed" in results[0]["failed"]
    assert not check_repeated(points, results, limits)[0]["passed"]


# deck

def test_deck_has_a_copy_per_point(tmp_path):
    setup = planning_setup(FA)
    ports = ("A", "B", "CIN", "VGND", "VNB", "VPB", "VPWR", "COUT", "SUM")
    setup = with_netlist(setup, tmp_path, ports)
    points = [RepeatedPoint("SUM", "A", {"B": 1, "CIN": 0}, "rise", 50e-12, 10e-15, 0.9e-9, 0, 0),
              RepeatedPoint("COUT", "CIN", {"A": 0, "B": 1}, "fall", 400e-12, 20e-15, 2.5e-9, 0, 0)]
    copies = [plan_copy(setup, point, index) for index, point in enumerate(points)]
    lines = render_deck(setup, copies).splitlines()

    assert lines[0] == f"* dalint repeated-edge bench: {FA} at tt_025C_1v80"
    instances = [line.split() for line in lines if line.startswith("X")]
    assert instances == [["Xc0", "c0_A", "VPWR", "VGND", *ports[3:7], "c0_COUT", "c0_SUM", FA],
                         ["Xc1", "VGND", "VPWR", "c1_CIN", *ports[3:7], "c1_COUT", "c1_SUM", FA]]
    loads = {line.split()[1]: float(line.split()[3]) for line in lines if line.startswith("C")}
    assert loads == {"c0_SUM": 10e-15, "c0_COUT": other_load(setup, "COUT"),
                     "c1_COUT": 20e-15, "c1_SUM": other_load(setup, "SUM")}

    # both measured edges start together, each a half after its own preceding edge
    start = 10e-12 + 2.5e-9
    waves = {line.split()[0]: [float(value) for value in line.split("PWL(")[1].rstrip(")").split()]
             for line in lines if line.startswith("Vc")}
    ramps = [setup.slew_ramp(50e-12), setup.slew_ramp(400e-12)]
    # the kit's ramp has its middle level as a point of its own
    before = start - 0.9e-9
    assert waves["Vc0_A"] == pytest.approx([0, 1.8, before, 1.8, before + ramps[0] / 2, 0.9, before + ramps[0], 0,
                                            start, 0, start + ramps[0] / 2, 0.9, start + ramps[0], 1.8], abs=1e-17)
    assert waves["Vc1_CIN"] == pytest.approx([0, 0, 10e-12, 0, 10e-12 + ramps[1] / 2, 0.9, 10e-12 + ramps[1], 1.8,
                                              start, 1.8, start + ramps[1] / 2, 0.9, start + ramps[1], 0], abs=1e-17)
    measures = [line.split() for line in lines if line.startswith(".meas") and "when" in line]
    assert len(measures) == 8
    assert all(float(words[-1].removeprefix("td=")) == pytest.approx(start, abs=1e-18) for words in measures)

    tran = next(line.split() for line in lines if line.startswith(".tran"))
    assert float(tran[1]) == pytest.approx(deck_step(copies), rel=1e-8)
    assert deck_step(copies) <= ramps[0] / 20
    tails = [toggle_half(setup, point.related_pin, point.slew, toggle_loads(setup, point.output, point.load))
             for point in points]
    assert float(tran[2]) == pytest.approx(start + max(tails), rel=1e-8)


# nor4b_4 A in a real deck

@pytest.fixture(scope="module")
def nor4b_deck(nor4b_setup, tmp_path_factory):
    half = toggle_half(nor4b_setup, "A", 69e-12, toggle_loads(nor4b_setup, "Y", 9e-15))
    points = [nor4b_point("fall", half), nor4b_point("rise", half), nor4b_point("fall", 1.32e-9)]
    folder = tmp_path_factory.mktemp("repeated")
    return (half, points, run_repeated(nor4b_setup, points, folder / "step"),
            run_repeated(nor4b_setup, points, folder / "half_step", factor=0.5))


def test_nor4b_repeated_edges(nor4b_deck):
    # At the toggle half period (1.2548 ns) this deck gave a Y rise of 259.75 ps (slew 223.12 ps) and a Y
    # fall of 50.40 ps (34.58 ps), and 260.09 ps after 1.32 ns.
    _, _, results, _ = nor4b_deck
    y_rise, y_fall, y_rise_later = results
    assert y_rise_later["delay"] == pytest.approx(260.1e-12, abs=0.5e-12)
    assert y_rise["delay"] == pytest.approx(260.1e-12, abs=1e-12)
    assert y_fall["delay"] == pytest.approx(50.3e-12, abs=0.5e-12)
    assert 200e-12 < y_rise["transition"] < 250e-12 and 25e-12 < y_fall["transition"] < 45e-12


def test_nor4b_step_halved_agrees(nor4b_deck, limits):
    _, _, results, halved = nor4b_deck
    for result, finer in zip(results, halved):
        for quantity in ("delay", "transition"):
            assert abs(result[quantity] - finer[quantity]) <= limits.tolerance(finer[quantity]) / 10


def test_nor4b_swapped_edges_fail(nor4b_deck, limits):
    _, points, results, _ = nor4b_deck
    points, results = points[:2], results[:2]
    straight = [dataclasses.replace(point, delay=result["delay"], transition=result["transition"])
                for point, result in zip(points, results)]
    assert all(row["passed"] for row in check_repeated(straight, results, limits))
    swapped = [dataclasses.replace(point, delay=result["delay"], transition=result["transition"])
               for point, result in zip(points, results[::-1])]
    rows = check_repeated(swapped, results, limits)
    assert not any(row["passed"] for row in rows)
    assert min(row["share"] for row in rows) > 5


# what the command line printed, kept in the run's cache

def cached_setup(nor4b_plan, tmp_path):
    setup = with_netlist(nor4b_plan, tmp_path, ("A", "B", "C", "D_N", "VGND", "VNB", "VPB", "VPWR", "Y"))
    models = tmp_path / "models.lib.spice"
    models.write_text(MARK + "\n* made-up models\n")
    return dataclasses.replace(setup, models=models)


def test_a_deck_is_run_once_and_read_again_from_the_cache(nor4b_plan, tmp_path, monkeypatch):
    from dalint.checks import repeated
    from dalint.spice.cache import Cache

    setup = cached_setup(nor4b_plan, tmp_path)
    runs = []

    def printed(folder, deck):
        runs.append(deck)
        return dict(returncode=1, stdout="", stderr="Error: made-up models\n")

    monkeypatch.setattr(repeated, "command_line", printed)
    cache = Cache(tmp_path / "cache" / "sim.sqlite")
    points = [nor4b_point("fall", delay=260e-12, transition=223e-12)]
    first = run_repeated(setup, points, tmp_path / "deck", cache=cache)
    again = run_repeated(setup, points, tmp_path / "deck", cache=cache, cached_only=True)
    assert len(runs) == 1 and first == again and "failed" in first[0]

    # another deck is not in the cache, and with cached_only it stops the check
    other = [dataclasses.replace(points[0], load=10e-15)]
    with pytest.raises(RepeatedError, match="not in the cache"):
        run_repeated(setup, other, tmp_path / "deck", cache=cache, cached_only=True)
    assert len(runs) == 1


def test_a_garbled_printed_row_stops_with_the_cache_error(nor4b_plan, tmp_path, monkeypatch):
    from dalint.checks import repeated
    from dalint.spice.cache import Cache, CacheError

    setup = cached_setup(nor4b_plan, tmp_path)
    cache = Cache(tmp_path / "cache" / "sim.sqlite")
    points = [nor4b_point("fall", delay=260e-12, transition=223e-12)]
    monkeypatch.setattr(repeated, "command_line", lambda folder, deck: dict(returncode=0, stdout="", stderr=""))
    run_repeated(setup, points, tmp_path / "deck", cache=cache)
    cache.db.execute("update printed set result = ?", ('{"returncode": "0", "stdout": "", "stderr": ""}',))
    with pytest.raises(CacheError, match="no exit status"):
        run_repeated(setup, points, tmp_path / "deck", cache=cache)
    cache.db.execute("update printed set result = ?", ("not json",))
    with pytest.raises(CacheError, match="not JSON"):
        run_repeated(setup, points, tmp_path / "deck", cache=cache)
