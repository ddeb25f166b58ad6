"""Specification tables"""

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

TOP_KEYS = {"kind", "kit", "corner", "spec", "goal", "include", "limits"}
CORNER_KEYS = {"name", "process", "vdd", "temp", "res", "cap", "hbt", "params"}
ROW_KEYS = {"name", "figure", "min", "max", "stretch", "samples", "statistic", "at", "corners", "reason",
            "unit", "cell", "about", "out_of_reach"}
STATISTICS = ("sigma", "3sigma", "mean", "sigma/mean")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class SpecError(Exception):
    pass


def split_figure(figure):
    """(bench, value name) of a figure written BENCH.NAME."""
    bench, _, name = figure.partition(".")
    return bench, name


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    min: float | None = None
    max: float | None = None
    stretch: bool = False
    samples: int = 0
    statistic: str | None = None
    at: dict = field(default_factory=dict)
    corners: tuple = ()
    unit: str = ""
    cell: str = ""

    @property
    def bench(self):
        return split_figure(self.figure)[0]

    @property
    def value_name(self):
        return split_figure(self.figure)[1]

    def points(self):
        """Every combination of the row's at values, as tuples of (name, value)."""
        combos = [()]
        for name, values in self.at.items():
            combos = [combo + ((name, value),) for combo in combos for value in values]
        return combos


@dataclass
class Spec:
    path: Path
    kind: str
    kit: str
    corners: list
    rows: list

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise SpecError(f"{self.path}: no corner named {name!r}")

    def row(self, name):
        for row in self.rows:
            if row.name == name:
                return row
        raise SpecError(f"{self.path}: no row named {name!r}")

    def binding(self):
        return [row for row in self.rows if not row.stretch]


def _real(value, where, key):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(f"{where}: '{key}' must be a number, not {value!r}")
    return float(value)


def _text(value, where, key):
    if not isinstance(value, str) or not value:
        raise SpecError(f"{where}: '{key}' must be a word, not {value!r}")
    return value


def _corner(table, where):
    if not isinstance(table, dict):
        raise SpecError(f"{where} is not a table")
    if unknown := set(table) - CORNER_KEYS:
        raise SpecError(f"{where} has unknown keys {sorted(unknown)}")
    name = _text(table.get("name"), where, "name")
    where = f"{where} ({name})"
    process = _text(table.get("process"), where, "process")
    if process not in PROCESSES:
        raise SpecError(f"{where}: process {process!r} is not one of {', '.join(PROCESSES)}")
    for key in ("vdd", "temp"):
        if key not in table:
            raise SpecError(f"{where}: no '{key}'")
    vdd = _real(table["vdd"], where, "vdd")
    if vdd <= 0:
        raise SpecError(f"{where}: vdd must be positive")
    passives = {}
    for key in ("res", "cap"):
        value = table.get(key, "typ")
        if value not in ("typ", "bcs", "wcs"):
            raise SpecError(f"{where}: {key} must be bcs or wcs, not {value!r}")
        passives[key] = value
    return Corner(name, process, vdd, _real(table["temp"], where, "temp"), **passives)


def _row(table, where, corner_names):
    if not isinstance(table, dict):
        raise SpecError(f"{where} is not a table")
    if unknown := set(table) - ROW_KEYS:
        raise SpecError(f"{where} has unknown keys {sorted(unknown)}")
    name = _text(table.get("name"), where, "name")
    where = f"{where} ({name})"
    figure = _text(table.get("figure"), where, "figure")
    if figure.count(".") != 1 or not all(figure.split(".")):
        raise SpecError(f"{where}: figure {figure!r} must be BENCH.NAME")
    low = _real(table["min"], where, "min") if "min" in table else None
    high = _real(table["max"], where, "max") if "max" in table else None
    if low is None and high is None:
        raise SpecError(f"{where}: the row has neither min nor max")
    if low is not None and high is not None and low > high:
        raise SpecError(f"{where}: min {low:g} is above max {high:g}")
    stretch = table.get("stretch", False)
    if not isinstance(stretch, bool):
        raise SpecError(f"{where}: 'stretch' must be true or false")
    samples = table.get("samples", 0)
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 0:
        raise SpecError(f"{where}: 'samples' must be a whole number")
    statistic = table.get("statistic")
    if statistic is not None and statistic not in STATISTICS:
        raise SpecError(f"{where}: statistic {statistic!r} is not one of {', '.join(STATISTICS)}")
    if statistic and not samples:
        raise SpecError(f"{where}: a statistic needs samples")
    at = table.get("at", {})
    if not isinstance(at, dict):
        raise SpecError(f"{where}: 'at' must be a table")
    at = {key: (values if isinstance(values, list) else [values]) for key, values in at.items()}
    for key, values in at.items():
        if not values or not all(isinstance(value, (str, int, float)) and not isinstance(value, bool) for value in values):
            raise SpecError(f"{where}: at.{key} must hold numbers or SPICE values")
    corners = table.get("corners", [])
    if not isinstance(corners, list) or not all(isinstance(one, str) for one in corners):
        raise SpecError(f"{where}: 'corners' must be a list of corner names")
    if missing := [one for one in corners if one not in corner_names]:
        raise SpecError(f"{where}: unknown corners {missing}")
    return Row(name, figure, low, high, stretch, samples, statistic, at, tuple(corners),
               str(table.get("unit", "")), str(table.get("cell", "")))


def load(path):
    """Corners and rows of a limits file, or SpecError."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SpecError(f"{path}: cannot read ({error.strerror})") from None
    try:
        tables = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: not valid TOML ({error})") from None
    if unknown := set(tables) - TOP_KEYS:
        raise SpecError(f"{path}: unknown keys {sorted(unknown)}")
    kind = _text(tables.get("kind"), str(path), "kind")
    kit = _text(tables.get("kit"), str(path), "kit")
    corners = [_corner(table, f"{path}: corner {number + 1}") for number, table in enumerate(tables.get("corner", []))]
    if not corners:
        raise SpecError(f"{path}: no corners")
    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise SpecError(f"{path}: corner names repeat")
    rows = [_row(table, f"{path}: spec {number + 1}", names) for number, table in enumerate(tables.get("spec", []))]
    if not rows:
        raise SpecError(f"{path}: no rows")
    if len({row.name for row in rows}) != len(rows):
        raise SpecError(f"{path}: row names repeat")
    return Spec(path, kind, kit, corners, rows)
