from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from dalint import arcs
from dalint.arcs import State
from dalint.cell import EDGE_DELAY, Limits, Setup, cell_circuit, check_kit_cell, kit_index
from dalint.checks.balance import (BOOKED_EDGES, BOUND_PCT, BURSTS, BalanceError, Event, Sequence,
                                   balance_circuit, balance_line, balance_point, balance_row, balance_sequence,
                                   balance_simulation, balance_verdict, book, input_energy, judge, measured_energy,
                                   read_library)
from dalint.kit import find_kit, parse_corner
from dalint.liberty.header import read_header
from dalint.liberty.library import read_written
from dalint.liberty.read import read_cell
from dalint.liberty.write import header_text
from dalint.measure.energy import toggle_half, toggle_point
from dalint.measure.leakage import leakage_points, leakage_power
from dalint.spice.bench import Circuit, Instance, Load, Point, Probe, point_key, session_deck, standalone_deck
from dalint.spice.convergence import problem, trials
from dalint.spice.pool import Pool

CASES = Path(__file__).resolve().parent / "cases"
TOY = CASES / "balance" / "toy_nand2.lib"
SPLIT = CASES / "balance" / "toy_split_inv.lib"
CORNER = parse_corner("tt_025C_1v80")
DEFAULT_CELLS = ("a2bb2oi_1", "mux2i_2", "fa_1", "xnor3_1", "nor4b_4", "clkinv_8")
FJ = 1e-15


def kit_setup(name: str) -> Setup:
    """A cell on the kit's plain netlist, enough to plan a sequence and render its deck."""
    kit = find_kit()
    liberty = kit.liberty(CORNER.name)
    cell = read_cell(liberty, name)
    setup = Setup(cell=cell, corner=CORNER, header=read_header(liberty, CORNER), models=kit.models,
                  netlist=kit.spice_netlist, driver_netlist=kit.spice_netlist, limits=Limits(5, 2))
    setup.arcs = arcs.find_arcs(cell.inputs, {out: cell.pins[out].function for out in cell.outputs})
    return setup


@pytest.fixture(scope="module")
def nor4b():
    return kit_setup("nor4b_4")


# PWL bench

RC_WAVE = (0.0, 0.0, 100e-12, 0.0, 150e-12, 1.8, 600e-12, 1.8, 650e-12, 0.0)


def rc_balance_circuit() -> Circuit:
    return Circuit(bench="balance", cell="rc_stage", corner="tt_025C_1v80", section="tt", temperature=25.0,
                   vdd=1.8, models=str(CASES / "pool" / "models.lib"), netlist=str(CASES / "pool" / "rc_stage.spice"),
                   instances=(Instance("Xdut", ("A", "Y", "VGND"), "rc_stage"),), source_pins=(),
                   load_nodes=("Y",), template="balance.sp", wave_pins=("A",))


def rc_balance_point(load: float, wave=RC_WAVE, marks=(100e-12, 600e-12, 1.2e-9)) -> Point:
    """A up on the first mark and down on the second, into 10 kohm and 2 fF plus the load."""
    return Point(circuit=rc_balance_circuit(), sources=(), loads=(Load("Y", load),), analysis="tran",
                 stop=marks[-1], step=2e-12, probes=(Probe("A", "rise", 0.5), Probe("A", "fall", 0.5)),
                 charges=("VA",), finals=("Y",), targets=(0.0,), marks=marks,
                 mark_targets=((0.0,), (1.8,), (0.0,)), waves=(("A", wave),))


def test_session_deck_holds_every_wave_pin_low():
    assert "VA A 0 PWL(\n+ 0 0\n+ )" in session_deck(rc_balance_circuit())


def test_point_with_no_sources_runs_on_its_waves(tmp_path):
    point = rc_balance_point(3e-15)
    deck = standalone_deck(point)
    assert deck.startswith("* dalint balance bench: rc_stage")
    assert "VA A 0 PWL(\n+ 0 0  1e-10 0  1.5e-10 1.8  6e-10 1.8\n+ 6.5e-10 0\n+ )" in deck
    assert len(trials(point)) == 4

    with Pool(1, tmp_path) as pool:
        (result,) = pool.run([point])
    assert "failed" not in result and result["doublings"] == 0

    # the source charges 2 fF inside the stage and 3 fF of load to 1.8 V, then takes it back
    charges = result["marked"]["charges"]["VA"]
    assert charges[1] - charges[0] == pytest.approx(-5e-15 * 1.8, rel=1e-3, abs=0)
    assert charges[2] == pytest.approx(charges[0], abs=1e-18)
    assert result["marked"]["levels"]["Y"] == pytest.approx([0.0, 1.8, 0.0], abs=0.01)


def test_cache_key_follows_the_waves():
    point = rc_balance_point(3e-15)
    moved = replace(point, waves=(("A", (0.0, 0.0, 100e-12, 0.0, 160e-12, 1.8)),))
    assert point_key(point, "ngspice-45") != point_key(moved, "ngspice-45")


def test_stretched_wave_keeps_its_ramps():
    doubled = trials(rc_balance_point(3e-15))[1]
    assert doubled.marks == pytest.approx((100e-12, 1100e-12, 2300e-12), rel=1e-12, abs=0)
    assert doubled.waves[0][1] == pytest.approx((0.0, 0.0, 100e-12, 0.0, 150e-12, 1.8, 1100e-12, 1.8,
                                                 1150e-12, 0.0), rel=1e-12, abs=0)


# 10 kohm into 2 fF and 10 fF is 120 ps, so Y lies 1.9 % short of the rail at the second mark, 450 ps after
# the ramp, and 0.03 % short once that hold doubles.

def test_slow_output_settles_on_the_doubled_window(tmp_path):
    point = rc_balance_point(10e-15)
    with Pool(1, tmp_path) as pool:
        (result,) = pool.run([point])
        first = pool.cache.get(point_key(point, pool.version), point)
    reason = problem(point, first)
    assert reason.startswith("Y at 1.7") and reason.endswith(" V at 6e-10 s, not settled to 1.800 V"), reason
    assert "failed" not in result, result["failed"]
    assert result["doublings"] == 1
    assert result["marks"] == pytest.approx([100e-12, 1100e-12, 2300e-12], rel=1e-12, abs=0)

    # both ramps kept their 50 ps and moved with their marks
    assert result["crossings"]["A:rise:0.500000"] == pytest.approx(125e-12, rel=1e-6, abs=0)
    assert result["crossings"]["A:fall:0.500000"] == pytest.approx(1125e-12, rel=1e-6, abs=0)
    charges = result["marked"]["charges"]["VA"]
    assert charges[1] - charges[0] == pytest.approx(-12e-15 * 1.8, rel=1e-3, abs=0)
    assert charges[2] == pytest.approx(charges[0], abs=1e-3 * 12e-15 * 1.8)


def test_output_still_unsettled_when_the_doublings_are_spent(tmp_path, nor4b):
    # 800 fF gives 8 ns, which even eight times the window does not settle
    point = rc_balance_point(800e-15)
    with Pool(1, tmp_path / "build") as pool:
        (result,) = pool.run([point])
        ran = [pool.cache.get(point_key(trial, pool.version), trial) for trial in trials(point)]
    assert len(ran) == 4 and all(raw is not None and problem(trial, raw) for trial, raw in zip(trials(point), ran))
    assert result["failed"].startswith("Y at ") and "not settled" in result["failed"]

    library = tmp_path / "lib.lib"
    library.write_text(TOY.read_text().replace("toy_nand2", "nor4b_4"))
    row = balance_verdict(nor4b, read_written(library, CORNER), simulated(nor4b, result))
    assert row["passed"] is False and row["failed"] == f"balance bench: {result['failed']}"
    assert "FAIL, balance bench: Y at " in balance_line(row)


# sequence

def test_same_seed_gives_the_same_sequence(nor4b):
    assert balance_sequence(nor4b) == balance_sequence(nor4b)
    assert balance_point(nor4b, balance_sequence(nor4b)) == balance_point(nor4b, balance_sequence(nor4b))


def test_nor4b_sequence_has_unequal_rises_and_falls_and_held_toggles(nor4b):
    counts = balance_sequence(nor4b).counts()
    assert counts["rises"] != counts["falls"]
    assert counts["rises"] > 0 and counts["falls"] > 0
    assert counts["held"] >= 1


@pytest.mark.parametrize("name", DEFAULT_CELLS)
def test_every_default_cell_has_a_sequence(name):
    setup = kit_setup(name)
    counts = balance_sequence(setup).counts()
    holding = arcs.holding_states(setup.cell.inputs, {out: setup.cell.pins[out].function
                                                      for out in setup.cell.outputs})
    assert counts["rises"] != counts["falls"]
    assert (counts["held"] > 0) == any(holding.values())


def test_every_booked_edge_follows_a_pair_of_the_same_pin_in_the_same_state(nor4b):
    events = balance_sequence(nor4b).events
    booked = [k for k, event in enumerate(events) if event.booked]
    assert booked
    for k in booked:
        event = events[k]
        previous, earlier = events[k - 1], events[k - 2]
        for before in (previous, earlier):
            assert before.pins == (event.pin,)
            assert before.side == event.side
        assert previous.edge != event.edge
        assert earlier.edge == event.edge
        assert previous.after == event.before


def test_booked_intervals_are_as_long_as_the_bench_window(nor4b):
    sequence = balance_sequence(nor4b)
    loads = dict(sequence.loads)
    for event in sequence.booked:
        assert event.length == pytest.approx(toggle_half(nor4b, event.pin, event.slew, loads), rel=1e-12, abs=0)
        assert event.ramp == nor4b.slew_ramp(event.slew)
    starts = [event.start for event in sequence.events]
    assert starts[0] == EDGE_DELAY
    assert starts[1:] == pytest.approx([event.end for event in sequence.events[:-1]], rel=1e-12, abs=0)


def test_slews_and_loads_lie_off_the_grid_inside_the_kit_index(nor4b):
    sequence = balance_sequence(nor4b)
    arc = nor4b.arcs[0]
    slews, loads = kit_index(nor4b, arc, "rise")
    for index, value in [(loads, load) for _, load in sequence.loads] + [(slews, e.slew) for e in sequence.booked]:
        assert index[0] < value < index[-1]
        assert np.min(np.abs(index - value)) > 1e-6 * value



@pytest.fixture(scope="module")
def split_inv():
    """An inverter whose cell_rise runs over 0.01 to 0.6 ns and 1 to 20 fF and its cell_fall over 0.1 to
    1.5 ns and 10 to 100 fF. Every kit cell has one index for both, so only a made-up cell tells them apart."""
    cell = read_cell(SPLIT, "toy_split_inv")
    check_kit_cell(cell)
    setup = Setup(cell=cell, corner=CORNER, header=read_header(SPLIT, CORNER), models=Path("models.spice"),
                  netlist=Path("cells.spice"), driver_netlist=Path("inv_1.spice"), limits=Limits(5, 2))
    setup.arcs = arcs.find_arcs(cell.inputs, {"Y": cell.pins["Y"].function})
    (rise_slews, rise_loads), (fall_slews, fall_loads) = (kit_index(setup, setup.arcs[0], edge)
                                                          for edge in ("rise", "fall"))
    assert rise_slews[0] < fall_slews[0] < rise_slews[-1] < fall_slews[-1]
    assert rise_loads[0] < fall_loads[0] < rise_loads[-1] < fall_loads[-1]
    return setup


def test_slews_and_loads_come_from_the_rise_index_where_the_fall_index_differs(split_inv):
    sequence = balance_sequence(split_inv)
    slews, loads = kit_index(split_inv, split_inv.arcs[0], "rise")
    booked = [event.slew for event in sequence.booked]
    for index, value in [(loads, load) for _, load in sequence.loads] + [(slews, slew) for slew in booked]:
        assert index[0] < value < index[-1]
        assert np.min(np.abs(index - value)) > 1e-6 * value


# The booking reads the fall_power of our library, which lies on the cell_fall grid, at the same slew and load,
# so a value outside that index would stop the balance.
def test_slews_and_loads_lie_inside_the_index_of_either_edge(split_inv):
    sequence = balance_sequence(split_inv)
    for edge in ("rise", "fall"):
        slews, loads = kit_index(split_inv, split_inv.arcs[0], edge)
        for _, load in sequence.loads:
            assert loads[0] <= load <= loads[-1], edge
        for event in sequence.booked:
            assert slews[0] <= event.slew <= slews[-1], edge


def test_indexes_that_do_not_overlap_stop_the_balance():
    from dalint.checks.balance import BalanceError, common_index
    assert list(common_index([[1.0, 2.0, 4.0, 8.0], [3.0, 5.0, 9.0]], "toy")) == [3.0, 4.0, 8.0]
    assert list(common_index([[3.0, 5.0, 9.0], [1.0, 2.0, 4.0, 8.0]], "toy")) == [3.0, 5.0, 8.0]
    with pytest.raises(BalanceError, match="do not overlap"):
        common_index([[1.0, 2.0], [2.0, 3.0]], "toy")


def test_bursts_book_three_edges_after_a_warm_pair(nor4b):
    events = balance_sequence(nor4b).events
    runs = []
    for k, event in enumerate(events):
        if event.booked and k > 0 and events[k - 1].booked:
            runs[-1].append(k)
        elif event.booked:
            runs.append([k])
    assert len(runs) == BURSTS
    for run in runs:
        assert len(run) == BOOKED_EDGES
        warm = events[run[0] - 2:run[0]]
        assert not any(event.booked for event in warm)
        assert all(event.pins == events[run[0]].pins and event.side == events[run[0]].side for event in warm)


def test_waves_and_marks_follow_the_events(nor4b):
    sequence = balance_sequence(nor4b)
    point = balance_point(nor4b, sequence)
    assert point.sources == ()
    assert point.marks == sequence.marks and len(point.marks) == len(sequence.events) + 1
    assert point.stop == sequence.events[-1].end
    assert point.circuit.wave_pins == tuple(nor4b.cell.inputs)
    for pin, values in point.waves:
        times = values[0::2]
        assert all(later > earlier for earlier, later in zip(times, times[1:]))
        moved = [event for event in sequence.events if pin in event.pins]
        assert len(times) == 1 + len(nor4b.header.driver_waveform.levels) * len(moved)
    # each mark expects the outputs of the vector before that event
    function = arcs.parse_function(nor4b.cell.pins["Y"].function)
    for event, (target,) in zip(sequence.events, point.mark_targets):
        assert target == (1.8 if function.evaluate(event.before.as_dict()) else 0.0)


def test_doubled_point_plays_the_doubled_sequence(nor4b):
    sequence = balance_sequence(nor4b)
    for doublings, trial in enumerate(trials(balance_point(nor4b, sequence))):
        stretched = sequence.stretched(2 ** doublings)
        played = balance_point(nor4b, stretched)
        assert trial.marks == pytest.approx(played.marks, rel=1e-12, abs=0)
        assert trial.stop == pytest.approx(played.stop, rel=1e-12, abs=0)
        for (pin, values), (played_pin, played_values) in zip(trial.waves, played.waves):
            assert pin == played_pin and values == pytest.approx(played_values, rel=1e-12, abs=0)
        assert [event.ramp for event in stretched.events] == [event.ramp for event in sequence.events]


# booking on a hand-written library

SLEW = 0.0325e-9
LOAD = 8.5e-15
RAMP = 0.05e-9
LENGTH = 1e-9


def vector(a: int, b: int) -> State:
    return State((("A", a), ("B", b)))


def toy_sequence() -> Sequence:
    """A warm pair, three booked A edges in B=1, a move to A=0 and two held B edges."""
    steps = [((0, 1), (1, 1), False, (("Y", "fall"),)),
             ((1, 1), (0, 1), False, (("Y", "rise"),)),
             ((0, 1), (1, 1), True, (("Y", "fall"),)),
             ((1, 1), (0, 1), True, (("Y", "rise"),)),
             ((0, 1), (1, 1), True, (("Y", "fall"),)),
             ((1, 1), (0, 1), False, (("Y", "rise"),)),
             ((0, 1), (0, 0), True, ()),
             ((0, 0), (0, 1), True, ())]
    events = tuple(Event(EDGE_DELAY + k * LENGTH, LENGTH, RAMP, SLEW, vector(*before), vector(*after), booked, moves)
                   for k, (before, after, booked, moves) in enumerate(steps))
    return Sequence(events, (("Y", LOAD),))


# Hand figures at slew 0.0325 ns (a quarter into 0.01 to 0.1 ns) and load 8.5 fF (three quarters into 1 to 11 fF):
# Y from A fall 1.625 fJ and rise 3.25 fJ, B hidden fall 0.5 fJ and rise 1.0 fJ, and the pins' 2 fF on each of
# the two booked A rises and the B rise. Leakage books the vector
# before the edge for 0.025 ns and the one after for 0.975 ns, 100 to 400 nW by vector.
HAND = dict(switching=8.5e-15 * 1.8 ** 2, inputs=3 * 2e-15 * 1.8 ** 2, internal=(1.625 + 3.25 + 1.625) * FJ, hidden=(0.5 + 1.0) * FJ,
            leakage=(200 * 0.025 + 400 * 0.975 + 400 * 0.025 + 200 * 0.975 + 200 * 0.025 + 400 * 0.975
                     + 200 * 0.025 + 100 * 0.975 + 100 * 0.025 + 200 * 0.975) * 1e-18)

# The same events with every interval doubled to 2 ns; the ramps stay, so each vector after an edge holds
# for 1.975 ns.
DOUBLED_LEAKAGE = (200 * 0.025 + 400 * 1.975 + 400 * 0.025 + 200 * 1.975 + 200 * 0.025 + 400 * 1.975
                   + 200 * 0.025 + 100 * 1.975 + 100 * 0.025 + 200 * 1.975) * 1e-18


def toy_library(tmp_path, *edits):
    text = TOY.read_text()
    for old, new in edits:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / "toy.lib"
    path.write_text(text)
    return read_library(read_written(path, CORNER), "toy_nand2")


def test_booking_on_a_doubled_window_books_leakage_over_the_longer_intervals(tmp_path):
    booking = book(toy_sequence().stretched(2), toy_library(tmp_path), 1.8)
    assert booking.problems == []
    for part in ("switching", "internal", "hidden"):
        assert getattr(booking, part) == pytest.approx(HAND[part], rel=1e-9, abs=0), part
    assert booking.leakage == pytest.approx(DOUBLED_LEAKAGE, rel=1e-9, abs=0)


def test_booking_matches_the_hand_calculation(tmp_path):
    booking = book(toy_sequence(), toy_library(tmp_path), 1.8)
    assert booking.problems == []
    for part, value in HAND.items():
        assert getattr(booking, part) == pytest.approx(value, rel=1e-9, abs=0), part
    assert booking.total == pytest.approx(56.275 * FJ, rel=1e-9, abs=0)
    assert toy_sequence().counts() == dict(rises=1, falls=2, held=2)


Y_FROM_A_TABLES = '''                rise_power ("energy_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.011");
                    values ("0.002, 0.003", "0.004, 0.005");
                }
                fall_power ("energy_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.011");
                    values ("0.001, 0.0015", "0.002, 0.0025");'''
B_HIDDEN = '''            internal_power () {
                when : "!A";
                rise_power ("energy_2") {
                    index_1 ("0.01, 0.1");
                    values ("0.0009, 0.0013");
                }
                fall_power ("energy_2") {
                    index_1 ("0.01, 0.1");
                    values ("0.0004, 0.0008");
                }
            }
'''


def swap_edges(text: str) -> str:
    return text.replace("rise_power", "\0").replace("fall_power", "rise_power").replace("\0", "fall_power")


def test_swapped_rise_and_fall_moves_the_sum(tmp_path):
    booking = book(toy_sequence(), toy_library(tmp_path, (Y_FROM_A_TABLES, swap_edges(Y_FROM_A_TABLES))), 1.8)
    # two falls now read the rise table and one rise the fall table
    assert booking.internal == pytest.approx((3.25 + 1.625 + 3.25) * FJ, rel=1e-9, abs=0)
    assert booking.total - 56.275 * FJ == pytest.approx(1.625 * FJ, rel=1e-9, abs=0)


def test_dropped_load_term_moves_the_sum(tmp_path):
    # C_L VDD^2 at 1 fF and 11 fF added to every rise_power value of Y from A
    kept = ('values ("0.002, 0.003", "0.004, 0.005");', 'values ("0.00524, 0.03864", "0.00724, 0.04064");')
    booking = book(toy_sequence(), toy_library(tmp_path, kept), 1.8)
    assert booking.total - 56.275 * FJ == pytest.approx(LOAD * 1.8 ** 2, rel=1e-9, abs=0)


def test_hidden_power_on_the_output_pin_moves_the_sum_and_fails(tmp_path):
    moved = B_HIDDEN.replace('when : "!A";', 'related_pin : "B";\n                when : "!A";')
    library = toy_library(tmp_path, (B_HIDDEN, ""),
                          ('            function : "!(A&B)";\n', '            function : "!(A&B)";\n' + moved))
    booking = book(toy_sequence(), library, 1.8)
    assert booking.hidden == 0.0
    assert booking.total - 56.275 * FJ == pytest.approx(-1.5 * FJ, rel=1e-9, abs=0)
    assert len(booking.problems) == 2 and all("held toggle" in problem for problem in booking.problems)


def test_switching_edge_with_no_output_group_fails(tmp_path):
    library = toy_library(tmp_path, ('related_pin : "A";\n                when : "B";',
                                     'related_pin : "A";\n                when : "!B";'))
    booking = book(toy_sequence(), library, 1.8)
    assert len(booking.problems) == 3 and all("no internal_power group of Y" in problem
                                              for problem in booking.problems)
    row = judge("toy_nand2", CORNER.name, toy_sequence(), booking.total, booking)
    assert row["difference_pct"] == 0.0 and not row["passed"]


def test_missing_leakage_group_fails(tmp_path):
    library = toy_library(tmp_path, ('            value : 100;\n            when : "!A&!B";\n',
                                     '            value : 100;\n            when : "A&B";\n'))
    booking = book(toy_sequence(), library, 1.8)
    assert any("0 leakage_power groups hold in !A&!B" in problem for problem in booking.problems)
    assert any("2 leakage_power groups hold in A&B" in problem for problem in booking.problems)


@pytest.mark.parametrize("edit, message", [
    (('values ("0.0005, 0.0007");', 'values ("0.0005, 0.0007, 0.0009");'), "values garbled"),
    (('values ("0.0009, 0.0013");', 'values ("0.0009, x");'), "garbled"),
    (('values ("0.001, 0.0015", "0.002, 0.0025");', 'values ("0.001, 0.0015");'), "values garbled"),
    (('cell ("sky130_fd_sc_hd__toy_nand2")', 'cell ("sky130_fd_sc_hd__toy_nor2")'), "not found"),
    (('time_unit : "1ns";\n', ''), "time_unit missing"),
    (('index_1 ("0.01, 0.1");\n                    values ("0.0009, 0.0013");',
      'index_1 ("0.1, 0.01");\n                    values ("0.0009, 0.0013");'), "index_1 garbled: 0.1, 0.01 is not strictly"),
])
def test_garbled_library_fails_to_read(tmp_path, edit, message):
    with pytest.raises(BalanceError, match=message):
        toy_library(tmp_path, edit)


@pytest.mark.parametrize("edit, message", [
    (('''                fall_power ("energy_2") {
                    index_1 ("0.01, 0.1");
                    values ("0.0004, 0.0008");
                }
''', ""), "fall_power: table missing"),
    (('rise_power ("energy_2") {\n                    index_1 ("0.01, 0.1");\n                    values ("0.0009',
      'rise_power ("energy_3") {\n                    index_1 ("0.01, 0.1");\n                    values ("0.0009'),
     "template energy_3 is not defined"),
    (('variable_2 : total_output_net_capacitance;', 'variable_2 : input_transition_time;'),
     "indexed by input slew and output load"),
    (('index_2 ("0.001, 0.011");\n                    values ("0.001, 0.0015", "0.002, 0.0025");',
      'index_2 ("0.001, 0.008");\n                    values ("0.001, 0.0015", "0.002, 0.0025");'),
     "load 8.5e-15 lies outside"),
    (('related_pin : "A";\n                when : "B";', 'related_pin : "A";\n                when : "A&B";'), "A&B"),
])
def test_garbled_table_fails_the_booking(tmp_path, edit, message):
    library = toy_library(tmp_path, edit)
    with pytest.raises(BalanceError, match=message):
        book(toy_sequence(), library, 1.8)


def test_missing_library_file_fails(tmp_path):
    with pytest.raises(BalanceError, match="library file not found"):
        read_library(read_written(tmp_path / "absent.lib", CORNER), "toy_nand2")


def simulated(setup, result):
    job = balance_simulation(setup)
    (point,) = next(job)
    assert point.circuit == balance_circuit(setup)
    with pytest.raises(StopIteration) as stop:
        job.send([result])
    return stop.value.value


def test_verdict_with_no_library_fails(nor4b, tmp_path):
    absent = read_written(tmp_path / "absent.lib", CORNER)
    row = balance_verdict(nor4b, absent, simulated(nor4b, {"failed": "not run"}))
    assert row["passed"] is False and "library file not found" in row["failed"]
    assert "FAIL" in balance_line(row)


def test_verdict_fails_when_the_simulation_failed(nor4b, tmp_path):
    library = tmp_path / "lib.lib"
    library.write_text(TOY.read_text().replace("toy_nand2", "nor4b_4"))
    row = balance_verdict(nor4b, read_written(library, CORNER),
                          simulated(nor4b, {"failed": "Y at 0.9 V, not settled"}))
    assert row["passed"] is False and "not settled" in row["failed"]


# judging

def measured_result(sequence: Sequence, energy: float, vdd: float = 1.8) -> dict:
    """Marked charges that put `energy` into the booked intervals, split evenly, and some into the others."""
    steps = [(-energy / vdd / len(sequence.booked)) if event.booked else -3e-15 for event in sequence.events]
    total = np.concatenate([[0.0], np.cumsum(steps)])
    pins = np.zeros(len(sequence.events) + 1).tolist()
    return {"marked": {"charges": {"VPWR": (0.75 * total).tolist(), "VPB": (0.25 * total).tolist(),
                                   "VA": pins, "VB": pins}}}


def test_measured_energy_counts_only_booked_intervals():
    sequence = toy_sequence()
    measured = measured_energy(sequence, measured_result(sequence, 40 * FJ), 1.8)
    assert measured == pytest.approx(40 * FJ, rel=1e-12, abs=0)
    with pytest.raises(BalanceError, match="not settled"):
        measured_energy(sequence, {"failed": "Y not settled"}, 1.8)


def test_input_energy_counts_the_booked_rises_and_the_pins_held_high():
    # The two booked A rises take 3 and 5 fC and the booked B rise 7 fC. B, held high, gives 1 fC back on the
    # first booked A rise and takes 2 fC on the second. The booked A fall gives 4 fC back, B falling takes 2 fC
    # and the rise before the bursts 11 fC, and none of these is counted.
    sequence = toy_sequence()
    steps = {"VA": [-11, 0, -3, 4, -5, 0, 0, 0], "VB": [0, 0, 1, 0, -2, 0, -2, -7]}
    charges = {source: np.concatenate([[0.0], np.cumsum(values) * 1e-15]).tolist() for source, values in steps.items()}
    energy = input_energy(sequence, {"marked": {"charges": charges}}, 1.8)
    assert energy == pytest.approx((3 + 5 + 7 - 1 + 2) * 1e-15 * 1.8, rel=1e-12, abs=0)
    with pytest.raises(BalanceError, match="no charge of VB"):
        input_energy(sequence, {"marked": {"charges": {"VA": charges["VA"]}}}, 1.8)


@pytest.mark.parametrize("share, passed", [(0.0199, True), (0.0201, False), (-0.0199, True), (-0.0201, False)])
def test_bound_on_either_side(tmp_path, share, passed):
    sequence = toy_sequence()
    booking = book(sequence, toy_library(tmp_path), 1.8)
    measured = booking.total / (1 + share)
    row = judge("toy_nand2", CORNER.name, sequence, measured, booking)
    assert row["difference_pct"] == pytest.approx(100 * share, rel=1e-9, abs=0)
    assert row["passed"] is passed
    assert row["bound_pct"] == BOUND_PCT
    for part in ("switching", "internal", "hidden", "leakage", "inputs"):
        assert row[part] == getattr(booking, part)
    assert (row["rises"], row["falls"], row["held"]) == (1, 2, 2)


TOY_SETUP = SimpleNamespace(vdd=1.8, cell=SimpleNamespace(name="toy_nand2"), corner=CORNER)


def played_result(sequence: Sequence, energy: float, doublings: int) -> dict:
    stretched = sequence.stretched(2 ** doublings)
    return dict(measured_result(stretched, energy), doublings=doublings, marks=list(stretched.marks))


@pytest.mark.parametrize("doublings", [0, 1, 3])
def test_row_books_the_window_that_held(tmp_path, doublings):
    sequence = toy_sequence()
    library = toy_library(tmp_path)
    booked = book(sequence.stretched(2 ** doublings), library, 1.8)
    row = balance_row(TOY_SETUP, library, sequence, played_result(sequence, booked.total, doublings))
    assert row["window_doublings"] == doublings
    assert row["leakage"] == pytest.approx({0: HAND["leakage"], 1: DOUBLED_LEAKAGE}.get(doublings, booked.leakage),
                                           rel=1e-9, abs=0)
    assert row["difference_pct"] == pytest.approx(0.0, abs=1e-9) and row["passed"]
    assert f"{doublings} window doublings" in balance_line(row)


def test_row_on_the_first_window_misses_a_doubled_run(tmp_path):
    # the doubled run's supply energy against the first window's leakage
    sequence = toy_sequence()
    library = toy_library(tmp_path)
    booked = book(sequence.stretched(2), library, 1.8)
    result = played_result(sequence, booked.total, 1)
    short = booked.total - book(sequence, library, 1.8).total
    assert short == pytest.approx(DOUBLED_LEAKAGE - HAND["leakage"], rel=1e-9, abs=0)
    assert balance_row(TOY_SETUP, library, sequence, result)["difference_pct"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("edit, message", [
    (dict(doublings=None), "no window doublings and marks"),
    (dict(doublings=-1), "no window doublings and marks"),
    (dict(doublings=True), "no window doublings and marks"),
    (dict(marks=None), "no window doublings and marks"),
    (dict(doublings=0), "marks are not those of the sequence after 0 window doublings"),
    (dict(doublings=2), "marks are not those of the sequence after 2 window doublings"),
    (dict(marks=[0.0]), "1 marks are not those"),
])
def test_row_refuses_marks_that_do_not_match_the_doublings(tmp_path, edit, message):
    sequence = toy_sequence()
    result = played_result(sequence, 40 * FJ, 1)
    result.update(edit)
    result = {key: value for key, value in result.items() if value is not None}
    with pytest.raises(BalanceError, match=message):
        balance_row(TOY_SETUP, toy_library(tmp_path), sequence, result)


def test_zero_measured_energy_fails(tmp_path):
    sequence = toy_sequence()
    booking = book(sequence, toy_library(tmp_path), 1.8)
    assert not judge("toy_nand2", CORNER.name, sequence, 0.0, booking)["passed"]


# end to end on clkinv_8

def bracket(index, values) -> np.ndarray:
    """The grid points on either side of every value."""
    lower = np.searchsorted(index, values) - 1
    return np.unique(np.concatenate([index[lower], index[lower + 1]]))


def edge_energy(setup, result: dict, edge: int, load: float, half: float, ramp: float, leakage: dict) -> float:
    """Internal energy of toggle edge `edge` as the bench books it: supply energy less the load's charge
    on a rise and less leakage split at the middle of the ramp."""
    charges = result["marked"]["charges"]
    supply = -setup.vdd * sum(charges[source][edge + 1] - charges[source][edge] for source in ("VPWR", "VPB"))
    levels = result["marked"]["levels"]["Y"]
    rises = edge % 2 == 1
    load_charge = load * setup.vdd * (levels[edge + 1] - levels[edge]) if rises else 0.0
    before, after = (1, 0) if rises else (0, 1)
    return supply - load_charge - leakage[before] * ramp / 2 - leakage[after] * (half - ramp / 2)


def written_clkinv(setup, slews, loads, rise, fall, leakage, capacitance, remainder) -> str:
    def rows(values):
        return ", ".join('"' + ", ".join(f"{value / 1e-12:.9g}" for value in row) + '"' for row in values)

    ends = f'index_1 ("{slews[0] / 1e-9:.9g}, {slews[-1] / 1e-9:.9g}");'
    charge_group = (f'internal_power () {{ related_pin : "A"; '
                    f'rise_power ("hidden") {{ {ends} values ("{remainder / 1e-12:.9g}, {remainder / 1e-12:.9g}"); }} '
                    f'fall_power ("hidden") {{ {ends} values ("0, 0"); }} }}')

    index = (f'index_1 ("{", ".join(f"{slew / 1e-9:.9g}" for slew in slews)}"); '
             f'index_2 ("{", ".join(f"{load / 1e-12:.9g}" for load in loads)}");')
    cell = f'''
    power_lut_template ("energy") {{
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
    }}
    power_lut_template ("hidden") {{
        variable_1 : input_transition_time;
    }}
    cell ("sky130_fd_sc_hd__clkinv_8") {{
        leakage_power () {{ value : {leakage[0] / 1e-9:.9g}; when : "!A"; }}
        leakage_power () {{ value : {leakage[1] / 1e-9:.9g}; when : "A"; }}
        area : 15.0144;
        pin ("A") {{ direction : "input"; rise_capacitance : {capacitance / 1e-12:.9g}; {charge_group} }}
        pin ("Y") {{
            direction : "output";
            function : "(!A)";
            internal_power () {{
                related_pin : "A";
                rise_power ("energy") {{ {index} values ({rows(rise)}); }}
                fall_power ("energy") {{ {index} values ({rows(fall)}); }}
            }}
        }}
    }}
}}
'''
    return header_text(setup.header, f"dalint__{setup.corner.name}", set()) + cell


@pytest.fixture(scope="module")
def clkinv_balance(clkinv_setup, tmp_path_factory):
    """A clkinv_8 library built from toggle-bench runs at the kit's grid points around the sequence's slews
    and load, and the balance bench run beside them."""
    setup = clkinv_setup
    folder = tmp_path_factory.mktemp("balance")
    sequence = balance_sequence(setup)
    ((_, load),) = sequence.loads
    slew_index, load_index = kit_index(setup, setup.arcs[0], "rise")
    slews = bracket(slew_index, sorted({event.slew for event in sequence.booked}))
    loads = bracket(load_index, [load])

    circuit = cell_circuit(setup)
    grid = [(slew, grid_load) for slew in slews for grid_load in loads]
    halves = [toggle_half(setup, "A", slew, {"Y": grid_load}) for slew, grid_load in grid]
    toggles = [replace(toggle_point(setup, circuit, "A", State(()), slew, {"Y": grid_load}, half),
                       charges=("VPWR", "VPB", "VA"))
               for (slew, grid_load), half in zip(grid, halves)]
    vectors = arcs.static_vectors(setup.cell.inputs)
    balance = balance_point(setup, sequence)
    with Pool(2, folder / "build") as pool:
        results = pool.run(toggles + leakage_points(setup) + [balance])
    assert all("failed" not in result for result in results), [r["failed"] for r in results if "failed" in r]
    toggle_results, leakage_results = results[:len(toggles)], results[len(toggles):-1]

    leakage = {vector.as_dict()["A"]: leakage_power(setup, vector, run)
               for vector, run in zip(vectors, leakage_results)}
    rise = np.zeros((len(slews), len(loads)))
    fall = np.zeros_like(rise)
    for k, ((slew, grid_load), half, result) in enumerate(zip(grid, halves, toggle_results)):
        ramp = setup.slew_ramp(slew)
        fall[np.unravel_index(k, rise.shape)] = edge_energy(setup, result, 2, grid_load, half, ramp, leakage)
        rise[np.unravel_index(k, rise.shape)] = edge_energy(setup, result, 3, grid_load, half, ramp, leakage)
    # The pin's charge on the second rise of every toggle run, and a written capacitance a fifth short of it,
    # as delay matching can give, so that the pin-charge group carries the rest.
    charge = np.mean([-(result["marked"]["charges"]["VA"][3] - result["marked"]["charges"]["VA"][2]) / setup.vdd
                      for result in toggle_results])
    capacitance = 0.8 * charge
    remainder = (charge - capacitance) * setup.vdd ** 2
    path = folder / "dalint.lib"
    path.write_text(written_clkinv(setup, slews, loads, rise, fall, leakage, capacitance, remainder))
    dropped = folder / "dropped.lib"
    dropped.write_text(written_clkinv(setup, slews, loads, rise, fall, leakage, capacitance, 0.0))
    return setup, path, balance, results[-1], len(toggles), dropped


def test_clkinv_balance_closes_on_its_own_library(clkinv_balance):
    setup, path, balance, result, runs, _ = clkinv_balance
    assert runs <= 16
    job = balance_simulation(setup)
    assert next(job) == [balance]
    with pytest.raises(StopIteration) as stop:
        job.send([result])
    row = balance_verdict(setup, read_written(path, CORNER), stop.value.value)
    assert row["passed"], balance_line(row)
    assert abs(row["difference_pct"]) <= BOUND_PCT
    assert (row["rises"], row["falls"], row["held"]) == (24, 12, 0)
    ((_, load),) = balance_sequence(setup).loads
    assert row["switching"] == pytest.approx(24 * load * setup.vdd ** 2, rel=1e-12, abs=0)
    assert row["internal"] > 0 and row["leakage"] > 0 and row["hidden"] > 0 and row["inputs"] > 0


def test_clkinv_balance_misses_without_the_pin_charge_group(clkinv_balance):
    setup, _, _, result, _, dropped = clkinv_balance
    row = balance_row(setup, read_library(read_written(dropped, CORNER), "clkinv_8"), balance_sequence(setup), result)
    assert row["hidden"] == 0 and not row["passed"] and row["difference_pct"] < -BOUND_PCT, balance_line(row)


def test_clkinv_balance_sees_a_swapped_table(clkinv_balance, tmp_path):
    setup, path, _, result, _, _ = clkinv_balance
    swapped = tmp_path / "swapped.lib"
    swapped.write_text(swap_edges(path.read_text()))
    sequence = balance_sequence(setup)
    good = balance_row(setup, read_library(read_written(path, CORNER), "clkinv_8"), sequence, result)
    bad = balance_row(setup, read_library(read_written(swapped, CORNER), "clkinv_8"), sequence, result)
    # twelve more rises than falls book the other edge's internal energy, and the sum moves past the bound
    assert good["passed"] and not bad["passed"]
    assert abs(bad["difference_pct"]) > BOUND_PCT
