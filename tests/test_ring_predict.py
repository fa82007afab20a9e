import argparse
import csv
import re
import shutil
from pathlib import Path

import pytest

from dalint.chain import define_chain
from dalint.kit import parse_corner
from dalint.liberty.header import read_header
from dalint.liberty.read import read_cell
from dalint.ring import RingError
from dalint.ring import predict
from dalint.ring.predict import (RING_PERIOD_PCT, judge_gate, periodic_library, predict_rings, ring_bound,
                                 rings_markdown)
from dalint.ring.rows import read_rings
from dalint.ring.tables import FIXED_POINT_ITERATIONS, PredictionError, predict_ring, settle

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "rings"
TOY = CASES / "toy_ring.lib"
SAMPLE = ROOT / "liberty" / "tt_025C_1v80" / "dalint__tt_025C_1v80.lib"
TT = parse_corner("tt_025C_1v80")
PS = 1e-12
STAGES = 5
WIRE = 2e-15


def toy(state="B=1 C=0", path=TOY, name="toy_ring"):
    cell = read_cell(path, name)
    chain = define_chain(cell, "A", "Y", state, STAGES, ring=True)
    return predict_ring(cell, read_header(path, TT), chain, WIRE)


# The hand calculation of the toy ring through A with B=1 C=0, in ns and pF. The next stage's A loads a rise
# with 0.004 and a fall with 0.003, plus 0.002 of wire, so both loads and both settled slews lie off the grid
# in its last interval (slew 0.06 to 0.12, load 0.004 to 0.008), at 0.5 and 0.25 of the load interval.
LOAD_RISE, LOAD_FALL = 0.006, 0.005


def lerp(low, high, fraction):
    return low + fraction * (high - low)


def hand_ring():
    # transitions of the B&!C group at the two loads, as lines in the input slew s over the last interval
    rise_at_006 = lerp(0.050, 0.090, 0.5), lerp(0.070, 0.118, 0.5)     # 0.070, 0.094
    fall_at_005 = lerp(0.062, 0.094, 0.25), lerp(0.074, 0.112, 0.25)   # 0.070, 0.0835

    # rise = 0.070 + 0.4 (fall - 0.06) and fall = 0.070 + 0.225 (rise - 0.06), solved
    rise_slope = (rise_at_006[1] - rise_at_006[0]) / 0.06
    fall_slope = (fall_at_005[1] - fall_at_005[0]) / 0.06
    u = (rise_at_006[0] - 0.06 + rise_slope * (fall_at_005[0] - 0.06)) / (1 - rise_slope * fall_slope)
    w = fall_at_005[0] - 0.06 + fall_slope * u
    slew_rise, slew_fall = 0.06 + u, 0.06 + w
    assert 0.06 < slew_rise < 0.12 and 0.06 < slew_fall < 0.12

    # the output rises on the input's fall, so cell_rise reads the fall slew, and the reverse
    delay_rise = lerp(lerp(0.080, 0.130, 0.5), lerp(0.100, 0.160, 0.5), w / 0.06)
    delay_fall = lerp(lerp(0.060, 0.100, 0.25), lerp(0.075, 0.125, 0.25), u / 0.06)
    return dict(slew_rise=slew_rise, slew_fall=slew_fall, delay_rise=delay_rise, delay_fall=delay_fall,
                period=STAGES * (delay_rise + delay_fall))


def hand_energy(ring, swap_edges=False):
    """Energy per stage and cycle in pJ, from the planes of the toy's tables. `swap_edges` reads every rise as the
    fall: its slew, its load and the time the input stays at its level."""
    rise, fall = ring["slew_rise"], ring["slew_fall"]
    load_rise, load_fall = LOAD_RISE, LOAD_FALL
    high = (STAGES + 1) / 2 * ring["delay_fall"] + (STAGES - 1) / 2 * ring["delay_rise"]
    low = ring["period"] - high
    if swap_edges:
        rise, fall, load_rise, load_fall, high, low = fall, rise, load_fall, load_rise, low, high

    y = (0.020 + 0.10 * fall + 1.0 * load_rise) + (0.004 + 0.02 * rise + 0.3 * load_fall)
    z = (0.008 + 0.05 * rise) + (0.003 + 0.01 * fall)     # Z rises with A and is unloaded
    a = (0.001 + 0.01 * rise) + (0.0005 + 0.005 * fall)   # A's own group without a when
    load = load_rise * 1.8 ** 2
    leakage = (20000 * high + 2000 * low) * 1e-6          # nW ns in pJ
    return y + z + a + load + leakage


def test_fixed_point_and_period_against_the_hand_calculation():
    predicted = toy()
    hand = hand_ring()
    assert predicted["when"] == "B&!C"
    assert predicted["load_rise"] == pytest.approx(LOAD_RISE * 1e-12, rel=1e-12)
    assert predicted["load_fall"] == pytest.approx(LOAD_FALL * 1e-12, rel=1e-12)
    for name in ("slew_rise", "slew_fall", "delay_rise", "delay_fall"):
        assert predicted[name] == pytest.approx(hand[name] * 1e-9, abs=0.001 * PS), name
    assert predicted["period"] == pytest.approx(hand["period"] * 1e-9, abs=0.01 * PS)
    assert predicted["period"] == pytest.approx(925.4808 * PS, abs=0.001 * PS)
    assert predicted["frequency"] == pytest.approx(1 / predicted["period"], rel=1e-12)


def test_energy_per_cycle_against_the_hand_calculation():
    predicted = toy()
    hand = hand_ring()
    energy = STAGES * hand_energy(hand) * 1e-12
    assert predicted["energy_per_cycle"] == pytest.approx(energy, rel=1e-6)
    assert predicted["current_per_stage"] == pytest.approx(energy / (1.8 * predicted["period"]) / STAGES, rel=1e-6)

    # what the test would see of a factor of 2, a missing stage count or swapped edges
    for wrong in (2 * energy, energy / STAGES, STAGES * hand_energy(hand, swap_edges=True) * 1e-12):
        assert abs(wrong / energy - 1) > 0.01


def test_timing_group_follows_the_state():
    other = toy("B=0 C=1")
    assert other["when"] == "!B&C"
    # every value of that group is 0.2 ns above the B&!C group's
    assert other["period"] > toy()["period"] + STAGES * 0.3e-9


def test_an_arc_without_a_group_of_its_state_takes_the_group_without_a_when(tmp_path):
    text = TOY.read_text().replace('when : "B&!C";\n                cell_rise', 'when : "B&C";\n                cell_rise')
    path = tmp_path / "toy.lib"
    path.write_text(text)
    assert toy(path=path)["when"] is None


def test_a_library_missing_the_group_fails_that_prediction(tmp_path):
    text = TOY.read_text()
    start = text.index('pin ("Y")')
    end = text.index('pin ("Z")')
    path = tmp_path / "toy.lib"
    path.write_text(text[:start] + re.sub(r"timing \(\) \{.*?\n            \}\n", "", text[start:end],
                                          flags=re.DOTALL) + text[end:])
    with pytest.raises(PredictionError, match="no timing group for B=1 C=0 in the library"):
        toy(path=path)


def test_a_fixed_point_that_does_not_converge_fails():
    with pytest.raises(PredictionError, match=f"slews did not settle to 0.001 ps in {FIXED_POINT_ITERATIONS} rounds"):
        cell = read_cell(TOY, "toy_runaway")
        predict_ring(cell, read_header(TOY, TT), define_chain(cell, "A", "Y", "", STAGES, ring=True), 0.0)


def test_a_slow_contraction_fails_by_its_round_count():
    with pytest.raises(PredictionError, match="did not settle"):
        settle(lambda fall: 100 * PS + 0.99 * (fall - 100 * PS), lambda rise: rise, 1 * PS)
    rise, fall, rounds = settle(lambda fall: 100 * PS + 0.5 * (fall - 100 * PS), lambda rise: rise, 1 * PS)
    assert rise == pytest.approx(100 * PS, abs=0.001 * PS) and rounds < FIXED_POINT_ITERATIONS


# the gate

@pytest.mark.parametrize("ratio, passed", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_gate_just_inside_and_just_past_the_bound(ratio, passed):
    gate = judge_gate(dict(period=ratio * 1000 * PS), dict(period=1000 * PS), RING_PERIOD_PCT)
    assert gate["passed"] is passed
    assert gate["error_pct"] == pytest.approx(100 * (ratio - 1))


def test_gate_cannot_pass_without_both_periods():
    for periodic, direct in ((dict(failed="x"), dict(period=PS)), (dict(period=PS), dict(failed="y"))):
        gate = judge_gate(periodic, direct, RING_PERIOD_PCT)
        assert not gate["passed"] and gate["reason"].startswith("cannot be judged")


def test_ring_bound_comes_from_the_limits_file_or_the_specification(tmp_path):
    assert ring_bound(ROOT / "signoff" / "dalint.limits.toml") == RING_PERIOD_PCT
    path = tmp_path / "limits.toml"
    path.write_text("[limits]\nring_period_pct = 8\n")
    assert ring_bound(path) == 8
    path.write_text("[limits]\nring_period_pct = true\n")
    with pytest.raises(RingError):
        ring_bound(path)


# the command, with a stand-in for the transistor rings

def build_folder(tmp_path, periodic=True):
    build = tmp_path / "build"
    (build / "lib" / "tt_025C_1v80").mkdir(parents=True)
    shutil.copy(SAMPLE, build / "lib" / "tt_025C_1v80" / "dalint__tt_025C_1v80.lib")
    if periodic:
        # a file of the periodic library's form; the first-edge sample stands in for its tables
        path = periodic_library(build, "tt_025C_1v80")
        path.parent.mkdir(parents=True)
        shutil.copy(SAMPLE, path)
    return build


def arguments(build, csv_path, *extra):
    parser = argparse.ArgumentParser()
    predict.add_arguments(parser)
    return parser.parse_args([str(csv_path), "--process", "tt", "--build", str(build),
                              "--limits", str(ROOT / "signoff" / "dalint.limits.toml"), *extra])


def rings_off_by(ratio):
    """Transistor rings whose period is that of the sample's tables divided by `ratio`."""
    def direct(rows, corner):
        results = []
        for row in rows:
            period = predict_ring(read_cell(SAMPLE, row.cell), read_header(SAMPLE, corner), row.chain, row.wire)["period"]
            results.append(dict(period=period / ratio, frequency=ratio / period, energy_per_cycle=1e-12,
                                current_per_stage=1e-5))
        return results
    return direct


def test_every_row_judged_and_within_the_bound_exits_0(tmp_path, capsys):
    build = build_folder(tmp_path)
    status = predict.run(arguments(build, CASES / "clkinv_8_six_columns.csv", "--wire-cap", "2e-15"),
                         rings_off_by(1.05))
    out = capsys.readouterr().out
    assert status == 0, out
    assert "+5.00 % against a bound of 10 %, pass" in out
    text = (build / "reports" / "rings.md").read_text()
    for heading in ("# Ring predictions", "## Rings", "## Gate", "## Libraries", "## Refused and unpredicted rows"):
        assert heading in text
    assert "`--wire-cap` 2 fF a stage" in text and "wire 2 fF from --wire-cap" in text
    records = list(csv.DictReader((build / "reports" / "rings.csv").open()))
    assert [record["gate"] for record in records] == ["pass", "pass"]
    assert float(records[0]["direct_period_s"]) == pytest.approx(float(records[0]["periodic_period_s"]) / 1.05)
    assert records[0]["first_edge_period_s"] == records[0]["periodic_period_s"]


def test_a_row_past_the_bound_exits_1(tmp_path, capsys):
    build = build_folder(tmp_path)
    status = predict.run(arguments(build, CASES / "clkinv_8_six_columns.csv", "--wire-cap", "0"), rings_off_by(0.89))
    out = capsys.readouterr().out
    assert status == 1
    assert out.count("MISS line") == 2 and "past 10 %" in out


def test_a_refused_row_exits_1_after_the_others_are_predicted(tmp_path, capsys):
    build = build_folder(tmp_path)
    path = tmp_path / "rings.csv"
    lines = (CASES / "clkinv_8_six_columns.csv").read_text().splitlines()
    path.write_text("\n".join([lines[0], lines[1], lines[1].replace(",11,", ",12,")]) + "\n")
    status = predict.run(arguments(build, path, "--wire-cap", "0"), rings_off_by(1.0))
    out = capsys.readouterr().out
    assert status == 1 and "MISS line 3 clkinv_8: refused: stages 12" in out
    text = (build / "reports" / "rings.md").read_text()
    assert "| 3 | clkinv_8 | refused | stages 12 is not an odd number of at least 3, as a ring needs |" in text
    assert "+0.00 % against a bound of 10 %, pass" in text


def test_a_missing_periodic_library_fails_the_gate(tmp_path, capsys):
    build = build_folder(tmp_path, periodic=False)
    status = predict.run(arguments(build, CASES / "clkinv_8_six_columns.csv", "--wire-cap", "0"), rings_off_by(1.0))
    out = capsys.readouterr().out
    assert status == 1 and "dalint_periodic__tt_025C_1v80.lib missing" in out


def test_a_failed_transistor_ring_fails_its_row(tmp_path, capsys):
    build = build_folder(tmp_path)

    def direct(rows, corner):
        return [dict(failed="did not oscillate")] + rings_off_by(1.0)(rows[1:], corner)

    status = predict.run(arguments(build, CASES / "clkinv_8_six_columns.csv", "--wire-cap", "0"), direct)
    out = capsys.readouterr().out
    assert status == 1 and "MISS line 2 clkinv_8: transistor ring failed: did not oscillate" in out
    assert "MISS line 3" not in out


def test_a_bad_file_stops_with_2(tmp_path, capsys):
    build = build_folder(tmp_path)
    assert predict.run(arguments(build, CASES / "unknown_column.csv"), rings_off_by(1.0)) == 2
    assert "unknown column idd_a" in capsys.readouterr().err


def test_the_report_lists_what_was_not_predicted():
    rows, refused = read_rings(CASES / "uncharacterised_corner.csv")
    outcomes = predict_rings(rows, refused, [TT], None, None, RING_PERIOD_PCT)
    text = rings_markdown(outcomes, dict(made_by="a test", wire_default=None, bound_pct=RING_PERIOD_PCT))
    assert "| 2 | clkinv_8 | unpredicted | no characterised corner at 1.8 V and 100 C" in text
    assert "1 rows, 0 predicted, 0 passed." in text


# the error split, with a stand-in for its runs

def split_by(delays):
    """An error split whose runs give `delays[run]` on both edges, each row at its own stage points."""
    from dalint.ring.split import RUNS, split_parts

    def split(rows, points, corner):
        return [split_parts(row.stages, stage, 1 / row.frequency,
                            {edge: {run: delays[run] for run in RUNS} for edge in ("rise", "fall")})
                for row, stage in zip(rows, points)]
    return split


def test_the_split_is_written_per_row_and_adds_up(tmp_path, capsys):
    build = build_folder(tmp_path)
    delays = dict(first_edge=30e-12, bench_interval=29e-12, ring_interval=28.5e-12, next_stage=28e-12, driven=27e-12)
    status = predict.run(arguments(build, CASES / "clkinv_8_six_columns.csv", "--wire-cap", "0"), rings_off_by(1.0),
                         split_by(delays))
    assert status == 0, capsys.readouterr().out
    text = (build / "reports" / "rings.md").read_text()
    assert "## Error split" in text and "| interval between edges | +" in text
    record = next(csv.DictReader((build / "reports" / "rings.csv").open()))
    parts = sum(float(record[f"split_{name}_pct"]) for name in ("table", "interval", "pin_capacitance", "waveform",
                                                                 "remainder"))
    whole = 100 * (float(record["periodic_period_s"]) * float(record["frequency_hz"]) - 1)
    assert parts == pytest.approx(whole, abs=1e-9)
    # 11 stages, two edges, 0.5 ps a stage edge between the bench's and the ring's interval
    assert float(record["split_interval_pct"]) == pytest.approx(100 * 11 * 2 * 0.5e-12 * float(record["frequency_hz"]))


def test_a_failed_split_fails_its_row(tmp_path, capsys):
    build = build_folder(tmp_path)

    def split(rows, points, corner):
        return [dict(failed="input fall, driven run: step test did not hold")] + \
            split_by(dict(first_edge=3e-11, bench_interval=3e-11, ring_interval=3e-11, next_stage=3e-11,
                          driven=3e-11))(rows[1:], points[1:], corner)

    status = predict.run(arguments(build, CASES / "clkinv_8_six_columns.csv", "--wire-cap", "0"), rings_off_by(1.0),
                         split)
    out = capsys.readouterr().out
    assert status == 1 and "MISS line 2 clkinv_8: error split failed: input fall, driven run" in out
    assert "MISS line 3" not in out
    assert "Not split: input fall, driven run" in (build / "reports" / "rings.md").read_text()


def test_the_report_names_kit_files_under_pdk_root(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    assert predict.shown_path(str(tmp_path / "pdk" / "sky130A" / "kit.lib")) == "$PDK_ROOT/sky130A/kit.lib"
    assert predict.shown_path("build/lib/tt_025C_1v80/dalint__tt_025C_1v80.lib") == \
        "build/lib/tt_025C_1v80/dalint__tt_025C_1v80.lib"
