"""kokif command line"""

import json
from pathlib import Path

import pytest

from kokif import cli

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def test_render_matches_committed_cell(tmp_path):
    assert cli.main(["render", "modulator", "ota", "--out", str(tmp_path)]) == 0
    assert (tmp_path / "ota.spice").read_text() == (ROOT / "cells" / "ota.spice").read_text()


def test_evaluate_unknown_block_fails(capsys):
    assert cli.main(["evaluate", "nosuchblock"]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_evaluate_garbled_sizing_fails(capsys, tmp_path):
    status = cli.main(["evaluate", "modulator", "--sizing", "tests/cases/sizing_garbled.toml", "--folder", str(tmp_path)])
    assert status == 1
    assert "not valid TOML" in capsys.readouterr().err


@pytest.mark.sim
def test_evaluate_prints_every_row_and_writes_json(capsys, tmp_path):
    report = tmp_path / "evaluate.json"
    status = cli.main(["evaluate", "modulator", "--folder", str(tmp_path / "runs"), "--json", str(report), "--stages", "1"])
    printed = capsys.readouterr().out
    print(printed)
    # the transient stage is left out, so its rows are missed as not run and the block is not feasible
    assert status == 3
    for name in ("ota_gm_linearity", "ota_supply_current", "spike_rate_error", "ota_zero_current"):
        assert name in printed
    rows = {row["name"]: row for row in json.loads(report.read_text())["rows"]}
    assert rows["ota_gm_linearity"]["met"] and rows["comparator_resolve_time"]["met"]
    assert not rows["spike_rate_error"]["met"] and rows["spike_rate_error"]["note"] == "not run"
