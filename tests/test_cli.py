"""kokif command line"""

import dataclasses
import json
from pathlib import Path

import pytest

from kokif import block, cli, render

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
    captured = capsys.readouterr()
    printed = captured.out
    print(printed, captured.err)
    # the transient stage is left out, so its rows are missed as not run and the block is not feasible
    assert status == 3
    assert "is not scored" not in captured.err
    for name in ("ota_gm_linearity", "ota_supply_current", "ota_input_offset", "spike_rate_error", "ota_zero_current"):
        assert name in printed
    rows = {row["name"]: row for row in json.loads(report.read_text())["rows"]}
    assert rows["ota_gm_linearity"]["met"] and rows["comparator_resolve_time"]["met"]
    assert not rows["spike_rate_error"]["met"] and rows["spike_rate_error"]["note"] == "not run"


# Sizing with a device missing
@pytest.fixture
def without_tail(tmp_path):
    text = (ROOT / "blocks" / "modulator" / "sizing.toml").read_text()
    assert "[ota.devices.tail]\ntype = \"nmos\"\nw = 1.0\nl = 10.0\n" in text
    path = tmp_path / "no_tail.toml"
    path.write_text(text.replace("[ota.devices.tail]\ntype = \"nmos\"\nw = 1.0\nl = 10.0\n", ""))
    return path


def test_render_names_the_missing_device(capsys, tmp_path, without_tail):
    out = tmp_path / "cells"
    assert cli.main(["render", "modulator", "comparator", "ota", "--sizing", str(without_tail), "--out", str(out)]) == 1
    error = capsys.readouterr().err
    print(error)
    assert error.strip() == f"kokif: {without_tail}: cell ota needs device tail, which [ota.devices] does not give"
    assert not out.exists()


def test_evaluate_names_the_missing_device_and_keeps_the_last_run(capsys, tmp_path, without_tail):
    kept = tmp_path / "runs" / "modulator" / "kept.txt"
    kept.parent.mkdir(parents=True)
    kept.write_text("last run")
    assert cli.main(["evaluate", "modulator", "--sizing", str(without_tail), "--folder", str(tmp_path / "runs")]) == 1
    error = capsys.readouterr().err
    print(error)
    assert f"{without_tail}: cell ota needs device tail" in error and "Traceback" not in error
    assert kept.read_text() == "last run"


def test_undefined_bench_value_is_an_error(tmp_path):
    (tmp_path / "templates").mkdir()
    (tmp_path / "templates" / "probe.sp.j2").write_text("* probe\n.param vin={{ point.vin }}\n")
    with pytest.raises(render.RenderError, match="probe.sp.j2 reads a value that is not given"):
        render.bench_text(tmp_path, "probe.sp.j2", "case", point={})


# Tools checked before any output is touched
@pytest.mark.parametrize("missing", ["ngspice", "kit"])
def test_evaluate_without_tools_keeps_the_last_run(capsys, tmp_path, monkeypatch, missing):
    kept = tmp_path / "runs" / "modulator" / "kept.txt"
    kept.parent.mkdir(parents=True)
    kept.write_text("last run")
    if missing == "ngspice":
        monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    else:
        monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert cli.main(["evaluate", "modulator", "--folder", str(tmp_path / "runs")]) == 1
    error = capsys.readouterr().err
    print(error)
    assert ("ngspice is not on PATH" if missing == "ngspice" else "has no libs.tech/ngspice/.spiceinit") in error
    assert kept.read_text() == "last run"


# A binding row without a bench fails the command
def test_unscored_binding_row_fails_evaluate(capsys, tmp_path, monkeypatch):
    modulator = block.load(ROOT / "blocks" / "modulator", ROOT)
    benches = {name: bench for name, bench in modulator.benches.items() if name != "ota_offset"}
    monkeypatch.setattr(cli.block_file, "load", lambda folder: dataclasses.replace(modulator, benches=benches))
    monkeypatch.setattr(cli.evaluate, "evaluate", lambda *args, **kwargs: ({}, []))
    assert cli.main(["evaluate", "modulator", "--folder", str(tmp_path)]) == 3
    error = capsys.readouterr().err
    print(error)
    assert "binding row ota_input_offset is not scored" in error
