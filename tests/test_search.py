"""Sizing search"""

import concurrent.futures
import os
import signal
import threading
import time
from pathlib import Path

import pytest
from optuna.trial import TrialState

from kokif import block, evaluate, ngspice, report, score, search, sizing

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RECORDED = CASES / "modulator_stage2_figures.txt"
RECORD_HEADER = """\
# Recorded figures, not a simulation: what the stage-2 benches of kokif print for the committed
# modulator sizing (blocks/modulator/sizing.toml) at every corner, point and seed that they run.
# Written by `.venv/bin/python tests/test_search.py`, which renders each run of
# kokif.evaluate.plan(block, {2}) with kokif.evaluate.deck and runs it with kokif.ngspice.run.
# A line is CORNER BENCH AT SEED NAME = VALUE, or CORNER BENCH AT SEED error = REASON for a run
# that gave no figures. AT is - for a run without an at point.
"""

PEAK = block.Bound("peak", "analytic.peak", None, 1.0)
FLOOR = block.Bound("floor", "analytic.floor", 0.0, None, 1.0, "target")
PARAMETERS = [block.Parameter("analytic.x", 0.0, 1.0), block.Parameter("analytic.n", 0, 1000, step=1)]


class Analytic:
    """An analytic stand-in for the benches, which can hang on one trial until its worker is killed."""

    def __init__(self, delay=0.0, hang=None, marker=None):
        self.delay, self.hang, self.marker = delay, hang, marker

    def __call__(self, values, folder):
        if self.hang is not None and Path(folder).name == f"{self.hang:05d}":
            Path(self.marker).write_text(str(os.getpid()))
            time.sleep(60)
            raise RuntimeError("the hanging trial was never killed")
        time.sleep(self.delay)
        x, n = values["analytic.x"], values["analytic.n"]
        peak, floor = 10 * (x - 0.3) ** 2, n / 100 - 1
        outcomes = [score.Outcome(PEAK, [score.Value(PEAK.name, "ss", (), peak, score.margin(PEAK, peak))]),
                    score.Outcome(FLOOR, [score.Value(FLOOR.name, "ff", (), floor, score.margin(FLOOR, floor))])]
        return search.Result(outcomes, ran=["analytic"], simulations=1)


def parameter_sets(trials):
    return [tuple(sorted(trial.params.items())) for trial in trials]


def states(study):
    trials = study.get_trials(deepcopy=False)
    return {state: [trial.number for trial in trials if trial.state == state] for state in TrialState}


def finished(study):
    return sum(search.ended(trial) for trial in study.get_trials(deepcopy=False))


# Parallel start-up trials
def test_two_workers_repeat_no_start_up_trial(tmp_path):
    summary = search.run_study(Analytic(delay=0.2), PARAMETERS, tmp_path, 16, workers=2, seed=5)
    assert (tmp_path / search.JOURNAL).is_file()
    first = sorted(summary.study.get_trials(deepcopy=False), key=lambda trial: trial.number)[:10]
    workers = {trial.user_attrs["worker"] for trial in first}
    print(f"first ten trials from workers {sorted(workers)}: {parameter_sets(first)}")
    assert workers == {0, 1}
    assert len(set(parameter_sets(first))) == 10
    assert summary.finished == finished(summary.study) == 16
    assert not summary.lost_workers


def test_one_worker_study_repeats_with_its_seed(tmp_path):
    runs = [search.run_study(Analytic(), PARAMETERS, tmp_path / name, 12, seed=7) for name in ("first", "second")]
    sets = [parameter_sets(summary.study.get_trials(deepcopy=False)) for summary in runs]
    print(f"one worker, seed 7: {sets[0][:3]} ...")
    assert sets[0] == sets[1]


# Killed worker and resume
def test_killed_worker_is_failed_queued_again_and_budget_kept(tmp_path):
    budget, hang = 12, 3
    marker = tmp_path / "hanging"
    done = []
    thread = threading.Thread(target=lambda: done.append(
        search.run_study(Analytic(0.05, hang, marker), PARAMETERS, tmp_path, budget, workers=2, seed=11)))
    thread.start()
    for _ in range(600):
        if marker.exists() and marker.read_text():
            break
        time.sleep(0.1)
    assert marker.exists(), f"trial {hang} never started"
    pid = int(marker.read_text())
    print(f"killing worker process {pid} in trial {hang}")
    os.kill(pid, signal.SIGKILL)
    thread.join(timeout=120)
    assert not thread.is_alive() and done, "the search did not end after its worker was killed"

    # The killed trial is still running, and the other worker stopped short of the budget
    first = done[0]
    print(f"after the kill: {states(first.study)[TrialState.RUNNING]} running, {first.finished} finished")
    assert len(first.lost_workers) == 1
    assert states(first.study)[TrialState.RUNNING] == [hang]
    assert first.finished == budget - 1

    # Resume with the same budget: the killed trial is failed, queued again and run, and does not count
    second = search.run_study(Analytic(), PARAMETERS, tmp_path, budget, workers=2, seed=11)
    found = states(second.study)
    print(f"after the resume: failed {found[TrialState.FAIL]}, waiting {found[TrialState.WAITING]}, {second.finished} ended")
    assert second.failed_on_start == [hang]
    assert found[TrialState.RUNNING] == [] and found[TrialState.FAIL] == [hang]
    assert second.finished == finished(second.study) == budget
    data = report.collect(second.study)
    assert [entry["trial"] for entry in data["failed_on_start"]] == [hang]
    assert data["failed_on_start"][0]["queued_state"] == "complete"
    assert [entry["trial"] for entry in data["stopped"]] == [hang]
    trials = second.study.get_trials(deepcopy=False)
    killed = next(trial for trial in trials if trial.number == hang)
    copy = next(trial for trial in trials if trial.user_attrs.get("requeued_from") == hang)
    print(f"trial {hang} queued again as trial {copy.number}, now {copy.state.name}")
    assert copy.state == TrialState.COMPLETE and copy.params == killed.params

    # A larger budget adds new trials, and no start-up trial is replayed
    third = search.run_study(Analytic(), PARAMETERS, tmp_path, budget + 2, workers=2, seed=11)
    trials = third.study.get_trials(deepcopy=False)
    others = [trial for trial in trials if trial.number not in (hang, copy.number)]
    assert len(set(parameter_sets(others))) == len(others)
    assert third.finished == budget + 2 and not states(third.study)[TrialState.RUNNING]


def test_study_keeps_its_seed(tmp_path):
    search.run_study(Analytic(), PARAMETERS, tmp_path, 2, seed=1)
    with pytest.raises(search.SearchError, match="started with seed 1"):
        search.run_study(Analytic(), PARAMETERS, tmp_path, 3, seed=2)


def test_study_in_an_rdb(tmp_path):
    url = f"sqlite:///{tmp_path / 'study.db'}"
    summary = search.run_study(Analytic(), PARAMETERS, tmp_path, 4, storage=url, seed=2)
    assert summary.finished == 4 and not (tmp_path / search.JOURNAL).exists()
    assert report.collect(report.load(url, "kokif"))["trials"]["finished"] == 4
    with pytest.raises(report.ReportError, match="no study named 'modulator'"):
        report.load(url, "modulator")


def test_candidate_replaces_only_its_paths():
    tables = {"ota": {"devices": {"input": {"w": 2.0, "l": 4.0}}}}
    changed = search.candidate(tables, {"ota.devices.input.w": 3.5})
    assert changed["ota"]["devices"]["input"] == {"w": 3.5, "l": 4.0}
    assert tables["ota"]["devices"]["input"]["w"] == 2.0
    with pytest.raises(search.SearchError, match="ota.devices.tail.w is not in the sizing"):
        search.candidate(tables, {"ota.devices.tail.w": 1.0})


# Recorded transient stage
def point_text(point):
    return ",".join(f"{name}={value}" for name, value in point) or "-"


def record_figures(path=RECORDED, folder=ROOT / "build" / "kokif" / "record", jobs=3):
    """Run every stage-2 bench run of the committed modulator sizing and write its figures."""
    modulator = block.load(ROOT / "blocks" / "modulator", ROOT)
    tables = sizing.read(modulator.sizing)

    def one(key):
        corner, bench, point, seed = key
        try:
            text = evaluate.deck(modulator, tables, *key)
        except Exception as error:
            return key, score.Run(error=f"not rendered: {type(error).__name__}: {error}")
        run_folder = folder / "-".join([corner, bench, point_text(point), str(seed)])
        try:
            return key, score.Run(ngspice.run(text, run_folder, modulator.benches[bench].figures))
        except ngspice.RunError as error:
            # Keep ngspice's own complaint and leave out the log path, which is this machine's
            complaint = [line.strip() for line in error.log.read_text().splitlines() if line.startswith("doAnalyses")]
            return key, score.Run(error="; ".join([str(error).split(" (log: ")[0]] + complaint[:1]))

    lines = [RECORD_HEADER.rstrip("\n")]
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        for key, run in pool.map(one, evaluate.plan(modulator, {2})):
            corner, bench, point, seed = key
            where = f"{corner} {bench} {point_text(point)} {seed}"
            print(f"recorded {where}: {run.error or 'done'}")
            if run.error:
                lines.append(f"{where} error = {run.error}")
            for name, values in run.values.items():
                lines += [f"{where} {name} = {value!r}" for value in values]
    Path(path).write_text("\n".join(lines) + "\n")


def recorded_runs(modulator, path=RECORDED):
    """Runs of the recorded figures, keyed as kokif.evaluate.plan keys them."""
    keys = {(corner, bench, point_text(point), str(seed)): (corner, bench, point, seed)
            for corner, bench, point, seed in evaluate.plan(modulator, {2})}
    runs = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words, separator, value = line.partition(" = ")
        fields = words.split()
        assert separator and len(fields) == 5 and tuple(fields[:4]) in keys, f"{path}:{number}: cannot read {line!r}"
        run = runs.setdefault(keys[tuple(fields[:4])], score.Run())
        if fields[4] == "error":
            run.error = value
        else:
            run.values.setdefault(fields[4], []).append(float(value))
    assert set(runs) == set(keys.values()), f"{path} does not cover every stage-2 run"
    return runs


def test_every_recorded_run_gave_figures():
    modulator = block.load(ROOT / "blocks" / "modulator", ROOT)
    runs = recorded_runs(modulator)
    failed = {key: run.error for key, run in runs.items() if run.error}
    print(f"{len(runs)} recorded runs, {len(failed)} without figures")
    assert not failed


class RecordedTransients(search.BlockEvaluator):
    """The modulator's evaluator with stage 2 read from recorded figures instead of simulated."""

    def __init__(self, modulator, jobs):
        super().__init__(modulator, jobs, keep="none")
        self.recorded = recorded_runs(modulator)

    def run_stage(self, stage, tables, folder):
        if stage == 2:
            return dict(self.recorded), 0, 0.0
        return super().run_stage(stage, tables, folder)


@pytest.mark.sim
def test_short_search_of_the_modulator(tmp_path):
    modulator = block.load(ROOT / "blocks" / "modulator", ROOT)
    started = time.monotonic()
    summary = search.run_study(RecordedTransients(modulator, jobs=3), modulator.parameters, tmp_path, 3, seed=0,
                               name=modulator.name, attrs={"block": modulator.name})
    print(f"three trials in {time.monotonic() - started:.0f} s")
    trials = summary.study.get_trials(deepcopy=False)
    assert summary.finished == 3 and [trial.state for trial in trials] == [TrialState.COMPLETE] * 3
    for trial in trials:
        print(f"trial {trial.number}: ran {trial.user_attrs['ran']}, skipped {trial.user_attrs['skipped']}, "
              f"{trial.user_attrs['simulations']} simulations in {trial.user_attrs['ngspice_seconds']:.1f} s")
        assert {"ota_dc", "comparator"} <= set(trial.user_attrs["ran"])
        assert trial.user_attrs["ngspice_seconds"] > 0
        assert trial.user_attrs["simulations"] == 6
        names = {row["name"] for row in trial.user_attrs["bounds"]}
        assert {bound.name for bound in modulator.bounds()} <= names
        later = {name: bench.stage for name, bench in modulator.benches.items() if bench.stage >= 2}
        skipped = trial.user_attrs["skipped"]
        assert all(name in skipped or name in trial.user_attrs["ran"] for name in later)
        assert all(reason.startswith(f"stage {later[name]} skipped: ") and "missed at" in reason
                   for name, reason in skipped.items())

    data = report.write(summary.study, tmp_path, modulator, tmp_path / search.JOURNAL)
    text = (tmp_path / "report.md").read_text()
    print(text)
    assert [row["name"] for row in data["best"]["rows"]] == [bound.name for bound in modulator.rows() + modulator.targets]
    assert data["simulations"] == 18


if __name__ == "__main__":
    record_figures()
