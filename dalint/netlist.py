"""Cell netlists: which file to load and the subcircuit's port order."""

from __future__ import annotations

import re
from pathlib import Path


# the rails every testbench drives, by name
RAILS = ("VPWR", "VGND", "VPB", "VNB")


class NetlistError(Exception):
    pass


def subckt_ports(path: Path, cell: str) -> tuple[str, ...]:
    """Port order of `.subckt CELL` in a netlist, with `+` continuation lines joined."""
    text = Path(path).read_text()
    joined = re.sub(r"\n\+", " ", text)
    found = []
    for line in joined.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            found.append(tuple(field for field in fields[2:] if "=" not in field))
    if not found:
        raise NetlistError(f"{path}: no .subckt {cell}")
    if len(found) > 1:
        raise NetlistError(f"{path}: .subckt {cell} defined {len(found)} times")
    return found[0]


def checked_ports(path: Path, cell: str, pins) -> tuple[str, ...]:
    """Port order of `.subckt CELL`, refused unless the ports are exactly `pins`, each once."""
    ports = subckt_ports(path, cell)
    faults = [f"{pin} missing" for pin in pins if pin not in ports]
    faults += [f"{port} extra" for port in dict.fromkeys(ports) if port not in pins]
    faults += [f"{port} given {ports.count(port)} times" for port in dict.fromkeys(ports) if ports.count(port) > 1]
    if faults:
        raise NetlistError(f"{path}: .subckt {cell} does not match the cell's pins ({', '.join(faults)}), "
                           f"expected {' '.join(pins)} in any order")
    return ports


def extracted(build: Path, cell: str) -> Path:
    path = Path(build) / "extracted" / f"{cell}.spice"
    if not path.is_file():
        raise NetlistError(f"{path}: extracted netlist missing (run signoff extract)")
    return path
