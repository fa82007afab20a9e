import json
import re
import shutil
from pathlib import Path

import pytest

from dalint.chain import ChainError, RING_ARCS, chain_circuit, chain_point, define_chain, ring_chain, run_chains
from dalint.characterise import capacitance_slew, cell_circuit, timing_point
from dalint.checks.chain import PATH_ERROR, judge_chain
from dalint.cli import main
from dalint.kit import find_kit
from dalint.liberty.read import read_cell
from dalint.measure.path import path_delay
from dalint.measure.timing import delay_and_slew, trip_points
from dalint.opensta import chain_spef, chain_verilog, read_report, run_chain
from dalint.spice.pool import Pool

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "liberty" / "tt_025C_1v80" / "dalint__tt_025C_1v80.lib"
NS = 1e-9


def cell(name):
    return read_cell(LIBRARY, f"sky130_fd_sc_hd__{name}")


# definition and refusal

def test_every_ring_arc_inverts():
    liberty = find_kit().liberty("tt_025C_1v80")
    for name in RING_ARCS:
        chain = ring_chain(read_cell(liberty, f"sky130_fd_sc_hd__{name}"))
        assert chain.inverting and chain.stages == 11 and chain.output_edge("rise") == "fall"
        assert (chain.input, chain.output) == RING_ARCS[name][:2]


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
    text = run_chain(LIBRARY, written, chain, 2e-15, 53e-12, tmp_path)
    assert text.rstrip().endswith("done")
    timed = read_report(text, chain, 2e-15, NS)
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


def per_state_library(path):
    """The written library with the delays of xnor3_1's !B&!C group from A halved, so that a test can
    tell which group timed the path."""
    text = LIBRARY.read_text()
    start = text.index('    cell ("sky130_fd_sc_hd__xnor3_1")')
    stop = text.index("    cell (", start + 1) if "    cell (" in text[start + 1:] else len(text)
    cell_text = text[start:stop]
    changed = 0
    for begin, end in reversed(timing_blocks(cell_text)):
        block = cell_text[begin:end]
        if 'related_pin : "A";' not in block or 'when : "!B&!C";' not in block:
            continue
        block = re.sub(r"(cell_(?:rise|fall) \(.*?values\()(.*?)(\);)",
                       lambda match: match.group(1) + re.sub(r"[0-9.e+-]+", lambda number: repr(
                           float(number.group()) / 2), match.group(2)) + match.group(3), block, flags=re.S)
        cell_text = cell_text[:begin] + block + cell_text[end:]
        changed += 1
    assert changed == 1
    path.write_text(text[:start] + cell_text + text[stop:])
    return path


def test_when_group_of_the_case_state_times_the_path(tmp_path):
    written = cell("xnor3_1")
    chain = define_chain(written, "A", "X", "B=0 C=0", 3)
    plain = read_report(run_chain(LIBRARY, written, chain, 0.0, 53e-12, tmp_path / "plain"), chain, 0.0, NS)
    library = per_state_library(tmp_path / "per_state.lib")
    groups = read_cell(library, "sky130_fd_sc_hd__xnor3_1").pins["X"].timing
    assert sorted(group.when for group in groups if group.when and group.related_pin == "A") == \
        ["!B&!C", "!B&C", "B&!C", "B&C"]
    timed = read_report(run_chain(library, written, chain, 0.0, 53e-12, tmp_path / "states"), chain, 0.0, NS)
    for edge in ("rise", "fall"):
        assert timed["delays"][edge] == pytest.approx(plain["delays"][edge] / 2, rel=1e-4)
    assert timed["sdf_problem"] is None


# the gate

def report(chain, delays, wire=0.0, extra="", entries=1):
    """A report in the form sta/chain.tcl prints it."""
    lines = [f"wire {chain.net(stage)} {wire!r}" for stage in range(1, chain.count + 1)]
    lines += ["unannotated 0 partially 0"]
    lines += [f"path spef {edge} {chain.output_edge(edge)} {delays[edge]!r}" for edge in ("rise", "fall")]
    lines += [f"sdf entries {entries * chain.count}", "sdf annotated 9 of 9"]
    lines += [f"path sdf {edge} {chain.output_edge(edge)} {delays[edge]!r}" for edge in ("rise", "fall")]
    return "\n".join(lines) + "\n" + extra + "done\n"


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


@pytest.mark.parametrize("text", [
    None,
    "",
    "done\n",
])
def test_missing_report_fails(chain, text):
    verdict = judge_chain(chain, rows({"rise": 100e-12, "fall": 100e-12}), {0.0: text}, NS)
    assert not verdict["passed"]
    assert verdict["worst"] is None
    assert all(row["failed"].startswith("OpenSTA") for row in verdict["rows"])


def garbled(chain):
    good = report(chain, {"rise": 100e-12, "fall": 100e-12})
    return {
        "warning": good.replace("done", "Warning: chain.spef line 20, unknown pin.\ndone"),
        "number": good.replace(repr(100e-12), "nan", 1),
        "word": good.replace(repr(100e-12), "1.0e-10ps", 1),
        "ends early": good.replace("done\n", ""),
        "after done": good + "exit 1\n",
        "other edge": good.replace("done", "path spef rise rise 9e-11\ndone"),
        "no sdf path": good.replace(f"path sdf fall rise {100e-12!r}\n", ""),
        "wire": good.replace("wire n2 0.0", "wire n2 2e-15"),
        "unannotated": good.replace("unannotated 0 partially 0", "unannotated 1 partially 0"),
        "entries": good.replace("sdf entries 4", "sdf entries 5"),
        "no entries": good.replace("sdf entries 4", "sdf entries 0"),
    }


@pytest.mark.parametrize("case", ["warning", "number", "word", "ends early", "after done", "other edge",
                                  "no sdf path", "wire", "unannotated", "entries", "no entries"])
def test_garbled_report_fails(chain, case):
    text = garbled(chain)[case]
    verdict = judge_chain(chain, rows({"rise": 100e-12, "fall": 100e-12}), {0.0: text}, NS)
    assert not verdict["passed"], case
    assert all("failed" in row for row in verdict["rows"])


@pytest.mark.parametrize("old, new, message", [
    (f"path sdf rise fall {100e-12!r}", "path sdf rise fall 1.2e-10", "after the SDF is read back"),
    (f"path sdf rise fall {100e-12!r}", "path sdf rise fall 1.0000301e-10", "after the SDF is read back"),
    ("sdf annotated 9 of 9", "sdf annotated 8 of 9", "annotates 8 of 9"),
])
def test_sdf_round_trip_that_changes_the_timing_fails(chain, old, new, message):
    text = report(chain, {"rise": 100e-12, "fall": 100e-12}).replace(old, new)
    verdict = judge_chain(chain, rows({"rise": 100e-12, "fall": 100e-12}), {0.0: text}, NS)
    assert all(row["passed"] for row in verdict["rows"])
    assert not verdict["passed"]
    assert message in verdict["sdf_problems"][0]["problem"]


def test_sdf_with_several_entries_a_pin_pair_is_reported_not_judged(chain):
    text = report(chain, {"rise": 100e-12, "fall": 100e-12}, entries=2).replace(
        f"path sdf rise fall {100e-12!r}", "path sdf rise fall 8e-11")
    verdict = judge_chain(chain, rows({"rise": 100e-12, "fall": 100e-12}), {0.0: text}, NS)
    assert verdict["passed"] and not verdict["sdf_problems"]
    assert "2 entries from A to Y" in verdict["sdf_notes"][0]["note"]


def test_sdf_rounding_is_allowed(chain):
    # three cell arcs, each written to a millionth of a nanosecond
    text = report(chain, {"rise": 100e-12, "fall": 100e-12}).replace(f"path sdf rise fall {100e-12!r}",
                                                                      "path sdf rise fall 1.0000299e-10")
    assert judge_chain(chain, rows({"rise": 100e-12, "fall": 100e-12}), {0.0: text}, NS)["passed"]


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
