import copy
import shutil
import sqlite3
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from dalint.checks.pending import PendingError, main as pending_main, read_misses, read_rows
from dalint.cli import main
from dalint.qa import QaError, Run, Runs, read_limits
from dalint.spice.bench import Circuit, Instance, Load, Point, Probe, Source
from dalint.spice.cache import CacheError, result_fault
from dalint.spice.convergence import converge, problem
from dalint.spice.pool import Pool

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "bad_input"
POOL_CASES = ROOT / "tests" / "cases" / "pool"


# limits

@pytest.mark.parametrize("name, says", [
    ("negative_pct", "limit arc_error_pct = -5 must be above 0 and below 100 %"),
    ("negative_ps", "limit arc_error_ps = -2 must be above 0 and below 1000 ps"),
    ("infinite_pct", "limit arc_error_pct = inf must be above 0 and below 100 %"),
    ("nan_ps", "limit arc_error_ps = nan must be above 0 and below 1000 ps"),
    ("huge_pct", "limit arc_error_pct = 1000000000.0 must be above 0 and below 100 %"),
    ("true_pct", "garbled: limit arc_error_pct = True is not a number"),
    ("zero_ps", "limit arc_error_ps = 0 must be above 0 and below 1000 ps"),
    ("pct_at_bound", "limit arc_error_pct = 100 must be above 0 and below 100 %"),
    ("ps_at_bound", "limit arc_error_ps = 1000 must be above 0 and below 1000 ps"),
])
def test_absurd_limit_is_refused(name, says):
    path = CASES / "limits" / f"{name}.toml"
    with pytest.raises(QaError) as raised:
        read_limits(path)
    assert str(raised.value) == f"{path}: {says}"


@pytest.mark.parametrize("path, pct, ps", [
    (CASES / "limits" / "smallest.toml", 1e-6, 1e-6),
    (CASES / "limits" / "largest.toml", 99.999, 999.999),
    (ROOT / "signoff" / "dalint.limits.toml", 5.0, 2.0),
    (ROOT / "signoff" / "dalint_hot.limits.toml", 5.0, 2.0),
    (ROOT / "signoff" / "dalint_plain.limits.toml", 5.0, 2.0),
])
def test_limit_inside_its_bounds_is_read(path, pct, ps):
    limits = read_limits(path)
    assert (limits.arc_error_pct, limits.arc_error_ps) == (pct, ps)


def test_qa_stops_on_a_negative_limit_before_it_writes(tmp_path, capsys):
    limits = CASES / "limits" / "negative_pct.toml"
    build = tmp_path / "build"
    code = main(["qa", "clkinv_8", "--build", str(build), "--limits", str(limits),
                 "--config", str(tmp_path / "nokit.toml"), "--cached-only", "--no-chains"])
    err = capsys.readouterr().err
    assert code == 2
    assert err.splitlines() == [f"dalint: {limits}: limit arc_error_pct = -5 must be above 0 and below 100 %"]
    assert not build.exists()


# convergence

CIRCUIT = Circuit(bench="cell", cell="nokit_1", corner="tt_025C_1v80", section="tt", temperature=25.0, vdd=1.8,
                  models="models.spice", netlist="cell.spice", instances=(), source_pins=(), load_nodes=())
MARKED = Point(circuit=CIRCUIT, sources=(), loads=(), analysis="tran", stop=1e-9, step=1e-12,
               probes=(Probe("Y", "fall", 0.5),), charges=("VPWR",), finals=("Y",), targets=(0.0,),
               marks=(2e-10, 5e-10, 8e-10), mark_targets=((0.0,),) * 3)
SETTLED = {"crossings": {"Y:fall:0.500000": 1e-10}, "charges": {"VPWR": -2e-14}, "finals": {"Y": 0.0},
           "end": 1e-9, "stop": 1e-9,
           "marked": {"charges": {"VPWR": [-1e-14, -2e-14, -2e-14]}, "levels": {"Y": [0.0, 0.0, 0.0]}}}
OPERATING = Point(circuit=CIRCUIT, sources=(), loads=(), analysis="op", currents=("VPWR", "VGND"))
CURRENTS = {"currents": {"VPWR": -1e-12, "VGND": 1e-12}}
NOT_FINITE = tomllib.loads((CASES / "convergence.toml").read_text())["case"]


def with_value(result: dict, place: list, value) -> dict:
    changed = copy.deepcopy(result)
    held = changed
    for key in place[:-1]:
        held = held[key]
    held[place[-1]] = value
    return changed


@pytest.mark.parametrize("case", NOT_FINITE, ids=lambda case: case["says"])
def test_value_that_is_not_finite_fails_the_point(case):
    point, result = (OPERATING, CURRENTS) if case.get("analysis") == "op" else (MARKED, SETTLED)
    bad = with_value(result, case["place"], case["value"])
    assert case["says"] in problem(point, bad)
    if point.analysis == "tran":
        assert case["says"] in converge(lambda trial: bad, point)["failed"]


def test_largest_finite_values_pass():
    assert problem(MARKED, SETTLED) is None
    assert problem(MARKED, with_value(SETTLED, ["charges", "VPWR"], -sys.float_info.max)) is None
    assert problem(OPERATING, with_value(CURRENTS, ["currents", "VGND"], sys.float_info.max)) is None


def test_marked_values_must_be_one_a_mark():
    assert result_fault(SETTLED, MARKED) is None
    assert "levels Y" in result_fault(with_value(SETTLED, ["marked", "levels", "Y"], [0.0, 0.0]), MARKED)
    assert "no marked values" in result_fault({key: SETTLED[key] for key in SETTLED if key != "marked"}, MARKED)
    assert result_fault(CURRENTS, OPERATING) is None
    assert "no currents of VGND" in result_fault({"currents": {"VPWR": 0.0}}, OPERATING)


# pending and misses

def test_committed_and_clean_pending_files_are_read():
    assert read_rows(ROOT / "signoff" / "pending")
    assert len(read_rows(CASES / "pending" / "clean")) == 5


@pytest.mark.parametrize("name, says", [
    ("indented_comment", ":2: indented line"),
    ("upper_kind", ":2: row kind 'ARC' is none of"),
    ("no_kind", ":2: key grid-rules is not KIND:ITEM"),
    ("binary", ": not UTF-8 text"),
])
def test_garbled_pending_file_is_refused(name, says):
    path = CASES / "pending" / name
    with pytest.raises(PendingError) as raised:
        read_rows(path)
    assert str(raised.value).startswith(f"{path}{says}")
    assert pending_main([str(path), str(CASES / "misses" / "good")]) == 2


@pytest.mark.parametrize("name, says", [
    ("no_corner", ": no '# corner:' line"),
    ("two_corners", ":2: a second '# corner:' line"),
    ("nokit_corner", ":1: corner 'nokit_025C_1v80' is not a kit corner name"),
    ("empty_cells", ":2: '# cells:' names no cell"),
    ("other_corner_row", ": row arc:sky130_fd_sc_hd__nokit_1/tt_100C_1v80/Y/A/negative_unate is not of its "
                         "corner tt_025C_1v80"),
    ("upper_kind", ":3: row kind 'ARC' is none of arc, cell"),
    ("other_cell_row", ": row cell:sky130_fd_sc_hd__nokit_2/tt_025C_1v80/power is not of a cell on its "
                       "'# cells:' line"),
])
def test_garbled_misses_file_is_refused(name, says, capsys):
    path = CASES / "misses" / name
    with pytest.raises(PendingError) as raised:
        read_misses(path)
    assert str(raised.value).startswith(f"{path}{says}")
    assert pending_main([str(CASES / "pending" / "clean"), str(path)]) == 2
    assert capsys.readouterr().err.splitlines() == [f"pending check: {raised.value}"]


def test_corner_comes_from_the_misses_file_not_its_name(capsys):
    pending = CASES / "pending" / "clean"
    assert pending_main([str(pending), str(CASES / "misses" / "good")]) == 0
    assert pending_main([str(ROOT / "signoff" / "pending"), str(CASES / "misses" / "latest")]) == 0
    capsys.readouterr()
    assert pending_main([str(pending), str(CASES / "misses" / "latest")]) == 1
    assert ("in signoff/pending but met this run: arc:sky130_fd_sc_hd__nokit_1/tt_025C_1v80/Y/A/negative_unate"
            in capsys.readouterr().out)


def test_pending_command_gives_two_on_a_binary_file():
    done = subprocess.run([sys.executable, "-m", "dalint.checks.pending", str(CASES / "pending" / "binary"),
                           str(CASES / "misses" / "good")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 2
    assert done.stderr.splitlines() == [f"pending check: {CASES / 'pending' / 'binary'}: not UTF-8 text (byte 1)"]


def test_qa_misses_file_names_its_corner(tmp_path, monkeypatch):
    row = "arc:sky130_fd_sc_hd__clkinv_8/tt_100C_1v80/Y/A/negative_unate  input rise: unseen delay error +6 %"

    def run_qa(cells, corners, build, *rest, **options):
        run = Run(corners[0], build)
        run.misses.append(row)
        return Runs(build, [run])

    monkeypatch.setattr("dalint.cli.run_qa", run_qa)
    misses = tmp_path / "misses"
    # the miss stands in no signoff/pending row, so the verdict is FAIL, and the file is written all the same
    assert main(["qa", "clkinv_8", "--corner", "tt_100C_1v80", "--build", str(tmp_path / "build"),
                 "--misses", str(misses)]) == 1
    corner, cells, rows = read_misses(misses / "tt_100C_1v80")
    assert corner == "tt_100C_1v80"
    assert cells == ["sky130_fd_sc_hd__clkinv_8"]
    assert list(rows) == [row.split()[0]]


# cache

CACHE_CASES = tomllib.loads((CASES / "cache.toml").read_text())["case"]


def rc_points() -> list[Point]:
    circuit = Circuit(bench="cell", cell="rc_stage", corner="tt_025C_1v80", section="tt", temperature=27.0,
                      vdd=1.8, models=str(POOL_CASES / "models.lib"), netlist=str(POOL_CASES / "rc_stage.spice"),
                      instances=(Instance("Xdut", ("A", "Y", "VGND"), "rc_stage"),), source_pins=(("A", "A"),),
                      load_nodes=("Y",))
    return [Point(circuit=circuit, sources=(Source("A", "A", 0.0, 1.8, 10e-12, 50e-12),), loads=(Load("Y", load),),
                  analysis="tran", stop=1e-9, step=2e-12,
                  probes=(Probe("A", "rise", 0.5), Probe("Y", "rise", 0.5)), finals=("Y",), targets=(1.8,))
            for load in (1e-15, 2e-15)]


@pytest.fixture(scope="module")
def filled_cache(tmp_path_factory):
    """A cache that holds both rc_stage points, and their results."""
    build = tmp_path_factory.mktemp("filled")
    with Pool(1, build) as pool:
        results = pool.run(rc_points())
    pool.cache.db.close()
    assert all("failed" not in result for result in results)
    return build / "cache" / "sim.sqlite", results


def damage(path: Path, case: dict) -> None:
    if "cut" in case:
        data = path.read_bytes()
        path.write_bytes(data[:int(len(data) * case["cut"])])
    elif "text" in case:
        path.write_text(case["text"])
    elif "row" in case:
        with sqlite3.connect(path) as db:
            db.execute("update raw set result = ?", (case["row"],))
        db.close()


@pytest.mark.parametrize("case", CACHE_CASES, ids=lambda case: case["name"])
def test_damaged_cache(case, filled_cache, tmp_path):
    source, expected = filled_cache
    path = tmp_path / "cache" / "sim.sqlite"
    path.parent.mkdir()
    shutil.copy(source, path)
    damage(path, case)

    pool = None
    if "says" in case:
        with pytest.raises(CacheError) as raised:
            with Pool(1, tmp_path) as pool:
                pool.run(rc_points())
        message = str(raised.value)
        assert message.startswith(f"{path}: ")
        assert case["says"] in message
        assert message.endswith("; deleting the cache file makes its runs simulate again")
        # stopped in the parent, before any point went to a session
        assert pool is None or pool.started_sessions == 0
        return
    with Pool(1, tmp_path) as pool:
        results = pool.run(rc_points())
    assert pool.started_sessions == 0
    if "failed" in case:
        assert [result["failed"] for result in results] == [case["failed"]] * 2
    else:
        assert results == expected


def test_cache_fault_stops_qa_with_one_line(tmp_path, monkeypatch, capsys):
    def run_qa(*args, **options):
        raise CacheError("build/cache/sim.sqlite: the row 0123456789ab holds no end; deleting the cache file makes "
                         "its runs simulate again")

    monkeypatch.setattr("dalint.cli.run_qa", run_qa)
    assert main(["qa", "clkinv_8", "--build", str(tmp_path)]) == 2
    assert capsys.readouterr().err.splitlines() == [
        "dalint: build/cache/sim.sqlite: the row 0123456789ab holds no end; deleting the cache file makes its runs "
        "simulate again"]
