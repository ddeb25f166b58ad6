"""Corner scoring"""

import math
import statistics
from dataclasses import dataclass, field

TYPICAL = "tt"


@dataclass
class Run:
    """Figures of one bench run, or the reason it gave none."""

    values: dict = field(default_factory=dict)
    error: str = ""


@dataclass(frozen=True)
class Value:
    bound: str
    corner: str
    point: tuple
    value: float | None
    margin: float
    note: str = ""


@dataclass
class Outcome:
    bound: object
    values: list

    @property
    def worst(self):
        return min(self.values, key=lambda value: value.margin)

    @property
    def met(self):
        return self.worst.margin >= 0


def margin(bound, value):
    """Distance from the nearer limit in units of its scale; negative when the limit is missed."""
    low_scale, high_scale = bound.scales()
    margins = []
    if bound.min is not None:
        margins.append((value - bound.min) / low_scale)
    if bound.max is not None:
        margins.append((bound.max - value) / high_scale)
    return min(margins)


def corners_of(bound, spec):
    """The corners at which a bound is scored: a row's own, the typical one for sampled rows, or all."""
    row = bound.row
    if row is not None and row.corners:
        return list(row.corners)
    if row is not None and row.samples:
        return [TYPICAL]
    return [corner.name for corner in spec.corners]


def points_of(bound):
    return bound.row.points() if bound.row is not None else [()]


def samples_of(bound):
    return bound.row.samples if bound.row is not None else 0


def statistic(name, numbers):
    mean, sigma = statistics.fmean(numbers), statistics.stdev(numbers)
    if name == "sigma":
        return [sigma]
    if name == "3sigma":
        return [mean - 3 * sigma, mean + 3 * sigma]
    if name == "mean":
        return [mean]
    if name == "sigma/mean":
        return [sigma / abs(mean) if mean else math.inf]
    raise ValueError(f"unknown statistic {name!r}")


def _violation(bound, corner, point, note):
    return Value(bound.name, corner, point, None, -math.inf, note)


def score_bound(bound, runs, spec):
    """Every value of a bound over its corners and at points; a missing run or figure is a violation."""
    found = []
    samples = samples_of(bound)
    for corner in corners_of(bound, spec):
        for point in points_of(bound):
            if samples:
                numbers = []
                for seed in range(1, samples + 1):
                    run = runs.get((corner, bound.bench, point, seed))
                    if run is None or run.error or not run.values.get(bound.value_name):
                        reason = "not run" if run is None else run.error or f"no {bound.value_name}"
                        found.append(_violation(bound, corner, point, f"sample {seed}: {reason}"))
                        break
                    numbers.extend(run.values[bound.value_name])
                else:
                    if len(numbers) != samples:
                        found.append(_violation(bound, corner, point, f"{len(numbers)} values from {samples} samples"))
                        continue
                    for number in statistic(bound.row.statistic or "sigma", numbers):
                        found.append(Value(bound.name, corner, point, number, margin(bound, number), f"{bound.row.statistic} of {samples}"))
                continue
            run = runs.get((corner, bound.bench, point, 0))
            if run is None:
                found.append(_violation(bound, corner, point, "not run"))
            elif run.error:
                found.append(_violation(bound, corner, point, run.error))
            elif not run.values.get(bound.value_name):
                found.append(_violation(bound, corner, point, f"no {bound.value_name} printed"))
            else:
                for number in run.values[bound.value_name]:
                    found.append(Value(bound.name, corner, point, number, margin(bound, number)))
    return Outcome(bound, found)


def score(bounds, runs, spec):
    return [score_bound(bound, runs, spec) for bound in bounds]


def feasible(outcomes):
    return all(outcome.met for outcome in outcomes)


def worst(outcomes):
    """The outcome whose worst value has the least margin."""
    return min(outcomes, key=lambda outcome: outcome.worst.margin)
