"""Sizing report on recorded trials"""

import json
from pathlib import Path

import optuna
import pytest
from optuna.distributions import FloatDistribution
from optuna.trial import TrialState

from kokif import block, cli, report, score, search, sizing

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
MODULATOR = block.load(ROOT / "blocks" / "modulator", ROOT)
WIDTH = "ota.devices.input.w"

# Figures that meet every row, and offsets that meet both offset rows and their targets
PASSING = {"ota_dc.gm_dev_pct": 3.0, "ota_dc.supply_na": 160.0, "ota_dc.zero_current_pa": 20.0,
           "comparator.resolve_ns": 0.5, "comparator_fast.resolve_ns": 1.5, "spike_rate.error_pct": -1.0,
           "spike_rate.threshold_shift_mv": 0.1, "spike_rate.reset_residual_mv": 0.05, "power.total_ua": 5.0}
OFFSETS = [0.5 * (float(line) - 1.29) for line in (CASES / "offsets_40.txt").read_text().splitlines() if not line.startswith("#")]
# OTA offsets a tenth of those, so that mean -+ 3 sigma stays within 1 mV
SAMPLED = {"offset": OFFSETS, "ota_offset": [0.1 * value for value in OFFSETS]}


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def runs_for(figures):
    """One run per corner, point and seed that the rows need, with the given figures in place of the passing ones."""
    runs = {}
    for bound in MODULATOR.rows() + MODULATOR.targets:
        if bound.bench not in MODULATOR.benches:
            continue
        seeds = range(1, score.samples_of(bound) + 1) if score.samples_of(bound) else [0]
        for corner in score.corners_of(bound, MODULATOR.spec):
            for point in score.points_of(bound):
                for seed in seeds:
                    value = SAMPLED[bound.bench][seed - 1] if seed else figures.get(bound.figure, {}).get(corner, PASSING[bound.figure])
                    runs.setdefault((corner, bound.bench, point, seed), score.Run()).values[bound.value_name] = [value]
    return runs


class Recorded(search.BlockEvaluator):
    """The modulator's evaluator with every stage read from recorded figures."""

    def __init__(self, figures):
        super().__init__(MODULATOR, keep="none")
        self.runs = runs_for(figures)

    def run_stage(self, stage, tables, folder):
        chosen = {key: run for key, run in self.runs.items() if MODULATOR.benches[key[1]].stage == stage}
        return chosen, len(chosen), 0.5 * len(chosen)


def new_study(folder):
    storage = folder / search.JOURNAL
    study = optuna.create_study(study_name="modulator", storage=search.open_storage(storage, create=True),
                                direction="maximize")
    return study, storage


def add(study, folder, width, figures):
    """Add one complete trial scored the way the search scores it."""
    fixed = optuna.trial.FixedTrial({})
    value = search.record(fixed, Recorded(figures)({WIDTH: width}, folder / "runs"))
    study.add_trial(optuna.trial.create_trial(
        value=value, params={WIDTH: width}, distributions={WIDTH: FloatDistribution(1.0, 8.0)},
        user_attrs=fixed.user_attrs, system_attrs=fixed.system_attrs))


def row_of(data, name):
    return next(row for row in data["best"]["rows"] if row["name"] == name)


# Corner that binds a row
@pytest.mark.parametrize("order", [("tt", "ss"), ("ss", "tt")])
def test_row_is_bound_by_the_worse_corner_in_either_order(tmp_path, order):
    study, storage = new_study(tmp_path)
    add(study, tmp_path, 2.0, {"ota_dc.supply_na": dict(zip(order, (200.0, 240.0)))})
    data = report.write(study, tmp_path, MODULATOR, storage)
    row = row_of(data, "ota_supply_current")
    print(f"{order}: worst {row['worst']} at {row['corner']}, margin {row['margin']:.3f}")
    assert (row["worst"], row["corner"], row["met"]) == (240.0, order[1], True)
    assert row["margin"] == pytest.approx(0.04)
    assert data["best"]["feasible"] and data["trials"]["feasible"] == 1
    assert f"| ota_supply_current | yes | 240 | {order[1]} | - | 0.040 | met |" in (tmp_path / "report.md").read_text()


# Unmet rows
def test_unmet_row_gives_the_best_value_of_the_study(tmp_path):
    study, storage = new_study(tmp_path)
    add(study, tmp_path, 2.0, {"power.total_ua": {"ff": 12.5}})
    add(study, tmp_path, 3.0, {"power.total_ua": {"ff": 11.0}, "spike_rate.error_pct": {"ss": -6.0}})
    add(study, tmp_path, 4.0, {"power.total_ua": {"ff": 13.0}})
    data = report.write(study, tmp_path, MODULATOR, storage)
    print(json.dumps(data["unmet"], indent=1))
    assert data["best"]["trial"] == 0 and not data["best"]["feasible"]
    assert row_of(data, "modulator_current")["worst"] == 12.5
    # No trial reached stage 3, so the OTA offset row is unmet as well, with no value
    assert [row["name"] for row in data["unmet"]] == ["ota_input_offset", "modulator_current"]
    best = data["unmet"][1]
    assert (best["best"], best["corner"], best["trial"]) == (11.0, "ff", 1)
    text = (tmp_path / "report.md").read_text()
    assert "| modulator_current | 11 | ff | - | 0.083 | 1 |" in text
    assert "not scored, because the block has no bench enob" in text


# Skipped benches
def test_skipped_bench_is_named_with_its_reason(tmp_path):
    study, storage = new_study(tmp_path)
    add(study, tmp_path, 2.0, {"ota_dc.gm_dev_pct": {"ss": -12.0}})
    add(study, tmp_path, 3.0, {})
    data = report.write(study, tmp_path, MODULATOR, storage)
    reason = "stage 2 skipped: ota_gm_linearity missed at ss"
    print(json.dumps(data["benches"], indent=1))
    assert data["benches"]["spike_rate"] == {"ran": 1, "skipped": 1, "reasons": {reason: 1}}
    assert data["benches"]["ota_dc"]["ran"] == 2
    later = "stage 3 skipped: ota_gm_linearity missed at ss"
    skipped = study.trials[0].user_attrs["skipped"]
    assert set(skipped) == {"offset", "comparator_fast", "spike_rate", "power", "ota_offset"}
    assert set(skipped.values()) == {reason, later}
    text = (tmp_path / "report.md").read_text()
    assert f"- {reason} (4)" in text and f"- {later} (1)" in text
    assert "| spike_rate | 1 | 1 | ran |" in text
    first_stage = [key for key in runs_for({}) if MODULATOR.benches[key[1]].stage == 1]
    assert data["simulations"] == len(first_stage) + len(runs_for({}))
    assert data["ngspice_seconds"] == pytest.approx(0.5 * data["simulations"])


def test_best_trial_own_skipped_bench(tmp_path):
    study, storage = new_study(tmp_path)
    add(study, tmp_path, 2.0, {"comparator.resolve_ns": {"ff": 2.5}})
    data = report.write(study, tmp_path, MODULATOR, storage)
    assert data["best"]["skipped"]["power"] == "stage 2 skipped: comparator_resolve_time missed at ff"
    assert "| power | 0 | 1 | stage 2 skipped: comparator_resolve_time missed at ff |" in (tmp_path / "report.md").read_text()
    assert row_of(data, "modulator_current")["note"] == "not run"


# Trials failed on start
def test_trial_left_running_is_listed(tmp_path):
    study, storage = new_study(tmp_path)
    add(study, tmp_path, 2.0, {})
    study.add_trial(optuna.trial.create_trial(state=TrialState.RUNNING, params={WIDTH: 5.0},
                                              distributions={WIDTH: FloatDistribution(1.0, 8.0)}))
    assert search.fail_stale(study, search.open_storage(storage), tmp_path, echo=print) == [1]
    data = report.write(study, tmp_path, MODULATOR, storage)
    assert data["failed_on_start"] == [{"trial": 1, "params": {WIDTH: 5.0}, "queued_as": 2, "queued_state": "waiting"}]
    assert data["trials"]["running"] == 0 and data["trials"]["fail"] == 1
    assert "| 1 | 2 | waiting |" in (tmp_path / "report.md").read_text()


# Missing and garbled studies
def test_missing_study_fails(tmp_path, capsys):
    journal = tmp_path / "none" / search.JOURNAL
    with pytest.raises(report.ReportError, match="no study journal"):
        report.load(journal, "modulator")
    assert not journal.exists()
    assert cli.main(["report", "modulator", "--storage", str(journal)]) == 1
    error = capsys.readouterr().err
    print(error)
    assert "no study journal" in error

    study, storage = new_study(tmp_path)
    with pytest.raises(report.ReportError, match="no study named 'detector'"):
        report.load(storage, "detector")


def test_garbled_journal_fails(tmp_path, capsys):
    study, storage = new_study(tmp_path)
    add(study, tmp_path, 2.0, {})
    lines = storage.read_text().splitlines()
    storage.write_text("\n".join(lines[:2] + ["{\"op_code\": 4, \"study_id\": 0,"] + lines[2:]) + "\n")
    with pytest.raises(report.ReportError, match="line 3 is not an Optuna journal record"):
        report.load(storage, "modulator")
    assert cli.main(["report", "modulator", "--storage", str(storage)]) == 1
    error = capsys.readouterr().err
    print(error)
    assert "garbled" in error


def test_garbled_trial_attributes_fail(tmp_path):
    study, storage = new_study(tmp_path)
    study.add_trial(optuna.trial.create_trial(value=0.1, user_attrs={"bounds": "nonsense"}))
    with pytest.raises(report.ReportError, match="trial 0: its bounds attribute is garbled"):
        report.write(study, tmp_path, MODULATOR, storage)


def test_report_command_writes_beside_the_journal(tmp_path, capsys):
    study, storage = new_study(tmp_path / "study")
    add(study, tmp_path, 2.0, {})
    assert cli.main(["report", "modulator", "--storage", str(storage)]) == 0
    print(capsys.readouterr().out)
    data = json.loads((storage.parent / "report.json").read_text())
    assert data["best"]["trial"] == 0 and data["best"]["feasible"]
    assert (storage.parent / "report.md").read_text().startswith("# Sizing report for modulator")


# Size command on recorded figures
def test_size_command_writes_report_and_generated_sizing(tmp_path, monkeypatch, capsys):
    committed = MODULATOR.sizing.read_bytes()
    monkeypatch.setattr(search, "BlockEvaluator", lambda block, jobs: Recorded({}))
    status = cli.main(["size", "modulator", "--trials", "3", "--seed", "4", "--folder", str(tmp_path)])
    captured = capsys.readouterr()
    printed = captured.out
    print(printed, captured.err)

    # Every binding row is scored, so the command passes and writes its report and sizing
    assert status == 0
    assert "is not scored" not in captured.err
    assert printed.count("kokif size: ") == 4 and "3/3 trials, 3 feasible" in printed
    folder = tmp_path / "modulator"
    data = json.loads((folder / "report.json").read_text())
    assert data["trials"]["finished"] == 3 and data["command"] == "kokif size modulator --trials 3 --workers 1 --seed 4"

    # The generated sizing holds the best trial's parameters, and the committed one is left alone
    text = (folder / "sizing.toml").read_text()
    assert text.splitlines()[0].startswith("# Generated by `kokif size modulator --trials 3 --workers 1 --seed 4` (seed 4)")
    tables = sizing.read(folder / "sizing.toml")
    for path, value in data["best"]["params"].items():
        node = tables
        for name in path.split("."):
            node = node[name]
        assert node == value
    assert sizing.devices(tables, "ota")["rdeg"].stack == data["best"]["params"]["ota.devices.rdeg.stack"]
    assert MODULATOR.sizing.read_bytes() == committed
