"""Sizing search"""

import copy
import fcntl
import json
import math
import multiprocessing
import os
import random
import shutil
import socket
import time
from dataclasses import dataclass, field
from pathlib import Path
from typing import Protocol

import optuna
from optuna.storages import JournalStorage, RDBStorage
from optuna.storages.journal import JournalFileBackend
from optuna.trial import TrialState

from . import evaluate, processes, score, sizing as sizing_file, table

JOURNAL = "study.journal"
LOCK = "study.lock"
FINISHED = (TrialState.COMPLETE, TrialState.PRUNED, TrialState.FAIL)

# A failed run or a missing figure has a margin of -inf, and Optuna is told this finite margin instead.
# TPE ranks infeasible trials by their summed violations, which would all tie at inf otherwise.
FAILED_MARGIN = -1e6


class SearchError(Exception):
    pass


@dataclass
class Result:
    """What one candidate gave: the outcomes that decide it, rows kept for the report, and the cost."""

    outcomes: list
    reported: list = field(default_factory=list)
    ran: list = field(default_factory=list)
    skipped: dict = field(default_factory=dict)
    simulations: int = 0
    ngspice_seconds: float = 0.0


class Evaluator(Protocol):
    def __call__(self, values: dict, folder: Path) -> Result: ...


@dataclass
class Summary:
    study: object
    finished: int
    feasible: int
    failed_on_start: list
    lost_workers: list


# Parameters

def is_int(parameter):
    whole = all(float(number).is_integer() for number in (parameter.min, parameter.max))
    return whole and parameter.step in (1, 2)


def suggest(trial, parameters):
    values = {}
    for parameter in parameters:
        if is_int(parameter):
            values[parameter.path] = trial.suggest_int(parameter.path, int(parameter.min), int(parameter.max),
                                                       step=int(parameter.step), log=parameter.log)
        else:
            values[parameter.path] = trial.suggest_float(parameter.path, parameter.min, parameter.max,
                                                         step=parameter.step, log=parameter.log)
    return values


def candidate(tables, values):
    """The sizing tables with each dotted parameter path replaced by its value."""
    tables = copy.deepcopy(tables)
    for path, value in values.items():
        *parents, key = path.split(".")
        node = tables
        for name in parents:
            node = node.get(name) if isinstance(node, dict) else None
        if not isinstance(node, dict) or key not in node:
            raise SearchError(f"parameter {path} is not in the sizing")
        node[key] = value
    return tables


# Block evaluation

def ngspice_seconds(folder, pattern="*/run.log"):
    """Summed ngspice time of the run folders below folder.

    ngspice.run copies .spiceinit just before it starts ngspice and writes run.log as soon as
    ngspice ends, so the two modification times bracket each run without changing the runner.
    """
    total = 0.0
    for log in Path(folder).glob(pattern):
        start = log.parent / ".spiceinit"
        if start.exists():
            total += max(0.0, log.stat().st_mtime - start.stat().st_mtime)
    return total


def spent(folder):
    """Simulations that ended in a trial's folder, and their ngspice seconds; a run still going has no log."""
    return len(list(Path(folder).glob("**/run.log"))), ngspice_seconds(folder, "**/run.log")


def missed(outcomes):
    return ", ".join(f"{outcome.bound.name} missed at {outcome.worst.corner or 'every corner'}"
                     for outcome in outcomes if not outcome.met)


class BlockEvaluator:
    """Runs a block's benches stage by stage and scores the search rows and targets."""

    def __init__(self, block, jobs=1, keep="failed"):
        self.block = block
        self.jobs = jobs
        self.keep = keep
        self.committed = sizing_file.read(block.sizing)
        candidate(self.committed, {parameter.path: parameter.min for parameter in block.parameters})

    def stages(self):
        found = {}
        for bench in self.block.benches.values():
            found.setdefault(bench.stage, []).append(bench.name)
        return dict(sorted(found.items()))

    def run_stage(self, stage, tables, folder):
        """Runs of one stage, and the number of simulations and their ngspice seconds."""
        runs = evaluate.run(self.block, tables, folder, self.jobs, stages={stage}, echo=lambda line: None,
                            where=f"{self.block.sizing} with the trial's parameters")
        return runs, len(runs), ngspice_seconds(folder)

    def __call__(self, values, folder):
        folder = Path(folder)
        tables = candidate(self.committed, values)
        bounds = self.block.bounds()
        result = Result([])
        runs = {}
        reason = ""

        # Run each stage while the earlier ones meet their bounds
        for stage, names in self.stages().items():
            if reason:
                result.skipped.update({name: f"stage {stage} skipped: {reason}" for name in names})
                continue
            stage_runs, count, seconds = self.run_stage(stage, tables, folder / f"stage{stage}")
            runs.update(stage_runs)
            result.ran += names
            result.simulations += count
            result.ngspice_seconds += seconds
            gate = [bound for bound in bounds if self.block.benches[bound.bench].stage == stage]
            reason = missed(score.score(gate, runs, self.block.spec))

        # Score the bounds, and the other rows whose bench the block has
        result.outcomes = score.score(bounds, runs, self.block.spec)
        names = {bound.name for bound in bounds}
        others = [bound for bound in self.block.rows() if bound.name not in names and bound.bench in self.block.benches]
        result.reported = score.score(others, runs, self.block.spec)

        # Keep run folders only where a run failed, because a long search fills the disk otherwise
        failed = any(run.error for run in runs.values())
        if self.keep == "none" or (self.keep == "failed" and not failed):
            shutil.rmtree(folder, ignore_errors=True)
        return result


# Storage

def is_url(storage):
    return "://" in str(storage)


def check_journal(path):
    """Raise SearchError unless every line of a journal file is a journal record.

    A last line without its newline is skipped, because a worker may be writing it.
    """
    with open(path, "rb") as handle:
        for number, line in enumerate(handle, 1):
            if not line.endswith(b"\n"):
                break
            try:
                record = json.loads(line)
            except (json.JSONDecodeError, UnicodeDecodeError):
                record = None
            if not isinstance(record, dict) or "op_code" not in record:
                raise SearchError(f"{path}: line {number} is not an Optuna journal record; the study is garbled")


def open_storage(storage, create=False):
    """An Optuna storage from an RDB URL or a journal file path; a missing or garbled journal is an error."""
    if is_url(storage):
        try:
            return RDBStorage(str(storage))
        except Exception as error:
            raise SearchError(f"cannot open storage {storage}: {type(error).__name__}: {error}") from None
    path = Path(storage)
    if path.exists():
        check_journal(path)
    elif not create:
        raise SearchError(f"{path}: no study journal")
    path.parent.mkdir(parents=True, exist_ok=True)
    return JournalStorage(JournalFileBackend(str(path)))


def load_study(storage, name, sampler=None):
    handle = open_storage(storage)
    if name not in optuna.get_all_study_names(handle):
        raise SearchError(f"{storage}: no study named {name!r}")
    return optuna.load_study(study_name=name, storage=handle, sampler=sampler)


def worker_seed(seed, start, worker):
    """A sampler seed of its own for each worker and each start of the study."""
    return random.Random(f"{seed}:{start}:{worker}").randrange(2**32)


# Trials

def finite(value):
    return FAILED_MARGIN if value is None or math.isinf(value) else max(FAILED_MARGIN, value)


def record(trial, result):
    """Store the trial's bounds, benches and cost as user attributes and return its worst margin."""
    rows = table.rows(result.outcomes)
    for row in rows:
        row["search"] = True
    for row in table.rows(result.reported):
        row["search"] = False
        rows.append(row)
    worst = min((outcome.worst.margin for outcome in result.outcomes), default=-math.inf)
    trial.set_user_attr("bounds", rows)
    trial.set_user_attr("ran", list(result.ran))
    trial.set_user_attr("skipped", dict(result.skipped))
    trial.set_user_attr("simulations", result.simulations)
    trial.set_user_attr("ngspice_seconds", round(result.ngspice_seconds, 3))
    trial.set_user_attr("worst_margin", None if math.isinf(worst) else worst)
    for outcome in result.outcomes:
        trial.set_constraint(outcome.bound.name, -finite(outcome.worst.margin))
    return finite(worst)


def ended(trial):
    """Whether a trial ran to its end; a trial stopped by an interruption is queued again and does not count."""
    return trial.state in FINISHED and not trial.user_attrs.get("interrupted")


def _claim(study, parameters, budget, lock):
    """Start a trial if the budget has room, counting ended and running trials under a file lock.

    The lock holds only for workers that share the run folder; machines that share an RDB study
    each hold their own, so together they can pass the budget by one trial per extra machine.
    """
    with open(lock, "a") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        trials = study.get_trials(deepcopy=False)
        taken = sum(ended(trial) or trial.state == TrialState.RUNNING for trial in trials)
        if taken >= budget:
            return None, None
        trial = study.ask()
        trial.set_user_attr("host", socket.gethostname())
        trial.set_user_attr("pid", os.getpid())
        values = suggest(trial, parameters)
        return trial, values


def bounds_of(trial, search=True):
    return [row for row in trial.user_attrs.get("bounds") or [] if row.get("search", True) or not search]


def is_feasible(trial):
    rows = bounds_of(trial)
    return trial.state == TrialState.COMPLETE and bool(rows) and all(row["met"] for row in rows)


def worst_margin(trial):
    value = trial.user_attrs.get("worst_margin")
    return -math.inf if value is None else value


def violation(trial):
    """Summed shortfall of the bounds, as TPE ranks infeasible trials."""
    return sum(max(0.0, -finite(row["margin"])) for row in bounds_of(trial))


def best_trial(trials):
    """The best feasible trial, or else the one with the largest worst margin.

    Every trial that misses a stage-1 bound has a worst margin of -inf, because its later benches
    did not run, so ties go to the smaller summed shortfall and then to the earlier trial.
    """
    scored = [trial for trial in trials if trial.state == TrialState.COMPLETE and bounds_of(trial)]
    if not scored:
        return None
    return max(scored, key=lambda trial: (is_feasible(trial), worst_margin(trial), -violation(trial), -trial.number))


def worst_row(trial):
    rows = bounds_of(trial)
    return min(rows, key=lambda row: -math.inf if row["margin"] is None else row["margin"]) if rows else None


def progress(study, budget, worker, echo):
    trials = study.get_trials(deepcopy=False)
    finished = sum(ended(trial) for trial in trials)
    feasible = sum(is_feasible(trial) for trial in trials)
    line = f"kokif size: {finished}/{budget} trials, {feasible} feasible"
    best = best_trial(trials)
    if best is not None:
        row = worst_row(best)
        margin = "failed" if row["margin"] is None else f"{row['margin']:.3f}"
        line += f", best trial {best.number} worst row {row['name']} at {row['corner'] or '-'} ({margin})"
    echo(f"{line} [worker {worker}]")


def say(line):
    print(line, flush=True)


def work(evaluator, parameters, storage, name, folder, budget, seed, worker, workers, echo=say):
    """One worker: claim trials and evaluate them until the budget of finished trials is taken."""
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    folder = Path(folder)
    sampler = optuna.samplers.TPESampler(seed=seed, multivariate=True, constant_liar=workers > 1)
    study = load_study(storage, name, sampler)
    while True:
        trial, values = _claim(study, parameters, budget, folder / LOCK)
        if trial is None:
            return
        trial.set_user_attr("worker", worker)
        started = time.monotonic()
        try:
            value = record(trial, evaluator(values, folder / "trials" / f"{trial.number:05d}"))
        except Exception as error:
            trial.set_user_attr("error", f"{type(error).__name__}: {error}")
            study.tell(trial, state=TrialState.FAIL)
            raise
        trial.set_user_attr("seconds", round(time.monotonic() - started, 3))
        study.tell(trial, value)
        progress(study, budget, worker, echo)


def alive(trial):
    """Whether a running trial's worker still runs; trials of other machines are taken as alive and left alone."""
    host, pid = trial.user_attrs.get("host"), trial.user_attrs.get("pid")
    if host is None or not isinstance(pid, int) or pid == os.getpid():
        return False
    if host != socket.gethostname():
        return True
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def _fail_and_requeue(study, storage, folder, trials, reason):
    """Mark trials failed as interrupted, with the simulations they finished, and queue their parameters again."""
    for trial in trials:
        simulations, seconds = spent(Path(folder) / "trials" / f"{trial.number:05d}")
        storage.set_trial_user_attr(trial._trial_id, "error", reason)
        storage.set_trial_user_attr(trial._trial_id, "interrupted", reason)
        storage.set_trial_user_attr(trial._trial_id, "simulations", simulations)
        storage.set_trial_user_attr(trial._trial_id, "ngspice_seconds", round(seconds, 3))
        storage.set_trial_state_values(trial._trial_id, TrialState.FAIL)
        study.enqueue_trial(trial.params, user_attrs={"requeued_from": trial.number})


def fail_stale(study, storage, folder, echo=say):
    """Mark trials left running by a dead worker failed, list them in the study and queue their parameters again."""
    stale = [trial for trial in study.get_trials(deepcopy=False, states=(TrialState.RUNNING,)) if not alive(trial)]
    if not stale:
        return []
    _fail_and_requeue(study, storage, folder, stale, "left running by a worker that ended")
    listed = list(study.user_attrs.get("failed_on_start", []))
    for trial in stale:
        listed.append({"trial": trial.number, "params": trial.params})
        echo(f"kokif size: trial {trial.number} was left running by a worker that ended; marked failed and queued again")
    study.set_user_attr("failed_on_start", listed)
    return [trial.number for trial in stale]


def fail_interrupted(study, storage, folder, signal_name, echo=say):
    """After an interruption, mark the trials of this machine's stopped workers failed and queue them again."""
    study = optuna.load_study(study_name=study.study_name, storage=storage)
    stopped = [trial for trial in study.get_trials(deepcopy=False, states=(TrialState.RUNNING,))
               if trial.user_attrs.get("host") == socket.gethostname() and not alive(trial)]
    _fail_and_requeue(study, storage, folder, stopped, f"stopped by {signal_name}")
    for trial in stopped:
        echo(f"kokif size: trial {trial.number} was stopped by {signal_name}; marked failed and queued again")
    listed = list(study.user_attrs.get("interruptions", []))
    listed.append({"signal": signal_name, "trials": [trial.number for trial in stopped]})
    study.set_user_attr("interruptions", listed)
    return [trial.number for trial in stopped]


def run_study(evaluator, parameters, folder, budget, workers=1, seed=0, storage=None, name="kokif", attrs=None,
              echo=say):
    """Run or resume a study until it holds budget finished trials."""
    if budget < 1 or workers < 1:
        raise SearchError("the trial budget and the number of workers must be at least 1")
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    storage = str(storage or folder / JOURNAL)
    handle = open_storage(storage, create=True)
    study = optuna.create_study(study_name=name, storage=handle, direction="maximize", load_if_exists=True)

    # Hold the study to its first seed
    if "seed" in study.user_attrs and study.user_attrs["seed"] != seed:
        raise SearchError(f"{storage}: study {name} was started with seed {study.user_attrs['seed']}, not {seed}")
    study.set_user_attr("seed", seed)
    study.set_user_attr("budget", budget)
    for key, value in (attrs or {}).items():
        study.set_user_attr(key, value)

    failed = fail_stale(study, handle, folder, echo)
    start = len(study.get_trials(deepcopy=False))
    echo(f"kokif size: study {name} in {storage}, {workers} worker(s), seed {seed}, budget {budget} ended trials, "
         f"{start} trial(s) already in it")

    # Start the workers, each with a sampler seed of its own
    lost, started = [], []
    arguments = [(evaluator, parameters, storage, name, folder, budget, worker_seed(seed, start, worker), worker, workers)
                 for worker in range(workers)]
    try:
        with processes.stopped_on_signals():
            if workers == 1:
                try:
                    work(*arguments[0], echo=echo)
                except Exception as error:
                    lost.append(0)
                    echo(f"kokif size: worker 0 stopped on {type(error).__name__}: {error}")
            else:
                context = multiprocessing.get_context("spawn")
                started += [context.Process(target=work, args=one) for one in arguments]
                for process in started:
                    process.start()
                for worker, process in enumerate(started):
                    process.join()
                    if process.exitcode != 0:
                        lost.append(worker)
                        echo(f"kokif size: worker {worker} ended with exit code {process.exitcode}")
    except processes.Interrupted as stop:
        echo(f"kokif size: {stop}; every worker and simulation of this study on this machine was stopped")
        for process in started:
            process.join(timeout=10)
        fail_interrupted(study, handle, folder, stop.name, echo)
        raise

    study = load_study(storage, name)
    trials = study.get_trials(deepcopy=False)
    return Summary(study, sum(ended(trial) for trial in trials), sum(is_feasible(trial) for trial in trials), failed, lost)
