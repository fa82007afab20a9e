"""Library header of a Liberty corner: units, thresholds, conditions, driver waveform."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dalint.kit import Corner
from dalint.liberty.parse import Group, LibertyError, _parse, finite, number_list, read_slice


class HeaderError(Exception):
    pass


@dataclass(frozen=True)
class DriverWaveform:
    slews: np.ndarray
    levels: np.ndarray
    times: np.ndarray
    name: str

    def edge(self, slew_s: float) -> tuple[np.ndarray, np.ndarray]:
        if not np.isfinite(slew_s) or slew_s <= 0:
            raise ValueError(f"driver waveform {self.name}: slew {slew_s!r} s is not positive")

        # Inside the index we blend the two rows around the slew, and outside
        # it the nearest two rows are extended along their own line.
        upper = int(np.searchsorted(self.slews, slew_s))
        upper = min(max(upper, 1), len(self.slews) - 1)
        lower = upper - 1
        weight = (slew_s - self.slews[lower]) / (self.slews[upper] - self.slews[lower])
        times = self.times[lower] + weight * (self.times[upper] - self.times[lower])
        return times, self.levels.copy()

    def rail_time(self, slew_s: float) -> float:
        times, levels = self.edge(slew_s)
        return float(np.interp(1.0, levels, times) - np.interp(0.0, levels, times))

    def shape(self) -> tuple[float, ...]:
        """Level against time from rail to rail, both in shares of the whole, as flat pairs for a PWL.

        A bench scales one shape to each slew, so every row must hold the same shape."""
        rows = (self.times - self.times[:, :1]) / (self.times[:, -1:] - self.times[:, :1])
        if not np.allclose(rows, rows[0], rtol=0, atol=1e-6):
            raise ValueError(f"driver waveform {self.name}: its shape changes with the slew, which no bench drives")
        return tuple(float(value) for pair in zip(rows[0], self.levels) for value in pair)

    def points(self, slew_s: float, start: float, begin: float, end: float) -> list[tuple[float, float]]:
        """Time and voltage of one edge from `begin` to `end` that leaves its first rail at `start`."""
        times, levels = self.edge(slew_s)
        return [(start + time - times[0], begin + (end - begin) * level) for time, level in zip(times, levels)]


@dataclass(frozen=True)
class Header:
    library: str
    source: str
    time_unit: float
    capacitance_unit: float
    leakage_unit: float
    voltage_unit: float
    current_unit: float
    input_threshold_rise: float
    input_threshold_fall: float
    output_threshold_rise: float
    output_threshold_fall: float
    slew_lower_rise: float
    slew_lower_fall: float
    slew_upper_rise: float
    slew_upper_fall: float
    slew_derate: float
    nom_voltage: float
    nom_temperature: float
    nom_process: float
    operating_conditions: str
    voltage: float
    temperature: float
    process: float
    default_operating_conditions: str
    voltage_map: tuple[tuple[str, float], ...]
    driver_waveform: DriverWaveform


# Raw header text

_FIRST_CELL = re.compile(rb"(?<![A-Za-z0-9_])cell\s*\(")


def header_text(path) -> str:
    def before_first_cell(data):
        match = _FIRST_CELL.search(data)
        return 0, match.start() if match else len(data)

    return read_slice(path, before_first_cell, HeaderError)[0]


# Units

_PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "": 1.0}
_UNIT = re.compile(r"\s*(\d+(?:\.\d*)?)?\s*([fpnumk]?)([A-Za-z]+)\s*")


def _unit(text: str, base: str, path, attribute: str) -> float:
    match = _UNIT.fullmatch(text)
    if match is None or match.group(3) != base or match.group(1) is None or float(match.group(1)) <= 0:
        raise HeaderError(f"{path}: {attribute} garbled: unknown unit {text!r} (expected a multiple of {base})")
    if float(match.group(1)) not in (1.0, 10.0, 100.0):
        raise HeaderError(f"{path}: {attribute} garbled: {text!r} is not 1, 10 or 100 of a unit")
    return float(match.group(1)) * _PREFIXES[match.group(2)]


_CAPACITANCE_UNITS = {"ff": 1e-15, "pf": 1e-12}


def _capacitance_unit(library: Group, path) -> float:
    attribute = "capacitive_load_unit"
    args = _single(library, attribute, path)
    if args is None:
        raise HeaderError(f"{path}: {attribute} missing")
    if len(args) != 2:
        raise HeaderError(f"{path}: {attribute} garbled: {args!r}")
    scale = _value(args[0], path, attribute)
    if scale <= 0:
        raise HeaderError(f"{path}: {attribute} garbled: {args[0]!r}")
    unit = args[1].strip().lower()
    if unit not in _CAPACITANCE_UNITS:
        raise HeaderError(f"{path}: {attribute} garbled: unit {args[1]!r} is neither ff nor pf")
    return scale * _CAPACITANCE_UNITS[unit]


# Attributes

def _single(group: Group, name: str, path, label: str | None = None) -> list[str] | None:
    found = group.all_complex(name)
    if len(found) > 1:
        raise HeaderError(f"{path}: {label or name} given {len(found)} times, expected one")
    return found[0] if found else None


def _text(group: Group, name: str, path, label: str | None = None) -> str:
    label = label or name
    if name not in group.attrs:
        raise HeaderError(f"{path}: {label} missing")
    return group.attrs[name]


def _number(group: Group, name: str, path, label: str | None = None) -> float:
    label = label or name
    return _value(_text(group, name, path, label), path, label)


def _value(text: str, path, label: str) -> float:
    value = finite(text)
    if value is None:
        raise HeaderError(f"{path}: {label} garbled: {text!r} is not a number")
    return value


def _fraction(library: Group, name: str, path) -> float:
    percent = _number(library, name, path)
    if not 0.0 <= percent <= 100.0:
        raise HeaderError(f"{path}: {name} garbled: {percent} is outside 0 to 100 percent")
    return percent / 100.0


def _voltage_map(library: Group, voltage_unit: float, supply: float, label: str, path
                 ) -> tuple[tuple[str, float], ...]:
    entries = library.all_complex("voltage_map")
    if not entries:
        raise HeaderError(f"{path}: voltage_map missing")
    result = {}
    for args in entries:
        if len(args) != 2:
            raise HeaderError(f"{path}: voltage_map garbled: {args!r}")
        if args[0] in result:
            raise HeaderError(f"{path}: voltage_map given twice for {args[0]}")
        result[args[0]] = _value(args[1], path, "voltage_map") * voltage_unit

    # The testbench drives these four rails, so they must agree with the supply.
    for rail, expected, source in (("VPWR", supply, label), ("VPB", supply, label),
                                   ("VGND", 0.0, "ground"), ("VNB", 0.0, "ground")):
        if rail not in result:
            raise HeaderError(f"{path}: voltage_map for {rail} missing")
        if abs(result[rail] - expected) > 1e-6:
            raise HeaderError(
                f"{path}: voltage_map gives {rail} {result[rail]:g} V, but {source} is {expected:g} V"
            )
    return tuple(result.items())


def _driver_waveform(library: Group, time_unit: float, path) -> DriverWaveform:
    attribute = "normalized_driver_waveform"
    groups = library.children(attribute)
    if not groups:
        raise HeaderError(f"{path}: {attribute} missing")
    if len(groups) > 1:
        raise HeaderError(f"{path}: {attribute} given {len(groups)} times, expected one")
    group = groups[0]
    name = _text(group, "driver_waveform_name", path, f"{attribute} driver_waveform_name")

    def numbers(part: str) -> list[np.ndarray]:
        args = _single(group, part, path, f"{attribute} {part}")
        if args is None:
            raise HeaderError(f"{path}: {attribute} {part} missing")
        try:
            return [number_list(text) for text in args]
        except LibertyError as error:
            raise HeaderError(f"{path}: {attribute} {part} garbled: {error}") from None

    slews = numbers("index_1")
    levels = numbers("index_2")
    rows = numbers("values")
    if len(slews) != 1 or len(levels) != 1:
        raise HeaderError(f"{path}: {attribute} index_1 and index_2 must be one list each")
    slews, levels = slews[0], levels[0]
    if len(slews) < 2 or np.any(np.diff(slews) <= 0) or slews[0] <= 0:
        raise HeaderError(f"{path}: {attribute} index_1 garbled: needs two or more rising positive slews")
    if len(levels) < 2 or np.any(np.diff(levels) <= 0) or levels[0] != 0.0 or levels[-1] != 1.0:
        raise HeaderError(f"{path}: {attribute} index_2 garbled: levels must rise from 0 to 1")
    if len(rows) != len(slews) or any(len(row) != len(levels) for row in rows):
        raise HeaderError(
            f"{path}: {attribute} values garbled: expected {len(slews)} rows of {len(levels)}"
        )
    times = np.vstack(rows)
    if np.any(np.diff(times, axis=1) < 0):
        raise HeaderError(f"{path}: {attribute} values garbled: time falls within a row")

    arrays = [slews * time_unit, levels, times * time_unit]
    for array in arrays:
        array.setflags(write=False)
    return DriverWaveform(slews=arrays[0], levels=arrays[1], times=arrays[2], name=name)


# Header

def read_header(path, corner: Corner) -> Header:
    path = Path(path)
    try:
        library = _parse(header_text(path), str(path), open_end=True)
    except LibertyError as error:
        raise HeaderError(str(error)) from error
    if library.kind != "library" or len(library.args) != 1:
        raise HeaderError(f"{path}: library group missing before the first cell")
    name = library.args[0]

    # Units
    time_unit = _unit(_text(library, "time_unit", path), "s", path, "time_unit")
    capacitance_unit = _capacitance_unit(library, path)
    leakage_unit = _unit(_text(library, "leakage_power_unit", path), "W", path, "leakage_power_unit")
    voltage_unit = _unit(_text(library, "voltage_unit", path), "V", path, "voltage_unit")
    current_unit = _unit(_text(library, "current_unit", path), "A", path, "current_unit")

    # Thresholds and derate
    fractions = {
        field: _fraction(library, attribute, path)
        for field, attribute in (
            ("input_threshold_rise", "input_threshold_pct_rise"),
            ("input_threshold_fall", "input_threshold_pct_fall"),
            ("output_threshold_rise", "output_threshold_pct_rise"),
            ("output_threshold_fall", "output_threshold_pct_fall"),
            ("slew_lower_rise", "slew_lower_threshold_pct_rise"),
            ("slew_lower_fall", "slew_lower_threshold_pct_fall"),
            ("slew_upper_rise", "slew_upper_threshold_pct_rise"),
            ("slew_upper_fall", "slew_upper_threshold_pct_fall"),
        )
    }
    for edge in ("rise", "fall"):
        lower, upper = fractions[f"slew_lower_{edge}"], fractions[f"slew_upper_{edge}"]
        if lower >= upper:
            raise HeaderError(
                f"{path}: slew_lower_threshold_pct_{edge} {100 * lower:g} is not below "
                f"slew_upper_threshold_pct_{edge} {100 * upper:g}"
            )
        for kind in ("input", "output"):
            value = fractions[f"{kind}_threshold_{edge}"]
            if not lower < value < upper:
                raise HeaderError(
                    f"{path}: {kind}_threshold_pct_{edge} {100 * value:g} is not between the {edge} "
                    f"slew thresholds {100 * lower:g} and {100 * upper:g}"
                )
    slew_derate = _number(library, "slew_derate_from_library", path)
    if not 0 < slew_derate <= 1:
        raise HeaderError(f"{path}: slew_derate_from_library garbled: {slew_derate:g} is outside (0, 1]")

    # Operating conditions
    nom_voltage = _number(library, "nom_voltage", path) * voltage_unit
    nom_temperature = _number(library, "nom_temperature", path)
    nom_process = _number(library, "nom_process", path)
    default_conditions = _text(library, "default_operating_conditions", path)
    conditions_groups = library.children("operating_conditions")
    if not conditions_groups:
        raise HeaderError(f"{path}: operating_conditions missing")
    names = [group.args[0] if group.args else "" for group in conditions_groups]
    for conditions_name in names:
        if names.count(conditions_name) > 1:
            raise HeaderError(
                f"{path}: operating_conditions ({conditions_name}) given {names.count(conditions_name)} times, "
                "expected one"
            )
    conditions = library.child("operating_conditions", default_conditions)
    if conditions is None:
        raise HeaderError(
            f"{path}: default_operating_conditions names {default_conditions!r}, "
            "but no operating_conditions group of that name exists"
        )
    label = f"operating_conditions ({default_conditions})"
    voltage = _number(conditions, "voltage", path, f"{label} voltage") * voltage_unit
    temperature = _number(conditions, "temperature", path, f"{label} temperature")
    process = _number(conditions, "process", path, f"{label} process")

    # Agreement with the corner name
    if name.split("__")[-1] != corner.name:
        raise HeaderError(f"{path}: library is {name!r}, but corner {corner.name} was asked for")
    for attribute, value, expected, tolerance in (
        (f"{label} voltage", voltage, corner.voltage, 1e-6),
        (f"{label} temperature", temperature, corner.temperature, 1e-3),
        ("nom_voltage", nom_voltage, corner.voltage, 1e-6),
        ("nom_temperature", nom_temperature, corner.temperature, 1e-3),
    ):
        if abs(value - expected) > tolerance:
            raise HeaderError(
                f"{path}: {attribute} is {value:g}, but corner {corner.name} says {expected:g}"
            )

    return Header(
        library=name,
        source=str(path),
        time_unit=time_unit,
        capacitance_unit=capacitance_unit,
        leakage_unit=leakage_unit,
        voltage_unit=voltage_unit,
        current_unit=current_unit,
        slew_derate=slew_derate,
        nom_voltage=nom_voltage,
        nom_temperature=nom_temperature,
        nom_process=nom_process,
        operating_conditions=conditions.args[0],
        voltage=voltage,
        temperature=temperature,
        process=process,
        default_operating_conditions=default_conditions,
        voltage_map=_voltage_map(library, voltage_unit, voltage, f"{label} voltage", path),
        driver_waveform=_driver_waveform(library, time_unit, path),
        **fractions,
    )
