import json
import math
import re
import statistics
from pathlib import Path

import pytest

from dalint.findings import (BIAS_KINDS, Finding, FindingsError, bias, bias_words, corner_bias, signed_median)
from dalint.kit import find_kit, parse_corner
from dalint.liberty.library import read_written
from dalint.qa import read_limits
from dalint.report import write_report

ROOT = Path(__file__).resolve().parent.parent
SS = parse_corner("ss_n40C_1v28")
SAMPLE = ROOT / "liberty" / SS.name / f"dalint__{SS.name}.lib"
CELL = "sky130_fd_sc_hd__clkinv_8"


# the median

@pytest.mark.parametrize("values, median", [([1.0, -5.0, 3.0], 1.0), ([3.0, -5.0, 1.0], 1.0),
                                            ([-5.0, 3.0, 1.0], 1.0), ([4.0, -2.0, 10.0, 1.0], 2.5),
                                            ([1.0, 10.0, -2.0, 4.0], 2.5), ([-7.5], -7.5), ([2, 3], 2.5)])
def test_median_of_unequal_values_in_any_order(values, median):
    assert signed_median(values) == median


@pytest.mark.parametrize("values", [[], [1.0, None], [1.0, "2.0"], [math.nan, 1.0], [1.0, math.inf], [True, 1.0]])
def test_median_refuses_an_empty_or_garbled_input(values):
    with pytest.raises(FindingsError):
        signed_median(values)


def row(kind, shipped, measured, ours_when=("",)):
    return Finding(cell=CELL, pin="Y", related_pin="A", sense="negative_unate", when="", table=kind, kind=kind,
                   quantity="time", shipped=shipped, measured=measured, ours_when=ours_when)


def test_only_rows_against_the_default_group_count():
    rows = [row("cell_rise", 1.2, 1.0), row("cell_rise", 0.9, 1.0), row("cell_rise", 1.1, 1.0),
            row("cell_rise", 5.0, 1.0, ("A",)), row("cell_rise", None, 1.0), row("cell_fall", 3.0, 1.0),
            row("output internal energy", 9.0, 1.0)]
    found = bias(rows, ("cell_rise",))
    assert found["rows"] == 3 and found["median_pct"] == pytest.approx(10.0)
    assert bias(rows, ("rise_transition",)) == dict(median_pct=None, rows=0)


def test_delay_pools_both_edges_and_slew_both_transitions():
    class Cell:
        rows = [row("cell_rise", 1.1, 1.0), row("cell_fall", 0.7, 1.0), row("cell_fall", 0.8, 1.0),
                row("rise_transition", 1.5, 1.0)]

    pooled = corner_bias([Cell()])
    assert BIAS_KINDS["delay"] == ("cell_rise", "cell_fall")
    assert pooled["delay"]["rows"] == 3 and pooled["delay"]["median_pct"] == pytest.approx(-20.0)
    assert pooled["slew"] == dict(median_pct=pytest.approx(50.0), rows=1)


@pytest.mark.parametrize("median, words", [(15.24, "kit slower than ngspice by 15.2 %"),
                                           (-3.06, "kit faster than ngspice by 3.1 %"),
                                           (0.0, "kit and ngspice equal"), (None, "no row compared")])
def test_words(median, words):
    assert bias_words(median) == words


# one figure from a reader of its own: clkinv_8 cell_rise at ss_n40C_1v28, committed sample against the kit

def braced(text: str, start: int) -> str:
    opening = text.index("{", start)
    depth = 0
    for position in range(opening, len(text)):
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        if depth == 0:
            return text[opening:position + 1]
    raise AssertionError("unbalanced braces")


def numbers(text: str, name: str) -> list[float]:
    found = re.search(rf"\b{name}\s*\(((?:\s*\"[^\"]*\"\s*,?\s*\\?\s*)+)\)", text)
    assert found, name
    return [float(value) for line in re.findall(r'"([^"]*)"', found.group(1)) for value in line.split(",")]


def default_table(path: Path, kind: str) -> tuple[list[float], list[float], list[float]]:
    """index_1, index_2 and the values of the kind in the timing group of Y from A without a when."""
    text = path.read_text()
    cell = braced(text, text.index(f'cell ("{CELL}")'))
    pin = braced(cell, cell.index('pin ("Y")'))
    groups = [braced(pin, found.start()) for found in re.finditer(r"\btiming\s*\(\s*\)", pin)]
    default = [group for group in groups if 'related_pin : "A"' in group and "when" not in group]
    assert len(default) == 1
    table = braced(default[0], re.search(rf"\b{kind}\s*\(", default[0]).start())
    return numbers(table, "index_1"), numbers(table, "index_2"), numbers(table, "values")


def position(value: float, index: list[float]) -> int:
    near = [k for k, other in enumerate(index) if abs(other - value) <= 1e-5 * value]
    assert len(near) == 1, value
    return near[0]


def errors_by_hand(kind: str) -> list[float]:
    kit_1, kit_2, kit = default_table(find_kit().liberty(SS.name), kind)
    our_1, our_2, ours = default_table(SAMPLE, kind)
    assert len(kit) == len(kit_1) * len(kit_2) and len(ours) == len(our_1) * len(our_2)
    errors = []
    for i, slew in enumerate(kit_1):
        for j, load in enumerate(kit_2):
            shipped = kit[i * len(kit_2) + j]
            measured = ours[position(slew, our_1) * len(our_2) + position(load, our_2)]
            errors.append(100 * (shipped - measured) / abs(measured))
    return errors


@pytest.fixture(scope="module")
def sample_report(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bias")
    limits = read_limits(ROOT / "signoff" / "dalint.limits.toml")
    write_report(["clkinv_8"], SS, find_kit().liberty(SS.name), read_written(SAMPLE, SS), folder, limits)
    return json.loads((folder / "bias.json").read_text()), (folder / "findings.md").read_text()


def test_clkinv_8_cell_rise_at_ss_by_hand(sample_report):
    record, text = sample_report
    errors = errors_by_hand("cell_rise")
    assert len(errors) == 49
    median = statistics.median(errors)
    # the committed sample, made with the measured input edge, puts the kit's rise 7.7 % fast at the median
    assert -12 < median < -4
    entry = record["cells"][CELL]["cell_rise"]
    assert entry["rows"] == 49 and entry["median_pct"] == pytest.approx(median, rel=1e-9)
    assert f"| cell_rise | kit faster than ngspice by {-median:.1f} % | 49 |" in text


def test_clkinv_8_delay_at_ss_by_hand(sample_report):
    record, _ = sample_report
    errors = errors_by_hand("cell_rise") + errors_by_hand("cell_fall")
    assert record["delay"]["rows"] == 98
    assert record["delay"]["median_pct"] == pytest.approx(statistics.median(errors), rel=1e-9)
