import math
import re
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest

from dalint.arcs import State, static_vectors
from dalint.checks.gate import GateError
from dalint.checks.leakage import check_leakage, failure_text, judge_vector, leakage_bound, report_row
from dalint.kit import parse_corner
from dalint.liberty.library import read_written
from dalint.liberty.parse import LibertyError
from dalint.measure import MeasureError
from dalint.measure.leakage import leakage_points, leakage_power, settled_leakage_points, settled_leakage_power
from dalint.spice.bench import standalone_deck
from dalint.spice.pool import Pool
from dalint.spice.ngspice import SPICEINIT

CASES = Path(__file__).resolve().parent / "cases" / "leakage"
NOR2 = "sky130_fd_sc_hd__nor2_1"
CORNER = parse_corner("tt_025C_1v80")
HEADER = SimpleNamespace(voltage=1.8, leakage_unit=1e-9)
WRITTEN = {"!A&!B": 400e-12, "!A&B": 100e-12, "A&!B": 60e-12, "A&B": 30e-12}


# Arithmetic

def two_input_setup():
    return SimpleNamespace(vdd=1.8, cell=SimpleNamespace(name="x", inputs=["A", "B"]))


def test_leakage_power_by_hand():
    setup = two_input_setup()
    vector = State((("A", 1), ("B", 0)))
    # VPWR gives 10 pA out of its + node; input A sinks 1 pA into its source; the grounds carry current at 0 V
    currents = {"VPWR": -10e-12, "VPB": -1e-12, "VGND": 11e-12, "VNB": 0.0, "VA": 1e-12, "VB": 0.0}
    expected = 1.8 * (10e-12 + 1e-12) - 1.8 * 1e-12
    assert leakage_power(setup, vector, {"currents": currents}) == pytest.approx(expected, rel=1e-6, abs=0)
    with pytest.raises(MeasureError):
        leakage_power(setup, vector, {"currents": {"VPWR": 0.0}})
    with pytest.raises(MeasureError):
        leakage_power(setup, vector, {"failed": "ngspice: error"})


def marked_run(doublings=0):
    # charges at 1 ns and 2 ns: VPWR gives 20 pA, input A sinks 2 pA, VPB and the grounds add nothing at 1.8 V
    flows = {"VPWR": -20e-12, "VPB": 0.0, "VGND": 18e-12, "VNB": 5e-12, "VA": 2e-12, "VB": 7e-12}
    span = 1e-9 * 2**doublings
    return {"marked": {"charges": {name: [3e-21, 3e-21 + flow * span] for name, flow in flows.items()}},
            "doublings": doublings, "marks": [span, 2 * span]}


@pytest.mark.parametrize("doublings", [0, 2])
def test_settled_leakage_power_by_hand(doublings):
    setup = two_input_setup()
    vector = State((("A", 1), ("B", 0)))
    expected = 1.8 * 20e-12 - 1.8 * 2e-12
    assert settled_leakage_power(setup, vector, marked_run(doublings)) == pytest.approx(expected, rel=1e-9,
                                                                                              abs=0)


def test_settled_leakage_power_refuses_an_incomplete_run():
    setup = two_input_setup()
    vector = State((("A", 1), ("B", 0)))
    run = marked_run()
    del run["marked"]["charges"]["VB"]
    with pytest.raises(MeasureError, match="no charge"):
        settled_leakage_power(setup, vector, run)
    with pytest.raises(MeasureError, match="not settled"):
        settled_leakage_power(setup, vector, {"failed": "Y not settled"})
    with pytest.raises(MeasureError, match="two marks"):
        settled_leakage_power(setup, vector, dict(marked_run(), marks=[2e-9]))


# clkinv_8 in ngspice

@pytest.fixture(scope="module")
def clkinv_leakage(clkinv_setup, tmp_path_factory):
    setup = clkinv_setup
    operating = leakage_points(setup)
    settled = settled_leakage_points(setup)
    with Pool(2, tmp_path_factory.mktemp("leakage") / "build") as pool:
        runs = pool.run(operating + settled)
    vectors = static_vectors(setup.cell.inputs)
    count = len(vectors)
    return dict(setup=setup, vectors=vectors, operating=operating, settled=settled,
                operating_power=[leakage_power(setup, vector, run) for vector, run in zip(vectors, runs[:count])],
                settled_power=[settled_leakage_power(setup, vector, run) for vector, run in zip(vectors, runs[count:])])


def printed(deck: str, folder: Path) -> dict[str, float]:
    path = folder / "leakage.sp"
    path.write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
    assert done.returncode == 0, done.stdout + done.stderr
    return {name.lower(): float(value) for name, value in re.findall(r"^(\S+)\s+=\s+(\S+)", done.stdout, flags=re.M)}


def test_operating_point_equals_the_command_line(clkinv_leakage, tmp_path):
    # A high: the output is low and the PMOS leaks from VPWR and VPB, and input A carries no current
    vdd, k = clkinv_leakage["setup"].vdd, 1
    assert clkinv_leakage["vectors"][k].as_dict() == {"A": 1}
    values = printed(standalone_deck(clkinv_leakage["operating"][k]), tmp_path)
    by_hand = -vdd * (values["i(vpwr)"] + values["i(vpb)"] + values["i(va)"])
    assert by_hand > 0
    assert clkinv_leakage["operating_power"][k] == pytest.approx(by_hand, rel=1e-3, abs=0)


def test_settled_transient_equals_the_command_line(clkinv_leakage, tmp_path):
    vdd, k = clkinv_leakage["setup"].vdd, 1
    point = clkinv_leakage["settled"][k]
    values = printed(standalone_deck(point), tmp_path)
    moved = {name: values[f"m1_q_{name}"] - values[f"m0_q_{name}"] for name in ("vpwr", "vpb", "va")}
    by_hand = -vdd * sum(moved.values()) / (point.marks[1] - point.marks[0])
    assert by_hand > 0
    assert clkinv_leakage["settled_power"][k] == pytest.approx(by_hand, rel=1e-3, abs=0)


def test_settled_transient_agrees_with_the_operating_point(clkinv_leakage):
    for vector, operating, settled in zip(clkinv_leakage["vectors"], clkinv_leakage["operating_power"],
                                          clkinv_leakage["settled_power"]):
        assert operating > 0 and settled > 0, vector.when
        assert abs(settled - operating) <= leakage_bound(settled, clkinv_leakage["setup"].vdd), vector.when


# Check on the written file

def records(values=WRITTEN):
    vectors = []
    for vector in static_vectors(["A", "B"]):
        if vector.when in values:
            vectors.append(dict(values=vector.as_dict(), power=values[vector.when]))
    return [dict(cell=NOR2, vectors=vectors)]


def rows_of(library, values=WRITTEN):
    (checked,) = check_leakage(read_written(CASES / library, CORNER), records(values), HEADER)
    return checked, {row["when"]: row for row in checked["rows"]}


def test_clean_library_passes():
    checked, rows = rows_of("clean.lib")
    assert checked["passed"]
    assert all(rows[when]["group"] == when for when in WRITTEN)
    assert rows["!A&!B"]["written"] == pytest.approx(400e-12, rel=1e-9, abs=0)


def test_swapped_when_strings_fail():
    checked, rows = rows_of("swapped.lib")
    assert not checked["passed"]
    failed = sorted(when for when, row in rows.items() if not row["passed"])
    assert failed == ["!A&!B", "A&B"]
    assert "written 30.00 pW against 400.00 pW" in failure_text(rows["!A&!B"])
    assert "(bound 20.00 pW)" in failure_text(rows["!A&!B"])


def test_missing_group_fails():
    checked, rows = rows_of("missing.lib")
    assert not checked["passed"]
    assert rows["A&!B"]["reason"] == "no leakage_power group holds"
    assert checked["worst"]["when"] == "A&!B"
    assert "A&!B: no leakage_power group holds" in failure_text(rows["A&!B"])


def test_overlapping_groups_fail():
    checked, rows = rows_of("overlapping.lib")
    assert not checked["passed"]
    assert rows["A&!B"]["reason"] == "2 leakage_power groups hold (A&!B, A)"
    # A alone holds at A&B and carries that vector's value
    assert rows["A&B"]["passed"] and rows["A&B"]["group"] == "A"


def test_unreadable_library_fails(tmp_path):
    with pytest.raises(LibertyError, match="garbled"):
        rows_of("garbled.lib")
    with pytest.raises(LibertyError, match="cannot read"):
        check_leakage(read_written(tmp_path / "absent.lib", CORNER), records(), HEADER)
    with pytest.raises(LibertyError, match="not found"):
        check_leakage(read_written(CASES / "clean.lib", CORNER), [dict(records()[0], cell="sky130_fd_sc_hd__nor3_1")],
                      HEADER)


def test_garbled_when_fails(tmp_path):
    library = tmp_path / "when.lib"
    library.write_text((CASES / "clean.lib").read_text().replace('"A&B"', '"A&&B"'))
    with pytest.raises(GateError, match="unreadable"):
        check_leakage(read_written(library, CORNER), records(), HEADER)


def test_vector_without_a_second_value_fails():
    values = dict(WRITTEN)
    del values["!A&B"]
    checked, rows = rows_of("clean.lib", values)
    assert not checked["passed"]
    assert rows["!A&B"]["reason"] == "no settled transient for this vector"
    assert report_row(rows["!A&B"])["settled_pw"] is None


@pytest.mark.parametrize("share, passed", [(0.049, True), (0.051, False)])
@pytest.mark.parametrize("sign", [1, -1])
def test_percent_bound(share, passed, sign):
    # 400 pW is past the 9 pW floor, so 5 % of the settled value bounds it
    second = 400e-12 / (1 + sign * share)
    checked, rows = rows_of("clean.lib", dict(WRITTEN, **{"!A&!B": second}))
    assert rows["!A&!B"]["passed"] is passed
    assert rows["!A&!B"]["bound"] == pytest.approx(0.05 * second, rel=1e-9, abs=0)
    assert checked["passed"] is passed


@pytest.mark.parametrize("difference, passed", [(8.9e-12, True), (9.1e-12, False)])
@pytest.mark.parametrize("sign", [1, -1])
def test_floor_bound(difference, passed, sign):
    # 5 pA at 1.8 V
    checked, rows = rows_of("clean.lib", dict(WRITTEN, **{"A&B": 30e-12 + sign * difference}))
    assert rows["A&B"]["bound"] == pytest.approx(9e-12, rel=1e-9, abs=0)
    assert rows["A&B"]["passed"] is passed


# Each pair differs by exactly its bound in binary. 5 % of 20 * 2^-36 W (291 pW) is 2^-36 W (14.55 pW), past
# the 9 pW floor, and 18 pW lies the floor itself away from 9 pW.
AT_THE_BOUND = [(20 * 2.0**-36, 21 * 2.0**-36), (20 * 2.0**-36, 19 * 2.0**-36),
                (9e-12, 18e-12), (18e-12, 9e-12)]


def judged(second, written):
    # a leakage unit of one watt keeps the written value exactly as given
    cell = SimpleNamespace(name=NOR2, leakage=[SimpleNamespace(when="A&!B", value=written)])
    return judge_vector(cell, State((("A", 1), ("B", 0))), second, SimpleNamespace(voltage=1.8, leakage_unit=1.0))


@pytest.mark.parametrize("second, written", AT_THE_BOUND)
def test_difference_exactly_at_the_bound_passes(second, written):
    row = judged(second, written)
    assert row["ratio"] == 1.0
    assert row["passed"]


@pytest.mark.parametrize("second, written", AT_THE_BOUND)
def test_difference_just_past_the_bound_fails(second, written):
    row = judged(second, math.nextafter(written, math.inf if written > second else -math.inf))
    assert row["ratio"] > 1.0
    assert not row["passed"]


@pytest.mark.parametrize("order", [0, 1])
def test_worst_row_in_either_order(order):
    offsets = (3e-12, 6e-12) if order == 0 else (6e-12, 3e-12)
    values = dict(WRITTEN, **{"!A&B": 100e-12 + offsets[0], "A&!B": 60e-12 + offsets[1]})
    checked, _ = rows_of("clean.lib", values)
    assert checked["passed"]
    assert checked["worst"]["when"] == ("A&!B" if order == 0 else "!A&B")
    assert abs(checked["worst"]["difference"]) == pytest.approx(6e-12, rel=1e-6, abs=0)
