"""ngspice batch runs and output files."""

import math
from pathlib import Path
import re
import shutil
import subprocess

import numpy as np

FAILURES = [
    re.compile(r"\bError\b"),
    re.compile(r"error:", re.IGNORECASE),
    re.compile(r"no convergence", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
]

PRINT = re.compile(r"^\s*(\S+)\s*=\s*(.*?)\s*$")


class SimulationError(RuntimeError):
    pass


class ReadError(ValueError):
    pass


def check_log(log_text, source="ngspice log"):
    """Raise SimulationError if the log reports an error or a failed analysis."""
    failed = [line.strip() for line in log_text.splitlines()
              if any(pattern.search(line) for pattern in FAILURES)]
    if failed:
        shown = "\n  ".join(failed[:10])
        raise SimulationError(f"{source} reports a failure:\n  {shown}")


def run(deck_text, workdir, name, timeout=600):
    """Run a deck in batch mode in workdir and return the log text."""
    program = shutil.which("ngspice")
    if program is None:
        raise SimulationError("ngspice is not on PATH")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / f"{name}.sp"
    log = workdir / f"{name}.log"
    deck.write_text(deck_text if deck_text.endswith("\n") else deck_text + "\n")

    # Run with no stdin, because CI has none and ngspice must never wait on a prompt
    try:
        with open(log, "w") as stream:
            result = subprocess.run(
                [program, "-b", deck.name], cwd=workdir, stdin=subprocess.DEVNULL,
                stdout=stream, stderr=subprocess.STDOUT, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice did not finish {deck} in {timeout} s") from None

    # Check the exit code, then the log
    log_text = log.read_text(errors="replace")
    if result.returncode != 0:
        tail = "\n  ".join(log_text.splitlines()[-10:])
        raise SimulationError(
            f"ngspice exited with {result.returncode} on {deck}, see {log}:\n  {tail}")
    check_log(log_text, str(log))
    return log_text


def read_table(path, single_scale=False):
    """Read a wrdata file into (scale, vector, vector, ...) arrays.

    By default every vector comes as a scale and value pair, and every
    repeated scale column must match the first. Pass single_scale=True for
    files written with wr_singlescale set. A header line from wr_vecnames
    is skipped.
    """
    path = Path(path)
    lines = [line.split() for line in path.read_text(errors="replace").splitlines()]
    lines = [fields for fields in lines if fields]
    if lines and not any(_numeric(field) for field in lines[0]):
        lines = lines[1:]
    if not lines:
        raise ReadError(f"{path} holds no data")

    # Parse the rows
    width = len(lines[0])
    rows = []
    for number, fields in enumerate(lines, 1):
        if len(fields) != width:
            raise ReadError(f"{path} row {number} has {len(fields)} columns, expected {width}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ReadError(f"{path} row {number} is not numeric: {' '.join(fields)}") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ReadError(f"{path} holds NaN or infinite values")

    # Split into scale and vectors
    scale = table[:, 0]
    if single_scale:
        if width < 2:
            raise ReadError(f"{path} has no vector columns")
        return (scale,) + tuple(table[:, column] for column in range(1, width))
    if width % 2:
        raise ReadError(f"{path} has {width} columns, not scale and value pairs")
    for column in range(2, width, 2):
        if not np.allclose(table[:, column], scale, rtol=1e-9, atol=0):
            raise ReadError(f"{path} column {column + 1} does not repeat the scale column")
    return (scale,) + tuple(table[:, column] for column in range(1, width, 2))


def _numeric(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_prints(log_text, names=None):
    """Collect `name = number` lines from an ngspice log.

    With names given, every name must appear exactly once with a finite
    number, and the keys follow the given spelling. Names match without
    regard to case, because ngspice lowercases vector names. Without names,
    every line that parses is returned and other lines are ignored.
    """
    wanted = None if names is None else {name.lower(): name for name in names}
    values = {}
    for line in log_text.splitlines():
        match = PRINT.match(line)
        if not match:
            continue
        label, text = match.groups()
        if wanted is not None:
            if label.lower() not in wanted:
                continue
            label = wanted[label.lower()]
        try:
            value = float(text)
        except ValueError:
            if wanted is None:
                continue
            raise ReadError(f"{label} has no readable number in: {line.strip()}") from None
        if not math.isfinite(value):
            raise ReadError(f"{label} is not finite in: {line.strip()}")
        if label in values:
            raise ReadError(f"{label} is printed more than once")
        values[label] = value

    if wanted is not None:
        missing = [name for name in wanted.values() if name not in values]
        if missing:
            raise ReadError(f"log has no value for {', '.join(missing)}")
    return values


def read_named(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames into named arrays.

    The first column is the scale. A name that repeats keeps its first column.
    """
    path = Path(path)
    lines = [line.split() for line in path.read_text(errors="replace").splitlines()]
    lines = [fields for fields in lines if fields]
    if not lines or any(_numeric(field) for field in lines[0]):
        raise ReadError(f"{path} has no header of vector names")
    names, rows = lines[0], lines[1:]
    if not rows:
        raise ReadError(f"{path} holds no data")
    for number, fields in enumerate(rows, 2):
        if len(fields) != len(names):
            raise ReadError(f"{path} line {number} has {len(fields)} columns, expected {len(names)}")
    try:
        table = np.array([[float(field) for field in fields] for fields in rows])
    except ValueError:
        raise ReadError(f"{path} holds a value that is not numeric") from None
    if not np.all(np.isfinite(table)):
        raise ReadError(f"{path} holds NaN or infinite values")
    vectors = {}
    for column, name in enumerate(names):
        vectors.setdefault(name.lower(), table[:, column])
    return vectors
