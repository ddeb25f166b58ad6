"""The progress list that .ci/run prints when it stops at its time limit"""

import os
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "ci_progress.sh"


def progress(folder):
    done = subprocess.run(["bash", str(SCRIPT), str(folder)], capture_output=True, text=True, timeout=60)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    return done.stdout.splitlines()


def run_folder(spec, bench, name, log=None, minutes=0):
    folder = spec / bench / name
    folder.mkdir(parents=True)
    deck = folder / "run.sp"
    deck.write_text("* a run\n")
    started = time.time() - 60 * minutes
    os.utime(deck, (started, started))
    if log is not None:
        (folder / "run.log").write_text(log)


def test_ended_and_open_runs_are_told_apart(tmp_path):
    spec = tmp_path / "spec"
    run_folder(spec, "offset", "tt_sample_1", "offset_mv = 1.0\nNote: Simulation executed from .control section\n")
    run_folder(spec, "offset", "tt_sample_2", "Doing analysis at TEMP = 27\n", minutes=12)
    run_folder(spec, "spike_rate", "ss_vin_30m", minutes=45)
    (spec / "spike_rate" / "not_a_run").mkdir()
    lines = progress(spec)
    assert lines == ["ci_progress: offset: 2 runs started, 1 ended; open: tt_sample_2 12 min",
                     "ci_progress: spike_rate: 1 runs started, 0 ended; open: ss_vin_30m 45 min"]


def test_failed_run_is_listed_as_open(tmp_path):
    spec = tmp_path / "spec"
    run_folder(spec, "power", "ff", "Error: timestep too small\n", minutes=3)
    assert progress(spec) == ["ci_progress: power: 1 runs started, 0 ended; open: ff 3 min"]


def test_missing_folder_says_no_run_started(tmp_path):
    lines = progress(tmp_path / "absent")
    assert len(lines) == 1 and "no simulation had started" in lines[0]
