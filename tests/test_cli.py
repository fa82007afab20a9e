from dalint.cli import main


def test_unknown_corner_stops_with_a_message(capsys):
    assert main(["qa", "clkinv_8", "--corner", "nokit_025C_1v80"]) == 2
    assert "nokit_025C_1v80" in capsys.readouterr().err


def test_unknown_cell_stops_with_a_message(capsys):
    assert main(["qa", "nokit_1"]) == 2
    assert "nokit_1" in capsys.readouterr().err


def test_check_without_a_record_fails(tmp_path, capsys):
    assert main(["check", "--build", str(tmp_path)]) == 2
    assert "unseen.json" in capsys.readouterr().err
