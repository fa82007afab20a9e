"""The cells of a ring run at one corner, read, extracted and set up as dalint qa does it."""

from __future__ import annotations

from pathlib import Path

from ..cell import Setup
from ..kit import full_name
from ..qa import Run, RunState, extract, prepare, read_kit, read_limits


def kit_state(cells: list[str], corner: str, build: Path, limits: Path) -> RunState:
    """The kit's header and cells at the corner, read as dalint qa reads them."""
    names = list(dict.fromkeys(full_name(cell) for cell in cells))
    state = RunState(Run(corner, build), names, build)
    read_kit(state, read_limits(limits))
    return state


def ring_setups(state: RunState, config: Path) -> dict[str, Setup]:
    """A setup a cell of `state` on its extracted netlist, keyed by full cell name."""
    extract([state], config)
    prepare(state)
    return {setup.cell.name: setup for setup in state.setups}
