"""Transistor rings of one cell, simulated whole, and the ring CSV they fill."""

from __future__ import annotations


def add_arguments(parser) -> None:
    pass


def command(args) -> int:
    raise NotImplementedError("dalint ring simulate is not built yet")
