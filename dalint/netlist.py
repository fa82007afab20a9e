"""Cell netlists: which file to load and the subcircuit's port order."""

from __future__ import annotations

import re
from pathlib import Path


class NetlistError(Exception):
    pass


def subckt_ports(path: Path, cell: str) -> tuple[str, ...]:
    """Port order of `.subckt CELL` in a netlist, with `+` continuation lines joined."""
    text = Path(path).read_text()
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return tuple(field for field in fields[2:] if "=" not in field)
    raise NetlistError(f"{path}: no .subckt {cell}")


def extracted(build: Path, cell: str) -> Path:
    path = Path(build) / "extracted" / f"{cell}.spice"
    if not path.is_file():
        raise NetlistError(f"{path}: extracted netlist missing (run signoff extract)")
    return path
