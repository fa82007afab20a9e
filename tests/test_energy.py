from types import SimpleNamespace

import numpy as np
import pytest

from dalint import arcs
from dalint.characterise import CellResult, Table
from dalint.checks.gate import GateError
from dalint.checks.power import check_power_written, load_slope, lookup
from dalint.grid import EnergyOutcome
from dalint.kit import find_kit, parse_corner
from dalint.liberty.header import read_header
from dalint.liberty.library import read_written
from dalint.liberty.read import read_cell
from dalint.liberty.write import power_templates_of, templates_of, write_fragment, write_library
from dalint.measure import MeasureError, energy
from dalint.measure.energy import PowerGroup, energy_gate, internal_groups, toggle_energy
from dalint.measure.interp import bilinear
from dalint.qa import compose_power

CORNER = parse_corner("tt_025C_1v80")
CELL = "sky130_fd_sc_hd__nor4b_4"
FJ = 1e-15

# made-up tables whose four corners all differ
SLEWS = np.array([0.01, 0.1, 1.0]) * 1e-9
LOADS = np.array([1.0, 10.0, 100.0]) * 1e-15
RISE = (20 + 3e10 * SLEWS[:, None] + 0.2e15 * LOADS[None, :] + 1e24 * SLEWS[:, None] * LOADS[None, :]) * FJ
FALL = RISE / 4
HIDDEN_RISE = np.array([-12.0, -11.0, -9.0]) * FJ
HIDDEN_FALL = np.array([12.0, 12.5, 14.0]) * FJ


def raw(supply, load, levels, charges=None):
    return {"marked": {"charges": charges or {"VPWR": supply[0], "VPB": supply[1]}, "levels": levels}}


# edge energies

def test_supply_energy_per_edge_is_minus_vdd_times_charge():
    result = raw(([0.0, -10e-15, -12e-15], [0.0, 1e-15, 1e-15]), None, {})
    assert energy.edge_supply(result, 1.8, "case") == pytest.approx([1.8 * 9e-15, 1.8 * 2e-15])


def test_supply_energy_without_marks_fails():
    with pytest.raises(MeasureError, match="no supply charge"):
        energy.edge_supply({"crossings": {}}, 1.8, "case")
    with pytest.raises(MeasureError, match="failed run"):
        energy.edge_supply({"failed": "failed run"}, 1.8, "case")


def test_supply_charge_that_is_not_a_number_fails():
    with pytest.raises(MeasureError, match="not a number"):
        energy.edge_supply(raw(([0.0, float("nan")], [0.0, 0.0]), None, {}), 1.8, "case")


def test_load_charge_counts_rising_outputs_only_and_stops_where_the_output_stopped():
    levels = {"Y": [0.0, 1.7, 0.1]}
    result = raw(([0, 0, 0], [0, 0, 0]), None, levels)
    booked = energy.edge_load(result, 1.8, {"Y": 10e-15}, [{"Y"}, set()], "case")
    assert booked == pytest.approx([10e-15 * 1.8 * 1.7, 0.0])


def test_load_charge_of_an_output_without_levels_fails():
    with pytest.raises(MeasureError, match="no level of Y"):
        energy.edge_load(raw(([0, 0], [0, 0]), None, {}), 1.8, {"Y": 1e-15}, [{"Y"}], "case")


def test_leakage_energy_splits_at_the_ramp_middle():
    assert energy.leakage_energy(2e-9, 5e-9, 1e-9, 1.5e-9, 3e-9) == pytest.approx(2e-9 * 0.5e-9 + 5e-9 * 1.5e-9)


# input share (R2)

def test_share_is_zero_on_a_switching_state_with_our_when_strings():
    cell = read_cell(find_kit().liberty(CORNER.name), CELL)
    functions = {"Y": cell.pins["Y"].function}
    holding = arcs.holding_states(cell.inputs, functions)["B"]
    groups = [(state.when, {"rise": lambda x: 5 * FJ, "fall": lambda x: 7 * FJ}) for state in holding]
    arc = next(arc for arc in arcs.find_arcs(cell.inputs, functions) if arc.related_pin == "B")
    (state,) = arc.states
    values = {**state.as_dict(), "B": 0}
    assert energy.input_share(groups, values, "rise", 0.1e-9) == 0.0
    held = {**holding[0].as_dict(), "B": 0}
    assert energy.input_share(groups, held, "rise", 0.1e-9) == 5 * FJ


def test_share_of_an_unconditioned_group_is_its_table_value():
    table = {"rise": lambda x: float(np.interp(x, SLEWS, HIDDEN_RISE)), "fall": lambda x: 0.0}
    share = energy.input_share([(None, table)], {"A": 0, "B": 1}, "rise", 0.55e-9)
    assert share == pytest.approx(np.interp(0.55e-9, SLEWS, HIDDEN_RISE))


# toggle energy and output groups of a made-up nor2

NOR2 = SimpleNamespace(cell=SimpleNamespace(name="nokit_1", inputs=["A", "B"], outputs=["Y"],
                                            pins={"Y": SimpleNamespace(function="!(A|B)")}))
B_LOW = arcs.State((("B", 0),))
A_HIGH = arcs.State((("A", 1),))
ARC_A = arcs.Arc("Y", "A", "negative_unate", (B_LOW,))
ARC_B = arcs.Arc("Y", "B", "negative_unate", (arcs.State((("A", 0),)),))


def vector(a, b):
    return arcs.State((("A", a), ("B", b)))


# leakage in microwatts, so that it shows in femtojoules over a nanosecond
LEAKAGE = {vector(0, 0): 2e-6, vector(1, 0): 1e-6, vector(0, 1): 1e-6, vector(1, 1): 0.5e-6}

# A rises at edges 0 and 2 and Y falls, A falls at edges 1 and 3 and Y rises into its load
TOGGLE = dict(supply=[14e-15, 42e-15, 12e-15, 40e-15], load=[0.0, 25e-15, 0.0, 25e-15],
              marks=[0.01e-9, 1.01e-9, 2.01e-9, 3.01e-9, 4.01e-9], ramp=0.2e-9)

# edge 2 leaks at A=0 for 0.1 ns (the ramp's middle) and at A=1 for 0.9 ns: 0.2 + 0.9 = 1.1 fJ,
# edge 3 at A=1 for 0.1 ns and at A=0 for 0.9 ns: 0.1 + 1.8 = 1.9 fJ
EDGE_2 = (12 - 0 - 1.1) * FJ
EDGE_3 = (40 - 25 - 1.9) * FJ


def test_toggle_energy_by_hand():
    assert toggle_energy(NOR2, TOGGLE, 2, "A", B_LOW, LEAKAGE) == pytest.approx(EDGE_2, rel=1e-9, abs=0)
    assert toggle_energy(NOR2, TOGGLE, 3, "A", B_LOW, LEAKAGE) == pytest.approx(EDGE_3, rel=1e-9, abs=0)


def test_toggle_energy_without_the_leakage_of_a_vector_fails():
    with pytest.raises(KeyError):
        toggle_energy(NOR2, TOGGLE, 3, "A", B_LOW, {vector(1, 0): 1e-6})


TOGGLE_SLEWS = np.array([0.1e-9, 0.3e-9])
TOGGLE_LOADS = np.array([2e-15, 8e-15])
UNSEEN = (0.2e-9, 5e-15)


def toggled(arc, without_timing=False):
    """An arc's toggle runs, all alike, on a two by two grid and at one unseen point."""
    outcome = EnergyOutcome(f"Y/{arc.related_pin}/negative_unate/energy", arc.related_pin, arc.states, arc,
                            without_timing=without_timing)
    if without_timing:
        return outcome
    outcome.index = (TOGGLE_SLEWS, TOGGLE_LOADS)
    outcome.grid = {(0, float(x), float(y)): TOGGLE for x in TOGGLE_SLEWS for y in TOGGLE_LOADS}
    outcome.energy_draws = [UNSEEN]
    outcome.unseen = {(0, *UNSEEN): TOGGLE}
    return outcome


def held(pin, state):
    """A pin's toggle runs by slew alone in one holding state."""
    outcome = EnergyOutcome(f"{pin}/hidden", pin, (state,))
    outcome.index = (TOGGLE_SLEWS, None)
    outcome.grid = {(0, float(x), None): TOGGLE for x in TOGGLE_SLEWS}
    outcome.energy_draws = [(UNSEEN[0], None)]
    outcome.unseen = {(0, UNSEEN[0], None): TOGGLE}
    return outcome


def test_input_group_without_a_when_is_taken_off_each_output_edge_by_its_own_edge():
    # A's own group holds in every state, and its rise and fall differ at both slews
    share = PowerGroup("A", None, arcs.State(()), {"rise": (TOGGLE_SLEWS, None, np.array([3.0, 5.0]) * FJ),
                                                   "fall": (TOGGLE_SLEWS, None, np.array([-2.0, -6.0]) * FJ)})
    (group,) = internal_groups(NOR2, toggled(ARC_A), LEAKAGE, [share])

    # an A rise gives the Y fall, less A's rise energy, and an A fall the Y rise, less A's fall energy
    _, _, fall = group.tables["fall"]
    assert fall == pytest.approx(np.array([[EDGE_2 - 3 * FJ] * 2, [EDGE_2 - 5 * FJ] * 2]), rel=1e-9, abs=0)
    _, _, rise = group.tables["rise"]
    assert rise == pytest.approx(np.array([[EDGE_3 + 2 * FJ] * 2, [EDGE_3 + 6 * FJ] * 2]), rel=1e-9, abs=0)

    # half way between the slews A's group gives 4 fJ on the rise and -4 fJ on the fall
    assert group.unseen["fall"][0]["energy"] == pytest.approx(EDGE_2 - 4 * FJ, rel=1e-9, abs=0)
    assert group.unseen["rise"][0]["energy"] == pytest.approx(EDGE_3 + 4 * FJ, rel=1e-9, abs=0)


# fa_1 joint split (R4)

def test_joint_split_takes_half_the_smallest_load_value_off_each_row():
    split = energy.joint_split(RISE, LOADS, LOADS[0])
    assert split == pytest.approx(RISE - 0.5 * RISE[:, :1])


def test_joint_split_between_loads_interpolates_the_rest():
    base = 5e-15
    split = energy.joint_split(RISE, LOADS, base)
    rest = RISE[:, 0] + (RISE[:, 1] - RISE[:, 0]) * (base - LOADS[0]) / (LOADS[1] - LOADS[0])
    assert split == pytest.approx(RISE - 0.5 * rest[:, None])


# unseen gate

def group_with(points_rise, points_fall):
    state = arcs.State((("B", 0),))
    group = PowerGroup("Y", "A", state, {"rise": (SLEWS, LOADS, RISE), "fall": (SLEWS, LOADS, FALL)})
    group.unseen = {"rise": points_rise, "fall": points_fall}
    return group


def exact(table, x, y):
    return float(bilinear(SLEWS, LOADS, table, x, y))


def point(table, x, y, factor=1.0):
    return dict(slew=x, load=y, energy=exact(table, x, y) * factor)


@pytest.mark.parametrize("share, passed", [(0.0495, True), (0.0505, False)])
def test_energy_gate_just_inside_and_past_five_percent(share, passed):
    x, y = 0.55e-9, 55e-15
    value = exact(RISE, x, y)
    gate = energy_gate(group_with([dict(slew=x, load=y, energy=value / (1 + share))], [point(FALL, x, y)]))
    assert gate["passed"] is passed


@pytest.mark.parametrize("error, passed", [(0.49, True), (0.51, False)])
def test_energy_gate_floor_is_half_a_femtojoule(error, passed):
    state = arcs.State((("B", 0),))
    flat = np.full(3, 1.0) * FJ
    group = PowerGroup("B", None, state, {"rise": (SLEWS, None, flat), "fall": (SLEWS, None, flat)})
    group.unseen = {"rise": [dict(slew=0.55e-9, energy=(1.0 - error) * FJ)],
                    "fall": [dict(slew=0.55e-9, energy=1.0 * FJ)]}
    assert energy_gate(group)["passed"] is passed


@pytest.mark.parametrize("order", [1, -1])
def test_energy_gate_reports_the_worst_point_in_either_order(order):
    x, y = 0.55e-9, 55e-15
    points = [point(RISE, x, y, 1.01), point(RISE, 0.05e-9, 5e-15, 1.03)][::order]
    gate = energy_gate(group_with(points, [point(FALL, x, y)]))
    assert gate["worst"]["slew"] == 0.05e-9


@pytest.mark.parametrize("order", [1, -1])
def test_energy_gate_reports_the_worst_edge_in_either_order(order):
    x, y = 0.55e-9, 55e-15
    points = {"rise": [point(RISE, x, y, 1.01)], "fall": [point(FALL, x, y, 1.03)]}
    group = group_with([], [])
    group.unseen = dict(list(points.items())[::order])
    assert energy_gate(group)["worst"]["edge"] == "fall"


def test_energy_gate_without_unseen_points_fails():
    with pytest.raises(MeasureError, match="no unseen"):
        energy_gate(group_with([], []))


def test_energy_gate_on_a_value_that_is_not_a_number_fails():
    with pytest.raises(MeasureError, match="not a number"):
        energy_gate(group_with([dict(slew=0.5e-9, load=5e-15, energy=float("nan"))], []))


# written library

@pytest.fixture(scope="module")
def library(tmp_path_factory):
    return written(tmp_path_factory.mktemp("power"), RISE)


def written(folder, rise, groups=None):
    liberty = find_kit().liberty(CORNER.name)
    header = read_header(liberty, CORNER)
    cell = read_cell(liberty, "clkinv_8")
    arc = arcs.find_arcs(cell.inputs, {"Y": cell.pins["Y"].function})[0]
    result = CellResult(cell.name, CORNER.name)
    delay = 20e-12 + 0.3 * SLEWS[:, None] + 4000 * LOADS[None, :]
    result.tables.append(Table(arc, "rise", SLEWS, LOADS, delay, delay / 2, np.zeros((3, 3), int), 1.0))
    result.capacitance = {"A": {"rise": 20e-15, "fall": 18e-15}}
    result.power = groups if groups is not None else [
        PowerGroup("Y", "A", arcs.State(()), {"rise": (SLEWS, LOADS, rise), "fall": (SLEWS, LOADS, FALL)})]
    fragment = folder / "clkinv_8.lib"
    write_fragment(fragment, cell, header, result)
    path = folder / "dalint__tt_025C_1v80.lib"
    write_library(path, header, "dalint__tt_025C_1v80", [fragment], templates_of([result]),
                  power_templates_of([result]))
    return path, header


def power_record(edge, table, factor=1.0, when=None):
    # the last interval of both axes
    return dict(cell="sky130_fd_sc_hd__clkinv_8", pin="Y", related_pin="A", when=when, edge=edge,
                points=[point(table, 0.5e-9, 50e-15, factor)])


def test_written_energy_reads_back_at_its_own_value(library):
    path, header = library
    records = [power_record("rise", RISE), power_record("fall", FALL)]
    rows = check_power_written(read_written(path, CORNER), records, header)
    assert all(row["passed"] for row in rows)
    assert max(row["worst"]["ratio"] for row in rows) < 1e-4


def test_swapped_edges_in_the_written_file_fail(library):
    path, header = library
    rows = check_power_written(read_written(path, CORNER), [power_record("rise", FALL)], header)
    assert not rows[0]["passed"]


@pytest.mark.parametrize("share, passed", [(0.049, True), (0.051, False)])
def test_written_energy_just_inside_and_past_the_bound(library, share, passed):
    path, header = library
    (row,) = check_power_written(read_written(path, CORNER), [power_record("rise", RISE, 1 / (1 + share))], header)
    assert row["passed"] is passed


def test_a_group_missing_from_the_written_file_fails(library):
    path, header = library
    (row,) = check_power_written(read_written(path, CORNER), [power_record("rise", RISE, when="B")], header)
    assert not row["passed"] and "no internal_power" in row["reason"]


def test_two_groups_with_one_when_fail(tmp_path):
    group = PowerGroup("Y", "A", arcs.State(()), {"rise": (SLEWS, LOADS, RISE), "fall": (SLEWS, LOADS, FALL)})
    path, header = written(tmp_path, RISE, [group, group])
    (row,) = check_power_written(read_written(path, CORNER), [power_record("rise", RISE)], header)
    assert not row["passed"] and "2 internal_power" in row["reason"]


def test_a_garbled_energy_table_fails(library, tmp_path):
    path, header = library
    text = path.read_text().replace("values(\"0.0", "values(\"zero", 1)
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text)
    with pytest.raises(Exception):
        check_power_written(read_written(garbled, CORNER), [power_record("rise", RISE)], header)


def test_a_missing_library_fails(library, tmp_path):
    _, header = library
    with pytest.raises(Exception):
        check_power_written(read_written(tmp_path / "none.lib", CORNER), [power_record("rise", RISE)], header)


def test_lookup_off_the_grid_and_in_the_last_interval(library):
    path, header = library
    table = read_cell(path, "sky130_fd_sc_hd__clkinv_8").pins["Y"].internal_power[0].tables["rise_power"]
    e = header.capacitance_unit * header.voltage_unit ** 2
    for x, y in ((0.05e-9, 5e-15), (0.5e-9, 5e-15), (0.05e-9, 50e-15), (0.5e-9, 50e-15)):
        assert lookup(table, header.time_unit, header.capacitance_unit, e, x, y) == pytest.approx(
            exact(RISE, x, y), rel=1e-6)


# load slope (R8)

def test_load_slope_of_internal_energy_is_far_below_vdd_squared(library):
    path, header = library
    slope = load_slope(read_written(path, CORNER), "sky130_fd_sc_hd__clkinv_8", header)
    assert slope["passed"]
    # the made-up table grows 0.2 fJ/fF plus 1e9 fJ/fF per second of slew, 0.3 fJ/fF at 0.1 ns
    assert slope["slope_fj_per_ff"] == pytest.approx(0.3, rel=1e-6)


def test_load_slope_with_the_load_charge_left_in_fails(tmp_path):
    path, header = written(tmp_path, RISE + LOADS[None, :] * 1.8 ** 2)
    slope = load_slope(read_written(path, CORNER), "sky130_fd_sc_hd__clkinv_8", header)
    assert not slope["passed"]
    assert slope["slope_fj_per_ff"] == pytest.approx(3.24 + 0.3, rel=1e-6)


@pytest.mark.parametrize("slope, passed", [(1.61, True), (1.63, False)])
def test_load_slope_bound_is_half_of_vdd_squared(tmp_path, slope, passed):
    # half of 1.8 V squared is 1.62 fJ/fF, and the made-up table brings 0.3 fJ/fF of its own
    path, header = written(tmp_path, RISE + LOADS[None, :] * (slope - 0.3))
    checked = load_slope(read_written(path, CORNER), "sky130_fd_sc_hd__clkinv_8", header)
    assert checked["slope_fj_per_ff"] == pytest.approx(slope, rel=1e-6)
    assert checked["passed"] is passed


def test_load_slope_without_an_output_rise_table_fails(tmp_path):
    path, header = written(tmp_path, RISE, [])
    with pytest.raises(GateError, match="no output rise_power"):
        load_slope(read_written(path, CORNER), "sky130_fd_sc_hd__clkinv_8", header)


def test_power_records_missing_garbled_or_empty_fail(tmp_path):
    from dalint.checks.power import load_power_records
    with pytest.raises(GateError, match="missing"):
        load_power_records(tmp_path / "unseen.json")
    (tmp_path / "unseen.json").write_text("{ not json")
    with pytest.raises(GateError, match="not readable"):
        load_power_records(tmp_path / "unseen.json")
    (tmp_path / "unseen.json").write_text('{"tables": [], "power": []}')
    with pytest.raises(GateError, match="no energy table"):
        load_power_records(tmp_path / "unseen.json")


def test_an_arc_left_out_for_timing_gives_no_power_miss_and_a_failed_energy_job_does():
    result = CellResult("nokit_1", CORNER.name)
    result.leakage = list(LEAKAGE.items())
    assert compose_power(NOR2, result, [toggled(ARC_A), toggled(ARC_B, without_timing=True)]) == []
    assert [group.name for group in result.power] == ["Y/A when !B"]

    failed = EnergyOutcome("Y/A/negative_unate/energy", "A", ARC_A.states, ARC_A,
                           failed="energy step test did not hold")
    assert compose_power(NOR2, result, [failed]) == ["Y/A/negative_unate/energy: energy step test did not hold"]


@pytest.mark.parametrize("hidden", [False, True])
def test_a_cell_with_every_arc_left_out_for_timing_is_a_power_miss(hidden):
    result = CellResult("nokit_1", CORNER.name)
    result.leakage = list(LEAKAGE.items())
    energies = [toggled(ARC_A, without_timing=True), toggled(ARC_B, without_timing=True)]
    if hidden:
        energies.append(held("B", A_HIGH))
    misses = compose_power(NOR2, result, energies)
    assert misses == ["no output energy to write, as every arc is left out for timing"]
    assert [group.name for group in result.power] == (["B/hidden when A"] if hidden else [])


@pytest.mark.parametrize("ramp, step", [(None, 5e-12), (101e-12, 5e-12), (99e-12, 4.95e-12), (1e-9, 5e-12)])
def test_toggle_step_is_the_least_of_half_period_ramp_and_ten_picoseconds(ramp, step):
    assert energy.toggle_step(1e-9, 1.0, ramp) == pytest.approx(step, rel=1e-9)
    assert energy.toggle_step(1e-8, 0.5) == pytest.approx(5e-12, rel=1e-9)
