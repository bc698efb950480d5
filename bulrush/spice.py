import math
import os
import re
import subprocess
import threading
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    pass


# ngspice failure forms; ASAP7 runs can abort with exit code 0, so the log decides
FAILURE_PATTERNS = [
    re.compile(r"\bError\b"),
    re.compile(r"error:", re.IGNORECASE),
    re.compile(r"\bFatal\b", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted"),
    re.compile(r"Timestep too small", re.IGNORECASE),
    re.compile(r"doAnalyses"),
    re.compile(r"no such command"),
    re.compile(r"Unable to open", re.IGNORECASE),
    re.compile(r"Too (few|many) parameters for subcircuit", re.IGNORECASE),
    re.compile(r"Undefined parameter", re.IGNORECASE),
]

MEASURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)")


# live ngspice processes of this bench, so that one failed run can stop the others
_live = set()
_live_lock = threading.Lock()
_stopped = []

# ngspice processes of this bench at once; a bench sharing the machine with others sets it lower
_slots = threading.BoundedSemaphore(64)


def limit_runs(count):
    """Run at most count ngspice processes of this bench at once; the others wait for a slot."""
    global _slots
    if int(count) != count or count < 1:
        raise ValueError(f"at least one simultaneous run, not {count}")
    _slots = threading.BoundedSemaphore(int(count))


def command(deck_name, log_name):
    """The ngspice command line for one run."""
    return ["ngspice", "-b", deck_name, "-o", log_name]


def stop_all(reason):
    """Kill every ngspice that this process is running, and refuse new runs."""
    with _live_lock:
        _stopped.append(reason)
        for process in _live:
            process.kill()


def header():
    lines = []
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(variable)
        if not value:
            raise SimulationError(f"${variable} is not set: run under a signoff command bench")
        path = Path(value)
        if not path.is_file():
            raise SimulationError(f"${variable} names {path}, which is not a file")
        lines.append(f'.include "{path.resolve()}"')
    return "\n".join(lines) + "\n"


def stopped_on_step(error):
    """Whether a failed run stopped on a too small time step, the one failure that a run at a shorter
    maximum step may cure (BSIM-CMG has no voltage limiting, so one Newton iterate can run away)."""
    return "Timestep too small" in str(error)


def failure_lines(text):
    return [line.strip() for line in text.splitlines()
            if any(pattern.search(line) for pattern in FAILURE_PATTERNS)]


def run(deck_text, folder, name):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    if log.exists():
        log.unlink()
    with _slots:
        return _run_in_slot(deck, log, folder)


def _run_in_slot(deck, log, folder):
    with _live_lock:
        if _stopped:
            raise SimulationError(f"{deck}: not started, {_stopped[0]}")
        try:
            process = subprocess.Popen(command(deck.name, log.name), cwd=folder,
                                       stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                       stderr=subprocess.PIPE, text=True, errors="replace")
        except FileNotFoundError as error:
            raise SimulationError(f"ngspice could not be started: {error}") from error
        _live.add(process)
    try:
        stdout, stderr = process.communicate()
    finally:
        with _live_lock:
            _live.discard(process)
            stopped = list(_stopped)
    result = subprocess.CompletedProcess(process.args, process.returncode, stdout, stderr)
    if stopped:
        raise SimulationError(f"{deck}: stopped, {stopped[0]}")
    if not log.is_file():
        raise SimulationError(f"{deck}: ngspice wrote no log (exit code {result.returncode})\n"
                              f"{result.stderr.strip()}")
    log_text = log.read_text(errors="replace")
    failures = failure_lines(log_text) + failure_lines(result.stdout) + failure_lines(result.stderr)
    if result.returncode != 0 or failures:
        shown = "\n".join(failures[:20]) or result.stderr.strip()[-2000:]
        raise SimulationError(f"{deck}: ngspice failed (exit code {result.returncode}), "
                              f"see {log}\n{shown}")
    return log


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no wrdata file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")
    names = lines[0].split()
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated column names {names}")
    if all(is_number(name) for name in names):
        raise ValueError(f"{path}: first line holds numbers, not column names "
                         "(write with set wr_vecnames)")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} columns, header has {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise ValueError(f"{path}:{number}: not a number: {line.strip()}") from error
        if not all(math.isfinite(value) for value in row):
            raise ValueError(f"{path}:{number}: not a finite number: {line.strip()}")
        rows.append(row)
    if not rows:
        raise ValueError(f"{path}: no data rows")
    table = np.array(rows, dtype=float)
    return {name: table[:, column].copy() for column, name in enumerate(names)}


def measures(log_text, names):
    found = {}
    for line in log_text.splitlines():
        match = MEASURE_LINE.match(line)
        if match:
            found.setdefault(match.group(1).lower(), []).append(match.group(2))
    values = {}
    for name in names:
        readings = found.get(name.lower())
        if not readings:
            raise SimulationError(f"measure {name} not in the log")
        numbers = []
        for reading in readings:
            try:
                number = float(reading)
            except ValueError:
                raise SimulationError(f"measure {name} reads {reading!r}") from None
            if not math.isfinite(number):
                raise SimulationError(f"measure {name} reads {reading!r}")
            numbers.append(number)
        if len(set(numbers)) > 1:
            raise SimulationError(f"measure {name} printed different values {numbers}")
        values[name] = numbers[0]
    return values
