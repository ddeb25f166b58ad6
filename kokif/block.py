"""Block descriptions"""

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import spec as spec_file

TOP_KEYS = {"spec", "cells", "sizing", "conditions", "parameter", "bench", "search", "target"}
PARAMETER_KEYS = {"path", "min", "max", "log", "step"}
BENCH_KEYS = {"name", "template", "stage", "cells", "figures", "samples", "must_be_zero"}
SEARCH_KEYS = {"row", "scale"}
TARGET_KEYS = {"name", "figure", "min", "max", "scale", "about", "samples", "statistic", "at"}


class BlockError(Exception):
    pass


@dataclass(frozen=True)
class Parameter:
    path: str
    min: float
    max: float
    log: bool = False
    step: float | None = None


@dataclass(frozen=True)
class Bench:
    name: str
    template: str
    stage: int
    cells: tuple
    figures: tuple
    must_be_zero: tuple = ()


@dataclass(frozen=True)
class Bound:
    """A row or design target as the score sees it: a figure, its limits and scales."""

    name: str
    figure: str
    min: float | None
    max: float | None
    scale: float | None = None
    kind: str = "row"
    row: spec_file.Row | None = None

    @property
    def bench(self):
        return spec_file.split_figure(self.figure)[0]

    @property
    def value_name(self):
        return spec_file.split_figure(self.figure)[1]

    def scales(self):
        """(low scale, high scale): the given scale, or else each limit's size."""
        return tuple(None if limit is None else (self.scale or abs(limit)) for limit in (self.min, self.max))


@dataclass
class Block:
    name: str
    folder: Path
    spec: spec_file.Spec
    cells: tuple
    sizing: Path
    parameters: list
    benches: dict
    search: list
    targets: list = field(default_factory=list)
    conditions: dict = field(default_factory=dict)

    def bounds(self):
        """Every bound that decides feasibility: the search rows, then the design targets."""
        return self.search + self.targets

    def unscored(self):
        """Binding rows of the specification whose bench the block does not describe."""
        return [row for row in self.spec.binding() if spec_file.split_figure(row.figure)[0] not in self.benches]

    def rows(self):
        """Every row of the specification as a bound, with the search scale where one is given."""
        given = {bound.name: bound for bound in self.search}
        return [given.get(row.name) or Bound(row.name, row.figure, row.min, row.max, None, "row", row) for row in self.spec.rows]


def _check(table, allowed, where):
    if not isinstance(table, dict):
        raise BlockError(f"{where} is not a table")
    if unknown := set(table) - allowed:
        raise BlockError(f"{where} has unknown keys {sorted(unknown)}")


def _real(table, key, where, required=True):
    if key not in table:
        if required:
            raise BlockError(f"{where}: no '{key}'")
        return None
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BlockError(f"{where}: '{key}' must be a number, not {value!r}")
    return float(value)


def _scale(table, where, low, high):
    scale = _real(table, "scale", where, required=False)
    if scale is not None and scale <= 0:
        raise BlockError(f"{where}: scale must be positive")
    if scale is None and 0.0 in (low, high):
        raise BlockError(f"{where}: a limit of zero needs a scale")
    return scale


def load(folder, root="."):
    """Read blocks/NAME/block.toml and the specification it names."""
    folder, root = Path(folder), Path(root)
    path = folder / "block.toml"
    try:
        tables = tomllib.loads(path.read_text())
    except OSError as error:
        raise BlockError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise BlockError(f"{path}: not valid TOML ({error})") from None
    where = str(path)
    _check(tables, TOP_KEYS, where)
    if not isinstance(tables.get("spec"), str):
        raise BlockError(f"{where}: 'spec' must name the limits file")
    try:
        spec = spec_file.load(root / tables["spec"])
    except spec_file.SpecError as error:
        raise BlockError(str(error)) from None

    cells = tables.get("cells", [])
    if not isinstance(cells, list) or not all(isinstance(cell, str) for cell in cells):
        raise BlockError(f"{where}: 'cells' must be a list of cell names")

    conditions = tables.get("conditions", {})
    if not isinstance(conditions, dict):
        raise BlockError(f"{where}: [conditions] is not a table")
    for key in conditions:
        _real(conditions, key, f"{where}: [conditions]")

    parameters = []
    for number, table in enumerate(tables.get("parameter", []), 1):
        label = f"{where}: parameter {number}"
        _check(table, PARAMETER_KEYS, label)
        if not isinstance(table.get("path"), str) or table["path"].count(".") < 1:
            raise BlockError(f"{label}: 'path' must be a dotted path into the sizing")
        low, high = _real(table, "min", label), _real(table, "max", label)
        if not low < high:
            raise BlockError(f"{label}: min must be below max")
        if table.get("log") and low <= 0:
            raise BlockError(f"{label}: a log range needs a positive min")
        parameters.append(Parameter(table["path"], low, high, bool(table.get("log", False)), _real(table, "step", label, False)))

    benches = {}
    for number, table in enumerate(tables.get("bench", []), 1):
        label = f"{where}: bench {number}"
        _check(table, BENCH_KEYS, label)
        name = table.get("name")
        if not isinstance(name, str) or not name or name in benches:
            raise BlockError(f"{label}: needs a name of its own")
        template = table.get("template")
        if not isinstance(template, str) or not (folder / "templates" / template).is_file():
            raise BlockError(f"{label} ({name}): template {template!r} is not in {folder / 'templates'}")
        stage = table.get("stage", 1)
        if isinstance(stage, bool) or not isinstance(stage, int) or stage < 1:
            raise BlockError(f"{label} ({name}): stage must be a whole number from 1")
        figures = table.get("figures")
        if not isinstance(figures, list) or not figures or not all(isinstance(one, str) for one in figures):
            raise BlockError(f"{label} ({name}): 'figures' must list the names that the bench prints")
        bench_cells = table.get("cells", cells)
        if unknown := [cell for cell in bench_cells if cell not in cells]:
            raise BlockError(f"{label} ({name}): cells {unknown} are not the block's")
        zero = table.get("must_be_zero", [])
        if not isinstance(zero, list) or not all(isinstance(one, str) for one in zero):
            raise BlockError(f"{label} ({name}): 'must_be_zero' must list figure names")
        if unknown := [one for one in zero if one not in figures]:
            raise BlockError(f"{label} ({name}): must_be_zero names {unknown}, which are not among its figures")
        benches[name] = Bench(name, template, stage, tuple(bench_cells), tuple(figures), tuple(zero))

    search = []
    for number, table in enumerate(tables.get("search", []), 1):
        label = f"{where}: search {number}"
        _check(table, SEARCH_KEYS, label)
        try:
            row = spec.row(table.get("row"))
        except spec_file.SpecError as error:
            raise BlockError(f"{label}: {error}") from None
        search.append(Bound(row.name, row.figure, row.min, row.max, _scale(table, f"{label} ({row.name})", row.min, row.max), "row", row))
    if not tables.get("search"):
        for row in spec.binding():
            search.append(Bound(row.name, row.figure, row.min, row.max, _scale({}, f"{where}: row {row.name}", row.min, row.max), "row", row))
    if not search:
        raise BlockError(f"{where}: the block has no search row; every row of {spec.path} is a stretch row, so name the rows "
                         "that the search must meet with [[search]] row = NAME, and a scale for each limit of zero")

    targets = []
    for number, table in enumerate(tables.get("target", []), 1):
        label = f"{where}: target {number}"
        _check(table, TARGET_KEYS, label)
        name, figure = table.get("name"), table.get("figure")
        if not isinstance(name, str) or not isinstance(figure, str) or figure.count(".") != 1:
            raise BlockError(f"{label}: needs a name and a figure BENCH.NAME")
        low, high = _real(table, "min", label, False), _real(table, "max", label, False)
        if low is None and high is None:
            raise BlockError(f"{label} ({name}): the target has neither min nor max")
        samples, statistic = table.get("samples", 0), table.get("statistic")
        if isinstance(samples, bool) or not isinstance(samples, int) or samples < 0:
            raise BlockError(f"{label} ({name}): samples must be a whole number")
        if (statistic is None) != (samples == 0) or statistic not in (None, *spec_file.STATISTICS):
            raise BlockError(f"{label} ({name}): samples and a statistic ({', '.join(spec_file.STATISTICS)}) go together")
        at = table.get("at", {})
        if not isinstance(at, dict) or not all(isinstance(values, list) and values for values in at.values()):
            raise BlockError(f"{label} ({name}): 'at' must map names to lists of values")
        row = spec_file.Row(name, figure, low, high, samples=samples, statistic=statistic, at=at)
        targets.append(Bound(name, figure, low, high, _scale(table, f"{label} ({name})", low, high), "target", row))

    for bound in search + targets:
        if bound.bench not in benches:
            raise BlockError(f"{where}: {bound.kind} {bound.name} needs bench {bound.bench}, which the block does not describe")
        if bound.value_name not in benches[bound.bench].figures:
            raise BlockError(f"{where}: {bound.kind} {bound.name} reads {bound.figure}, which bench {bound.bench} does not print")

    sizing = folder / tables.get("sizing", "sizing.toml")
    return Block(folder.name, folder, spec, tuple(cells), sizing, parameters, benches, search, targets, conditions)
