"""signoff/pending against the arcs a run left out, and no accuracy gate on the list."""

from __future__ import annotations

import sys
import traceback
from pathlib import Path

from ..kit import KitError, parse_corner

CONFIGURATIONS = ("dalint", "dalint_hot", "dalint_ends", "dalint_plain", "dalint_corners")
ACCURACY_CHECKS = ("arcs", "reference")
GATE_ITEMS = ("/delay/", "/slew/")
OWN_GATES = ("gate", "unseen", "accuracy")

# rows under a configuration's name are read by signoff itself
PENDING_KINDS = ("spec", "check", "arc", "cell", "periodic") + CONFIGURATIONS
MISS_KINDS = ("arc", "cell", "check", "periodic")

# A row for an item of signoff's own checks is never in a misses file, and `dalint corners report` judges it
# against signoff's report.
SIGNOFF_ROWS = "check:signoff-"


class PendingError(Exception):
    pass


def read_lines(path: Path) -> list[str]:
    if not path.is_file():
        raise PendingError(f"{path}: missing")
    try:
        return path.read_text().splitlines()
    except UnicodeDecodeError as error:
        raise PendingError(f"{path}: not UTF-8 text (byte {error.start})") from None
    except OSError as error:
        raise PendingError(f"{path}: unreadable ({error.strerror})") from None


def read_rows(path: Path) -> dict[str, str]:
    return rows_of(path, read_lines(path), PENDING_KINDS)


def rows_of(path: Path, lines: list[str], kinds: tuple[str, ...]) -> dict[str, str]:
    rows = {}
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.startswith("#"):
            continue
        # signoff reads an indented # as a comment, and we would read it as a row
        if line[0].isspace():
            raise PendingError(f"{path}:{number}: indented line (rows and comments start in the first column): "
                               f"{line!r}")
        fields = line.split(None, 1)
        if len(fields) < 2:
            raise PendingError(f"{path}:{number}: row without a reason: {line!r}")
        kind, colon, item = fields[0].partition(":")
        if not colon or not item:
            raise PendingError(f"{path}:{number}: key {fields[0]} is not KIND:ITEM")
        if not known_kind(kind, kinds):
            raise PendingError(f"{path}:{number}: row kind {kind!r} is none of {', '.join(kinds)}")
        if fields[0] in rows:
            raise PendingError(f"{path}:{number}: key {fields[0]} listed twice")
        rows[fields[0]] = fields[1].strip()
    return rows


def known_kind(kind: str, kinds: tuple[str, ...]) -> bool:
    """Kinds are case-sensitive. A configuration may name a variant, as in dalint-base."""
    configuration = kind.split("-")[0]
    return kind in kinds or configuration in kinds and configuration in CONFIGURATIONS


def read_misses(path: Path) -> tuple[str, list[str], dict[str, str]]:
    """The corner, the cells and the rows of a misses file written by dalint qa --misses."""
    lines = read_lines(path)
    header = {}
    for number, line in enumerate(lines, 1):
        for name in ("corner", "cells"):
            if line.startswith(f"# {name}:"):
                if name in header:
                    raise PendingError(f"{path}:{number}: a second '# {name}:' line")
                header[name] = number, line.split(":", 1)[1].split()
    for name in ("corner", "cells"):
        if name not in header:
            raise PendingError(f"{path}: no '# {name}:' line")

    number, words = header["corner"]
    if len(words) != 1:
        raise PendingError(f"{path}:{number}: '# corner:' must name exactly one corner, not {len(words)}")
    corner = words[0]
    try:
        parse_corner(corner)
    except KitError as error:
        raise PendingError(f"{path}:{number}: {error}") from None
    number, cells = header["cells"]
    if not cells:
        raise PendingError(f"{path}:{number}: '# cells:' names no cell")

    rows = rows_of(path, lines, MISS_KINDS)
    for key in rows:
        cell, row_corner = cell_and_corner(key)
        if row_corner != corner:
            raise PendingError(f"{path}: row {key} is not of its corner {corner}")
        if cell not in cells:
            raise PendingError(f"{path}: row {key} is not of a cell on its '# cells:' line")
    return corner, cells, rows


def cell_and_corner(key: str) -> tuple[str, str | None]:
    """The cell and corner an arc:, cell:, periodic: or check:KIND: row names, as in check:leakage:CELL/CORNER."""
    kind, item = key.split(":", 1)
    if kind == "check":
        item = item.split(":", 1)[1] if ":" in item else ""
    fields = item.split("/")
    return fields[0], fields[1] if len(fields) > 1 else None


def listing(key: str, rows: dict[str, str]) -> str | None:
    """The row that lists a miss: its own key, or for a cell: miss the row that names every corner as *."""
    if key in rows:
        return key
    kind, _, item = key.partition(":")
    fields = item.split("/")
    if kind == "cell" and len(fields) >= 2:
        every = f"cell:{'/'.join([fields[0], '*'] + fields[2:])}"
        if every in rows:
            return every
    return None


def accuracy_rows(rows: dict[str, str]) -> list[str]:
    found = []
    for key in rows:
        parts = key.split(":")
        if parts[0] in OWN_GATES:
            found.append(key)
        elif len(parts) >= 2 and parts[0].split("-")[0] in CONFIGURATIONS and parts[1] in ACCURACY_CHECKS:
            item = ":".join(parts[2:])
            if parts[1] == "reference" or not item or "*" in item or any(gate in f"/{item}/" for gate in GATE_ITEMS):
                found.append(key)
    return found


def compare(pending: dict[str, str], misses: dict[str, str], corner: str, cells: list[str]) -> list[str]:
    """Problems: a miss not listed, a listed miss of this run's cells that no longer misses, an
    accuracy gate on the list."""
    problems = []
    for key, reason in misses.items():
        if listing(key, pending) is None:
            problems.append(f"missed but not in signoff/pending: {key}  {reason}")
    listed = {listing(key, pending) for key in misses}
    for key in pending:
        if key.split(":")[0] not in MISS_KINDS or key in listed or key.startswith(SIGNOFF_ROWS):
            continue
        cell, row_corner = cell_and_corner(key)
        if cell in cells and row_corner in (corner, "*"):
            problems.append(f"in signoff/pending but met this run: {key}")
    for key in accuracy_rows(pending):
        problems.append(f"an accuracy check may not stand on the pending list: {key}")
    return problems


def verdict(failures, rows: dict[str, str]) -> tuple[str, list[str]]:
    """PASS with no failure; OPEN when each failure stands in signoff/pending under its key; FAIL when any
    does not, or is the miss of a gate, which the list may never hold.

    `failures` are (key, text, gate) triples; one key may carry several texts."""
    lines = []
    unlisted = gates = 0
    for key, text, gate in failures:
        if gate:
            gates += 1
            lines.append(f"FAIL {text}\n  a gate's miss, which signoff/pending may not list ({key})")
        elif (row := listing(key, rows)) is not None:
            lines.append(f"open {text}\n  listed: {row}  {rows[row]}")
        else:
            unlisted += 1
            lines.append(f"FAIL {text}\n  not in signoff/pending: {key}")
    count = len(failures)
    if not count:
        return "PASS", lines
    if unlisted or gates:
        parts = [f"{number} {what}" for number, what in ((gates, "gate misses"), (unlisted, "not listed")) if number]
        return "FAIL", lines + [f"{count} failures, {', '.join(parts)}"]
    return "OPEN", lines + [f"{count} failures, each listed in signoff/pending"]


def main(argv: list[str]) -> int:
    if len(argv) != 2:
        print("usage: python -m dalint.checks.pending PENDING MISSES", file=sys.stderr)
        return 2
    pending_path, misses_path = map(Path, argv)
    try:
        pending = read_rows(pending_path)
        corner, cells, misses = read_misses(misses_path)
    except PendingError as error:
        print(f"pending check: {error}", file=sys.stderr)
        return 2
    problems = compare(pending, misses, corner, cells)
    for problem in problems:
        print(problem)
    print(f"pending check: {len(misses)} misses of this run, {len(problems)} problems")
    return 1 if problems else 0


def run(argv: list[str]) -> int:
    # a traceback exits 3, apart from a problem found (1) and a garbled file (2), as dalint's own commands do
    try:
        return main(argv)
    except Exception:
        traceback.print_exc()
        print("pending check: internal error (the traceback above is a fault of dalint, not a finding)",
              file=sys.stderr)
        return 3


if __name__ == "__main__":
    sys.exit(run(sys.argv[1:]))
