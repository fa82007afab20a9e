import pytest

from dalint.checks.pending import PendingError, accuracy_rows, compare, main, read_rows, verdict

ARC = "arc:sky130_fd_sc_hd__nokit_1/tt_025C_1v80/Y/A/negative_unate/rise"


def test_rows_need_reasons(tmp_path):
    path = tmp_path / "pending"
    path.write_text("spec:ring-prediction not built yet\nspec:bare\n")
    with pytest.raises(PendingError, match="without a reason"):
        read_rows(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(PendingError):
        read_rows(tmp_path / "absent")


def test_duplicate_key_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("spec:a one\nspec:a two\n")
    with pytest.raises(PendingError, match="twice"):
        read_rows(path)


CELLS = ["sky130_fd_sc_hd__nokit_1"]


def test_unlisted_miss_and_stale_row():
    assert compare({}, {ARC: "unseen delay error 6 %"}, "tt_025C_1v80", CELLS)
    assert compare({ARC: "unseen delay error 6 %"}, {}, "tt_025C_1v80", CELLS)
    assert not compare({ARC: "x"}, {ARC: "y"}, "tt_025C_1v80", CELLS)
    assert not compare({ARC: "x"}, {}, "tt_100C_1v80", CELLS)
    assert not compare({ARC: "x"}, {}, "tt_025C_1v80", ["sky130_fd_sc_hd__nokit_2"])



def test_rows_of_signoff_items_are_left_to_the_corners_report():
    key = "check:signoff-arcs:sky130_fd_sc_hd__nokit_1/tt_025C_1v80/delay/A-Y/rise"
    assert not compare({key: "x"}, {}, "tt_025C_1v80", CELLS)
    assert compare({"check:energy-window:sky130_fd_sc_hd__nokit_1/tt_025C_1v80/A": "x"}, {}, "tt_025C_1v80", CELLS)


@pytest.mark.parametrize("key", ["dalint:arcs", "dalint:reference:tt_025C_1v80", "dalint-base:arcs",
                                 "dalint_hot:arcs:sky130_fd_sc_hd__nokit_1/tt_100C_1v80/delay/A-Y/fall",
                                 "dalint:arcs:sky130_fd_sc_hd__nokit_1/tt_025C_1v80/slew/A-Y/rise/between",
                                 "dalint:arcs:*", "gate:unseen"])
def test_accuracy_rows_are_refused(key):
    assert accuracy_rows({key: "reason"}) == [key]
    assert compare({key: "reason"}, {}, "tt_025C_1v80", CELLS)


def test_other_rows_pass():
    assert accuracy_rows({"dalint:liberty:sky130_fd_sc_hd__fa_1/tt_025C_1v80/present": "x",
                          "dalint:arcs:sky130_fd_sc_hd__nokit_1/tt_025C_1v80/capacitance/A": "x",
                          "spec:ring-prediction": "x"}) == []


def test_main_exit_codes(tmp_path, capsys):
    pending = tmp_path / "pending"
    misses = tmp_path / "tt_025C_1v80"
    pending.write_text(f"{ARC} unseen delay error 6 %\n")
    misses.write_text(f"# corner: tt_025C_1v80\n# cells: {CELLS[0]}\n{ARC}  unseen delay error 6 %\n")
    assert main([str(pending), str(misses)]) == 0
    misses.write_text(f"# corner: tt_025C_1v80\n# cells: {CELLS[0]}\n")
    assert main([str(pending), str(misses)]) == 1
    misses.write_text(f"# corner: tt_025C_1v80\n{ARC}  unseen delay error 6 %\n")
    assert main([str(pending), str(misses)]) == 2
    assert main([str(pending), str(tmp_path / "absent")]) == 2


def test_one_failed_edge_leaves_out_its_whole_arc():
    from dalint.qa import arc_of, arcs_left_out

    failed = {"Y/A/negative_unate/rise": "unseen delay error +6 %", "Y/B/negative_unate/fall": "no crossing"}
    left_out = arcs_left_out(failed)
    assert left_out == {"Y/A/negative_unate": ["input rise: unseen delay error +6 %"],
                        "Y/B/negative_unate": ["input fall: no crossing"]}
    assert arc_of("Y/A/negative_unate/fall") in left_out
    assert arc_of("Y/C/negative_unate/fall") not in left_out


def test_crash_exits_3(monkeypatch, tmp_path, capsys):
    from dalint.checks import pending

    def broken(argv):
        raise ZeroDivisionError("planted in the test")

    monkeypatch.setattr(pending, "main", broken)
    assert pending.run([str(tmp_path / "a"), str(tmp_path / "b")]) == 3
    assert "ZeroDivisionError" in capsys.readouterr().err


CAPACITANCE = "check:capacitance:sky130_fd_sc_hd__nokit_1/tt_025C_1v80/A"
LEAKAGE = "check:leakage:sky130_fd_sc_hd__nokit_1/tt_025C_1v80"


@pytest.mark.parametrize("key", [CAPACITANCE, LEAKAGE, "cell:sky130_fd_sc_hd__nokit_1/tt_025C_1v80/power"])
def test_check_and_cell_rows_are_judged_like_arc_rows(key):
    assert not compare({key: "listed"}, {key: "failed"}, "tt_025C_1v80", CELLS)
    assert compare({key: "listed"}, {}, "tt_025C_1v80", CELLS) == [f"in signoff/pending but met this run: {key}"]
    assert not compare({key: "listed"}, {}, "tt_100C_1v80", CELLS)


def test_a_check_row_of_no_corner_is_never_stale():
    key = "check:signoff-energy:sky130_fd_sc_hd__nokit_1/A1"
    assert not compare({key: "tool: a difference of definition"}, {}, "tt_025C_1v80", CELLS)


@pytest.mark.parametrize("row, message", [
    (f"{LEAKAGE.replace('tt_025C_1v80', 'tt_100C_1v80')}  failed", "not of its corner"),
    (f"{CAPACITANCE.replace('nokit_1', 'nokit_2')}  failed", "not of a cell"),
])
def test_a_misses_file_refuses_a_check_row_of_another_corner_or_cell(tmp_path, row, message):
    from dalint.checks.pending import read_misses
    path = tmp_path / "tt_025C_1v80"
    path.write_text(f"# corner: tt_025C_1v80\n# cells: sky130_fd_sc_hd__nokit_1\n{row}\n")
    with pytest.raises(PendingError, match=message):
        read_misses(path)


EVERY = "cell:sky130_fd_sc_hd__nokit_1/*/paths"
LEFT_OUT = "cell:sky130_fd_sc_hd__nokit_1/tt_025C_1v80/paths"


def test_a_cell_row_of_every_corner_lists_the_miss_at_each():
    assert not compare({EVERY: "listed"}, {LEFT_OUT: "left out"}, "tt_025C_1v80", CELLS)
    ss = LEFT_OUT.replace("tt_025C_1v80", "ss_n40C_1v28")
    assert not compare({EVERY: "listed"}, {ss: "left out"}, "ss_n40C_1v28", CELLS)


def test_a_cell_row_of_every_corner_is_met_where_the_cell_is_not_left_out():
    assert compare({EVERY: "listed"}, {}, "tt_025C_1v80", CELLS) == [f"in signoff/pending but met this run: {EVERY}"]
    assert not compare({EVERY: "listed"}, {}, "tt_025C_1v80", ["sky130_fd_sc_hd__nokit_2"])


@pytest.mark.parametrize("row", ["cell:sky130_fd_sc_hd__nokit_2/*/paths", "cell:sky130_fd_sc_hd__nokit_1/*/power",
                                 "arc:sky130_fd_sc_hd__nokit_1/*/paths", "cell:sky130_fd_sc_hd__nokit_1/*"])
def test_a_row_of_every_corner_lists_only_its_own_cell_and_cause(row):
    assert compare({row: "listed"}, {LEFT_OUT: "left out"}, "tt_025C_1v80", CELLS)[0].startswith(
        f"missed but not in signoff/pending: {LEFT_OUT}")


def test_the_verdict_opens_on_a_row_of_every_corner():
    word, lines = verdict([(LEFT_OUT, "tt_025C_1v80 miss", False)], {EVERY: "no one figure"})
    assert word == "OPEN" and f"listed: {EVERY}  no one figure" in lines[0]
    word, _ = verdict([(LEFT_OUT, "tt_025C_1v80 miss", False)], {"cell:sky130_fd_sc_hd__nokit_1/*/power": "x"})
    assert word == "FAIL"
