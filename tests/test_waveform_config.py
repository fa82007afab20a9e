import shutil
from pathlib import Path

import pytest

from dalint.checks.waveform import TOLERANCE, WaveformError, config_shape, differences, library_shape, main
from dalint.kit import find_kit

ROOT = Path(__file__).resolve().parent.parent
SHAPE = [(0.0, 0.0), (0.8, 0.5), (1.6, 1.0)]


@pytest.mark.parametrize("index", [0, 1, 2])
@pytest.mark.parametrize("sign", [1, -1])
def test_a_time_just_past_the_tolerance_differs(index, sign):
    near = [list(pair) for pair in SHAPE]
    near[index][0] += sign * 0.99 * TOLERANCE
    assert differences([tuple(pair) for pair in near], SHAPE) == []
    near[index][0] += sign * 0.02 * TOLERANCE
    assert len(differences([tuple(pair) for pair in near], SHAPE)) == 1


def test_a_level_or_a_count_that_differs():
    assert differences([(0.0, 0.0), (0.8, 0.51), (1.6, 1.0)], SHAPE)
    assert differences(SHAPE[:2], SHAPE) == ["2 points in the configuration against 3 in the library"]


@pytest.mark.parametrize("text, words", [
    ("[spice]\noptions = 'x'\n", "no \\[models\\] waveform"),
    ("[models]\nwaveform = [[0, 0]]\n", "no \\[models\\] waveform"),
    ("[models]\nwaveform = [[0, 0], [1, 'x']]\n", "not a pair of numbers"),
    ("[models]\nwaveform = [[0, 0], [1]]\n", "not a pair of numbers"),
    ("[models\n", "configuration|Expected|Invalid|line"),
])
def test_garbled_configuration_fails(tmp_path, text, words):
    path = tmp_path / "config.toml"
    path.write_text(text)
    with pytest.raises(WaveformError, match=words):
        config_shape(path)


def test_write_then_check_against_the_kit_ramp(tmp_path, capsys):
    config = tmp_path / "config.toml"
    shutil.copy(ROOT / "signoff" / "dalint.toml", config)
    liberty = find_kit().liberty("tt_025C_1v80")
    ramp = library_shape(liberty, "tt_025C_1v80")
    assert ramp[-1] == pytest.approx((1 / 0.6, 1.0))
    assert main([str(config), str(liberty), "--corner", "tt_025C_1v80", "--write"]) == 0
    assert differences(config_shape(config), ramp) == []
    assert main([str(config), str(liberty), "--corner", "tt_025C_1v80"]) == 0
    config.write_text(config.read_text().replace("[1.66667, 1]", "[1.7, 1]"))
    assert main([str(config), str(liberty), "--corner", "tt_025C_1v80"]) == 1
    assert "another edge" in capsys.readouterr().out
    assert main([str(config), str(tmp_path / "missing.lib"), "--corner", "tt_025C_1v80"]) == 2
