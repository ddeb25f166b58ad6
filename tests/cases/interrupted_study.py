"""Study stand-in for the interruption tests"""

import subprocess
import sys
from pathlib import Path

from kokif import block, processes, score, search

PEAK = block.Bound("peak", "analytic.peak", None, 1.0)
PARAMETERS = [block.Parameter("analytic.x", 0.0, 1.0)]


class Sleeper:
    """Ends one simulation of its own, then waits on a long child process, as a trial waits on ngspice."""

    def __init__(self, marker, hang):
        self.marker, self.hang = marker, hang

    def __call__(self, values, folder):
        # Leave the traces of one ended ngspice run
        run = Path(folder) / "stage1" / "tt-analytic"
        run.mkdir(parents=True, exist_ok=True)
        (run / ".spiceinit").write_text("")
        (run / "run.log").write_text("done\n")

        # Wait on a child that only a signal ends
        if self.hang:
            child = subprocess.Popen(["sleep", "300"])
            with open(self.marker, "a") as handle:
                handle.write(f"{child.pid}\n")
            child.wait()

        peak = 10 * (values["analytic.x"] - 0.3) ** 2
        value = score.Value(PEAK.name, "tt", (), peak, score.margin(PEAK, peak))
        return search.Result([score.Outcome(PEAK, [value])], ran=["analytic"], simulations=1)


if __name__ == "__main__":
    folder, workers, mode, marker = sys.argv[1], int(sys.argv[2]), sys.argv[3], sys.argv[4]
    try:
        summary = search.run_study(Sleeper(marker, mode == "hang"), PARAMETERS, folder, 2, workers=workers, seed=3)
    except processes.Interrupted as stop:
        sys.exit(128 + stop.number)
    print(f"study ended with {summary.finished} trials")
