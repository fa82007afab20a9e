"""The kit's model library cut down to the transistors a circuit instantiates.

Loading a whole section of the sky130 library takes ngspice about 10 s, almost all of it in the
other devices of models_fet.spice. The cut-down section keeps the section's parameters, the global
models and the subcircuits of the devices used, copied verbatim, so that every simulated number is
the same; tests/test_models.py compares runs of both."""

from __future__ import annotations

import hashlib
import re
from pathlib import Path

MARK = "* dalint device models"
DEVICE = re.compile(r"\bsky130_fd_pr__\w+")
FETS = "models_fet.spice"
# included whole: the corner's parameters, and the global models with their scale option
WHOLE = re.compile(r"(parameters_\w+|models_global)\.spice")


class ModelError(Exception):
    pass


def devices_of(netlists) -> list[str]:
    found = set()
    for path in netlists:
        found.update(DEVICE.findall(Path(path).read_text()))
    return sorted(found)


def section_lines(library: Path, section: str) -> list[str]:
    lines = Path(library).read_text().splitlines()
    try:
        start = lines.index(f".lib {section}")
        end = lines.index(f".endl {section}", start)
    except ValueError:
        raise ModelError(f"{library}: no section {section}") from None
    return lines[start + 1:end]


def subcircuits(path: Path, names: list[str]) -> dict[str, list[str]]:
    """Each named .subckt block of the file, from its .subckt line to its .ends line."""
    blocks: dict[str, list[str]] = {}
    current = None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[:1] == [".subckt"] and len(words) > 1 and words[1] in names:
            if words[1] in blocks:
                raise ModelError(f"{path}: {words[1]} defined twice")
            current = blocks.setdefault(words[1], [])
        if current is not None:
            current.append(line)
            if words[:1] == [".ends"]:
                current = None
    if current is not None:
        raise ModelError(f"{path}: a subcircuit has no .ends")
    return blocks


def device_library(library: Path, section: str, devices: list[str], folder: Path) -> Path:
    """A model library with one section that holds only `devices`, written into `folder`.

    Where a device is not a subcircuit of models_fet.spice, the kit's library is returned as it is."""
    library = Path(library)
    lines = section_lines(library, section)
    # the kit's folder stays out of the text, so that the cache keys do not follow where the kit lies
    text = [f"{MARK}: section {section} of {library.name}, cut down by dalint/spice/models.py to "
            f"{', '.join(devices)}; do not edit", f".lib {section}"]
    found = False
    for line in lines:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0] == ".param":
            text.append(line)
            continue
        if words[0] != ".include" or len(words) != 2:
            raise ModelError(f"{library}, section {section}: line {line!r} not understood")
        path = library.parent / words[1].strip("\"'")
        if path.name == FETS:
            blocks = subcircuits(path, devices)
            if sorted(blocks) != sorted(devices):
                return library
            for device in devices:
                text += blocks[device]
            found = True
        elif WHOLE.fullmatch(path.name):
            text += [f"* {path.name}"] + path.read_text().splitlines()
    if not found:
        raise ModelError(f"{library}, section {section}: no {FETS}")
    text.append(f".endl {section}")

    content = "\n".join(text) + "\n"
    digest = hashlib.sha256(content.encode()).hexdigest()[:12]
    # sessions run in folders of their own, so the path must not be relative
    target = Path(folder).resolve() / f"sky130_{section}_{digest}.lib.spice"
    if not target.is_file() or target.read_text() != content:
        target.parent.mkdir(parents=True, exist_ok=True)
        partial = target.with_suffix(".partial")
        partial.write_text(content)
        partial.replace(target)
    return target
