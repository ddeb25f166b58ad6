"""Batch ngspice runs"""

import re
import shutil
import subprocess
from pathlib import Path

from . import pdk

FIGURE = re.compile(r"^([A-Za-z_]\w*) = (.*)$")
FLOAT = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")
ERRORS = re.compile(r"(?im)^(?:error\b.*|.*\berror:.*|.*fatal.*|.*could not find.*|.*unknown subckt.*|.*measure .* failed.*|"
                    r".*no such vector.*|.*aborted.*|.*(?:nodeset|ic) on non-existent node.*)$")
# Stop a hung run only: the spike-rate run at 30 mV took 1181 s on one core of a loaded machine
TIMEOUT_SECONDS = 3600


class RunError(Exception):
    def __init__(self, message, log=None):
        super().__init__(f"{message}" + (f" (log: {log})" if log else ""))
        self.log = log


def executable():
    found = shutil.which("ngspice")
    if not found:
        raise RunError("ngspice is not on PATH")
    return found


def parse(text, wanted, log=None):
    """{name: [values]} of the wanted figures; a wanted line that is no number, or a wanted name never printed, is an error."""
    values = {name: [] for name in wanted}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match[1] not in values:
            continue
        word = match[2].split()[0] if match[2].split() else ""
        if not FLOAT.match(word):
            raise RunError(f"'{line.strip()}' does not hold a number for {match[1]}", log)
        number = float(word)
        if number != number or number in (float("inf"), float("-inf")):
            raise RunError(f"{match[1]} is not finite", log)
        values[match[1]].append(number)
    if missing := [name for name, found in values.items() if not found]:
        raise RunError(f"no value printed for {', '.join(missing)}", log)
    return values


def run(deck, folder, wanted, kit=pdk.KIT, timeout=TIMEOUT_SECONDS):
    """Run one deck in its own folder with one thread, and return its wanted figures."""
    folder = pdk.prepare(folder, kit)
    program = executable()
    (folder / "deck.sp").write_text(deck)
    log = folder / "run.log"
    try:
        done = subprocess.run([program, "-b", "deck.sp"], cwd=folder, env=pdk.environment(kit), capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        log.write_text("timed out\n")
        raise RunError(f"ngspice ran past {timeout} s", log) from None
    text = done.stdout + "\n" + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise RunError(f"ngspice exited with {done.returncode}", log)
    if errors := ERRORS.findall(text):
        raise RunError(f"ngspice: {errors[0].strip()}", log)
    return parse(text, wanted, log)
