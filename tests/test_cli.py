import pytest

from dalint.cli import main
from dalint.qa import QaError, read_limits, run_qa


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
