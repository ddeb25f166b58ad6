"""Process tree control"""

import contextlib
import os
import signal
import threading
import time
from pathlib import Path

SIGNALS = (signal.SIGTERM, signal.SIGINT)


class Interrupted(BaseException):
    """Raised in the main process when SIGTERM or SIGINT arrives, after every child process was stopped."""

    def __init__(self, number):
        self.number = number
        self.name = signal.Signals(number).name
        super().__init__(f"stopped by {self.name}")


def _parents(proc=Path("/proc")):
    """{pid: parent pid} of every process that is not a zombie."""
    found = {}
    for entry in proc.iterdir():
        if not entry.name.isdigit():
            continue
        try:
            stat = (entry / "stat").read_text()
        except OSError:
            continue
        # The command name in parentheses may hold spaces, so split after its closing parenthesis
        fields = stat[stat.rindex(")") + 2:].split()
        if fields[0] != "Z":
            found[int(entry.name)] = int(fields[1])
    return found


def descendants(pid=None):
    """Every live process below pid, children first."""
    pid = os.getpid() if pid is None else pid
    parents = _parents()
    found, frontier = [], [pid]
    while frontier:
        children = [child for child, parent in parents.items() if parent in frontier]
        found += children
        frontier = children
    return found


def stop_descendants(rounds=50):
    """Kill every process below this one, and again any that a dying child started meanwhile."""
    for _ in range(rounds):
        found = descendants()
        if not found:
            return
        for pid in found:
            with contextlib.suppress(ProcessLookupError, PermissionError):
                os.kill(pid, signal.SIGKILL)
        time.sleep(0.05)


@contextlib.contextmanager
def stopped_on_signals():
    """Inside the block, SIGTERM and SIGINT kill the whole process tree below and raise Interrupted."""

    def handler(number, frame):
        for one in SIGNALS:
            signal.signal(one, signal.SIG_IGN)
        stop_descendants()
        raise Interrupted(number)

    # Only the main thread receives signals, so a study run from another thread leaves them to its owner
    if threading.current_thread() is not threading.main_thread():
        yield
        return

    previous = {one: signal.signal(one, handler) for one in SIGNALS}
    try:
        yield
    finally:
        for one, action in previous.items():
            signal.signal(one, action)
