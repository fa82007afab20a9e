import copy
import csv
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from conftest import sample_with_left_out
from dalint import causes, findings
from dalint.findings import (CLASSES, INDEX_TOLERANCE, Bounds, FindingsError, History, Units, cell_findings,
                             class_errors, match_index, when_key)
from dalint.liberty.read import DELAY_TABLES
from dalint.report import HISTOGRAM_EDGES, ROWS_PER_CELL, histogram, history_lines, slug, write_report
from dalint.kit import find_kit, parse_corner
from dalint.liberty.header import read_header
from dalint.liberty.library import read_written
from dalint.liberty.read import PowerGroup, Table, read_cell
from dalint.qa import read_limits

TESTS = Path(__file__).resolve().parent
ROOT = TESTS.parent
# xnor3_1 is left out of the committed sample, and these tests need it beside the written cells
SAMPLE = sample_with_left_out()
TT = parse_corner("tt_025C_1v80")


def planted_cases():
    with open(TESTS / "cases" / "findings" / "planted.toml", "rb") as handle:
        return [pytest.param(case, id=case["name"]) for case in tomllib.load(handle)["case"]]


@pytest.fixture(scope="module")
def units():
    return Units.of(read_header(SAMPLE, TT))


@pytest.fixture(scope="module")
def bounds():
    limits = read_limits(ROOT / "signoff" / "dalint.limits.toml")
    return Bounds(limits.arc_error_pct, limits.arc_error_ps * 1e-12, TT.voltage)


@pytest.fixture(scope="module")
def sample_cells():
    return {name: read_cell(SAMPLE, name) for name in ("clkinv_8", "xnor3_1")}


def on_index(kit: Table, tables: list[Table]) -> Table:
    """The mean of our tables at the kit's index points, which every one of them holds."""
    values = [findings.at_points(kit, table, ((1.0, 1.0), (1.0, 1.0)), "on the kit index") for table in tables]
    return Table(kit.template, kit.index_1.copy(), None if kit.index_2 is None else kit.index_2.copy(),
                 np.mean(values, axis=0))


@pytest.fixture(scope="module")
def kit_cells():
    return {name: read_cell(find_kit().liberty(TT.name), name) for name in ("clkinv_8", "xnor3_1")}


def kit_like(cell, kit):
    """Our cell as the kit writes its cells: default timing groups and one energy group per related pin,
    every table on the kit's own index."""
    cell = copy.deepcopy(cell)
    for pin in cell.pins.values():
        timing = []
        for group in pin.timing:
            if group.when:
                continue
            index = next(candidate for candidate in kit.pins[pin.name].timing
                         if candidate.related_pin == group.related_pin
                         and candidate.timing_sense == group.timing_sense).tables["cell_rise"]
            group.tables = {name: on_index(index, [table]) for name, table in group.tables.items()}
            timing.append(group)
        pin.timing = timing
        by_related: dict = {}
        for group in pin.internal_power:
            by_related.setdefault(group.related_pin, []).append(group)
        power = []
        for related, groups in by_related.items():
            # the kit writes no pin-charge group
            if related == pin.name:
                continue
            index = next(candidate for candidate in kit.pins[pin.name].internal_power
                         if candidate.related_pin == related).tables["rise_power"]
            power.append(PowerGroup(related, None, {name: on_index(index, [group.tables[name] for group in groups])
                                                    for name in ("rise_power", "fall_power")}))
        pin.internal_power = power
    return cell


def timing_group(cell, case):
    return next(group for group in cell.pins[case["pin"]].timing
                if group.related_pin == case["related_pin"] and group.timing_sense == case["sense"]
                and not group.when)


def power_group(cell, case):
    return next(group for group in cell.pins[case["pin"]].internal_power
                if group.related_pin == case["related_pin"] and not group.when)


def with_our_slope(cell, case):
    if "our_slope" not in case:
        return cell
    cell = copy.deepcopy(cell)
    for group in cell.pins[case["pin"]].internal_power:
        if group.related_pin == case["related_pin"]:
            for table in group.tables.values():
                table.values = table.values + case["our_slope"] * table.index_2[None, :] * TT.voltage ** 2 / 2
    return cell


def periodic_of(ours, case):
    """Our cell standing in for its periodic library: every timing table times periodic_factor, and the named
    tables of the compared group taken from our group of when periodic_state."""
    cell = copy.deepcopy(ours)
    for pin in cell.pins.values():
        for group in pin.timing:
            for table in group.tables.values():
                table.values = table.values * case.get("periodic_factor", 1.0)
    if "periodic_state" in case:
        target = timing_group(cell, case)
        source = next(candidate for candidate in ours.pins[case["pin"]].timing
                      if candidate.related_pin == case["related_pin"] and candidate.timing_sense == case["sense"]
                      and candidate.when == case["periodic_state"])
        for name in case["tables"]:
            target.tables[name] = copy.deepcopy(source.tables[name])
    return cell


def planted(ours, kit, case, periodic=None):
    shipped = kit_like(ours, kit)
    pattern = case["pattern"]
    if pattern == "leakage":
        measured = {entry.when: entry.value for entry in ours.leakage}
        target = next(entry for entry in shipped.leakage if entry.when == case["when"])
        target.value = measured[case["source"]] * case["factor"]
        return shipped
    if pattern == "convention":
        group = power_group(shipped, case)
        rise, fall = group.tables["rise_power"], group.tables["fall_power"]
        half = case["factor"] * rise.index_2[None, :] * TT.voltage ** 2 / 2
        rise.values = rise.values + half
        fall.values = fall.values - half
        return shipped

    group = timing_group(shipped, case) if "sense" in case else power_group(shipped, case)
    tables = case["tables"]
    if pattern == "swap":
        first, second = tables
        group.tables[first], group.tables[second] = group.tables[second], group.tables[first]
    elif pattern == "scale":
        for name in tables:
            group.tables[name].values = group.tables[name].values * case["factor"]
    elif pattern == "ripple":
        for name in tables:
            values = group.tables[name].values
            signs = np.fromfunction(lambda i, j: (-1.0) ** (i + j), values.shape)
            group.tables[name].values = values * (1 + case["factor"] * signs)
    elif pattern == "state":
        source = next(candidate for candidate in ours.pins[case["pin"]].timing
                      if candidate.related_pin == case["related_pin"] and candidate.timing_sense == case["sense"]
                      and candidate.when == case["when"])
        for name in tables:
            group.tables[name] = on_index(group.tables[name], [source.tables[name]])
    elif pattern == "history":
        source = timing_group(periodic, case)
        for name in tables:
            group.tables[name] = on_index(group.tables[name], [source.tables[name]])
            group.tables[name].values = group.tables[name].values * case["factor"]
    else:
        raise AssertionError(f"unknown pattern {pattern}")
    return shipped


def rows_of(found, case):
    if case["pattern"] == "leakage":
        return [row for row in found.rows if row.table == "leakage_power" and row.when == case["when"]]
    return [row for row in found.rows if row.pin == case["pin"] and row.related_pin == case["related_pin"]
            and row.sense == case.get("sense", "") and row.table in case["tables"]]


@pytest.mark.parametrize("case", planted_cases())
def test_planted_cause(sample_cells, kit_cells, units, bounds, case):
    ours = with_our_slope(sample_cells[case["cell"]], case)
    periodic = periodic_of(ours, case)
    found = cell_findings(planted(ours, kit_cells[case["cell"]], case, periodic), ours, units, units, bounds,
                          "planted", history=History(periodic, units, "periodic.lib"))
    assert not found.history_not_run

    if case["pattern"] == "convention":
        entry = next(entry for entry in found.convention if entry["group"].endswith(f"related_pin {case['related_pin']}"))
        assert (entry["rise_fires"], entry["fall_fires"]) == (case["fires"], case["fires"]), entry
        if case["fires"]:
            moved = [row for row in found.rows if row.table in ("rise_power", "fall_power") and row.pin == case["pin"]]
            assert moved and all(row.error == pytest.approx(0, abs=1e-21) for row in moved)
            assert all(row.note for row in moved)
        return

    rows = rows_of(found, case)
    assert rows
    marked = [row.cause.startswith(case["cause"]) for row in rows]
    assert all(marked) if case["fires"] else not any(marked), {row.cause for row in rows}


def test_our_own_cell_agrees_everywhere(sample_cells, kit_cells, units, bounds):
    for name, cell in sample_cells.items():
        found = cell_findings(kit_like(cell, kit_cells[name]), cell, units, units, bounds, "sample")
        compared = [row for row in found.rows if row.compared]
        assert compared and len(compared) == len(found.rows)
        assert {row.cause for row in compared} == {causes.AGREES}
        assert max(abs(row.error_pct) for row in compared) < 1e-9
        assert not any(entry["rise_fires"] or entry["fall_fires"] for entry in found.convention)


def test_every_kind_of_row_is_made(sample_cells, kit_cells, units, bounds):
    found = cell_findings(kit_like(sample_cells["xnor3_1"], kit_cells["xnor3_1"]), sample_cells["xnor3_1"], units, units, bounds, "sample")
    kinds = {row.kind for row in found.rows}
    assert kinds == set(CLASSES) - {"hidden energy"}


def test_best_state_is_named_for_a_table_with_states(sample_cells, kit_cells, units, bounds):
    case = next(param.values[0] for param in planted_cases() if param.id.startswith("xnor3_1 B cell_fall from"))
    ours = sample_cells["xnor3_1"]
    found = cell_findings(planted(ours, kit_cells["xnor3_1"], case), ours, units, units, bounds, "planted")
    rows = rows_of(found, case)
    assert {row.best_state for row in rows} == {"!A&C"}
    assert all(row.best_value == row.shipped for row in rows)


def test_a_cell_left_out_of_our_library_is_listed_not_compared(sample_cells, kit_cells, units, bounds):
    found = cell_findings(kit_like(sample_cells["clkinv_8"], kit_cells["clkinv_8"]), None, units, units, bounds, "sample")
    assert found.rows and not any(row.compared for row in found.rows)
    assert all(row.note.startswith("not in our library") for row in found.rows)


def test_an_arc_left_out_is_listed_not_compared(sample_cells, kit_cells, units, bounds):
    ours = copy.deepcopy(sample_cells["clkinv_8"])
    shipped = kit_like(ours, kit_cells["clkinv_8"])
    ours.pins["Y"].timing = []
    found = cell_findings(shipped, ours, units, units, bounds, "sample")
    timing = [row for row in found.rows if row.kind in CLASSES[:4]]
    assert len(timing) == 4 and not any(row.compared for row in timing)
    assert all("left out" in row.note for row in timing)


def test_units_of_each_file_are_applied(sample_cells, kit_cells, units, bounds):
    cell = sample_cells["clkinv_8"]
    shipped = kit_like(cell, kit_cells["clkinv_8"])
    group = shipped.pins["Y"].internal_power[0]
    group.tables["rise_power"].values = group.tables["rise_power"].values * 1000
    group.tables["fall_power"].values = group.tables["fall_power"].values * 1000
    shipped_units = Units(units.time, units.capacitance, units.energy / 1000, units.power)
    found = cell_findings(shipped, cell, shipped_units, units, bounds, "sample")
    rows = [row for row in found.rows if row.table in ("rise_power", "fall_power")]
    assert len(rows) == 2 * 49
    assert all(row.error == pytest.approx(0, abs=1e-21) for row in rows)


# index points

def test_index_points_match_within_the_tolerance():
    ours = np.array([0.01, 0.02305058, 0.05])
    assert match_index(np.array([0.0230506]), ours) == [1]
    inside = 0.02305058 * (1 + INDEX_TOLERANCE * 0.99)
    past = 0.02305058 * (1 + INDEX_TOLERANCE * 1.01)
    assert match_index(np.array([inside]), ours) == [1]
    assert match_index(np.array([past]), ours) is None


def test_a_shipped_point_missing_from_ours_stops(sample_cells, kit_cells, units, bounds):
    ours = sample_cells["clkinv_8"]
    shipped = kit_like(ours, kit_cells["clkinv_8"])
    table = shipped.pins["Y"].timing[0].tables["cell_rise"]
    table.index_1 = table.index_1.copy()
    table.index_1[1] *= 1.01
    with pytest.raises(FindingsError) as error:
        cell_findings(shipped, ours, units, units, bounds, "kit.lib")
    message = str(error.value)
    for words in ("kit.lib", "sky130_fd_sc_hd__clkinv_8", "pin Y", "related_pin A", "cell_rise", "index_1"):
        assert words in message


def test_a_shipped_table_missing_stops(sample_cells, kit_cells, units, bounds):
    ours = sample_cells["clkinv_8"]
    shipped = kit_like(ours, kit_cells["clkinv_8"])
    del shipped.pins["Y"].timing[0].tables["fall_transition"]
    with pytest.raises(FindingsError, match="kit.lib: cell sky130_fd_sc_hd__clkinv_8, .*fall_transition missing"):
        cell_findings(shipped, ours, units, units, bounds, "kit.lib")


def test_when_strings_compare_as_sets_of_literals():
    assert when_key("!B&C") == when_key("C & !B")
    assert when_key("!B&C") != when_key("B&C")
    assert when_key(None) is None and when_key("") is None
    assert when_key("(A|B)") == "(A|B)"


# percent and histograms

def test_percent_error_is_of_ours_and_keeps_its_sign():
    row = findings.Finding("c", "Y", "A", "", "", "cell_rise", "cell_rise", "time", shipped=12.0, measured=10.0)
    assert row.error == pytest.approx(2.0) and row.error_pct == pytest.approx(20.0)
    row = findings.Finding("c", "Y", "A", "", "", "cell_rise", "cell_rise", "time", shipped=8.0, measured=-10.0)
    assert row.error_pct == pytest.approx(180.0)
    row = findings.Finding("c", "Y", "A", "", "", "cell_rise", "cell_rise", "time", shipped=-1.0, measured=0.0)
    assert row.error_pct == -math.inf


def test_histogram_bins_are_fixed_and_symmetric():
    assert HISTOGRAM_EDGES == tuple(-edge for edge in reversed(HISTOGRAM_EDGES))
    counts = histogram([-1000.0, -100.0, -0.5, 0.0, 0.5, 99.9, 100.0, math.inf, -math.inf])
    assert sum(counts) == 9
    assert counts[0] == 2 and counts[-1] == 2
    assert counts[1] == 1
    middle = HISTOGRAM_EDGES.index(0.0)
    assert counts[middle] == 1 and counts[middle + 1] == 2


def test_histogram_refuses_a_missing_value():
    with pytest.raises(FindingsError):
        histogram([1.0, float("nan")])
    with pytest.raises(FindingsError):
        histogram([None])


# the report on the committed sample against the kit

@pytest.fixture(scope="module")
def report(tmp_path_factory):
    folder = tmp_path_factory.mktemp("report")
    limits = read_limits(ROOT / "signoff" / "dalint.limits.toml")
    ours = read_written(SAMPLE, TT)
    found, _ = write_report(["clkinv_8", "xnor3_1"], TT, find_kit().liberty(TT.name), ours, folder, limits)
    return folder, found


def test_report_files_are_written(report):
    folder, _ = report
    assert (folder / "findings.csv").is_file() and (folder / "findings.md").is_file()
    for kind in CLASSES:
        assert (folder / "histograms" / f"{slug(kind)}.png").stat().st_size > 1000


def test_each_histogram_counts_the_rows_of_its_class(report):
    folder, found = report
    with open(folder / "findings.csv") as handle:
        rows = [row for row in csv.DictReader(handle) if row["error_pct"]]
    text = (folder / "findings.md").read_text()
    table = [line for line in text.splitlines() if line.startswith("| ") and ("to" in line or line.startswith("| <")
                                                                             or line.startswith("| >="))]
    assert len(table) == len(HISTOGRAM_EDGES) + 1
    columns = list(zip(*[[int(cell) for cell in line.strip("|").split("|")[1:]] for line in table]))
    for kind, column in zip(CLASSES, columns):
        assert sum(column) == sum(row["class"] == kind for row in rows), kind
    errors = class_errors([row for cell in found for row in cell.rows])
    assert sum(len(values) for values in errors.values()) == len(rows)


def test_report_names_the_causes_not_run(report):
    folder, _ = report
    text = (folder / "findings.md").read_text()
    for name in causes.NOT_RUN:
        assert name in text


def test_report_rows_are_worst_first_by_cell(report):
    folder, _ = report
    text = (folder / "findings.md").read_text().split("## Worst rows by cell")[1].split("## Not compared")[0]
    sections = text.split("### ")[1:]
    assert len(sections) == 2
    for section in sections:
        rows = [line for line in section.splitlines() if line.startswith("| ") and not line.startswith("| where")]
        values = [abs(float(line.split("|")[7])) for line in rows]
        assert len(values) == ROWS_PER_CELL
        assert values == sorted(values, reverse=True)


def test_leakage_agreement_has_no_absolute_floor(bounds):
    # clkinv_8 with A low: the kit's 4.33 pW against our 0.46 pW, well inside the leakage check's 9 pW floor
    assert not bounds.agrees("power", 4.33e-12, 0.4636e-12)
    assert bounds.agrees("power", 1.0499e-12, 1e-12)
    assert not bounds.agrees("power", 1.0501e-12, 1e-12)


def test_energy_and_time_agreement_take_the_larger_bound(bounds):
    assert bounds.agrees("energy", 0.4999e-15, 0.0)
    assert not bounds.agrees("energy", 0.5001e-15, 0.0)
    assert bounds.agrees("time", 11.9e-12, 10e-12)
    assert not bounds.agrees("time", 12.1e-12, 10e-12)
    assert bounds.agrees("time", 104.9e-12, 100e-12)
    assert not bounds.agrees("time", 105.1e-12, 100e-12)


def test_our_group_on_other_axes_is_listed_not_a_stop(sample_cells, kit_cells, units, bounds):
    # as the planted hidden_on_output fault writes it: a slew-only group on the output, related to A
    ours = copy.deepcopy(sample_cells["clkinv_8"])
    shipped = kit_like(ours, kit_cells["clkinv_8"])
    index = np.array([0.01, 0.1, 1.0])
    flat_table = Table("hidden_3", index, None, np.array([1e-3, 2e-3, 3e-3]))
    ours.pins["Y"].internal_power.append(PowerGroup("A", "A", {"rise_power": flat_table, "fall_power": flat_table}))
    found = cell_findings(shipped, ours, units, units, bounds, "kit.lib")
    energy = [row for row in found.rows if row.table in ("rise_power", "fall_power") and row.pin == "Y"]
    assert len(energy) == 2 and not any(row.compared for row in energy)
    assert all("other axes" in row.note for row in energy)


# history

def history_case(name):
    return next(param.values[0] for param in planted_cases() if param.id == name)


def test_history_rows_keep_our_periodic_value(sample_cells, kit_cells, units, bounds):
    case = history_case("clkinv_8 cell_rise from a periodic table 10 % faster")
    ours = sample_cells["clkinv_8"]
    periodic = periodic_of(ours, case)
    found = cell_findings(planted(ours, kit_cells["clkinv_8"], case, periodic), ours, units, units, bounds,
                          "planted", history=History(periodic, units, "periodic.lib"))
    rows = rows_of(found, case)
    assert len(rows) == 49
    assert all(row.periodic == pytest.approx(0.9 * row.measured, rel=1e-12) for row in rows)
    assert all(row.shipped == pytest.approx(row.periodic, rel=1e-12) and not row.note for row in rows)
    judged = [entry for entry in found.history if entry["table"] == "cell_rise"]
    assert len(judged) == 1 and judged[0]["fires"] and judged[0]["periodic_rms"] < 1e-9
    assert judged[0]["first_edge_rms"] == pytest.approx(10.0)
    assert len(found.history) == len(DELAY_TABLES)

    text = "\n".join(history_lines([found], "periodic.lib", ""))
    assert "The cause was given to 1 of the 4 tables judged." in text
    assert "| clkinv_8 | Y from A negative_unate | cell_rise | 10 | 0 |" in text


def test_without_a_periodic_cell_the_history_rule_is_not_run(sample_cells, kit_cells, units, bounds):
    case = history_case("clkinv_8 cell_rise from a periodic table 10 % faster")
    ours = sample_cells["clkinv_8"]
    shipped = planted(ours, kit_cells["clkinv_8"], case, periodic_of(ours, case))
    found = cell_findings(shipped, ours, units, units, bounds, "planted")
    timing = [row for row in found.rows if row.kind in CLASSES[:4]]
    assert len(timing) == 4 * 49 and all(row.compared for row in timing)
    assert not any(row.cause == causes.HISTORY for row in timing)
    assert all(row.note == "history rule not run: no periodic library was given" and row.periodic is None
               for row in timing)
    assert found.history_not_run == ["Y from A negative_unate: no periodic library was given"]
    assert not found.history

    text = "\n".join(history_lines([found], "", "the periodic library build/x.lib is missing"))
    assert "The history rule was not run on any table: the periodic library build/x.lib is missing." in text


def test_a_group_missing_from_the_periodic_cell_is_listed_as_not_run(sample_cells, kit_cells, units, bounds):
    ours = sample_cells["xnor3_1"]
    periodic = copy.deepcopy(ours)
    periodic.pins["X"].timing = [group for group in periodic.pins["X"].timing
                                 if not (group.related_pin == "B" and group.timing_sense == "positive_unate"
                                         and not group.when)]
    found = cell_findings(kit_like(ours, kit_cells["xnor3_1"]), ours, units, units, bounds, "sample",
                          history=History(periodic, units, "periodic.lib"))
    assert len(found.history_not_run) == 1
    assert found.history_not_run[0].startswith("X from B positive_unate: the periodic library has no such group")
    noted = {(row.related_pin, row.sense) for row in found.rows if row.note.startswith("history rule not run")}
    assert noted == {("B", "positive_unate")}
    assert len(found.history) == 4 * (6 - 1)


def test_a_periodic_table_off_the_shipped_index_stops(sample_cells, kit_cells, units, bounds):
    ours = sample_cells["clkinv_8"]
    periodic = copy.deepcopy(ours)
    table = periodic.pins["Y"].timing[0].tables["cell_fall"]
    table.index_2 = table.index_2.copy()
    table.index_2[2] *= 1.01
    with pytest.raises(FindingsError) as error:
        cell_findings(kit_like(ours, kit_cells["clkinv_8"]), ours, units, units, bounds, "kit.lib",
                      history=History(periodic, units, "periodic.lib"))
    message = str(error.value)
    for words in ("periodic.lib", "sky130_fd_sc_hd__clkinv_8", "pin Y", "periodic cell_fall", "index_2"):
        assert words in message


def test_a_periodic_group_without_a_table_stops(sample_cells, kit_cells, units, bounds):
    ours = sample_cells["clkinv_8"]
    periodic = copy.deepcopy(ours)
    del periodic.pins["Y"].timing[0].tables["rise_transition"]
    with pytest.raises(FindingsError, match="periodic.lib: cell sky130_fd_sc_hd__clkinv_8, .*periodic "
                                            "rise_transition: our periodic library has no such table"):
        cell_findings(kit_like(ours, kit_cells["clkinv_8"]), ours, units, units, bounds, "kit.lib",
                      history=History(periodic, units, "periodic.lib"))


# the periodic library of a report, as files

def periodic_cases():
    with open(TESTS / "cases" / "findings" / "periodic.toml", "rb") as handle:
        return [pytest.param(case, id=case["name"]) for case in tomllib.load(handle)["case"]]


def edited_sample(tmp_path, case) -> Path:
    import re

    text = SAMPLE.read_text()
    for edit in case.get("edit", []):
        text, count = re.subn(edit["pattern"], edit["replace"], text, count=1)
        assert count == 1, edit["pattern"]
    path = tmp_path / "dalint_periodic__tt_025C_1v80.lib"
    path.write_text(text)
    return path


@pytest.mark.parametrize("case", periodic_cases())
def test_periodic_library_of_a_report(tmp_path, capsys, case):
    from dalint.cli import main

    build = tmp_path / "build"
    folder = build / "reports" / TT.name
    argv = ["report", "clkinv_8", "xnor3_1", "--build", str(build), "--library", str(SAMPLE),
            "--limits", str(ROOT / "signoff" / "dalint.limits.toml")]
    if case.get("file") == "named":
        path = tmp_path / "nowhere.lib"
        argv += ["--periodic", str(path)]
    elif case.get("file") != "none":
        path = edited_sample(tmp_path, case)
        argv += ["--periodic", str(path)]
    code = main(argv)
    captured = capsys.readouterr()

    if "says" in case:
        assert code == 2
        lines = captured.err.splitlines()
        assert len(lines) == 1
        for words in case["says"] + [str(path)]:
            assert words in lines[0]
        assert not (folder / "findings.md").exists()
        return

    assert code == 0, captured.err
    text = (folder / "findings.md").read_text().split("## History")[1].split("## ")[0]
    for words in case["not_run"]:
        assert words in text
    assert "history rule not run on" in captured.out
    with open(folder / "findings.csv") as handle:
        rows = [row for row in csv.DictReader(handle) if row["error_pct"] and row["class"] in CLASSES[:4]]
    noted = [row for row in rows if row["note"].startswith("history rule not run")]
    assert noted and all(not row["periodic"] for row in noted)
    assert all(row["periodic"] for row in rows if row not in noted)


def test_the_committed_sample_as_its_own_periodic_library(tmp_path, capsys):
    from dalint.cli import main

    build = tmp_path / "build"
    argv = ["report", "clkinv_8", "xnor3_1", "--build", str(build), "--library", str(SAMPLE),
            "--periodic", str(SAMPLE), "--limits", str(ROOT / "signoff" / "dalint.limits.toml")]
    assert main(argv) == 0
    assert "history rule not run" not in capsys.readouterr().out
    folder = build / "reports" / TT.name
    text = (folder / "findings.md").read_text().split("## History")[1].split("## ")[0]
    assert "The cause was given to 0 of the 28 tables judged." in text
    with open(folder / "findings.csv") as handle:
        rows = [row for row in csv.DictReader(handle) if row["error_pct"] and row["class"] in CLASSES[:4]]
    assert len(rows) == 4 * (49 + 6 * 49)
    assert all(row["periodic"] == row["measured"] and not row["note"] for row in rows)
