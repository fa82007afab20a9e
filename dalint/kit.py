"""Paths into the sky130 PDK and the corner names it uses."""

import os
import re
from dataclasses import dataclass
from pathlib import Path


class KitError(Exception):
    pass


CELL_PREFIX = "sky130_fd_sc_hd__"
LIBRARY = "sky130_fd_sc_hd"

_CORNER = re.compile(r"(tt|ss|ff)_(n?)(\d+)C_(\d+)v(\d+)")

# the kit's hd corners besides its ccsnoise files, which `--corner all` names
KIT_CORNERS = (
    "ff_100C_1v65", "ff_100C_1v95", "ff_n40C_1v56", "ff_n40C_1v65", "ff_n40C_1v76", "ff_n40C_1v95",
    "ss_100C_1v40", "ss_100C_1v60", "ss_n40C_1v28", "ss_n40C_1v35", "ss_n40C_1v40", "ss_n40C_1v44",
    "ss_n40C_1v60", "ss_n40C_1v76", "tt_025C_1v80", "tt_100C_1v80",
)


def full_name(short: str) -> str:
    if short.startswith(CELL_PREFIX):
        return short
    return CELL_PREFIX + short


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temperature: float
    voltage: float


def parse_corner(name: str) -> Corner:
    match = _CORNER.fullmatch(name)
    if match is None:
        raise KitError(
            f"corner {name!r} is not a kit corner name "
            "(expected e.g. tt_025C_1v80, ss_n40C_1v28, ff_100C_1v95)"
        )
    process, minus, degrees, volts, millivolts = match.groups()
    temperature = float(degrees)
    if minus:
        temperature = -temperature
    return Corner(
        name=name,
        process=process,
        temperature=temperature,
        voltage=float(f"{volts}.{millivolts}"),
    )


def corner_list(values: list[str]) -> list[str]:
    """Corner names from `--corner` values, each one name, a comma-separated list or `all`."""
    names = [name.strip() for value in values for name in value.split(",")]
    if not names:
        raise KitError("no corner given")
    if "" in names:
        raise KitError(f"an empty corner name in {','.join(values)!r}")
    if "all" in names:
        if len(names) > 1:
            raise KitError("'all' names every corner and takes no other corner beside it")
        return list(KIT_CORNERS)
    for name in names:
        if names.count(name) > 1:
            raise KitError(f"corner {name} is named twice")
    for name in names:
        parse_corner(name)
    return names


@dataclass(frozen=True)
class Kit:
    root: Path

    @property
    def library_folder(self) -> Path:
        return self.root / "libs.ref" / LIBRARY / "lib"

    def liberty(self, corner_name: str) -> Path:
        parse_corner(corner_name)
        path = self.library_folder / f"{LIBRARY}__{corner_name}.lib"
        if not path.is_file():
            raise KitError(f"corner {corner_name}: Liberty file {path} not found")
        return path

    @property
    def models(self) -> Path:
        return self.root / "libs.tech" / "combined" / "sky130.lib.spice"

    @property
    def spice_netlist(self) -> Path:
        return self.root / "libs.ref" / LIBRARY / "spice" / f"{LIBRARY}.spice"

    def corners(self) -> list[str]:
        if not self.library_folder.is_dir():
            raise KitError(f"Liberty folder {self.library_folder} not found")
        names = []
        for path in self.library_folder.glob(f"{LIBRARY}__*.lib"):
            corner = path.name[len(LIBRARY) + 2 : -len(".lib")]
            if not corner.endswith("_ccsnoise"):
                names.append(corner)
        return sorted(names)


def find_kit(pdk_root: str | None = None) -> Kit:
    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    root = Path(pdk_root)
    if not root.is_dir():
        raise KitError(f"PDK_ROOT folder {root} not found")

    # An unset PDK falls back to sky130A only when that kit is really there.
    kit_name = os.environ.get("PDK")
    if kit_name:
        kit = root / kit_name
        if not kit.is_dir():
            raise KitError(f"kit {kit_name} (from PDK) not found under {root}")
    else:
        kit = root / "sky130A"
        if not kit.is_dir():
            raise KitError(f"PDK is not set and {kit} not found")
    return Kit(root=kit)
