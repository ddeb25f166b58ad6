"""Scoring at every corner, on simulated sizings"""

from pathlib import Path

import pytest

from kokif import block, evaluate, score, sizing

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
MODULATOR = block.load(ROOT / "blocks" / "modulator", ROOT)


OTA_ROWS = {"ota_gm_linearity", "ota_supply_current"}


def with_ota(path):
    """The committed sizing with the OTA tables of another file."""
    tables = sizing.read(MODULATOR.sizing)
    tables["ota"] = sizing.read(path)["ota"]
    return tables


def search_outcomes(tables, folder):
    runs, outcomes = evaluate.evaluate(MODULATOR, tables, folder, jobs=3, stages={1})
    chosen = [outcome for outcome in outcomes if outcome.bound.name in OTA_ROWS]
    for outcome in chosen:
        worst = outcome.worst
        print(f"{outcome.bound.name}: worst {worst.value} at {worst.corner or '-'}, margin {worst.margin:.3f} {worst.note}")
    return chosen


@pytest.mark.sim
def test_committed_sizing_is_feasible(tmp_path):
    assert score.feasible(search_outcomes(sizing.read(MODULATOR.sizing), tmp_path / "committed"))


@pytest.mark.sim
def test_sizing_that_misses_at_ss_is_rejected(tmp_path):
    outcomes = search_outcomes(with_ota(CASES / "ota_sizing_fails_at_ss.toml"), tmp_path / "ss_miss")
    at_tt = [value for outcome in outcomes for value in outcome.values if value.corner == "tt"]
    assert at_tt and all(value.margin >= 0 for value in at_tt), "the recorded case must meet every search row at tt"
    if score.feasible(outcomes):
        pytest.fail("kokif accepted a sizing that misses a row at ss")
    bound = score.worst(outcomes)
    assert (bound.bound.name, bound.worst.corner) == ("ota_gm_linearity", "ss")
