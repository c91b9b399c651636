# Mission profile reader

from __future__ import annotations

import tomllib
from dataclasses import dataclass
from pathlib import Path

MODEL_RANGE_C = (-40.0, 125.0)
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class ProfileError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temperature: float  # C
    supply: float  # V

    @property
    def extrapolated(self) -> bool:
        return not MODEL_RANGE_C[0] <= self.temperature <= MODEL_RANGE_C[1]


@dataclass(frozen=True)
class Profile:
    path: Path
    macro: str
    operating: tuple[Corner, ...]


def corner_name(process: str, temperature: float, supply: float) -> str:
    sign = "m" if temperature < 0 else ""
    volts = f"{supply:.2f}".replace(".", "v")
    return f"{process}_{sign}{abs(temperature):03.0f}C_{volts}"


def _quantity(table: dict, key: str, unit: str, low: float, high: float, where: str) -> float:
    if key not in table:
        raise ProfileError(f"{where}: missing key {key}")
    entry = table[key]
    if not isinstance(entry, dict):
        raise ProfileError(f"{where}.{key}: expected a table with value, unit and source")
    for field_name in ("value", "unit", "source"):
        if field_name not in entry:
            raise ProfileError(f"{where}.{key}: missing {field_name}")
    if not str(entry["source"]).strip():
        raise ProfileError(f"{where}.{key}: empty source")
    if entry["unit"] != unit:
        raise ProfileError(f"{where}.{key}: unit {entry['unit']!r}, expected {unit!r}")
    value = entry["value"]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ProfileError(f"{where}.{key}: value {value!r} is not a number")
    if not low <= float(value) <= high:
        raise ProfileError(f"{where}.{key}: {value} {unit} is outside {low} to {high} {unit}")
    return float(value)


def read(path: Path) -> Profile:
    path = Path(path)
    if not path.is_file():
        raise ProfileError(f"profile not found: {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ProfileError(f"{path}: not a TOML file ({error})") from None
    if "macro" not in data:
        raise ProfileError(f"{path}: missing key macro")
    if "operating" not in data or not data["operating"]:
        raise ProfileError(f"{path}: missing key operating")

    corners = []
    for number, entry in enumerate(data["operating"]):
        where = f"{path}: operating[{number}]"
        process = entry.get("process")
        if process not in PROCESSES:
            raise ProfileError(f"{where}.process: {process!r} is not one of {', '.join(PROCESSES)}")
        # absolute zero and the oxide's limits bound what a temperature or supply can be
        temperature = _quantity(entry, "temperature_c", "C", -273.15, 400.0, where)
        supply = _quantity(entry, "supply_v", "V", 0.0, 5.0, where)
        name = corner_name(process, temperature, supply)
        if entry.get("name", name) != name:
            raise ProfileError(f"{where}.name: {entry['name']!r} does not match its values ({name})")
        corners.append(Corner(name, process, temperature, supply))
    return Profile(path, str(data["macro"]), tuple(corners))
