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


def test_a_corner_left_out_outside_the_run_is_named_without_its_file():
    text = configuration(["clkinv_8"], ["ff_n40C_1v95"], {"ss_n40C_1v28": "kit median 12.00 %"}, Path("build"))
    blocks = text.split("[[corner]]")
    assert 'name = "ff_n40C_1v95"' in blocks[1] and "lib =" in blocks[1]
    assert 'name = "ss_n40C_1v28"' in blocks[2] and "lib =" not in blocks[2]
    assert "# not in this run, and left out: kit median 12.00 %" in blocks[2]


def test_configuration_refusals():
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

CASES = Path(__file__).resolve().parent / "cases" / "corners"
PRESENT = f"{CONFIGURATION}:liberty:ss_n40C_1v28/present"
BIAS = dict(cells={}, delay=dict(median_pct=15.24, rows=98), slew=dict(median_pct=-3.06, rows=98))


def corner_build(tmp_path, corners, medians, arcs="arcs_pass.json"):
    build = tmp_path / "build"
    for corner in corners:
        folder = build / "reports" / corner
        folder.mkdir(parents=True)
        (folder / "qa.json").write_text(json.dumps(dict(
            corner=corner, cells={}, written=["sky130_fd_sc_hd__clkinv_8"], left_out=[], written_failures=[],
            check_failures=[], chains=[], simulation=dict(simulated=10, cache_hits=2, analysis_seconds=3.0))))
        (folder / "findings.md").write_text("# Findings\n")
        (folder / "bias.json").write_text(json.dumps(BIAS))
    report = json.loads((CASES / arcs).read_text())
    report["figures"] = {f"kit_median_error_{corner}_extracted_pct": value for corner, value in medians.items()}
    (tmp_path / "report.json").write_text(json.dumps(report))
    return build, tmp_path / "report.json"


def run_summary(corners, build, report, rows, arcs=None, medians=None):
    return summary(corners, build, report, medians or report, arcs or report, LIMITS, rows, "a test")


@pytest.mark.parametrize("median, listed, disagrees", [(10.0, False, False), (10.001, False, True),
                                                       (10.001, True, False), (9.999, True, True)])
def test_median_against_the_bound_and_the_pending_list(tmp_path, median, listed, disagrees):
    corners = ["ss_n40C_1v28", "ff_n40C_1v95"]
    build, report = corner_build(tmp_path, corners, {"ss_n40C_1v28": median, "ff_n40C_1v95": 5.0})
    rows = {PRESENT: "kit median"} if listed else {}
    text, misses, shown = run_summary(corners, build, report, rows)
    assert bool(misses) == disagrees
    assert shown["ff_n40C_1v95"] == "5.00 %" and shown["ss_n40C_1v28"].startswith(f"{median:.2f} %")
    assert f"{median:.2f} %" in text and "| ff_n40C_1v95 | clkinv_8 | 0 | 5.00 % | pass, 2 items |" in text


def test_summary_fails_on_what_it_cannot_read(tmp_path):
    corners = ["ss_n40C_1v28"]
    build, report = corner_build(tmp_path, corners, {})
    medians = tmp_path / "medians.json"
    verdictless = tmp_path / "verdictless.json"
    verdictless.write_text(json.dumps(dict(figures={"kit_median_error_ss_n40C_1v28_extracted_pct": 5.0},
                                           checks=json.loads((CASES / "arcs_pass.json").read_text())["checks"])))
    with pytest.raises(CornersError, match="no verdict"):
        run_summary(corners, build, verdictless, {})
    with pytest.raises(CornersError, match="no figure kit_median_error_ss_n40C_1v28_extracted_pct"):
        run_summary(corners, build, report, {})
    medians.write_text(json.dumps(dict(figures={"kit_median_error_ss_n40C_1v28_extracted_pct": "5 %"})))
    with pytest.raises(CornersError, match="not a number"):
        run_summary(corners, build, report, {}, medians=medians, arcs=verdictless)
    medians.write_text("{garbled")
    with pytest.raises(CornersError, match="garbled"):
        run_summary(corners, build, report, {}, medians=medians, arcs=verdictless)
    with pytest.raises(CornersError, match="missing"):
        run_summary(corners, build, tmp_path / "none.json", {}, medians=verdictless, arcs=verdictless)

    record = build / "reports" / "ss_n40C_1v28" / "qa.json"
    record.write_text(json.dumps(dict(cells={})))
    with pytest.raises(CornersError, match="no 'written'"):
        run_summary(corners, build, report, {}, medians=verdictless)
    record.write_text(json.dumps(dict(cells={}, written=[], left_out=[], written_failures=[], check_failures=[],
                                      chains=None, simulation={})))
    with pytest.raises(CornersError, match="lack simulated"):
        run_summary(corners, build, report, {}, medians=verdictless)


# signoff's arcs check of every library

def test_arcs_pass_gives_each_corner_its_verdict_and_worst_item(tmp_path):
    corners = ["ss_n40C_1v28", "ff_n40C_1v95"]
    build, report = corner_build(tmp_path, corners, {"ss_n40C_1v28": 15.44, "ff_n40C_1v95": 5.12})
    text, misses, _ = run_summary(corners, build, report, {PRESENT: "kit median 15.44 %"})
    assert misses == []
    assert ("| ss_n40C_1v28 | clkinv_8 | 0 | 15.44 %, misses 10 %, left out | pass, 3 items "
            "| +3.00 %, 0.60 of the bound (clkinv_8 delay/A-Y/rise) "
            "| kit slower than ngspice by 15.2 % | kit faster than ngspice by 3.1 % |") in text
    assert "| pass, 2 items | -4.76 %, 0.50 of the bound (clkinv_8 delay/A-Y/rise) |" in text
    assert "passed 5 of its 5 items at the 2 corners above, and its worst item is +3.00 %" in text


def test_arcs_failed_at_a_corner_left_out_is_a_miss_unless_each_item_has_its_row(tmp_path):
    corners = ["ss_n40C_1v28", "ff_n40C_1v95"]
    build, report = corner_build(tmp_path, corners, {"ss_n40C_1v28": 15.44, "ff_n40C_1v95": 5.12}, "arcs_fail.json")
    delay = "check:signoff-arcs:sky130_fd_sc_hd__clkinv_8/ss_n40C_1v28/delay/A-Y/rise"
    energy = "check:signoff-arcs:sky130_fd_sc_hd__clkinv_8/ss_n40C_1v28/energy/A"

    text, misses, _ = run_summary(corners, build, report, {PRESENT: "kit median"})
    assert len(misses) == 1 and "failed 2 items there without a row" in misses[0]
    assert "| 2 of 3 fail | fail, +10.00 %, 2.00 of the bound (clkinv_8 delay/A-Y/rise) |" in text
    assert "signoff arcs fail: sky130_fd_sc_hd__clkinv_8/ss_n40C_1v28/energy/A" in text

    _, misses, _ = run_summary(corners, build, report, {PRESENT: "kit median", delay: "a reason"})
    assert len(misses) == 1 and misses[0].endswith("without a row check:signoff-arcs:ITEM: "
                                                   "sky130_fd_sc_hd__clkinv_8/ss_n40C_1v28/energy/A")

    text, misses, _ = run_summary(corners, build, report, {PRESENT: "kit median", delay: "a", energy: "b"})
    assert misses == []
    assert f"(row `{energy}`)" in text

    # ff_n40C_1v95 is signed off, so signoff's own run of the configuration judges its failed item
    _, misses, _ = run_summary(["ff_n40C_1v95"], build, report, {})
    assert misses == []


def test_a_row_of_an_item_that_passed_is_a_miss(tmp_path):
    corners = ["ss_n40C_1v28", "ff_n40C_1v95"]
    build, report = corner_build(tmp_path, corners, {"ss_n40C_1v28": 15.44, "ff_n40C_1v95": 5.12})
    passed = "check:signoff-arcs:sky130_fd_sc_hd__clkinv_8/ss_n40C_1v28/delay/A-Y/rise"
    other = "check:signoff-arcs:sky130_fd_sc_hd__nor4b_4/ss_n40C_1v28/delay/A-Y/rise"
    _, misses, _ = run_summary(corners, build, report, {PRESENT: "kit median", passed: "a", other: "b"})
    assert misses == [f"signoff/pending lists {passed}, but signoff's arcs check did not fail that item"]


@pytest.mark.parametrize("case, message", [("arcs_garbled.json", "garbled"), ("arcs_absent.json", "no arcs check"),
                                           ("none.json", "missing")])
def test_arcs_report_missing_or_garbled_fails(tmp_path, case, message):
    corners = ["ss_n40C_1v28"]
    build, report = corner_build(tmp_path, corners, {"ss_n40C_1v28": 15.44})
    with pytest.raises(CornersError, match=message):
        run_summary(corners, build, report, {PRESENT: "kit median"}, arcs=CASES / case)


@pytest.mark.parametrize("change, message", [
    (lambda item: item.update(status="maybe"), "garbled arcs item"),
    (lambda item: item.pop("name"), "garbled arcs item"),
    (lambda item: item.update(table_ps="103 ps"), "has table_ps"),
    (lambda item: item.update(ngspice_ps=[]), "has table_ps"),
    (lambda item: item.pop("table_ps"), "has table_ps"),
])
def test_a_garbled_arcs_item_fails(tmp_path, change, message):
    corners = ["ss_n40C_1v28"]
    build, report = corner_build(tmp_path, corners, {"ss_n40C_1v28": 15.44})
    record = json.loads(report.read_text())
    change(record["checks"]["arcs"]["items"][0])
    report.write_text(json.dumps(record))
    with pytest.raises(CornersError, match=message):
        run_summary(corners, build, report, {PRESENT: "kit median"})


def test_a_corner_without_arcs_items_has_no_verdict(tmp_path):
    corners = ["ss_n40C_1v28", "ff_n40C_1v95"]
    build, report = corner_build(tmp_path, corners, {"ss_n40C_1v28": 15.44, "ff_n40C_1v95": 5.12})
    record = json.loads(report.read_text())
    items = record["checks"]["arcs"]["items"]
    record["checks"]["arcs"]["items"] = [item for item in items if "/ff_n40C_1v95/" not in item["name"]]
    report.write_text(json.dumps(record))
    with pytest.raises(CornersError, match="no arcs item of ff_n40C_1v95"):
        run_summary(corners, build, report, {PRESENT: "kit median"})


def test_a_failed_item_of_no_corner_is_a_miss(tmp_path):
    corners = ["ss_n40C_1v28"]
    build, report = corner_build(tmp_path, corners, {"ss_n40C_1v28": 15.44})
    record = json.loads(report.read_text())
    record["checks"]["arcs"]["items"].append(dict(name="pending/sky130_fd_sc_hd__clkinv_8/ss_n40C_1v28/energy/A",
                                                  status="fail", text="nothing fails under the pending row"))
    report.write_text(json.dumps(record))
    _, misses, _ = run_summary(corners, build, report, {PRESENT: "kit median"})
    assert misses == ["signoff's arcs check failed pending/sky130_fd_sc_hd__clkinv_8/ss_n40C_1v28/energy/A, which is "
                      "of no corner: nothing fails under the pending row"]


@pytest.mark.parametrize("swap", [False, True])
@pytest.mark.parametrize("reverse", [False, True])
def test_worst_arcs_item_in_both_orders(tmp_path, swap, reverse):
    """ss_n40C_1v28 holds an item at 0.60 of the bound and ff_n40C_1v95 one at 0.50, or the other way round."""
    corners = ["ss_n40C_1v28", "ff_n40C_1v95"]
    build, report = corner_build(tmp_path, corners, {"ss_n40C_1v28": 5.0, "ff_n40C_1v95": 5.0})
    text = report.read_text()
    if swap:
        text = text.replace("ss_n40C_1v28", "corner_a").replace("ff_n40C_1v95", "ss_n40C_1v28").replace(
            "corner_a", "ff_n40C_1v95")
    record = json.loads(text)
    if reverse:
        record["checks"]["arcs"]["items"].reverse()
    report.write_text(json.dumps(record))
    text, misses, _ = run_summary(corners if not reverse else corners[::-1], build, report, {})
    larger, smaller = ("ff_n40C_1v95", "ss_n40C_1v28") if swap else ("ss_n40C_1v28", "ff_n40C_1v95")
    assert f"| {larger} | clkinv_8 | 0 | 5.00 % | pass, 3 items | +3.00 %, 0.60 of the bound" in text
    assert f"| {smaller} | clkinv_8 | 0 | 5.00 % | pass, 2 items | -4.76 %, 0.50 of the bound" in text
    assert f"its worst item is +3.00 %, 0.60 of the bound (clkinv_8 delay/A-Y/rise) at {larger}." in text


@pytest.mark.parametrize("table, span, pct, ratio", [
    (105.0, [100.0, 100.0], 5.0, 1.0), (105.001, [100.0, 100.0], 5.001, 1.0002),
    (30.0, [28.0, 31.0], 0.0, 0.0), (27.0, [28.0, 31.0], -100 / 28, 0.5), (33.0, [28.0, 31.0], 200 / 31, 1.0)])
def test_arcs_item_against_the_nearer_end_of_the_range(table, span, pct, ratio):
    from dalint.corners import arcs_item

    item = arcs_item(dict(name="sky130_fd_sc_hd__a/tt_025C_1v80/delay/A-Y/rise", status="pass", table_ps=table,
                          ngspice_ps=span), (5.0, 2.0), Path("report.json"))
    assert item.error_pct == pytest.approx(pct) and item.ratio == pytest.approx(ratio)


def test_kit_bias_record_missing_or_garbled_fails(tmp_path):
    corners = ["ss_n40C_1v28"]
    build, report = corner_build(tmp_path, corners, {"ss_n40C_1v28": 15.44})
    bias = build / "reports" / "ss_n40C_1v28" / "bias.json"
    for garbled in [dict(BIAS, delay=dict(median_pct="15 %", rows=98)), dict(BIAS, slew=None),
                    dict(BIAS, delay=dict(median_pct=None, rows=98))]:
        bias.write_text(json.dumps(garbled))
        with pytest.raises(CornersError, match="garbled"):
            run_summary(corners, build, report, {PRESENT: "kit median"})
    bias.write_text(json.dumps(dict(BIAS, delay=dict(median_pct=None, rows=0))))
    assert "| no row compared |" in run_summary(corners, build, report, {PRESENT: "kit median"})[0]
    bias.unlink()
    with pytest.raises(CornersError, match="bias record of the findings missing"):
        run_summary(corners, build, report, {PRESENT: "kit median"})


# a build that holds only some corners

def test_corners_not_run_are_named_and_the_rest_reported(tmp_path):
    corners = ["ss_n40C_1v28", "tt_025C_1v80", "ff_n40C_1v95"]
    build, report = corner_build(tmp_path, ["ss_n40C_1v28", "ff_n40C_1v95"],
                                 {"ss_n40C_1v28": 15.44, "ff_n40C_1v95": 5.12})
    text, misses, shown = run_summary(corners, build, report, {PRESENT: "kit median"})
    assert sorted(shown) == ["ff_n40C_1v95", "ss_n40C_1v28"]
    assert "| ss_n40C_1v28 |" in text and "| ff_n40C_1v95 |" in text and "| tt_025C_1v80 |" not in text
    assert "Not run: tt_025C_1v80." in text
    assert misses == [f"tt_025C_1v80 was not run (no {build / 'reports' / 'tt_025C_1v80' / 'qa.json'})"]


def test_report_command_exit_codes(tmp_path, capsys):
    corners = ["ss_n40C_1v28", "ff_n40C_1v95"]
    build, _ = corner_build(tmp_path, corners, {"ss_n40C_1v28": 15.44, "ff_n40C_1v95": 5.12})
    pending = tmp_path / "pending"
    pending.write_text(f"{PRESENT}  kit median 15.44 % against 10 %\n")
    arguments = ["corners", "report", "--corner", "ss_n40C_1v28,ff_n40C_1v95", "--build", str(build),
                 "--signoff", str(tmp_path / "report.json"), "--medians", str(tmp_path / "report.json"),
                 "--pending", str(pending), "--limits", str(LIMITS)]
    assert main(arguments + ["--arcs", str(CASES / "arcs_pass.json")]) == 0
    assert (build / "reports" / "corners.md").is_file()
    assert main(arguments + ["--arcs", str(CASES / "arcs_fail.json")]) == 1
    assert "MISS signoff/pending leaves out ss_n40C_1v28" in capsys.readouterr().out
    assert main(arguments + ["--arcs", str(CASES / "arcs_garbled.json")]) == STOPPED
    assert main(arguments + ["--arcs", str(tmp_path / "none.json")]) == STOPPED
    assert main(arguments + ["--arcs", str(CASES / "arcs_pass.json"), "--corner", "tt_025C_1v80"]) == 1
    assert "MISS tt_025C_1v80 was not run" in capsys.readouterr().out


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


def test_refinement_limits_and_window_doublings_per_corner():
    from dalint.corners import refinement_limits, window_doublings
    worst = dict(share=1.0)
    cells = {"sky130_fd_sc_hd__clkinv_8": dict(
        refinement={"Y/A/negative_unate/rise": dict(rounds=3, limit="3 rounds", worst_check=dict(share=0.62)),
                    "Y/A/negative_unate/fall": dict(rounds=0, limit=None, worst_check=worst)},
        window_doublings=[dict(bench="toggle", doublings=1), dict(bench="capacitance", doublings=2),
                          dict(bench="toggle", doublings=1)])}
    assert refinement_limits(cells) == "1: clkinv_8 Y/A/negative_unate/rise (3 rounds, 0.62 of the bound)"
    assert window_doublings(cells) == "1 capacitance, 2 toggle"
    assert refinement_limits({"c": dict(refinement={})}) == "none"
    assert window_doublings({"c": dict(window_doublings=[])}) == "none"


@pytest.mark.parametrize("record, read", [({}, "refinement"), ({}, "window_doublings")])
def test_a_record_without_refinement_or_doublings_fails(record, read):
    from dalint.corners import refinement_limits, window_doublings
    with pytest.raises(CornersError, match=read):
        (refinement_limits if read == "refinement" else window_doublings)({"sky130_fd_sc_hd__clkinv_8": record})
