from pathlib import Path

import pytest

from conftest import extract
from dalint.checks.balance import read_library
from dalint.kit import find_kit, parse_corner
from dalint.liberty.library import read_written
from dalint.liberty.read import read_cell
from dalint.loaded import (BOUND, COUNTED, DRIVER, Edge, LoadedCase, LoadedError, book, judge, make_bench, measures,
                           net, read_cases, render, summary, uses, verdict, wired_nets)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "loaded" / "cases.toml"
TOY = ROOT / "tests" / "cases" / "loaded" / "toy_nand2.lib"
FJ = 1e-15
NS = 1e-9

ROW = {"name": "'x'", "corner": "'tt_025C_1v80'", "library": "'x.lib'", "cell": "'xnor3_1'", "input": "'C'",
       "output": "'X'", "state": "'A=0 B=1'", "stages": "5", "fanout": "3", "wire_ff": "2.0", "toggles": "40",
       "interval_ns": "6.0"}


def case_text(**changes) -> str:
    row = {**ROW, **changes}
    return "[[case]]\n" + "".join(f"{key} = {value}\n" for key, value in row.items() if value is not None)


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loaded-netlists")
    for name in [DRIVER] + sorted({case.full_cell for case in read_cases(CASES)}):
        extract(folder, name)
    return folder


# the committed cases

@pytest.mark.parametrize("case", read_cases(CASES), ids=lambda case: case.name)
def test_supply_energy_within_bound_of_booked(case, netlists, tmp_path):
    row = judge(case, netlists, ROOT, tmp_path)
    assert abs(row["error"]) <= BOUND, (
        f"{summary(row)}; at twice the step {row['step'] * 2e12:g} ps the error was {100 * row['coarse_error']:+.2f} %")


def test_deck_measures_every_edge_of_every_stage_net(netlists, tmp_path):
    case = next(case for case in read_cases(CASES) if case.fanout > 1)
    bench = make_bench(case, netlists, tmp_path)
    text = render(bench, 4e-12)
    wired = wired_nets(bench.found, bench.functions)
    assert text.startswith("* dalint loaded-energy bench: ")
    assert len(measures(bench, 4e-12)) == len(COUNTED) + case.toggles * (case.stages + 1) * 3 + 1 + len(wired)
    assert text.count(".meas tran") == len(measures(bench, 4e-12))
    assert text.count("\nCwire_") == len(wired) == 1 + case.stages + case.stages * (case.fanout - 1)


# the circuit

def test_each_stage_input_carries_its_fanout_and_the_last_net_none():
    case = next(case for case in read_cases(CASES) if case.fanout > 1)
    cell = read_cell(find_kit().liberty(case.corner), case.full_cell)
    found = uses(case, cell)
    for stage in range(case.stages + 1):
        pins = [use for use in found for pin, value in use.nets if value == net(stage) and pin == case.input]
        assert len(pins) == (case.fanout if stage < case.stages else 0)
    sides = {pin: value for use in found for pin, value in use.nets if pin in dict(case.state)}
    assert sides == {"A": "tie_lo", "B": "tie_hi"}


# case files

@pytest.mark.parametrize("text, words", [
    ("", "expected"),
    (case_text(toggles=None), "missing"),
    (case_text(seed="1"), "unknown"),
    (case_text(wire_ff="'two'"), "wire_ff"),
    (case_text(wire_ff="-1.0"), "wire_ff"),
    (case_text(stages="0"), "stages"),
    (case_text(toggles="1.5"), "toggles"),
    (case_text(fanout="true"), "fanout"),
    (case_text(interval_ns="0.05"), "interval_ns"),
    (case_text(interval_ns="nan"), "interval_ns"),
    (case_text(state="'A=2 B=1'"), "PIN=0"),
    (case_text(state="'A=0 A=1'"), "twice"),
    (case_text(corner="'nokit_025C_1v80'"), "corner"),
    (case_text() + case_text(), "given twice"),
    ("[[case]\n", "cases.toml"),
])
def test_garbled_case_is_refused(tmp_path, text, words):
    path = tmp_path / "cases.toml"
    path.write_text(text)
    with pytest.raises(LoadedError, match=words):
        read_cases(path)


def test_missing_case_file_is_refused(tmp_path):
    with pytest.raises(LoadedError):
        read_cases(tmp_path / "cases.toml")


def test_side_state_must_name_every_other_input(tmp_path):
    path = tmp_path / "cases.toml"
    path.write_text(case_text(state="'A=0'"))
    case = read_cases(path)[0]
    with pytest.raises(LoadedError, match="side state"):
        uses(case, read_cell(find_kit().liberty(case.corner), case.full_cell))


# missing and garbled inputs

def test_missing_library_fails(tmp_path):
    case = read_cases(CASES)[0]
    with pytest.raises(LoadedError, match="library missing"):
        judge(case, tmp_path, tmp_path, tmp_path / "run")


def test_garbled_library_fails(tmp_path):
    case = read_cases(CASES)[0]
    library = tmp_path / case.library
    library.parent.mkdir(parents=True)
    library.write_text("library (dalint__tt_025C_1v80) {\n  time_unit : \"1ns\";\n  cell (x) {\n")
    with pytest.raises(LoadedError):
        judge(case, tmp_path, tmp_path, tmp_path / "run")


def test_missing_netlist_fails(tmp_path):
    case = read_cases(CASES)[0]
    with pytest.raises(LoadedError, match="extracted netlist missing"):
        judge(case, tmp_path, ROOT, tmp_path / "run")


def test_garbled_netlist_fails(tmp_path):
    case = read_cases(CASES)[0]
    for name in (case.full_cell, DRIVER):
        (tmp_path / f"{name}.spice").write_text(f".subckt {name} A Y VPWR\n.ends\n")
    with pytest.raises(LoadedError, match="does not match"):
        judge(case, tmp_path, ROOT, tmp_path / "run")


# verdict

@pytest.mark.parametrize("share, passed", [(0.0199, True), (0.0201, False)])
@pytest.mark.parametrize("sign", [1, -1])
def test_verdict_just_inside_and_just_past_the_bound(share, passed, sign):
    found = verdict(10e-12 * (1 + sign * share), 10e-12)
    assert found["passed"] is passed and found["error"] == pytest.approx(sign * share, rel=1e-9)


def test_verdict_reads_booked_against_supply():
    assert verdict(11e-12, 10e-12)["error"] == pytest.approx(0.10, rel=1e-9)


@pytest.mark.parametrize("value", [0.0, -1e-12, float("nan"), float("inf")])
def test_verdict_refuses_an_energy_that_is_not_a_positive_number(value):
    with pytest.raises(LoadedError):
        verdict(value, 10e-12)
    with pytest.raises(LoadedError):
        verdict(10e-12, value)


# booking against a hand calculation

def toy():
    library = read_library(read_written(TOY, parse_corner("tt_025C_1v80")), "toy_nand2")
    case = LoadedCase("toy", "tt_025C_1v80", str(TOY), "toy_nand2", "A", "Y", (("B", 1),), stages=2, fanout=2,
                      wire=1 * FJ, toggles=2, interval=4 * NS)
    levels = {"tie_lo": 0, "tie_hi": 1, "n0": 0, "n1": 1}
    edges = [Edge("n0", "rise", 1.0 * NS, 0.055 * NS), Edge("n1", "fall", 1.05 * NS, 0.01 * NS),
             Edge("n0", "fall", 5.0 * NS, 0.055 * NS), Edge("n1", "rise", 5.05 * NS, 0.1 * NS)]
    return library, uses(case, library.cell), levels, edges


def test_booking_of_a_made_up_run_matches_the_hand_calculation():
    """Two NAND stages with B high, each stage input with one more load, 1 fF of wire, VDD 1.8 V.

    Switching: n2 and load1_1_Y rise with n1's fall (1 fF each), n1 and load0_1_Y with n0's fall (1 + 2 * 2 fF
    and 1 fF): 8 fF * 3.24 = 25.92 fJ.
    Pin A groups at B: 2 pins * (2 + 0.5 + 1 + 3) fJ = 13 fJ.
    Y from A: n0 rise 18 + 15 (n1 at 4 fF, 30 % up the load index), n1 fall 10 + 10, n0 fall 24 + 20
    (n1 at 5 fF), n1 rise 25 + 25, so 147 fJ.
    Leakage: on n0, 50 nW for 1 ns, 100 nW for 4 ns and 50 nW for 5 ns, 0.7 fJ each; on n1, 100 nW for
    1.05 ns, 50 nW for 4 ns and 100 nW for 4.95 ns, 0.8 fJ each; 3 fJ in all."""
    library, found, levels, edges = toy()
    booking = book(library, found, 1 * FJ, 1.8, levels, edges, 10 * NS)
    assert booking.switching == pytest.approx(25.92 * FJ, rel=1e-9)
    assert booking.input_pin == pytest.approx(13 * FJ, rel=1e-9)
    assert booking.internal == pytest.approx(147 * FJ, rel=1e-9)
    assert booking.leakage == pytest.approx(3 * FJ, rel=1e-9)
    assert booking.total == pytest.approx(188.92 * FJ, rel=1e-9)


def test_booking_refuses_a_slew_outside_the_table():
    library, found, levels, edges = toy()
    edges[0] = Edge("n0", "rise", 1.0 * NS, 0.2 * NS)
    with pytest.raises(LoadedError, match="outside the table"):
        book(library, found, 1 * FJ, 1.8, levels, edges, 10 * NS)


def test_booking_refuses_an_edge_to_the_level_a_net_holds():
    library, found, levels, edges = toy()
    edges[1] = Edge("n1", "rise", 1.05 * NS, 0.01 * NS)
    with pytest.raises(LoadedError, match="already there"):
        book(library, found, 1 * FJ, 1.8, levels, edges, 10 * NS)


def test_booking_refuses_a_pin_without_its_capacitance(tmp_path):
    path = tmp_path / TOY.name
    path.write_text(TOY.read_text().replace("rise_capacitance : 0.002;", ""))
    library = read_library(read_written(path, parse_corner("tt_025C_1v80")), "toy_nand2")
    _, found, levels, edges = toy()
    with pytest.raises(LoadedError, match="rise_capacitance"):
        book(library, found, 1 * FJ, 1.8, levels, edges, 10 * NS)
