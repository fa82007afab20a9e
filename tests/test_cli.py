import pytest

from dalint.cli import main, run_failures
from pathlib import Path

from dalint.checks.pending import verdict
from dalint.qa import Failure, QaError, read_limits, run_qa


def test_unknown_corner_stops_with_a_message(tmp_path, capsys):
    assert main(["qa", "clkinv_8", "--corner", "nokit_025C_1v80", "--build", str(tmp_path / "build")]) == 2
    assert "nokit_025C_1v80" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


def test_unknown_cell_stops_with_a_message(tmp_path, capsys):
    assert main(["qa", "nokit_1", "--build", str(tmp_path / "build")]) == 2
    assert "nokit_1" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


def test_check_without_a_record_fails(tmp_path, capsys):
    assert main(["check", "--build", str(tmp_path)]) == 2
    assert "unseen.json" in capsys.readouterr().err


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    ("[limits]\narc_error_pct = 5\n", "arc_error_ps"),
    ("[limits\n", "garbled"),
    ("[limits]\narc_error_pct = 5\narc_error_ps = 'two'\n", "garbled"),
])
def test_limits_must_be_whole(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(QaError, match=message):
        read_limits(path)


def test_limits_read(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[limits]\narc_error_pct = 5\narc_error_ps = 2\n")
    assert read_limits(path).tolerance(10e-12) == 2e-12


@pytest.mark.parametrize("cells, message", [([], "no cells given"), (["clkinv_8", "sky130_fd_sc_hd__clkinv_8"], "named twice")])
def test_run_needs_a_cell_list(tmp_path, cells, message):
    with pytest.raises(QaError, match=message):
        run_qa(cells, ["tt_025C_1v80"], tmp_path, 1, tmp_path / "limits.toml", tmp_path / "config.toml")
    assert list(tmp_path.iterdir()) == []


# the verdict line of dalint qa

def fake_runs(misses=(), checks=(), written=()):
    from dalint.qa import Run, Runs
    run = Run("tt_025C_1v80", Path("build"), misses=list(misses), check_failures=list(checks),
              written_failures=list(written))
    return Runs(Path("build"), corners=[run])


SDF = Failure("check:sdf-round-trip:sky130_fd_sc_hd__a2bb2oi_1", "chain a2bb2oi_1: SDF round trip fails")
CHAIN = Failure("gate:chain:sky130_fd_sc_hd__a2bb2oi_1", "chain a2bb2oi_1: OpenSTA +12.0 % (MISSES 10 %)", gate=True)
LEFT_OUT = "arc:sky130_fd_sc_hd__clkinv_8/tt_025C_1v80/Y/A/negative_unate  input rise: unseen delay error +6.00 %"


def verdict_of(monkeypatch, tmp_path, capsys, runs, pending: str):
    path = tmp_path / "pending"
    path.write_text(pending)
    monkeypatch.setattr("dalint.cli.run_qa", lambda *args, **kwargs: runs)
    code = main(["qa", "clkinv_8", "--build", str(tmp_path / "build"), "--pending", str(path)])
    return code, capsys.readouterr().out.splitlines()


def test_a_run_with_no_failure_passes(monkeypatch, tmp_path, capsys):
    code, lines = verdict_of(monkeypatch, tmp_path, capsys, fake_runs(), "")
    assert code == 0 and lines[-1].startswith("QA PASS")


def test_a_listed_failure_is_open(monkeypatch, tmp_path, capsys):
    pending = f"{SDF.key}  the round trip reads 40 fs off\n{LEFT_OUT.split()[0]}  unseen miss\n"
    code, lines = verdict_of(monkeypatch, tmp_path, capsys, fake_runs(misses=[LEFT_OUT], checks=[SDF]), pending)
    assert code == 0 and lines[-1].startswith("QA OPEN: 2 failures, each listed")
    assert f"  listed: {SDF.key}  the round trip reads 40 fs off" in lines


@pytest.mark.parametrize("listed", [True, False])
def test_an_unlisted_failure_fails(monkeypatch, tmp_path, capsys, listed):
    # one of two failures listed, in either order of the two
    pending = f"{SDF.key}  the round trip\n" if listed else f"{LEFT_OUT.split()[0]}  unseen miss\n"
    code, lines = verdict_of(monkeypatch, tmp_path, capsys, fake_runs(misses=[LEFT_OUT], checks=[SDF]), pending)
    assert code == 1 and lines[-1].startswith("QA FAIL: 2 failures, 1 not listed")


def test_a_listed_gate_miss_fails(monkeypatch, tmp_path, capsys):
    # signoff/pending cannot hold a gate's key at all, and a row under another kind does not list it
    pending = f"check:chain:sky130_fd_sc_hd__a2bb2oi_1  listed\n"
    code, lines = verdict_of(monkeypatch, tmp_path, capsys, fake_runs(checks=[CHAIN]), pending)
    assert code == 1 and lines[-1].startswith("QA FAIL: 1 failures, 1 gate misses")
    word, lines = verdict([(CHAIN.key, CHAIN.text, True)], {CHAIN.key: "listed"})
    assert word == "FAIL" and "a gate's miss" in lines[0]


def test_a_cell_left_out_for_power_is_one_failure(monkeypatch, tmp_path, capsys):
    key = "cell:sky130_fd_sc_hd__clkinv_8/tt_025C_1v80/power"
    runs = fake_runs(misses=[f"{key}  Y/A energy"], checks=[Failure(key, "power clkinv_8: Y/A energy")])
    code, lines = verdict_of(monkeypatch, tmp_path, capsys, runs, f"{key}  listed\n")
    assert code == 0 and lines[-1].startswith("QA OPEN: 1 failures")


@pytest.mark.parametrize("text", [None, "spec:x\n", "nokind:x  reason\n"])
def test_a_missing_or_garbled_pending_list_stops_before_the_run(monkeypatch, tmp_path, capsys, text):
    path = tmp_path / "pending"
    if text is not None:
        path.write_text(text)
    monkeypatch.setattr("dalint.cli.run_qa", lambda *args, **kwargs: pytest.fail("the run started"))
    assert main(["qa", "clkinv_8", "--build", str(tmp_path / "build"), "--pending", str(path)]) == 2
    assert str(path) in capsys.readouterr().err


def test_a_balance_with_an_arc_left_out_is_not_judged_and_keyed_to_that_arc(monkeypatch):
    from types import SimpleNamespace
    from dalint import qa
    name = "sky130_fd_sc_hd__clkinv_8"
    run = qa.Run("tt_025C_1v80", Path("build"), misses=[LEFT_OUT])
    state = qa.RunState(run, [name], Path("build"), report=dict(cells={name: {}}))
    state.setups = [SimpleNamespace(cell=SimpleNamespace(name=name))]
    state.balances = [(dict(simulated=True),)]
    state.results = [SimpleNamespace(name=name)]
    monkeypatch.setattr(qa, "balance_verdict", lambda *args: pytest.fail("an arc left out was booked"))
    qa.balance(state)
    key = LEFT_OUT.split()[0]
    assert [failure.key for failure in run.check_failures] == [key]
    assert state.report["cells"][name]["energy_balance"]["passed"] is False
    assert run_failures(qa.Runs(Path("build"), [run])) == [(key, f"tt_025C_1v80 miss: {LEFT_OUT}", False)]


def test_a_chain_through_an_arc_left_out_is_not_timed_and_keyed_to_that_arc(monkeypatch):
    from types import SimpleNamespace
    from dalint import qa
    from dalint.chain import ring_chain
    from dalint.kit import find_kit
    from dalint.liberty.read import read_cell
    cell = read_cell(find_kit().liberty("tt_025C_1v80"), "sky130_fd_sc_hd__fa_1")
    chain = ring_chain(cell)
    row = "arc:sky130_fd_sc_hd__fa_1/tt_025C_1v80/SUM/A/negative_unate  input fall: refinement stopped"
    run = qa.Run("tt_025C_1v80", Path("build"), misses=[row])
    state = qa.RunState(run, [cell.name], Path("build"))
    state.plans = [(SimpleNamespace(cell=cell), chain)]
    state.chain_rows = [([],)]
    state.results = [SimpleNamespace(name=cell.name)]
    monkeypatch.setattr(qa, "time_chains", lambda *args, **kwargs: pytest.fail("a chain through a left-out arc ran"))
    qa.time_written_chains(state)
    assert [(failure.key, failure.gate) for failure in run.check_failures] == [(row.split()[0], False)]

    # the same chain with its arc written is timed
    run.misses.clear()
    run.check_failures.clear()
    monkeypatch.setattr(qa, "time_chains", lambda plans, *args, **kwargs: [])
    qa.time_written_chains(state)
    assert run.check_failures == []
