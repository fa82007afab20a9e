from pathlib import Path

import pytest

from conftest import extract
from dalint.checks.pending import listing, read_rows
from dalint.paths import BOUND, DRIVER, PathError, judge, read_cases, uses, verdict, verilog
from dalint.kit import find_kit
from dalint.liberty.read import read_cell
from dalint.qa import PATH_MISSES

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "paths" / "cases.toml"
PENDING = ROOT / "signoff" / "pending"
# how far a listed miss may move before its row and pending figure must be measured again, in points
LISTED_DRIFT_PCT = 1.0


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("path-netlists")
    for name in [DRIVER] + sorted({f"sky130_fd_sc_hd__{case.cell}" for case in read_cases(CASES)}):
        extract(folder, name)
    return folder


@pytest.mark.parametrize("case", read_cases(CASES), ids=lambda case: case.name)
def test_path_under_fanout_within_bound(case, netlists, tmp_path):
    verdict = judge(case, netlists, ROOT, tmp_path)
    text = (f"{case.name}: OpenSTA {verdict['opensta'] * 1e12:.1f} ps against ngspice "
            f"{verdict['ngspice'] * 1e12:.1f} ps, {100 * verdict['error']:+.1f} %")
    if case.listed:
        assert abs(verdict["error"]) > BOUND, f"{text}, which holds, so the row must no longer name {case.listed}"
        assert abs(100 * verdict["error"] - case.listed_error) <= LISTED_DRIFT_PCT, (
            f"{text}, where the row lists {case.listed_error:+.2f} %")
        pytest.xfail(f"listed miss, {case.listed}: {text}")
    assert abs(verdict["error"]) <= BOUND, text


def test_a_listed_row_is_of_a_cell_left_out_and_timed_on_its_model():
    rows = read_rows(PENDING)
    listed = [case for case in read_cases(CASES) if case.listed]
    for case in listed:
        assert case.full_cell in PATH_MISSES, case.name
        assert listing(f"cell:{case.full_cell}/{case.corner}/paths", rows) == case.listed, case.name
        assert f"{case.listed_error:.2f} %" in rows[case.listed], f"{case.name}: the pending row lacks its error"
        assert Path(case.library).parts[:2] == ("liberty", "left_out"), case.name
    # a cell left out with no row that misses has passed, and goes back into the written library
    assert {case.full_cell for case in listed} == set(PATH_MISSES)


def test_a_cell_left_out_is_timed_on_its_model_and_in_no_written_library():
    for case in read_cases(CASES):
        if case.full_cell in PATH_MISSES:
            assert Path(case.library).parts[:2] == ("liberty", "left_out"), case.name
    written = [path for path in (ROOT / "liberty").rglob("dalint__*.lib") if "left_out" not in path.parts]
    assert written
    for path in written:
        text = path.read_text()
        for cell in PATH_MISSES:
            assert f'cell ("{cell}")' not in text, f"{path} holds {cell}"


def test_each_timed_net_carries_its_fanout():
    case = next(case for case in read_cases(CASES) if case.stages == 11)
    cell = read_cell(find_kit().liberty(case.corner), case.full_cell)
    found = uses(case, cell)
    for stage in range(1, case.stages + 1):
        net = case.net(stage)
        pins = [use for use in found for pin, value in use.nets if value == net and pin == case.input]
        assert len(pins) == case.fanout
    text = verilog(case, found)
    assert text.count(f"{case.full_cell} ") == case.stages + (case.stages - 1) * (case.fanout - 1) + case.fanout


@pytest.mark.parametrize("text, words", [
    ("", r"no \[\[case\]\]"),
    ("[[case]]\nname = 'x'\n", "missing"),
    ("[[case]]\nname='x'\ncorner='tt_025C_1v80'\nlibrary='x'\ncell='clkinv_8'\ninput='A'\noutput='Y'\nstate=''\n"
     "stages=0\nfanout=1\ninput_edge='rise'\n", "stages"),
    ("[[case]]\nname='x'\ncorner='tt_025C_1v80'\nlibrary='x'\ncell='clkinv_8'\ninput='A'\noutput='Y'\nstate=''\n"
     "stages=1\nfanout=1\ninput_edge='up'\n", "input_edge"),
    ("[[case]]\nname='x'\ncorner='tt_025C_1v80'\nlibrary='x'\ncell='clkinv_8'\ninput='A'\noutput='Y'\nstate='B'\n"
     "stages=1\nfanout=1\ninput_edge='rise'\n", "PIN=0"),
    ("[[case]]\nname='x'\ncorner='tt_025C_1v80'\nlibrary='x'\ncell='clkinv_8'\ninput='A'\noutput='Y'\nstate=''\n"
     "stages=1\nfanout=1\ninput_edge='rise'\nlisted='spec:x'\nlisted_error_pct=-12.0\n", "listed"),
    ("[[case]]\nname='x'\ncorner='tt_025C_1v80'\nlibrary='x'\ncell='clkinv_8'\ninput='A'\noutput='Y'\nstate=''\n"
     "stages=1\nfanout=1\ninput_edge='rise'\nlisted=1\nlisted_error_pct=-12.0\n", "listed"),
    ("[[case]]\nname='x'\ncorner='tt_025C_1v80'\nlibrary='x'\ncell='clkinv_8'\ninput='A'\noutput='Y'\nstate=''\n"
     "stages=1\nfanout=1\ninput_edge='rise'\nlisted='cell:x/*/paths'\n", "come together"),
    ("[[case]]\nname='x'\ncorner='tt_025C_1v80'\nlibrary='x'\ncell='clkinv_8'\ninput='A'\noutput='Y'\nstate=''\n"
     "stages=1\nfanout=1\ninput_edge='rise'\nlisted='cell:x/*/paths'\nlisted_error_pct='big'\n", "percentage"),
])
def test_garbled_case_is_refused(tmp_path, text, words):
    path = tmp_path / "cases.toml"
    path.write_text(text)
    with pytest.raises(PathError, match=words):
        read_cases(path)


def test_missing_library_fails(netlists, tmp_path):
    case = read_cases(CASES)[0]
    with pytest.raises(PathError, match="library missing"):
        judge(case, netlists, tmp_path, tmp_path / "run")


@pytest.mark.parametrize("share, passed", [(0.0999, True), (0.1001, False)])
@pytest.mark.parametrize("sign", [1, -1])
def test_verdict_just_inside_and_just_past_the_bound(share, passed, sign):
    found = verdict(100e-12 * (1 + sign * share), 100e-12)
    assert found["passed"] is passed and found["error"] == pytest.approx(sign * share, rel=1e-9)


def test_verdict_reads_opensta_against_ngspice_and_not_the_reverse():
    assert verdict(110e-12, 100e-12)["error"] == pytest.approx(0.10, rel=1e-9)
    assert verdict(100e-12, 110e-12)["error"] == pytest.approx(-1 / 11, rel=1e-9)


@pytest.mark.parametrize("value", [0.0, -1e-12, float("nan"), float("inf")])
def test_verdict_refuses_a_delay_that_is_not_a_positive_number(value):
    with pytest.raises(PathError):
        verdict(value, 100e-12)
    with pytest.raises(PathError):
        verdict(100e-12, value)
