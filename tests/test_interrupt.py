"""Interrupted studies and evaluations"""

import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest
from optuna.trial import TrialState

from kokif import processes, report, search

ROOT = Path(__file__).resolve().parents[1]
STAND_IN = ROOT / "tests" / "cases" / "interrupted_study.py"


def running(pid):
    """Whether a process exists and is not a zombie."""
    try:
        stat = Path(f"/proc/{pid}/stat").read_text()
    except OSError:
        return False
    return stat[stat.rindex(")") + 2] != "Z"


def wait_for(check, seconds, what):
    for _ in range(int(seconds * 10)):
        if check():
            return
        time.sleep(0.1)
    pytest.fail(f"{what} did not happen within {seconds} s")


def start(folder, workers, mode, marker):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.Popen([sys.executable, str(STAND_IN), str(folder), str(workers), mode, str(marker)],
                            cwd=ROOT, env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def interrupt(folder, workers, number, marker):
    """Start the stand-in study, wait until every worker waits on its child, and send the signal."""
    marker.write_text("")
    study = start(folder, workers, "hang", marker)
    wait_for(lambda: len(marker.read_text().split()) == workers or study.poll() is not None, 60, "every worker's child start")
    assert study.poll() is None, study.communicate()[0]
    tree = processes.descendants(study.pid)
    print(f"{len(tree)} processes below the study: {tree}")
    study.send_signal(number)
    printed, _ = study.communicate(timeout=30)
    print(printed)
    assert study.returncode == 128 + number
    left = [pid for pid in tree if running(pid)]
    assert not left, f"processes {left} outlived the study"
    return printed


def trials_of(folder):
    return search.load_study(folder / search.JOURNAL, "kokif").get_trials(deepcopy=False)


@pytest.mark.parametrize("workers, number", [(1, signal.SIGTERM), (2, signal.SIGTERM), (1, signal.SIGINT)],
                         ids=["one_worker_sigterm", "two_workers_sigterm", "one_worker_sigint"])
def test_signal_stops_every_process_and_fails_running_trials(tmp_path, workers, number):
    printed = interrupt(tmp_path, workers, number, tmp_path / "children")
    trials = trials_of(tmp_path)
    stopped = [trial for trial in trials if trial.state == TrialState.FAIL]
    assert len(stopped) == workers
    assert not [trial for trial in trials if trial.state == TrialState.RUNNING]
    for trial in stopped:
        assert trial.user_attrs["interrupted"] == f"stopped by {signal.Signals(number).name}"
        assert trial.user_attrs["simulations"] == 1
    assert len([trial for trial in trials if trial.state == TrialState.WAITING]) == workers
    assert f"stopped by {signal.Signals(number).name}" in printed


def test_interrupted_study_keeps_its_budget(tmp_path):
    marker = tmp_path / "children"
    interrupt(tmp_path, 1, signal.SIGTERM, marker)
    interrupt(tmp_path, 1, signal.SIGTERM, marker)

    # The third start runs the whole budget of two trials
    study = start(tmp_path, 1, "finish", marker)
    printed, _ = study.communicate(timeout=120)
    print(printed)
    assert study.returncode == 0 and "study ended with 2 trials" in printed
    trials = trials_of(tmp_path)
    assert [trial.state for trial in trials] == [TrialState.FAIL] * 2 + [TrialState.COMPLETE] * 2
    assert trials[1].user_attrs["requeued_from"] == 0 and trials[2].user_attrs["requeued_from"] == 1

    # The report says that the study was interrupted, and counts the stopped trials' simulations
    data = report.write(search.load_study(tmp_path / search.JOURNAL, "kokif"), tmp_path)
    text = (tmp_path / "report.md").read_text()
    print(text)
    assert data["trials"]["finished"] == 2 and data["trials"]["interrupted"] == 2
    assert [entry["signal"] for entry in data["interruptions"]] == ["SIGTERM", "SIGTERM"]
    assert [entry["trial"] for entry in data["stopped"]] == [0, 1]
    assert data["simulations"] == 4 and data["failed"] == []
    assert "The study was interrupted" in text and "2 of them belong to stopped trials" in text


@pytest.mark.sim
@pytest.mark.parametrize("command", [["size", "--trials", "2"], ["evaluate", "--stages", "1"]], ids=["size", "evaluate"])
def test_command_stops_ngspice_on_sigterm(tmp_path, command):
    environment = dict(os.environ, PATH=f"{Path(sys.executable).parent}{os.pathsep}{os.environ['PATH']}")
    arguments = [sys.executable, "-m", "kokif.cli", command[0], "modulator", *command[1:], "--folder", str(tmp_path), "--jobs", "2"]
    run = subprocess.Popen(arguments, cwd=ROOT, env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)

    # Signal once ngspice runs below the command
    def simulating():
        names = [Path(f"/proc/{pid}/comm").read_text().strip() for pid in processes.descendants(run.pid) if running(pid)]
        return "ngspice" in names or run.poll() is not None

    wait_for(simulating, 120, "an ngspice run")
    assert run.poll() is None, run.communicate()[0]
    tree = processes.descendants(run.pid)
    run.send_signal(signal.SIGTERM)
    printed, _ = run.communicate(timeout=60)
    print(printed)
    assert run.returncode == 128 + signal.SIGTERM
    assert not [pid for pid in tree if running(pid)]
    if command[0] == "size":
        data = report.collect(search.load_study(tmp_path / "modulator" / search.JOURNAL, "modulator"))
        assert data["trials"]["finished"] == 0 and [entry["trial"] for entry in data["stopped"]] == [0]
        assert "The study was interrupted" in (tmp_path / "modulator" / "report.md").read_text()
