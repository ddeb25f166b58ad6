"""Sizing files"""

import tomllib
from dataclasses import dataclass
from pathlib import Path

MOS_TYPES = ("nmos", "pmos")
PASSIVE_TYPES = ("rhigh", "cmim")
MAX_MOS_LENGTH_UM = 10.0


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    role: str
    type: str
    w: float
    l: float
    ng: int = 1
    stack: int = 1

    @property
    def is_mos(self):
        return self.type in MOS_TYPES


def _number(table, key, where):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise SizingError(f"{where}: '{key}' must be a positive number, not {value!r}")
    return float(value)


def _count(table, key, where, default):
    value = table.get(key, default)
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise SizingError(f"{where}: '{key}' must be a whole number of at least 1, not {value!r}")
    return value


def read(path):
    """Read a sizing file and return its raw tables, or raise SizingError."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SizingError(f"{path}: cannot read ({error.strerror})") from None
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: not valid TOML ({error})") from None


def devices(sizing, cell, where="sizing"):
    """The devices of one cell, checked for types, sizes and counts."""
    table = sizing.get(cell, {}).get("devices")
    if not isinstance(table, dict) or not table:
        raise SizingError(f"{where}: no [{cell}.devices] table")
    found = {}
    allowed = {"type", "w", "l", "ng", "stack", "about"}
    for role, entry in table.items():
        label = f"{where}: {cell}.devices.{role}"
        if not isinstance(entry, dict):
            raise SizingError(f"{label} is not a table")
        if unknown := set(entry) - allowed:
            raise SizingError(f"{label} has unknown keys {sorted(unknown)}")
        kind = entry.get("type")
        if kind not in (*MOS_TYPES, *PASSIVE_TYPES):
            raise SizingError(f"{label}: type must be one of {', '.join(MOS_TYPES + PASSIVE_TYPES)}, not {kind!r}")
        found[role] = Device(role, kind, _number(entry, "w", label), _number(entry, "l", label),
                             _count(entry, "ng", label, 1), _count(entry, "stack", label, 1))
    return found


def long_devices(found, limit=MAX_MOS_LENGTH_UM):
    """MOS devices whose drawn L exceeds the model's fitted range."""
    return [device for device in found.values() if device.is_mos and device.l > limit + 1e-9]
