import re
import tomllib
from pathlib import Path

import pytest

from conftest import sample_with_left_out
from dalint.cell import DRIVER, bench_ports, check_kit_cell, driver_ports
from dalint.cli import main
from dalint.kit import LIBRARY, find_kit, full_name, parse_corner
from dalint.liberty.header import HeaderError, read_header
from dalint.liberty.parse import LibertyError
from dalint.liberty.read import cell_text, read_cell
from dalint.netlist import NetlistError

TESTS = Path(__file__).resolve().parent
CASES = TESTS / "cases" / "bad_input"
HEADER = TESTS / "fixtures" / "sky130_fd_sc_hd__tt_025C_1v80.header.lib"
TT = parse_corner("tt_025C_1v80")


def cases(name: str):
    with open(CASES / name, "rb") as handle:
        entries = tomllib.load(handle)["case"]
    return [pytest.param(entry, id=entry["name"]) for entry in entries]


def edited(text: str, edits: list[dict]) -> str:
    # Each edit must hit exactly once, so a case cannot pass by missing its target.
    for edit in edits:
        if "drop" in edit:
            text, count = re.subn(rf"^.*{edit['drop']}.*\n", "", text, flags=re.M)
        else:
            text, count = re.subn(edit["pattern"], edit["replace"], text)
        assert count == 1, f"{edit} matched {count} times"
    return text


def judge(case: dict, error_class, check, path: Path) -> None:
    assert case.get("passes", False) != ("says" in case), "a case either passes or says what is wrong"
    if case.get("passes"):
        check()
        return
    with pytest.raises(error_class) as error:
        check()
    message = str(error.value)
    assert str(path) in message
    for words in case["says"]:
        assert words in message


@pytest.fixture(scope="module")
def liberty():
    return find_kit().liberty(TT.name)


def kit_copy(liberty: Path, folder: Path, case: dict) -> Path:
    """The kit's Liberty file with the case's edits applied inside its cell."""
    text = liberty.read_text()
    cell = cell_text(liberty, case["cell"])
    assert text.count(cell) == 1
    path = folder / liberty.name
    path.write_text(text.replace(cell, edited(cell, case.get("edit", []))))
    return path


# one test a case

@pytest.mark.parametrize("case", cases("header.toml"))
def test_header(tmp_path, case):
    assert case["file"] == "kit header"
    path = tmp_path / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    path.write_text(edited(HEADER.read_text(), case.get("edit", [])))
    judge(case, HeaderError, lambda: read_header(path, TT), path)


@pytest.mark.parametrize("case", cases("kit_cell.toml"))
def test_kit_cell(tmp_path, liberty, case):
    assert case["file"] == "kit cell"
    path = kit_copy(liberty, tmp_path, case)
    judge(case, LibertyError, lambda: check_kit_cell(read_cell(path, case["cell"])), path)


@pytest.mark.parametrize("case", cases("netlist.toml"))
def test_netlist(tmp_path, liberty, case):
    path = tmp_path / case["file"]
    path.write_text(edited((CASES / case["file"]).read_text(), case.get("edit", [])))
    if case.get("role") == "driver":
        assert full_name(case["cell"]) == DRIVER
        judge(case, NetlistError, lambda: driver_ports(path), path)
    else:
        cell = read_cell(liberty, case["cell"])
        judge(case, NetlistError, lambda: bench_ports(path, cell), path)


# real extracted netlists

def test_extracted_netlists_pass(clkinv_setup, tmp_path):
    assert set(bench_ports(clkinv_setup.netlist, clkinv_setup.cell)) == {"A", "Y", "VPWR", "VGND", "VPB", "VNB"}
    assert set(driver_ports(clkinv_setup.driver_netlist)) == {"A", "Y", "VPWR", "VGND", "VPB", "VNB"}

    path = tmp_path / clkinv_setup.netlist.name
    path.write_text(edited(clkinv_setup.netlist.read_text(),
                           [{"pattern": r"(\.subckt sky130_fd_sc_hd__clkinv_8 .*) Y\n", "replace": r"\1\n"}]))
    with pytest.raises(NetlistError, match=re.escape(f"{path}: .subckt sky130_fd_sc_hd__clkinv_8")) as error:
        bench_ports(path, clkinv_setup.cell)
    assert "Y missing" in str(error.value)


# the command line stops before any run or write

def first_case(name: str, case_name: str) -> dict:
    return next(param.values[0] for param in cases(name) if param.id == case_name)


@pytest.fixture
def bad_kit(tmp_path, liberty, monkeypatch):
    """A kit folder holding only the tt Liberty file, and an empty build folder."""
    folder = tmp_path / "pdk" / "sky130A" / "libs.ref" / LIBRARY / "lib"
    folder.mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("PDK", "sky130A")
    return folder, tmp_path / "build"


def stopped(capsys, argv: list[str], path: Path) -> str:
    assert main(argv) == 2
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1
    assert str(path) in lines[0]
    return lines[0]


def signoff_arguments(build: Path) -> list[str]:
    return ["--build", str(build), "--limits", str(TESTS.parent / "signoff" / "dalint.limits.toml"),
            "--config", str(TESTS.parent / "signoff" / "dalint.toml"), "--jobs", "1"]


def qa_arguments(build: Path) -> list[str]:
    return ["qa", "clkinv_8", *signoff_arguments(build)]


def test_qa_stops_on_a_bad_header(bad_kit, liberty, capsys):
    folder, build = bad_kit
    path = folder / liberty.name
    case = first_case("header.toml", "VPWR below the corner supply")
    path.write_text(edited(liberty.read_text(), case["edit"]))
    stopped(capsys, qa_arguments(build), path)
    assert not build.exists()


@pytest.mark.parametrize("command", ["qa", "chain"])
def test_stops_on_a_bad_kit_cell(bad_kit, liberty, capsys, command):
    folder, build = bad_kit
    path = kit_copy(liberty, folder, first_case("kit_cell.toml", "one-dimensional cell_rise"))
    if command == "qa":
        argv = qa_arguments(build)
    else:
        argv = ["chain", "clkinv_8", "--input", "A", "--output", "Y", "--library", str(path), *signoff_arguments(build)]
    stopped(capsys, argv, path)
    assert not build.exists()


def test_qa_refuses_a_three_state_cell(bad_kit, liberty, capsys):
    folder, build = bad_kit
    path = folder / liberty.name
    path.symlink_to(liberty)
    line = stopped(capsys, ["qa", "einvp_1", *signoff_arguments(build)], path)
    assert "cell sky130_fd_sc_hd__einvp_1, pin Z: three-state output" in line
    assert not build.exists()


def test_qa_stops_on_a_bad_netlist(bad_kit, liberty, capsys):
    folder, build = bad_kit
    (folder / liberty.name).symlink_to(liberty)
    extracted = build / "extracted"
    extracted.mkdir(parents=True)
    case = first_case("netlist.toml", "output port missing")
    text = edited((CASES / case["file"]).read_text(), case["edit"])
    netlists = [extracted / f"{name}.spice" for name in (full_name("clkinv_8"), DRIVER)]
    for path in netlists:
        path.write_text(text)
    stopped(capsys, qa_arguments(build), netlists[0])
    assert sorted(build.rglob("*")) == sorted([extracted, *netlists])


# the findings report stops on a bad kit cell and leaves no report behind

# the committed sample with xnor3_1, which it leaves out, put back from its left-out model
SAMPLE = sample_with_left_out()


@pytest.mark.parametrize("case", cases("findings.toml"))
def test_findings_report_stops(tmp_path, liberty, capsys, case):
    path = kit_copy(liberty, tmp_path, case)
    if "header_edit" in case:
        text = path.read_text()
        header = text[:text.index("cell (")]
        path.write_text(edited(header, case["header_edit"]) + text[len(header):])
    build = tmp_path / "build"
    folder = build / "reports" / TT.name
    folder.mkdir(parents=True)
    (folder / "findings.csv").write_text("an earlier report\n")
    argv = ["report", "clkinv_8", "xnor3_1", "--build", str(build), "--library", str(SAMPLE), "--shipped", str(path),
            "--limits", str(TESTS.parent / "signoff" / "dalint.limits.toml")]
    assert main(argv) == 2
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1
    assert str(path) in lines[0]
    for words in case["says"]:
        assert words in lines[0]
    assert not any(folder.iterdir())


def test_findings_report_runs_on_the_kit_as_it_is(tmp_path, liberty, capsys):
    build = tmp_path / "build"
    argv = ["report", "clkinv_8", "xnor3_1", "--build", str(build), "--library", str(SAMPLE),
            "--limits", str(TESTS.parent / "signoff" / "dalint.limits.toml")]
    assert main(argv) == 0
    folder = build / "reports" / TT.name
    assert (folder / "findings.csv").is_file() and (folder / "findings.md").is_file()
