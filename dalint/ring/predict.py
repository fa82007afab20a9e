"""Ring periods, energies and currents predicted from Liberty tables and from transistor rings."""

from __future__ import annotations


def add_arguments(parser) -> None:
    pass


def command(args) -> int:
    raise NotImplementedError("dalint ring predict is not built yet")
