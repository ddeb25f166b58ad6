"""Worst-of-corners scoring on recorded figures"""

import math
from pathlib import Path

import pytest

from kokif import block, score, spec

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
MODULATOR = spec.load(ROOT / "signoff" / "modulator.limits.toml")


def bound_of(name, limits=MODULATOR, scale=None):
    row = limits.row(name)
    return block.Bound(row.name, row.figure, row.min, row.max, scale, "row", row)


def runs_at(figure, by_corner, point=()):
    bench, name = figure.split(".")
    return {(corner, bench, point, 0): score.Run({name: values if isinstance(values, list) else [values]})
            for corner, values in by_corner.items()}


def outcome(bound, by_corner, limits=MODULATOR):
    result = score.score_bound(bound, runs_at(bound.figure, by_corner), limits)
    print(f"{bound.name}: worst {result.worst.value} at {result.worst.corner}, margin {result.worst.margin:.4f}")
    return result


# Limits, just inside and just past
@pytest.mark.parametrize("value, met", [(9.99, True), (10.01, False), (-9.99, True), (-10.01, False)])
def test_two_sided_row_each_side(value, met):
    result = outcome(bound_of("ota_gm_linearity"), {"tt": 0.0, "ss": value, "ff": 0.0})
    assert result.met is met
    assert result.worst.corner == "ss"


@pytest.mark.parametrize("value, met", [(249.9, True), (250.1, False)])
def test_one_sided_row(value, met):
    assert outcome(bound_of("ota_supply_current"), {"tt": 160.0, "ss": 160.0, "ff": value}).met is met


def test_margin_is_scaled_by_the_limit():
    bound = bound_of("ota_supply_current")
    assert score.margin(bound, 200.0) == pytest.approx(0.2)
    assert score.margin(bound, 300.0) == pytest.approx(-0.2)


# Worst of three
@pytest.mark.parametrize("order", [("tt", "ss", "ff"), ("ff", "ss", "tt")])
def test_worst_of_three_in_both_orders(order):
    values = dict(zip(order, (150.0, 240.0, 260.0)))
    result = outcome(bound_of("ota_supply_current"), values)
    assert not result.met
    assert result.worst.corner == order[2]
    assert result.worst.value == 260.0


@pytest.mark.parametrize("low, high", [("ss", "ff"), ("ff", "ss")])
def test_two_sided_row_bound_at_each_end(low, high):
    values = {"tt": 0.0, low: -10.5, high: 10.2}
    result = outcome(bound_of("ota_gm_linearity"), values)
    assert result.worst.corner == low
    assert result.worst.value == -10.5
    missed = {value.corner for value in result.values if value.margin < 0}
    assert missed == {low, high}


def test_every_printed_value_counts():
    result = outcome(bound_of("ota_gm_linearity"), {"tt": [0.0, -2.0, 0.1, 11.0], "ss": [0.0], "ff": [0.0]})
    assert result.worst.value == 11.0 and result.worst.corner == "tt"


def test_at_points_are_separate_values():
    bound = bound_of("spike_rate_error")
    runs = {}
    for corner in ("tt", "ss", "ff"):
        for point in bound.row.points():
            runs[(corner, "spike_rate", point, 0)] = score.Run({"error_pct": [-1.0]})
    runs[("ss", "spike_rate", (("vin", "30m"),), 0)] = score.Run({"error_pct": [-5.5]})
    result = score.score_bound(bound, runs, MODULATOR)
    assert len(result.values) == 15
    assert (result.worst.corner, result.worst.point) == ("ss", (("vin", "30m"),))


# Failures are violations
def test_missing_figure_is_a_violation():
    runs = runs_at("ota_dc.supply_na", {"tt": 100.0, "ff": 100.0})
    runs[("ss", "ota_dc", (), 0)] = score.Run({"gm0_ns": [120.0]})
    result = score.score_bound(bound_of("ota_supply_current"), runs, MODULATOR)
    assert not result.met and result.worst.corner == "ss" and result.worst.margin == -math.inf
    assert "no supply_na" in result.worst.note


def test_failed_run_is_a_violation():
    runs = runs_at("ota_dc.supply_na", {"tt": 100.0, "ss": 100.0})
    runs[("ff", "ota_dc", (), 0)] = score.Run(error="ngspice exited with 1")
    result = score.score_bound(bound_of("ota_supply_current"), runs, MODULATOR)
    assert not result.met and result.worst.corner == "ff" and "exited" in result.worst.note


def test_run_never_made_is_a_violation():
    result = score.score_bound(bound_of("ota_supply_current"), runs_at("ota_dc.supply_na", {"tt": 100.0}), MODULATOR)
    assert not result.met and result.worst.note == "not run"


# Detector rows scored with the block's own search rows
DETECTOR = block.load(CASES / "detector_block", ROOT)


def detector_bound(name):
    return next(bound for bound in DETECTOR.bounds() if bound.name == name)


@pytest.mark.parametrize("order", [(1.0, 0.0), (0.0, 1.0)])
def test_burst_flag_in_both_orders(order):
    values = {"tt": 1.0, "ss": order[0], "ff": order[1]}
    result = outcome(detector_bound("burst_flagged"), values, DETECTOR.spec)
    assert not result.met
    assert result.worst.corner == ("ss" if order[0] == 0.0 else "ff")


@pytest.mark.parametrize("order", [(1.0, 0.0), (0.0, 1.0)])
def test_single_pulse_flag_in_both_orders(order):
    values = {"tt": 0.0, "ss": order[0], "ff": order[1]}
    result = outcome(detector_bound("single_pulse_silent"), values, DETECTOR.spec)
    assert not result.met
    assert result.worst.corner == ("ss" if order[0] == 1.0 else "ff")


@pytest.mark.parametrize("value, met", [(0.0, True), (1e-6, False)])
def test_zero_limit_exactly_and_just_past(value, met):
    result = outcome(detector_bound("single_pulse_silent"), {"tt": 0.0, "ss": value, "ff": 0.0}, DETECTOR.spec)
    assert result.met is met
    assert result.worst.margin == pytest.approx(-value)


def test_continuous_target_gives_a_slope():
    bound = detector_bound("burst_peak_above_threshold")
    assert score.margin(bound, 5.0) == pytest.approx(0.5)
    assert score.margin(bound, -2.0) == pytest.approx(-0.2)


def test_block_without_search_row_fails_clearly():
    with pytest.raises(block.BlockError, match="no search row"):
        block.load(CASES / "detector_nosearch", ROOT)


def test_zero_limit_without_scale_fails_clearly():
    with pytest.raises(block.BlockError, match="limit of zero needs a scale"):
        block.load(CASES / "detector_zero_no_scale", ROOT)


# Offsets from 40 fixed seeds
def offsets():
    lines = (CASES / "offsets_40.txt").read_text().splitlines()
    return [float(line) for line in lines if line and not line.startswith("#")]


def offset_runs(values):
    return {("tt", "offset", (), seed): score.Run({"offset_mv": [value]}) for seed, value in enumerate(values, 1)}


def test_offsets_ten_samples_would_pass_but_forty_fail():
    values = offsets()
    assert len(values) == 40
    sigma_row, spread_row = bound_of("comparator_offset_sigma"), bound_of("comparator_offset_3sigma")
    first = score.statistic("3sigma", values[:10]) + score.statistic("sigma", values[:10])
    print(f"first 10: mean -+ 3 sigma and sigma {first}")
    assert max(abs(value) for value in first[:2]) < 12 and first[2] < 4

    outcomes = [score.score_bound(row, offset_runs(values), MODULATOR) for row in (sigma_row, spread_row)]
    for result in outcomes:
        print(f"{result.bound.name}: worst {result.worst.value:.3f} ({result.worst.note}), margin {result.worst.margin:.3f}")
    assert outcomes[0].met
    assert not outcomes[1].met
    assert not score.feasible(outcomes)


def test_too_few_samples_is_a_violation():
    result = score.score_bound(bound_of("comparator_offset_sigma"), offset_runs(offsets()[:10]), MODULATOR)
    assert not result.met and "sample 11" in result.worst.note


def test_sampled_rows_score_at_typical_only():
    assert score.corners_of(bound_of("comparator_offset_sigma"), MODULATOR) == ["tt"]
    assert score.corners_of(bound_of("ota_supply_current"), MODULATOR) == ["tt", "ss", "ff"]
    assert score.corners_of(bound_of("reconstruction_enob"), MODULATOR) == ["tt"]
