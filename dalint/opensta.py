"""A chain as OpenSTA sees it: structural Verilog, SPEF for its wires, and the report of sta/chain.tcl."""

from __future__ import annotations

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .spice.bench import number

TCL = Path(__file__).resolve().parent.parent / "sta" / "chain.tcl"
DESIGN = "chain"
OUTPUT = "chain_out"
SDF_DIGITS = 6
WIRE_MATCH = 1e-6
EDGES = ("rise", "fall")


class StaError(Exception):
    pass


# netlist and parasitics

def instance_name(chain, stage: int) -> str:
    return f"stage{stage}" if stage <= chain.stages else "tail"


def side_ports(chain) -> list[str]:
    return [pin for pin, _ in chain.side.values]


def chain_verilog(chain, cell) -> str:
    start, end = chain.net(0), OUTPUT
    nets = [chain.net(stage) for stage in range(1, chain.count + 1)]
    nets += [open_net(stage, pin) for stage in range(1, chain.count + 1) for pin in other_outputs(chain, cell)]
    lines = [f"module {DESIGN} ({', '.join([start, *side_ports(chain), end])});",
             f"  input {', '.join([start, *side_ports(chain)])};",
             f"  output {end};",
             f"  wire {', '.join(nets)};"]
    for stage in range(1, chain.count + 1):
        connections = []
        for pin in cell.inputs + cell.outputs:
            if pin == chain.input:
                net = chain.net(stage - 1)
            elif pin == chain.output:
                net = chain.net(stage)
            elif pin in cell.inputs:
                net = pin
            else:
                net = open_net(stage, pin)
            connections.append(f".{pin}({net})")
        lines.append(f"  {chain.cell} {instance_name(chain, stage)} ({', '.join(connections)});")
    lines.append(f"  assign {end} = {chain.last};")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def other_outputs(chain, cell) -> list[str]:
    return [pin for pin in cell.outputs if pin != chain.output]


def open_net(stage: int, pin: str) -> str:
    """An output the chain does not use; it drives a net of its own, as in the ngspice bench."""
    return f"open{stage}_{pin}"


def _net(name: str, driver: str, loads: list[str], cap_ff: float) -> list[str]:
    """A lumped net: the whole capacitance on the driver, joined to each load by 0 ohm.

    OpenSTA ignores a capacitor on a pin node that no resistor joins to the rest of the net,
    so every load gets its own resistor even though it carries no resistance."""
    lines = [f"*D_NET {name} {number(cap_ff)}", "*CONN", driver, *loads, "*CAP",
             f"1 {driver.split()[1]} {number(cap_ff)}"]
    if loads:
        lines.append("*RES")
        lines += [f"{k} {driver.split()[1]} {load.split()[1]} 0" for k, load in enumerate(loads, 1)]
    return lines + ["*END", ""]


def chain_spef(chain, wire: float, cell) -> str:
    lines = ['*SPEF "IEEE 1481-1998"', f'*DESIGN "{DESIGN}"', '*DATE "none"', '*VENDOR "dalint"',
             '*PROGRAM "dalint"', '*VERSION "1"', '*DESIGN_FLOW "PIN_CAP NONE"', "*DIVIDER /",
             "*DELIMITER :", "*BUS_DELIMITER [ ]", "*T_UNIT 1 NS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM",
             "*L_UNIT 1 HENRY", "", "*PORTS", f"{chain.net(0)} I"]
    lines += [f"{pin} I" for pin in side_ports(chain)]
    lines += [f"{OUTPUT} O", ""]

    # the chain input and the side inputs are driven by ideal ports and carry no wire
    lines += _net(chain.net(0), f"*P {chain.net(0)} I", [f"*I stage1:{chain.input} I"], 0.0)
    for pin in side_ports(chain):
        loads = [f"*I {instance_name(chain, stage)}:{pin} I" for stage in range(1, chain.count + 1)]
        lines += _net(pin, f"*P {pin} I", loads, 0.0)

    for stage in range(1, chain.count + 1):
        loads = []
        if stage < chain.count:
            loads.append(f"*I {instance_name(chain, stage + 1)}:{chain.input} I")
        if stage == chain.stages:
            loads.append(f"*P {OUTPUT} O")
        driver = f"*I {instance_name(chain, stage)}:{chain.output} O"
        lines += _net(chain.net(stage), driver, loads, wire / 1e-15)
        for pin in other_outputs(chain, cell):
            lines += _net(open_net(stage, pin), f"*I {instance_name(chain, stage)}:{pin} O", [], 0.0)
    return "\n".join(lines)


# the OpenSTA runs

TCL_SDF = TCL.with_name("chain_sdf.tcl")
ARCS = ("own", "default")


@dataclass
class Report:
    """What OpenSTA printed before and after the SDF round trip, and the SDF it read back."""
    before: str
    after: str | None = None
    sdf: str | None = None


def _sta(script: Path, environment: dict, folder: Path, log: str) -> str:
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                          capture_output=True, text=True, env=environment, cwd=folder)
    text = done.stdout + done.stderr
    if done.returncode != 0:
        text += f"exit {done.returncode}\n"
    (folder / log).write_text(text)
    return text


def _environment(library: Path, chain, slew: float, folder: Path, sdf: Path) -> dict:
    return dict(
        os.environ, DALINT_LIBERTY=str(Path(library).resolve()), DALINT_VERILOG=str(folder / "chain.v"),
        DALINT_SPEF=str(folder / "chain.spef"), DALINT_SDF=str(Path(sdf).resolve()),
        DALINT_SDF_DIGITS=str(SDF_DIGITS), DALINT_SLEW=number(slew),
        DALINT_CASE=" ".join(f"{pin}={value}" for pin, value in chain.side.values),
        DALINT_NETS=" ".join(chain.net(stage) for stage in range(1, chain.count + 1)),
    )


def run_chain(library: Path, cell, chain, wire: float, slew: float, folder: Path) -> Report:
    """Writes the chain's files into `folder`, times it, writes its SDF and times it again from that."""
    if not Path(library).is_file():
        raise StaError(f"{library}: library missing")
    if shutil.which("sta") is None:
        raise StaError("OpenSTA (sta) is not on the path")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "chain.v").write_text(chain_verilog(chain, cell))
    (folder / "chain.spef").write_text(chain_spef(chain, wire, cell))
    written, sdf = folder / "written.sdf", folder / "chain.sdf"
    for path in (written, sdf):
        path.unlink(missing_ok=True)

    report = Report(_sta(TCL, _environment(library, chain, slew, folder, written), folder, "sta.log"))
    if not written.is_file():
        return report
    sdf.write_text(condelse(written.read_text()))
    report.after = read_back(library, chain, slew, folder, sdf)
    report.sdf = sdf.read_text()
    return report


def read_back(library: Path, chain, slew: float, folder: Path, sdf: Path) -> str:
    """OpenSTA's report of the chain in `folder` timed from `sdf`."""
    return _sta(TCL_SDF, _environment(library, chain, slew, Path(folder).resolve(), sdf), Path(folder).resolve(),
                "sta_sdf.log")


# SDF entries

_IOPATH = re.compile(r"(\s*)\(IOPATH (\S+) (\S+) (.*)")


def _cells(text: str) -> list[list[str]]:
    blocks = [[]]
    for line in text.split("\n"):
        if line.strip() == "(CELL":
            blocks.append([])
        blocks[-1].append(line)
    return blocks


def _entries(block: list[str]) -> list[tuple[int, str, str, str]]:
    """(line, from, to, kind) of every IOPATH, kind being cond, condelse or bare."""
    found = []
    for k, line in enumerate(block):
        stripped = line.strip()
        if stripped.startswith("(CONDELSE (IOPATH "):
            words = stripped.split()
            found.append((k, words[2], words[3], "condelse"))
            continue
        match = _IOPATH.fullmatch(line)
        if match:
            before = block[k - 1].strip() if k else ""
            kind = "cond" if before.startswith("(COND ") else "bare"
            found.append((k, match.group(2), match.group(3), kind))
    return found


def condelse(text: str) -> str:
    """The SDF with each bare IOPATH of a pin pair that also has COND entries written as CONDELSE.

    OpenSTA's reader applies an entry without a condition to every arc between its pins, the
    conditional ones too, so a bare entry after the COND entries overwrites them."""
    lines = []
    for block in _cells(text):
        entries = _entries(block)
        conditional = {(start, end) for _, start, end, kind in entries if kind == "cond"}
        for k, start, end, kind in entries:
            if kind == "bare" and (start, end) in conditional:
                match = _IOPATH.fullmatch(block[k])
                block[k] = f"{match.group(1)}(CONDELSE (IOPATH {start} {end} {match.group(4)})"
        lines += block
    return "\n".join(lines)


def entry_counts(text: str, start: str, end: str) -> dict[str, dict[str, int]]:
    """Per instance of the SDF, how many IOPATH entries from `start` to `end` of each kind it holds."""
    counts = {}
    for block in _cells(text)[1:]:
        names = [line.strip()[len("(INSTANCE"):-1].strip() for line in block
                 if line.strip().startswith("(INSTANCE") and line.strip().endswith(")")]
        if len(names) != 1:
            raise StaError(f"an SDF cell with {len(names)} INSTANCE lines")
        kinds = counts.setdefault(names[0], {"cond": 0, "condelse": 0, "bare": 0})
        for _, first, last, kind in _entries(block):
            if (first, last) == (start, end):
                kinds[kind] += 1
    return counts


# the report

_BEFORE = {
    "wire": re.compile(r"wire (\S+) (\S+)"),
    "annotation": re.compile(r"unannotated (\d+) partially (\d+)"),
    "path": re.compile(r"path (own|default) (spef) (rise|fall) (rise|fall) (\S+)"),
    "done": re.compile(r"done"),
}
_AFTER = {
    "sdf": re.compile(r"sdf annotated (\d+) of (\d+)"),
    "path": re.compile(r"path (own|default) (sdf) (rise|fall) (rise|fall) (\S+)"),
    "done": re.compile(r"done"),
}


def _number(text: str, line: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise StaError(f"not a number in {line!r}") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise StaError(f"not a finite number in {line!r}")
    return value


def _lines(text: str | None, patterns: dict, what: str) -> list[tuple[str, re.Match]]:
    if not text or not text.strip():
        raise StaError(f"no OpenSTA report {what}")
    found, done = [], False
    for line in text.splitlines():
        if not line.strip():
            continue
        if done:
            raise StaError(f"OpenSTA printed {line!r} after the report {what} ended")
        for kind, pattern in patterns.items():
            match = pattern.fullmatch(line)
            if match:
                break
        else:
            raise StaError(f"OpenSTA printed {line!r} {what}")
        if kind == "done":
            done = True
        else:
            found.append((kind, match))
    if not done:
        raise StaError(f"the OpenSTA report {what} ends early")
    return found


def _paths(found, chain, what: str) -> dict[tuple[str, str], float]:
    """Path delay by (arcs, input edge); the side state must fix the output edge."""
    paths = {}
    for kind, match in found:
        if kind != "path":
            continue
        key = (match.group(1), match.group(3), match.group(4))
        if key in paths:
            raise StaError(f"OpenSTA gave two paths for {' '.join(key)} {what}")
        paths[key] = _number(match.group(5), match.group(0))
    delays = {}
    for arcs in ARCS:
        for input_edge in EDGES:
            expected = chain.output_edge(input_edge)
            edges = {edge for (kind, start, edge) in paths if kind == arcs and start == input_edge}
            if expected not in edges:
                raise StaError(f"no path {what} from a {input_edge} input to a {expected} output "
                               f"with the {arcs} arcs")
            if edges - {expected}:
                raise StaError(f"OpenSTA also times a {input_edge} input to a {(edges - {expected}).pop()} "
                               f"output {what}, so the side state does not fix the arc's sense")
            delays[(arcs, input_edge)] = paths[(arcs, input_edge, expected)]
    return delays


def read_report(report: Report | None, chain, wire: float, resolution: float) -> dict:
    """OpenSTA's path delay for each input edge, and what went wrong in the SDF round trip, if anything.

    Anything not exactly as sta/chain.tcl and sta/chain_sdf.tcl print it fails. `resolution` is the
    library's time unit, in which the SDF is written."""
    if report is None:
        raise StaError("no OpenSTA report")
    found = _lines(report.before, _BEFORE, "before the SDF")
    wires = {match.group(1): _number(match.group(2), match.group(0)) for kind, match in found if kind == "wire"}
    for stage in range(1, chain.count + 1):
        net = chain.net(stage)
        if net not in wires:
            raise StaError(f"no wire capacitance for {net}")
        if abs(wires[net] - wire) > WIRE_MATCH * max(wire, 1e-15):
            raise StaError(f"OpenSTA holds {wires[net]:.4g} F on {net}, the SPEF gives {wire:.4g} F")
    annotation = [(int(match.group(1)), int(match.group(2))) for kind, match in found if kind == "annotation"]
    if len(annotation) != 1:
        raise StaError("no parasitic annotation count")
    if annotation[0] != (0, 0):
        raise StaError(f"SPEF leaves {annotation[0][0]} drivers unannotated and {annotation[0][1]} partially "
                       "annotated")
    before = _paths(found, chain, "before the SDF")

    found = _lines(report.after, _AFTER, "after the SDF")
    annotated = [(int(match.group(1)), int(match.group(2))) for kind, match in found if kind == "sdf"]
    if len(annotated) != 1:
        raise StaError("no SDF annotation count")
    after = _paths(found, chain, "after the SDF")
    if report.sdf is None:
        raise StaError("no SDF read back")
    counts = entry_counts(report.sdf, chain.input, chain.output)

    problems = []
    annotated = annotated[0]
    if annotated[1] == 0 or annotated[0] != annotated[1]:
        problems.append(f"the SDF annotates {annotated[0]} of {annotated[1]} delays")
    for stage in range(1, chain.count + 1):
        name = instance_name(chain, stage)
        kinds = counts.get(name, {})
        if not sum(kinds.values()):
            problems.append(f"{name} has no SDF entry from {chain.input} to {chain.output}")
        elif kinds["bare"] and (kinds["cond"] or kinds["condelse"]):
            problems.append(f"{name} has {kinds['bare']} entries from {chain.input} to {chain.output} "
                            "without a condition beside its COND entries")
    # Each cell arc on the path is rounded to the SDF's last digit. Both paths read back are compared with
    # the path timed with the default arcs on, as the SDF is written. Those arcs change the slews that
    # OpenSTA passes from stage to stage, so the path with them off can differ by more than the rounding.
    allowed = chain.stages * 10.0 ** -SDF_DIGITS * resolution
    for arcs in ARCS:
        for edge in EDGES:
            was, now = before[("default", edge)], after[(arcs, edge)]
            if not now > 0 or abs(now - was) > allowed:
                problems.append(f"{edge} input with the {arcs} arcs {now * 1e12:.2f} ps after the SDF is read "
                                f"back, {was * 1e12:.2f} ps as written")
    return dict(delays={edge: before[("own", edge)] for edge in EDGES},
                default={edge: before[("default", edge)] for edge in EDGES},
                sdf={edge: after[("own", edge)] for edge in EDGES},
                sdf_default={edge: after[("default", edge)] for edge in EDGES},
                sdf_problem="; ".join(problems) or None)
