import json
from pathlib import Path

import pytest

from dalint.cli import STOPPED, main
from dalint.corners import (CONFIGURATION, CornersError, add_median, configuration, left_out_corners, states_told_apart,
                            summary,
                            worst_balance, worst_capacitance, worst_energy, worst_leakage, worst_timing)
from dalint.kit import KIT_CORNERS, KitError, corner_list, find_kit

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "dalint.limits.toml"


# corner lists

def test_all_is_every_kit_corner_but_ccsnoise():
    assert corner_list(["all"]) == list(KIT_CORNERS)
    assert sorted(KIT_CORNERS) == find_kit().corners()
    assert len(KIT_CORNERS) == 16


def test_lists_and_repeats():
    assert corner_list(["ss_n40C_1v28,ff_n40C_1v95", "tt_100C_1v80"]) == ["ss_n40C_1v28", "ff_n40C_1v95",
                                                                          "tt_100C_1v80"]
    for values, message in [(["tt_025C_1v80,tt_025C_1v80"], "named twice"), (["tt_025C_1v80", "tt_025C_1v80"],
                                                                              "named twice"),
                            (["all,tt_025C_1v80"], "takes no other corner"), (["tt_025C_1v80,"], "empty corner"),
                            ([], "no corner"), (["nokit_025C_1v80"], "not a kit corner name")]:
        with pytest.raises(KitError, match=message):
            corner_list(values)


@pytest.mark.parametrize("corners", [["nokit_025C_1v80"], ["tt_025C_1v80,ss_n40C_1v28,tt_025C_1v80"],
                                     ["ss_n40C_1v28", "tt_050C_1v80"]])
def test_qa_stops_before_any_simulation(tmp_path, capsys, corners):
    arguments = ["qa", "clkinv_8", "--build", str(tmp_path / "build"), "--jobs", "1"]
    for corner in corners:
        arguments += ["--corner", corner]
    assert main(arguments) == STOPPED
    assert capsys.readouterr().err.startswith("dalint: ")
    assert not (tmp_path / "build" / "cache").exists() and not (tmp_path / "build" / "run").exists()


# configuration

def test_configuration_names_each_file_and_leaves_out_a_listed_corner():
    text = configuration(["clkinv_8"], ["ss_n40C_1v28", "ff_n40C_1v95"],
                         {"ss_n40C_1v28": "kit median 12.00 %"}, Path("build"))
    blocks = text.split("[[corner]]")
    assert 'name = "ss_n40C_1v28"' in blocks[1] and "lib =" not in blocks[1] and "kit median 12.00 %" in blocks[1]
    assert 'lib = ["build/lib/ff_n40C_1v95/dalint__ff_n40C_1v95.lib"]' in blocks[2]
    assert "vdd = 1.28" in blocks[1] and "temp = -40" in blocks[1]
    assert 'cells = ["sky130_fd_sc_hd__clkinv_8"]' in text
    assert 'include = "signoff/dalint.limits.toml"' in text


def test_configuration_refusals():
    with pytest.raises(CornersError, match="does not hold"):
        configuration(["clkinv_8"], ["ff_n40C_1v95"], {"ss_n40C_1v28": "reason"}, Path("build"))
    with pytest.raises(CornersError, match="relative"):
        configuration(["clkinv_8"], ["ff_n40C_1v95"], {}, Path("/tmp/build"))


def test_left_out_rows():
    rows = {f"{CONFIGURATION}:liberty:ss_n40C_1v28/present": "kit median 12 %",
            f"{CONFIGURATION}:liberty:sky130_fd_sc_hd__fa_1/ss_n40C_1v28/present": "a cell, not a corner",
            "dalint:liberty:ff_n40C_1v95/present": "another configuration"}
    assert left_out_corners(rows) == {"ss_n40C_1v28": "kit median 12 %"}


# worst of each class, in both orders

def two(first, second):
    return {"sky130_fd_sc_hd__a": first, "sky130_fd_sc_hd__b": second}


@pytest.mark.parametrize("function, small, large, says", [
    (worst_timing, {"tables": {"Y/A/rise": {"worst": dict(ratio=0.2, error_pct=1.0, error_ps=0.4, quantity="delay"),
                                            "states": {}}}},
     {"tables": {"Y/A/rise": {"worst": dict(ratio=0.1, error_pct=0.5, error_ps=0.2, quantity="slew"),
                              "states": {"B": dict(ratio=0.9, error_pct=-4.5, error_ps=-1.8, quantity="delay")}}}},
     "-4.50 %, -1.80 ps, 0.90 of the bound"),
    (worst_energy, {"power": {"Y/A": {"worst": dict(ratio=0.2, error_pct=1.0, error_fj=0.1, edge="rise")}}},
     {"power": {"Y/A": {"worst": dict(ratio=0.6, error_pct=-3.0, error_fj=-0.3, edge="fall")}}},
     "-3.00 %, -0.300 fJ, 0.60 of the bound"),
    (worst_leakage, {"leakage_check": [dict(difference_pw=1.0, bound_pw=9.0, when="A")]},
     {"leakage_check": [dict(difference_pw=2.0, bound_pw=9.0, when="!A")]}, "2 pW of 9 pW"),
    (worst_balance, {"energy_balance": dict(difference_pct=0.5, bound_pct=2.0)},
     {"energy_balance": dict(difference_pct=-1.5, bound_pct=2.0)}, "-1.50 %"),
    (worst_capacitance, {"capacitance_check": {"A": {"differences": {"rise": 0.01, "fall": 0.02}}}},
     {"capacitance_check": {"A": {"differences": {"rise": 0.05, "fall": 0.0}}}}, "5.00 %"),
])
def test_worst_is_found_in_both_orders(function, small, large, says):
    assert says in function(two(small, large))[1] and "(b" in function(two(small, large))[1]
    assert says in function(two(large, small))[1] and "(a" in function(two(large, small))[1]


# summary

def corner_build(tmp_path, corners, medians):
    build = tmp_path / "build"
    for corner in corners:
        folder = build / "reports" / corner
        folder.mkdir(parents=True)
        (folder / "qa.json").write_text(json.dumps(dict(
            corner=corner, cells={}, written=["sky130_fd_sc_hd__clkinv_8"], left_out=[], written_failures=[],
            check_failures=[], chains=[], simulation=dict(simulated=10, cache_hits=2, analysis_seconds=3.0))))
        (folder / "findings.md").write_text("# Findings\n")
    report = dict(verdict="PASS", figures={f"kit_median_error_{corner}_extracted_pct": value
                                           for corner, value in medians.items()})
    (tmp_path / "report.json").write_text(json.dumps(report))
    return build, tmp_path / "report.json"


@pytest.mark.parametrize("median, listed, disagrees", [(10.0, False, False), (10.001, False, True),
                                                       (10.001, True, False), (9.999, True, True)])
def test_median_against_the_bound_and_the_pending_list(tmp_path, median, listed, disagrees):
    corners = ["ss_n40C_1v28", "ff_n40C_1v95"]
    build, report = corner_build(tmp_path, corners, {"ss_n40C_1v28": median, "ff_n40C_1v95": 5.0})
    left_out = {"ss_n40C_1v28": "kit median"} if listed else {}
    text, misses, shown = summary(corners, build, report, report, LIMITS, left_out, "a test")
    assert bool(misses) == disagrees
    assert shown["ff_n40C_1v95"] == "5.00 %" and shown["ss_n40C_1v28"].startswith(f"{median:.2f} %")
    assert f"{median:.2f} %" in text and "| ff_n40C_1v95 | clkinv_8 | 0 | 5.00 % |" in text


def test_summary_fails_on_what_it_cannot_read(tmp_path):
    corners = ["ss_n40C_1v28"]
    build, report = corner_build(tmp_path, corners, {})
    medians = tmp_path / "medians.json"
    verdictless = tmp_path / "verdictless.json"
    verdictless.write_text(json.dumps(dict(figures={"kit_median_error_ss_n40C_1v28_extracted_pct": 5.0})))
    with pytest.raises(CornersError, match="no verdict"):
        summary(corners, build, verdictless, verdictless, LIMITS, {}, "a test")
    with pytest.raises(CornersError, match="no figure kit_median_error_ss_n40C_1v28_extracted_pct"):
        summary(corners, build, report, report, LIMITS, {}, "a test")
    medians.write_text(json.dumps(dict(figures={"kit_median_error_ss_n40C_1v28_extracted_pct": "5 %"})))
    with pytest.raises(CornersError, match="not a number"):
        summary(corners, build, report, medians, LIMITS, {}, "a test")
    medians.write_text("{garbled")
    with pytest.raises(CornersError, match="garbled"):
        summary(corners, build, report, medians, LIMITS, {}, "a test")
    with pytest.raises(CornersError, match="missing"):
        summary(corners, build, tmp_path / "none.json", verdictless, LIMITS, {}, "a test")

    record = build / "reports" / "ss_n40C_1v28" / "qa.json"
    record.write_text(json.dumps(dict(cells={})))
    with pytest.raises(CornersError, match="no 'written'"):
        summary(corners, build, report, verdictless, LIMITS, {}, "a test")
    record.write_text(json.dumps(dict(cells={}, written=[], left_out=[], written_failures=[], check_failures=[],
                                      chains=None, simulation={})))
    with pytest.raises(CornersError, match="lack simulated"):
        summary(corners, build, report, verdictless, LIMITS, {}, "a test")
    record.unlink()
    with pytest.raises(CornersError, match="qa record missing"):
        summary(corners, build, report, verdictless, LIMITS, {}, "a test")


def test_median_section_is_replaced_not_repeated(tmp_path):
    findings = tmp_path / "findings.md"
    findings.write_text("# Findings\n\nrows\n")
    add_median(findings, "ss_n40C_1v28", "5.00 %", "a first run")
    add_median(findings, "ss_n40C_1v28", "6.00 %", "a second run")
    text = findings.read_text()
    assert text.count("## Kit median") == 1 and "6.00 %" in text and "5.00 %" not in text and "rows" in text
    with pytest.raises(CornersError, match="missing"):
        add_median(tmp_path / "none.md", "ss_n40C_1v28", "5.00 %", "a run")


def test_pending_rows_of_the_new_configurations_are_read(tmp_path):
    from dalint.checks.pending import PendingError, read_rows

    pending = tmp_path / "pending"
    pending.write_text("dalint_corners:liberty:ss_n40C_1v35/present  kit median 12.30 % against 10 %\n"
                       "dalint_ends:liberty:sky130_fd_sc_hd__clkinv_8/ss_n40C_1v28/present  left out in a test\n")
    assert len(read_rows(pending)) == 2
    pending.write_text("nokit_corners:liberty:ss_n40C_1v35/present  not a configuration of ours\n")
    with pytest.raises(PendingError, match="row kind 'nokit_corners'"):
        read_rows(pending)


def test_leakage_states_told_apart_just_past_the_bound():
    def rows(values, bound):
        return {"leakage_check": [dict(settled_pw=value, bound_pw=bound) for value in values]}

    assert states_told_apart({"a": rows([1.0, 10.0, 19.0], 9.0)}) == (0, 3)
    assert states_told_apart({"a": rows([1.0, 10.001, 19.002], 9.0)}) == (3, 3)
    assert states_told_apart({"a": rows([1.0, 10.001, 19.0], 9.0), "b": rows([5.0], 9.0)}) == (1, 4)
