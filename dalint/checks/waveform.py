"""The driver waveform that signoff drives its runs with, against the one in our written library."""

from __future__ import annotations

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

from ..kit import parse_corner
from ..liberty.header import HeaderError, read_header

# signoff's configuration holds the times to six digits
TOLERANCE = 1e-5
BLOCK = re.compile(r"(?ms)^# the driver waveform of .*?^waveform = \[.*?\]\]\n")


class WaveformError(Exception):
    pass


def library_shape(path: Path, corner: str) -> list[tuple[float, float]]:
    """Time from the edge's start in slews, and share of the swing, of the library's driver waveform."""
    try:
        waveform = read_header(path, parse_corner(corner)).driver_waveform
    except (OSError, HeaderError) as error:
        raise WaveformError(f"{path}: {error}") from None
    row = waveform.times[0] / waveform.slews[0]
    return [(float(time), float(level)) for time, level in zip(row, waveform.levels)]


def config_shape(path: Path) -> list[tuple[float, float]]:
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise WaveformError(f"{path}: {error}") from None
    pairs = data.get("models", {}).get("waveform")
    if not isinstance(pairs, list) or len(pairs) < 2:
        raise WaveformError(f"{path}: no [models] waveform")
    shape = []
    for pair in pairs:
        if (not isinstance(pair, list) or len(pair) != 2
                or not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
                           for value in pair)):
            raise WaveformError(f"{path}: [models] waveform entry {pair!r} is not a pair of numbers")
        shape.append((float(pair[0]), float(pair[1])))
    return shape


def differences(config: list[tuple[float, float]], library: list[tuple[float, float]]) -> list[str]:
    if len(config) != len(library):
        return [f"{len(config)} points in the configuration against {len(library)} in the library"]
    found = []
    for (time, level), (own_time, own_level) in zip(config, library):
        if abs(level - own_level) > TOLERANCE or abs(time - own_time) > TOLERANCE:
            found.append(f"({time:g}, {level:g}) against ({own_time:.6g}, {own_level:.6g})")
    return found


def block(corner: str, shape: list[tuple[float, float]]) -> str:
    pairs = ", ".join(f"[{time:.6g}, {level:.6g}]" for time, level in shape)
    return (f"# the driver waveform of our {corner} library, time in slews from the start of the edge, written by\n"
            f"# python3 -m dalint.checks.waveform --write; dalint's edge and tail benches measure it\n"
            f"[models]\nwaveform = [{pairs}]\n")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m dalint.checks.waveform",
                                     description="signoff's [models] waveform against our library's driver waveform")
    parser.add_argument("config", type=Path)
    parser.add_argument("library", type=Path)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--write", action="store_true", help="write the library's shape into the configuration")
    args = parser.parse_args(argv)
    try:
        library = library_shape(args.library, args.corner)
        if args.write:
            text = args.config.read_text()
            new = block(args.corner, library)
            text = BLOCK.sub(lambda _: new, text, count=1) if BLOCK.search(text) else text.replace(
                "[spice]\n", new + "\n[spice]\n", 1)
            args.config.write_text(text)
        found = differences(config_shape(args.config), library)
    except (OSError, WaveformError) as error:
        print(f"waveform check: {error}", file=sys.stderr)
        return 2
    if found:
        print(f"waveform check fails: {args.config} drives signoff with another edge than {args.library}: "
              + "; ".join(found[:5]) + (f" and {len(found) - 5} more" if len(found) > 5 else ""))
        return 1
    print(f"waveform check: {args.config} drives signoff with the driver waveform of {args.library}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
