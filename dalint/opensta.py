"""A chain as OpenSTA sees it: structural Verilog, SPEF for its wires, and the report of sta/chain.tcl."""

from __future__ import annotations

import os
import re
import shutil
import subprocess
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


# the OpenSTA run

def run_chain(library: Path, cell, chain, wire: float, slew: float, folder: Path) -> str:
    """Writes the chain's files into `folder`, runs sta/chain.tcl and returns what OpenSTA printed."""
    if not Path(library).is_file():
        raise StaError(f"{library}: library missing")
    if shutil.which("sta") is None:
        raise StaError("OpenSTA (sta) is not on the path")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    verilog, spef, sdf = folder / "chain.v", folder / "chain.spef", folder / "chain.sdf"
    verilog.write_text(chain_verilog(chain, cell))
    spef.write_text(chain_spef(chain, wire, cell))
    sdf.unlink(missing_ok=True)
    environment = dict(
        os.environ, DALINT_LIBERTY=str(Path(library).resolve()), DALINT_VERILOG=str(verilog),
        DALINT_SPEF=str(spef), DALINT_SDF=str(sdf), DALINT_SDF_DIGITS=str(SDF_DIGITS), DALINT_SLEW=number(slew),
        DALINT_CASE=" ".join(f"{pin}={value}" for pin, value in chain.side.values),
        DALINT_NETS=" ".join(chain.net(stage) for stage in range(1, chain.count + 1)),
        DALINT_ARC=f"{chain.input} {chain.output}",
    )
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", str(TCL)],
                          capture_output=True, text=True, env=environment, cwd=folder)
    text = done.stdout + done.stderr
    if done.returncode != 0:
        text += f"exit {done.returncode}\n"
    (folder / "sta.log").write_text(text)
    return text


# the report

_LINES = {
    "wire": re.compile(r"wire (\S+) (\S+)"),
    "annotation": re.compile(r"unannotated (\d+) partially (\d+)"),
    "sdf": re.compile(r"sdf annotated (\d+) of (\d+)"),
    "entries": re.compile(r"sdf entries (\d+)"),
    "path": re.compile(r"path (spef|sdf) (rise|fall) (rise|fall) (\S+)"),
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


def read_report(text: str | None, chain, wire: float, resolution: float) -> dict:
    """OpenSTA's path delay for each input edge, and what went wrong in the SDF round trip, if anything.

    Anything not exactly as sta/chain.tcl prints it fails. `resolution` is the library's time unit,
    in which the SDF is written."""
    if not text or not text.strip():
        raise StaError("no OpenSTA report")
    wires, paths, annotation, annotated, entries, done = {}, {}, None, None, None, False
    for line in text.splitlines():
        if not line.strip():
            continue
        if done:
            raise StaError(f"OpenSTA printed {line!r} after the report ended")
        for kind, pattern in _LINES.items():
            match = pattern.fullmatch(line)
            if match:
                break
        else:
            raise StaError(f"OpenSTA printed {line!r}")
        if kind == "wire":
            wires[match.group(1)] = _number(match.group(2), line)
        elif kind == "annotation":
            annotation = (int(match.group(1)), int(match.group(2)))
        elif kind == "sdf":
            annotated = (int(match.group(1)), int(match.group(2)))
        elif kind == "entries":
            entries = int(match.group(1))
        elif kind == "path":
            key = (match.group(1), match.group(2), match.group(3))
            if key in paths:
                raise StaError(f"OpenSTA gave two paths for {' '.join(key)}")
            paths[key] = _number(match.group(4), line)
        else:
            done = True
    if not done:
        raise StaError("the OpenSTA report ends early")

    for stage in range(1, chain.count + 1):
        net = chain.net(stage)
        if net not in wires:
            raise StaError(f"no wire capacitance for {net}")
        if abs(wires[net] - wire) > WIRE_MATCH * max(wire, 1e-15):
            raise StaError(f"OpenSTA holds {wires[net]:.4g} F on {net}, the SPEF gives {wire:.4g} F")
    if annotation is None:
        raise StaError("no parasitic annotation count")
    if annotation != (0, 0):
        raise StaError(f"SPEF leaves {annotation[0]} drivers unannotated and {annotation[1]} partially annotated")
    if annotated is None:
        raise StaError("no SDF annotation count")
    if entries is None:
        raise StaError("no count of SDF entries")
    if entries == 0 or entries % chain.count:
        raise StaError(f"the SDF holds {entries} entries from {chain.input} to {chain.output} in "
                       f"{chain.count} instances")

    delays, sdf = {}, {}
    for input_edge in EDGES:
        expected = chain.output_edge(input_edge)
        for stage, found in (("spef", delays), ("sdf", sdf)):
            edges = {edge for (where, start, edge) in paths if where == stage and start == input_edge}
            if expected not in edges:
                raise StaError(f"no {stage} path from a {input_edge} input to a {expected} output")
            if edges - {expected}:
                raise StaError(f"OpenSTA also times a {input_edge} input to a {(edges - {expected}).pop()} "
                               "output, so the side state does not fix the arc's sense")
            found[input_edge] = paths[(stage, input_edge, expected)]

    problems = []
    if annotated[1] == 0 or annotated[0] != annotated[1]:
        problems.append(f"the SDF annotates {annotated[0]} of {annotated[1]} delays")
    changes = [f"{edge} input {delays[edge] * 1e12:.2f} ps, {sdf[edge] * 1e12:.2f} ps after the SDF is read back"
               for edge in EDGES
               # each cell arc on the path is rounded to the SDF's last digit
               if abs(sdf[edge] - delays[edge]) > chain.stages * 10.0 ** -SDF_DIGITS * resolution]
    note = None
    if entries == chain.count:
        problems += changes
    elif changes:
        # OpenSTA's reader applies an unconditioned entry to every arc between its pins, the
        # conditional ones too, so with several entries a pin pair cannot come back as written
        note = (f"{entries // chain.count} entries from {chain.input} to {chain.output} in each instance, "
                f"not judged: {'; '.join(changes)}")
    return dict(delays=delays, sdf=sdf, sdf_problem="; ".join(problems) or None, sdf_note=note)
