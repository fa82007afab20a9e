import json
import re
import shutil
import tomllib
from pathlib import Path

import pytest

from dalint.cell import cell_circuit, step_for
from dalint.chain import (ChainError, RING_ARCS, chain_circuit, chain_job, chain_point, define_chain,
                          ring_chain, run_chains)
from dalint.checks.chain import PATH_ERROR, judge_chain
from dalint.cli import main
from dalint.kit import find_kit
from dalint.liberty.read import read_cell
from dalint.measure.capacitance import capacitance_slew
from dalint.measure.path import path_delay
from dalint.measure.timing import delay_and_slew, timing_point, trip_points
from dalint.opensta import (Report, chain_spef, chain_verilog, condelse, entry_counts, instance_name, read_back,
                            read_report, run_chain)
from dalint.spice.pool import Pool

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "liberty" / "tt_025C_1v80" / "dalint__tt_025C_1v80.lib"
# xnor3_1 is left out of the written library, and its model still has the when groups these tests need
XNOR3_MODEL = ROOT / "liberty" / "left_out" / "tt_025C_1v80" / "dalint_left_out__tt_025C_1v80.lib"
NS = 1e-9


def cell(name):
    return read_cell(XNOR3_MODEL if name == "xnor3_1" else LIBRARY, f"sky130_fd_sc_hd__{name}")


# definition and refusal

def test_every_ring_arc_inverts():
    liberty = find_kit().liberty("tt_025C_1v80")
    for name in RING_ARCS:
        chain = ring_chain(read_cell(liberty, f"sky130_fd_sc_hd__{name}"))
        assert chain.inverting and chain.stages == 11 and chain.output_edge("rise") == "fall"
        assert (chain.input, chain.output) == RING_ARCS[name][:2]


@pytest.mark.parametrize("name, arc, state, inverting", [
    ("nor3_1", ("A", "Y"), "B=0 C=0", True),
    ("mux2_1", ("S", "X"), "A0=1 A1=0", True),
    ("buf_8", ("A", "X"), "", False),
])
def test_a_cell_outside_the_table_is_chained_through_its_first_inverting_arc(name, arc, state, inverting):
    kit_cell = read_cell(find_kit().liberty("tt_025C_1v80"), f"sky130_fd_sc_hd__{name}")
    chain = ring_chain(kit_cell)
    assert (chain.input, chain.output) == arc and chain.inverting is inverting
    assert chain.side == define_chain(kit_cell, *arc, state, 3).side


def test_state_that_does_not_sensitize_is_refused():
    with pytest.raises(ChainError, match="does not sensitize"):
        define_chain(cell("nor4b_4"), "A", "Y", "B=1 C=0 D_N=1", 3)
    with pytest.raises(ChainError, match="does not sensitize"):
        define_chain(cell("nor4b_4"), "A", "Y", "B=0 C=0 D_N=0", 3)


def test_open_chain_may_follow_but_a_ring_must_invert():
    chain = define_chain(cell("xnor3_1"), "A", "X", "B=1 C=0", 3)
    assert not chain.inverting and chain.output_edge("fall") == "fall"
    with pytest.raises(ChainError, match="would not oscillate"):
        define_chain(cell("xnor3_1"), "A", "X", "B=1 C=0", 3, ring=True)
    with pytest.raises(ChainError, match="even number"):
        define_chain(cell("clkinv_8"), "A", "Y", "", 4, ring=True)


@pytest.mark.parametrize("pins, state, message", [
    (("Q", "Y"), "B=0 C=0 D_N=1", "no input pin Q"),
    (("A", "X"), "B=0 C=0 D_N=1", "no output pin X"),
    (("A", "Y"), "B=0 C=0 D_N=1 E=0", "no input pin E"),
    (("A", "Y"), "B=0 C=0", "leaves D_N"),
    (("A", "Y"), "A=0 B=0 C=0 D_N=1", "chain's own input"),
    (("A", "Y"), "B=0 C=0 D_N=2", "not PIN=0 or PIN=1"),
    (("A", "Y"), "B=0 B=1 C=0 D_N=1", "twice"),
])
def test_unknown_pins_and_garbled_states_are_refused(pins, state, message):
    with pytest.raises(ChainError, match=message):
        define_chain(cell("nor4b_4"), *pins, state, 3)


def test_cli_refuses_before_simulating(tmp_path, capsys):
    assert main(["chain", "nor4b_4", "--input", "A", "--output", "Y", "--state", "B=1 C=0 D_N=1",
                 "--build", str(tmp_path)]) == 2
    assert "does not sensitize" in capsys.readouterr().err
    assert not (tmp_path / "extracted").exists()

    assert main(["chain", "clkinv_8", "--input", "A", "--output", "Y", "--build", str(tmp_path)]) == 2
    assert "library missing" in capsys.readouterr().err


class NoPool:
    def __init__(self, *args, **kwargs):
        raise AssertionError("a chain with a bad wire reached ngspice")


@pytest.mark.parametrize("wire", ["nan", "inf", "-1", "-inf"])
def test_cli_refuses_a_wire_that_is_not_finite_and_at_least_zero(tmp_path, capsys, monkeypatch, wire):
    monkeypatch.setattr("dalint.chain.Pool", NoPool)
    assert main(["chain", "clkinv_8", "--input", "A", "--output", "Y", f"--wire-cap={wire}",
                 "--build", str(tmp_path), "--library", str(LIBRARY), "--jobs", "1"]) == 2
    assert "must be a finite number of at least zero" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("wire", [float("nan"), float("inf"), -1e-15])
def test_run_chains_refuses_a_wire_that_is_not_finite_and_at_least_zero(tmp_path, monkeypatch, wire):
    monkeypatch.setattr("dalint.chain.Pool", NoPool)
    with pytest.raises(ChainError, match="must be a finite number of at least zero"):
        run_chains([], LIBRARY, tmp_path, 1, wires=(0.0, wire))
    assert list(tmp_path.iterdir()) == []


# Verilog and SPEF

def test_verilog_and_spef_of_a_small_chain():
    chain = define_chain(cell("nor4b_4"), "A", "Y", "B=0 C=0 D_N=1", 2)
    verilog = chain_verilog(chain, cell("nor4b_4"))
    assert verilog.splitlines()[:4] == ["module chain (chain_in, B, C, D_N, chain_out);",
                                        "  input chain_in, B, C, D_N;", "  output chain_out;", "  wire n1, n2, n3;"]
    assert "sky130_fd_sc_hd__nor4b_4 stage2 (.A(n1), .B(B), .C(C), .D_N(D_N), .Y(n2));" in verilog
    assert "sky130_fd_sc_hd__nor4b_4 tail (.A(n2), .B(B), .C(C), .D_N(D_N), .Y(n3));" in verilog
    assert "assign chain_out = n2;" in verilog

    spef = chain_spef(chain, 2e-15, cell("nor4b_4"))
    assert "*C_UNIT 1 FF" in spef and "*T_UNIT 1 NS" in spef
    nets = [line.split()[1:] for line in spef.splitlines() if line.startswith("*D_NET")]
    assert nets == [["chain_in", "0"], ["B", "0"], ["C", "0"], ["D_N", "0"], ["n1", "2"], ["n2", "2"], ["n3", "2"]]
    assert "*D_NET n2 2\n*CONN\n*I stage2:Y O\n*I tail:A I\n*P chain_out O\n*CAP\n1 stage2:Y 2\n" in spef


def test_an_output_outside_the_chain_drives_a_net_of_its_own():
    # OpenSTA counts an output pin on no net as an unannotated driver, which fails the chain
    full_adder = read_cell(find_kit().liberty("tt_025C_1v80"), "sky130_fd_sc_hd__fa_1")
    chain = define_chain(full_adder, "A", "SUM", "B=1 CIN=0", 2)
    verilog = chain_verilog(chain, full_adder)
    assert "  wire n1, n2, n3, open1_COUT, open2_COUT, open3_COUT;" in verilog
    assert "sky130_fd_sc_hd__fa_1 stage2 (.A(n1), .B(B), .CIN(CIN), .COUT(open2_COUT), .SUM(n2));" in verilog
    spef = chain_spef(chain, 2e-15, full_adder)
    for stage, instance in ((1, "stage1"), (2, "stage2"), (3, "tail")):
        assert f"*D_NET open{stage}_COUT 0\n*CONN\n*I {instance}:COUT O\n*CAP\n1 {instance}:COUT 0\n*END" in spef


@pytest.mark.parametrize("name, state", [("clkinv_8", ""), ("nor4b_4", "B=0 C=0 D_N=1")])
def test_opensta_reads_the_chain_without_a_warning(tmp_path, name, state):
    written = cell(name)
    input_pin, output_pin, _ = RING_ARCS[name]
    chain = define_chain(written, input_pin, output_pin, state, 3)
    report = run_chain(LIBRARY, written, chain, 2e-15, 53e-12, tmp_path)
    assert report.before.rstrip().endswith("done") and report.after.rstrip().endswith("done")
    timed = read_report(report, chain, 2e-15, NS)
    assert timed["sdf_problem"] is None
    assert set(timed["delays"]) == {"rise", "fall"} and all(0 < value < 2 * NS for value in timed["delays"].values())
    assert (tmp_path / "chain.sdf").is_file()


def timing_blocks(text):
    spans = []
    position = text.find("timing () {")
    while position >= 0:
        depth, end = 0, text.index("{", position)
        while True:
            depth += {"{": 1, "}": -1}.get(text[end], 0)
            end += 1
            if depth == 0:
                break
        spans.append((position, end))
        position = text.find("timing () {", end)
    return spans


def scaled_xnor3_library(path, keep, tables: str, factor: float, count: int):
    """The written library with the `tables` values of xnor3_1's timing groups from A that `keep` takes
    scaled by `factor`; exactly `count` groups must change."""
    text = XNOR3_MODEL.read_text()
    start = text.index('    cell ("sky130_fd_sc_hd__xnor3_1")')
    stop = text.index("    cell (", start + 1) if "    cell (" in text[start + 1:] else len(text)
    cell_text = text[start:stop]
    changed = 0
    for begin, end in reversed(timing_blocks(cell_text)):
        block = cell_text[begin:end]
        if 'related_pin : "A";' not in block or not keep(block):
            continue
        block = re.sub(rf"({tables} \(.*?values\()(.*?)(\);)",
                       lambda match: match.group(1) + re.sub(r"[0-9.e+-]+", lambda number: repr(
                           float(number.group()) * factor), match.group(2)) + match.group(3), block, flags=re.S)
        cell_text = cell_text[:begin] + block + cell_text[end:]
        changed += 1
    assert changed == count
    path.write_text(text[:start] + cell_text + text[stop:])
    return path


def per_state_library(path):
    """The written library with the delays of xnor3_1's !B&!C group from A halved, so that a test can
    tell which group timed the path."""
    return scaled_xnor3_library(path, lambda block: 'when : "!B&!C";' in block, "cell_(?:rise|fall)", 0.5, 1)


def test_when_group_of_the_case_state_times_the_path(tmp_path):
    written = cell("xnor3_1")
    chain = define_chain(written, "A", "X", "B=0 C=0", 3)
    plain = read_report(run_chain(XNOR3_MODEL, written, chain, 0.0, 53e-12, tmp_path / "plain"), chain, 0.0, NS)
    library = per_state_library(tmp_path / "per_state.lib")
    groups = read_cell(library, "sky130_fd_sc_hd__xnor3_1").pins["X"].timing
    assert sorted(group.when for group in groups if group.when and group.related_pin == "A") == \
        ["!B&!C", "!B&C", "B&!C", "B&C"]
    timed = read_report(run_chain(library, written, chain, 0.0, 53e-12, tmp_path / "states"), chain, 0.0, NS)
    for edge in ("rise", "fall"):
        assert timed["delays"][edge] == pytest.approx(plain["delays"][edge] / 2, rel=1e-4)
        # OpenSTA leaves a cond default arc out where the case analysis makes a when true
        assert timed["default"][edge] == timed["delays"][edge]
    assert timed["sdf_problem"] is None


def xnor3_round_trip(folder):
    written = cell("xnor3_1")
    chain = define_chain(written, "A", "X", "B=0 C=0", 3)
    return chain, run_chain(XNOR3_MODEL, written, chain, 2e-15, 53e-12, folder)


def test_xnor3_chain_reads_back_within_one_sdf_unit_a_stage(tmp_path):
    chain, report = xnor3_round_trip(tmp_path)
    assert "CONDELSE" in report.sdf and "(IOPATH A X (0.000000::0.000000))" not in report.sdf
    timed = read_report(report, chain, 2e-15, NS)
    assert timed["sdf_problem"] is None
    for edge in ("rise", "fall"):
        for before, after in (("delays", "sdf"), ("default", "sdf_default")):
            assert abs(timed[after][edge] - timed[before][edge]) <= 3 * 1e-6 * NS
            assert timed[after][edge] > 0.5 * NS


def test_mux2i_select_chain_is_judged(mux2i_select_library, tmp_path):
    library, found = mux2i_select_library
    written = read_cell(library, "sky130_fd_sc_hd__mux2i_2")
    for arc in found:
        state = " ".join(f"{pin}={level}" for pin, level in arc.states[0].values)
        chain = define_chain(written, "S", "Y", state, 3)
        report = run_chain(library, written, chain, 2e-15, 53e-12, tmp_path / arc.sense)
        timed = read_report(report, chain, 2e-15, NS)
        assert timed["sdf_problem"] is None
        assert report.sdf.count("(COND ") == 2 * chain.count and report.sdf.count("(CONDELSE ") == 2 * chain.count
        for edge in ("rise", "fall"):
            assert abs(timed["sdf"][edge] - timed["delays"][edge]) <= 3 * 1e-6 * NS


def test_condelse_only_where_the_pin_pair_has_cond_entries():
    text = "\n".join([" (CELL", "  (INSTANCE stage1)", "    (COND B == 1'b0", "     (IOPATH A X (1::1) (2::2)))",
                      "    (IOPATH A X (3::3) (4::4))", "    (IOPATH B X (5::5) (6::6))", " )",
                      " (CELL", "  (INSTANCE stage2)", "    (IOPATH A X (7::7) (8::8))", " )"])
    lines = condelse(text).split("\n")
    assert lines[4] == "    (CONDELSE (IOPATH A X (3::3) (4::4)))"
    assert lines[3] == "     (IOPATH A X (1::1) (2::2)))"
    # B to X has no COND entry, and stage2 none of its own
    assert lines[5] == "    (IOPATH B X (5::5) (6::6))" and lines[9] == "    (IOPATH A X (7::7) (8::8))"
    assert entry_counts(condelse(text), "A", "X") == {"stage1": {"cond": 1, "condelse": 1, "bare": 0},
                                                      "stage2": {"cond": 0, "condelse": 0, "bare": 1}}


def slow_default_library(path):
    """The written library with the slews of xnor3_1's default groups from A half as large again, as where
    the slowest state of an arc has the larger slew."""
    return scaled_xnor3_library(path, lambda block: "when :" not in block, "(?:rise|fall)_transition", 1.5, 2)


def test_sdf_round_trip_compares_with_the_default_arcs_it_was_written_with(tmp_path):
    """OpenSTA writes the SDF with default arcs on, and their slews reach the next stage, so the path with
    them off differs by more than the rounding while the SDF reads back as written."""
    written = cell("xnor3_1")
    chain = define_chain(written, "A", "X", "B=0 C=0", 3)
    library = slow_default_library(tmp_path / "slow_default.lib")
    report = run_chain(library, written, chain, 2e-15, 53e-12, tmp_path / "chain")
    timed = read_report(report, chain, 2e-15, NS)
    allowed = chain.stages * 1e-6 * NS
    for edge in ("rise", "fall"):
        print(edge, {name: timed[name][edge] * 1e12 for name in ("delays", "default", "sdf", "sdf_default")})
        assert abs(timed["default"][edge] - timed["delays"][edge]) > 10 * allowed
        for after in ("sdf", "sdf_default"):
            assert abs(timed[after][edge] - timed["default"][edge]) <= allowed
    assert timed["sdf_problem"] is None


SDF_CASES = tomllib.loads((ROOT / "tests" / "cases" / "sdf" / "round_trip.toml").read_text())["case"]


@pytest.mark.parametrize("case", SDF_CASES, ids=[case["name"] for case in SDF_CASES])
def test_edited_sdf_fails_the_round_trip(tmp_path, case):
    chain, report = xnor3_round_trip(tmp_path)
    edited, found = re.subn(case["pattern"], case["replacement"], report.sdf, count=case["count"])
    assert found, case["name"]
    sdf = tmp_path / "edited.sdf"
    sdf.write_text(edited)
    after = read_back(XNOR3_MODEL, chain, 53e-12, tmp_path, sdf)
    timed = read_report(Report(report.before, after, edited), chain, 2e-15, NS)
    assert timed["sdf_problem"] is not None and case["says"] in timed["sdf_problem"], timed["sdf_problem"]


# the gate

def sdf_text(chain, kinds=("bare",)):
    """An SDF in the form OpenSTA writes it, with one entry of each kind per instance."""
    lines = ["(DELAYFILE", " (CELL", '  (CELLTYPE "chain")', "  (INSTANCE)", " )"]
    for stage in range(1, chain.count + 1):
        lines += [" (CELL", f'  (CELLTYPE "{chain.cell}")', f"  (INSTANCE {instance_name(chain, stage)})",
                  "  (DELAY", "   (ABSOLUTE"]
        for kind in kinds:
            entry = f"(IOPATH {chain.input} {chain.output} (0.030000::0.030000) (0.040000::0.040000))"
            if kind == "cond":
                lines += ["    (COND B == 1'b0", f"     {entry})"]
            elif kind == "condelse":
                lines.append(f"    (CONDELSE {entry})")
            else:
                lines.append(f"    {entry}")
        lines += ["   )", "  )", " )"]
    return "\n".join(lines + [")"]) + "\n"


def report(chain, delays, wire=0.0, extra="", default=None, after=None, kinds=("bare",)):
    """A report in the form sta/chain.tcl and sta/chain_sdf.tcl print it."""
    default = default or delays
    # the SDF is written with the default arcs on, and reads back as those arcs timed the path
    after = after or {"own": default, "default": default}
    lines = [f"wire {chain.net(stage)} {wire!r}" for stage in range(1, chain.count + 1)]
    lines += ["unannotated 0 partially 0"]
    for arcs, values in (("own", delays), ("default", default)):
        lines += [f"path {arcs} spef {edge} {chain.output_edge(edge)} {values[edge]!r}" for edge in ("rise", "fall")]
    before = "\n".join(lines) + "\n" + extra + "done\n"
    lines = ["sdf annotated 9 of 9"]
    for arcs in ("own", "default"):
        lines += [f"path {arcs} sdf {edge} {chain.output_edge(edge)} {after[arcs][edge]!r}"
                  for edge in ("rise", "fall")]
    return Report(before, "\n".join(lines) + "\ndone\n", sdf_text(chain, kinds))


def rows(ngspice):
    return [dict(input_edge=edge, output_edge="fall" if edge == "rise" else "rise", wire=0.0, ngspice=value)
            for edge, value in ngspice.items()]


@pytest.fixture(scope="module")
def chain():
    return define_chain(cell("clkinv_8"), "A", "Y", "", 3)


@pytest.mark.parametrize("ratio, passed", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_gate_bound_in_both_directions(chain, ratio, passed):
    ngspice = {"rise": 100e-12, "fall": 100e-12}
    verdict = judge_chain(chain, rows(ngspice), {0.0: report(chain, {"rise": 100e-12 * ratio, "fall": 100e-12})},
                          NS)
    assert verdict["passed"] is passed
    assert verdict["worst"]["error"] == pytest.approx(ratio - 1)
    assert PATH_ERROR == 0.10


def test_gate_takes_the_own_state_path_not_the_default_one(chain):
    ngspice = {"rise": 100e-12, "fall": 100e-12}
    slow = {"rise": 150e-12, "fall": 150e-12}
    verdict = judge_chain(chain, rows(ngspice), {0.0: report(chain, ngspice, default=slow)}, NS)
    assert verdict["passed"]
    verdict = judge_chain(chain, rows(ngspice), {0.0: report(chain, slow, default=ngspice)}, NS)
    assert not verdict["passed"]


@pytest.mark.parametrize("order", [("rise", "fall"), ("fall", "rise")])
def test_gate_picks_the_worst_in_either_order(chain, order):
    ngspice = {edge: 100e-12 for edge in order}
    timed = {"rise": 103e-12, "fall": 93e-12}
    verdict = judge_chain(chain, rows(ngspice), {0.0: report(chain, timed)}, NS)
    assert verdict["passed"]
    assert verdict["worst"]["input_edge"] == "fall"
    assert verdict["worst"]["error"] == pytest.approx(-0.07)

    timed = {"rise": 112e-12, "fall": 80e-12}
    verdict = judge_chain(chain, rows(ngspice), {0.0: report(chain, timed)}, NS)
    assert not verdict["passed"]
    assert verdict["worst"]["input_edge"] == "fall"


@pytest.mark.parametrize("text", [None, Report(""), Report("done\n"), "no after"])
def test_missing_report_fails(chain, text):
    if text == "no after":
        good = report(chain, {"rise": 100e-12, "fall": 100e-12})
        text = Report(good.before)
    verdict = judge_chain(chain, rows({"rise": 100e-12, "fall": 100e-12}), {0.0: text}, NS)
    assert not verdict["passed"]
    assert verdict["worst"] is None
    assert all(row["failed"].startswith("OpenSTA") for row in verdict["rows"])


def garbled(chain):
    good = report(chain, {"rise": 100e-12, "fall": 100e-12})
    before = {
        "warning": good.before.replace("done", "Warning: chain.spef line 20, unknown pin.\ndone"),
        "number": good.before.replace(repr(100e-12), "nan", 1),
        "word": good.before.replace(repr(100e-12), "1.0e-10ps", 1),
        "ends early": good.before.replace("done\n", ""),
        "after done": good.before + "exit 1\n",
        "other edge": good.before.replace("done", "path own spef rise rise 9e-11\ndone"),
        "no default path": good.before.replace(f"path default spef fall rise {100e-12!r}\n", ""),
        "twice": good.before.replace("done", f"path own spef fall rise {100e-12!r}\ndone"),
        "wire": good.before.replace("wire n2 0.0", "wire n2 2e-15"),
        "unannotated": good.before.replace("unannotated 0 partially 0", "unannotated 1 partially 0"),
        "sdf line before": good.before.replace("done", "sdf annotated 9 of 9\ndone"),
    }
    after = {
        "sdf warning": good.after.replace("done", "Warning 191: chain.sdf line 38, IOPATH A -> Y not found.\ndone"),
        "no sdf path": good.after.replace(f"path own sdf fall rise {100e-12!r}\n", ""),
        "no default sdf path": good.after.replace(f"path default sdf rise fall {100e-12!r}\n", ""),
        "no count": good.after.replace("sdf annotated 9 of 9\n", ""),
        "sdf ends early": good.after.replace("done\n", ""),
    }
    cases = {name: Report(text, good.after, good.sdf) for name, text in before.items()}
    cases.update({name: Report(good.before, text, good.sdf) for name, text in after.items()})
    cases["no sdf"] = Report(good.before, good.after, None)
    cases["two instance lines"] = Report(good.before, good.after,
                                         good.sdf.replace("(INSTANCE stage2)", "(INSTANCE stage2)\n  (INSTANCE x)"))
    return cases


@pytest.mark.parametrize("case", ["warning", "number", "word", "ends early", "after done", "other edge",
                                  "no default path", "twice", "wire", "unannotated", "sdf line before",
                                  "sdf warning", "no sdf path", "no default sdf path", "no count", "sdf ends early",
                                  "no sdf", "two instance lines"])
def test_garbled_report_fails(chain, case):
    text = garbled(chain)[case]
    verdict = judge_chain(chain, rows({"rise": 100e-12, "fall": 100e-12}), {0.0: text}, NS)
    assert not verdict["passed"], case
    assert all("failed" in row for row in verdict["rows"])


SAME = {"rise": 100e-12, "fall": 100e-12}


@pytest.mark.parametrize("changes, message", [
    (dict(after={"own": {"rise": 120e-12, "fall": 100e-12}, "default": SAME}), "rise input with the own arcs"),
    (dict(after={"own": SAME, "default": {"rise": 100e-12, "fall": 100.00301e-12}}),
     "fall input with the default arcs"),
    (dict(after={"own": {"rise": 0.0, "fall": 100e-12}, "default": SAME}), "0.00 ps after the SDF"),
    (dict(after={"own": SAME, "default": {"rise": 100e-12, "fall": 0.0}}), "0.00 ps after the SDF"),
    (dict(annotated="sdf annotated 8 of 9"), "annotates 8 of 9"),
    (dict(annotated="sdf annotated 0 of 0"), "annotates 0 of 0"),
    (dict(kinds=("cond", "cond", "bare")), "without a condition beside its COND entries"),
    (dict(kinds=("cond", "condelse", "bare")), "without a condition beside its COND entries"),
    (dict(kinds=()), "tail has no SDF entry from A to Y"),
])
def test_sdf_round_trip_that_changes_the_timing_fails(chain, changes, message):
    annotated = changes.pop("annotated", None)
    text = report(chain, SAME, **changes)
    if annotated:
        text.after = text.after.replace("sdf annotated 9 of 9", annotated)
    verdict = judge_chain(chain, rows(SAME), {0.0: text}, NS)
    assert all(row["passed"] for row in verdict["rows"])
    assert not verdict["passed"]
    assert message in verdict["sdf_problems"][0]["problem"]


@pytest.mark.parametrize("kinds", [("bare",), ("cond", "cond", "condelse"), ("cond", "condelse", "condelse")])
def test_sdf_round_trip_within_the_rounding_passes(chain, kinds):
    # three cell arcs, each written to a millionth of a nanosecond
    after = {"own": {"rise": 100.00299e-12, "fall": 100e-12}, "default": {"rise": 100e-12, "fall": 99.99701e-12}}
    verdict = judge_chain(chain, rows(SAME), {0.0: report(chain, SAME, after=after, kinds=kinds)}, NS)
    assert verdict["passed"] and not verdict["sdf_problems"]


@pytest.mark.parametrize("written", [{"rise": 100.034e-12, "fall": 100e-12}, {"rise": 100e-12, "fall": 99.966e-12}])
def test_sdf_round_trip_reads_back_the_path_with_default_arcs_on(chain, written):
    verdict = judge_chain(chain, rows(SAME), {0.0: report(chain, SAME, default=written,
                                                          after={"own": written, "default": written})}, NS)
    assert verdict["passed"] and not verdict["sdf_problems"]


@pytest.mark.parametrize("written, message", [
    ({"rise": 100.034e-12, "fall": 100e-12}, "rise input with the own arcs 100.00 ps after the SDF is read back, "
                                              "100.03 ps as written"),
    ({"rise": 100e-12, "fall": 99.966e-12}, "fall input with the own arcs 100.00 ps after the SDF is read back, "
                                             "99.97 ps as written"),
])
def test_sdf_round_trip_that_returns_the_path_with_default_arcs_off_fails(chain, written, message):
    verdict = judge_chain(chain, rows(SAME), {0.0: report(chain, SAME, default=written,
                                                          after={"own": SAME, "default": written})}, NS)
    assert not verdict["passed"]
    assert verdict["sdf_problems"][0]["problem"] == message


def test_a_row_that_cannot_be_judged_fails_the_chain(chain):
    simulated = rows({"rise": 100e-12, "fall": 100e-12})
    simulated[1] = dict(simulated[1], failed="ngspice at 1 of the step: n3 never crosses 50% (rise)")
    del simulated[1]["ngspice"]
    verdict = judge_chain(chain, simulated, {0.0: report(chain, {"rise": 100e-12, "fall": 100e-12})}, NS)
    assert not verdict["passed"]
    assert verdict["worst"]["input_edge"] == "rise"


# ngspice against the cell bench, and the whole chain

@pytest.fixture(scope="module")
def setup(clkinv_setup):
    return clkinv_setup


def test_one_stage_chain_equals_the_cell_bench(setup, tmp_path):
    chain = define_chain(setup.cell, "A", "Y", "", 1, tail=False)
    slew, load = capacitance_slew(setup), 10e-15
    arc = setup.arcs[0]
    circuit = cell_circuit(setup)
    pairs = []
    for edge in ("rise", "fall"):
        path = chain_point(setup, chain, chain_circuit(setup, chain), edge, load)
        cell_point = timing_point(setup, circuit, arc, arc.states[0], edge, slew, load, path.stop, path.step)
        pairs.append((edge, path, cell_point))
    with Pool(2, tmp_path / "build") as pool:
        results = pool.run([point for _, path, cell_point in pairs for point in (path, cell_point)])

    for k, (edge, path, cell_point) in enumerate(pairs):
        output_edge = chain.output_edge(edge)
        delay, _ = delay_and_slew(results[2 * k + 1], "A", "Y", edge, output_edge,
                                  trip_points(setup.header, edge, output_edge))
        assert path_delay(results[2 * k], path.probes) == pytest.approx(delay, abs=1e-12)


def drive_chain_job(setup, chain, delay_at):
    """Runs chain_job on made-up results whose path delay is `delay_at(step factor, point)`."""
    job = chain_job(setup, chain)
    asked = []
    points = next(job)
    while True:
        asked.append(points)
        results = []
        for point in points:
            factor = point.step / step_for(point.stop, 1.0, setup.slew_ramp(capacitance_slew(setup)))
            start, end = point.probes
            results.append({"crossings": {start.key: 1e-9, end.key: 1e-9 + delay_at(factor, point)}})
        try:
            points = job.send(results)
        except StopIteration as stop:
            return stop.value, asked


@pytest.mark.parametrize("half_step_delay, rounds", [(1004.99e-12, 1), (1005.01e-12, 2)])
def test_chain_step_test_on_the_coarsest_point(setup, half_step_delay, rounds):
    chain = define_chain(setup.cell, "A", "Y", "", 3)
    rows, asked = drive_chain_job(setup, chain, lambda factor, point: 1e-9 if factor > 0.75 else half_step_delay)
    assert len(asked) == rounds and all(len(points) == 5 for points in asked)
    # the point run again at half the step is the one with the longest window
    first = asked[0]
    longest = max(first[:4], key=lambda point: point.stop)
    assert first[4].stop == longest.stop and first[4].step == pytest.approx(longest.step / 2)
    assert all("failed" not in row for row in rows)
    assert sum("ngspice_half_step" in row for row in rows) == 1
    assert all(row["ngspice"] == pytest.approx(1e-9 if rounds == 1 else half_step_delay, abs=1e-18) for row in rows)
    assert all(row["step_factor"] == 0.5 ** (rounds - 1) for row in rows)


def test_chain_step_halves_until_it_holds(setup):
    chain = define_chain(setup.cell, "A", "Y", "", 3)
    rows, asked = drive_chain_job(setup, chain, lambda factor, point: 1e-9 + (100e-12 * factor if factor > 0.2 else 0))
    assert len(asked) == 4
    assert all(row["step_factor"] == 0.125 and row["ngspice"] == pytest.approx(1e-9, abs=1e-18) for row in rows)


def test_chain_step_that_never_holds_fails_every_row(setup):
    chain = define_chain(setup.cell, "A", "Y", "", 3)
    rows, asked = drive_chain_job(setup, chain, lambda factor, point: 1e-9 + 100e-12 * factor)
    assert len(asked) == 4
    assert all("step test" in row["failed"] and "after 3 halvings" in row["failed"] and "ngspice" not in row
               for row in rows)


def test_chain_point_that_fails_fails_its_row(setup):
    chain = define_chain(setup.cell, "A", "Y", "", 3)
    job = chain_job(setup, chain)
    points = next(job)
    results = [{"failed": "n2 at 0.9 V, not settled"} if k == 1 else
               {"crossings": {point.probes[0].key: 0.0, point.probes[1].key: 1e-10}}
               for k, point in enumerate(points)]
    with pytest.raises(StopIteration) as stop:
        job.send(results)
    rows = stop.value.value
    assert "not settled" in rows[1]["failed"] and all("failed" not in row for k, row in enumerate(rows) if k != 1)


def test_clkinv_chain_through_the_command(setup, tmp_path, capsys):
    build = tmp_path / "build"
    (build / "extracted").mkdir(parents=True)
    for netlist in (setup.netlist, setup.driver_netlist):
        shutil.copy(netlist, build / "extracted")
    code = main(["chain", "clkinv_8", "--input", "A", "--output", "Y", "--stages", "3", "--wire-cap", "2e-15",
                 "--build", str(build), "--library", str(LIBRARY), "--jobs", "3",
                 "--config", str(ROOT / "signoff" / "dalint.toml"),
                 "--limits", str(ROOT / "signoff" / "dalint.limits.toml")])
    printed = capsys.readouterr().out
    assert code == 0, printed
    report_path = build / "reports" / "tt_025C_1v80" / "chains.json"
    verdict = json.loads(report_path.read_text())["chains"][0]
    assert verdict["passed"] and len(verdict["rows"]) == 2
    for row in verdict["rows"]:
        assert abs(row["opensta"] - row["ngspice"]) <= PATH_ERROR * row["ngspice"]
        assert f"OpenSTA {row['opensta'] * 1e12:.2f} ps" in printed
