"""Our written library, read once after writing and handed to every check."""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from dalint.kit import Corner, full_name
from dalint.liberty.header import Header, HeaderError, header_text, read_header
from dalint.liberty.parse import Group, LibertyError, _parse, read_slice
from dalint.liberty.read import Cell, read_cell

_CELL = re.compile(rb'(?<![A-Za-z0-9_])cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)\s*\{')


# A part that could not be read keeps its reader's error, and the error is raised to the check that asks
# for that part. A check then stops, or books a problem, exactly where it did when it read the file itself.
@dataclass
class WrittenLibrary:
    path: Path
    present: bool
    header_read: Header | Exception
    header_group_read: Group | Exception
    listing: list[str] | Exception
    cells: dict[str, Cell | Exception]

    @property
    def names(self) -> list[str]:
        """Every cell of the file in file order, as its text names them."""
        return list(_value(self.listing))

    @property
    def header(self) -> Header:
        return _value(self.header_read)

    @property
    def header_group(self) -> Group:
        return _value(self.header_group_read)

    def cell(self, name: str) -> Cell:
        name = full_name(name)
        _value(self.listing)
        if name not in self.cells:
            raise LibertyError(f"{self.path}: cell {name} not found")
        return _value(self.cells[name])


def _value(part):
    if isinstance(part, Exception):
        raise part
    return part


def _attempt(read, *args):
    try:
        return read(*args)
    except (HeaderError, LibertyError) as error:
        return error


def _cell_names(path: Path) -> list[str]:
    names = []

    # read_slice maps the file and gives an empty or unreadable file the same error as read_cell
    def every_cell(data):
        names.extend(name.decode() for name in _CELL.findall(data))
        return 0, 0

    read_slice(path, every_cell)
    return names


def _header_group(path: Path) -> Group:
    return _parse(header_text(path), str(path), open_end=True)


def read_written(path, corner: Corner) -> WrittenLibrary:
    path = Path(path)
    listing = _attempt(_cell_names, path)
    names = [] if isinstance(listing, Exception) else listing
    return WrittenLibrary(path=path, present=path.is_file(), header_read=_attempt(read_header, path, corner),
                          header_group_read=_attempt(_header_group, path), listing=listing,
                          cells={name: _attempt(read_cell, path, name) for name in dict.fromkeys(names)})
