"""Running ngspice in batch mode and reading its wrdata files."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from .errors import MeasurementError, SimulationError

LOG_FAULTS = (
    "simulation(s) aborted",
    "timestep too small",
    "no such vector",
    "singular matrix",
    "is not available or has zero length",
)

# command benches start in the project's root
ROOT = Path.cwd()


def spiceinit(folder):
    """Single-threaded ngspice that finds the project's files; it reads .spiceinit where it starts."""
    (Path(folder) / ".spiceinit").write_text(
        "set num_threads=1\n"
        "set ng_nomodcheck\n"
        "set ngbehavior=hsa\n"
        f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")


NODE_LINE = re.compile(r"\.ic\s+v\((\S+?)\)\s*=\s*(\S+)", re.I)


def run_steady(deck_path, folder, timeout_s=600):
    """run, refusing a deck whose operating point fell back to a transient one.

    That fallback is silent and leaves the loops in any state.
    """
    text = run(deck_path, folder, timeout_s)
    if re.search(r"transient op", text, re.I):
        raise SimulationError(f"{Path(deck_path).name}: the operating point fell back to a transient solution")
    return text


def read_nodes(path):
    """Node voltages as ngspice's wrnodev writes them (.ic lines)."""
    source = Path(path)
    if not source.is_file():
        raise MeasurementError(f"operating point file {source} does not exist")
    voltages = {}
    for number, line in enumerate(source.read_text(errors="replace").splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        match = NODE_LINE.fullmatch(stripped)
        if not match:
            raise MeasurementError(f"{source} line {number} is not a node voltage: {stripped!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasurementError(f"{source} line {number} holds a voltage that is not a number: {stripped!r}") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{source} line {number} holds a voltage that is not finite: {stripped!r}")
        voltages[match.group(1).lower()] = value
    if not voltages:
        raise MeasurementError(f"{source} holds no node voltage")
    return voltages


def nodeset_text(voltages, title):
    return f"* {title}\n" + "".join(f".nodeset v({node}) = {value!r}\n" for node, value in voltages.items())


def bench_setup():
    """A command bench's folder, header, netlist and supply from signoff, with its spiceinit."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    spiceinit(folder)
    return folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"])


def run(deck_path, folder, timeout_s=600):
    deck = Path(deck_path).resolve()
    work = Path(folder)
    if not deck.is_file():
        raise SimulationError(f"deck {deck} does not exist")
    if not work.is_dir():
        raise SimulationError(f"run folder {work} does not exist")
    if not (isinstance(timeout_s, (int, float)) and math.isfinite(timeout_s) and timeout_s > 0):
        raise SimulationError(f"timeout must be a positive number of seconds, got {timeout_s!r}")

    program = shutil.which("ngspice")
    if program is None:
        raise SimulationError("ngspice is not on PATH")

    log = work / f"{deck.stem}.log"
    if log.exists():
        log.unlink()
    environment = dict(os.environ, OMP_NUM_THREADS="1")

    try:
        finished = subprocess.run(
            [program, "-b", "-o", str(log), str(deck)],
            cwd=work,
            env=environment,
            stdin=subprocess.DEVNULL,
            capture_output=True,
            text=True,
            timeout=timeout_s,
        )
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice on {deck.name} did not finish within {timeout_s} s") from None
    except OSError as error:
        raise SimulationError(f"ngspice could not be started: {error}") from None

    if finished.returncode != 0:
        tail = (finished.stderr or finished.stdout or "").strip().splitlines()[-5:]
        detail = "; ".join(tail) if tail else "no output"
        raise SimulationError(f"ngspice on {deck.name} exited with code {finished.returncode} ({detail})")

    if not log.is_file():
        raise SimulationError(f"ngspice on {deck.name} wrote no log {log}")
    text = log.read_text(errors="replace")

    # ngspice exits with 0 after most errors in batch mode, so the log is the only witness
    for number, line in enumerate(text.splitlines(), start=1):
        lowered = line.strip().lower()
        if lowered.startswith("error") or any(fault in lowered for fault in LOG_FAULTS):
            raise SimulationError(f"{log} line {number}: {line.strip()}")
    return text


def read_wrdata(path, names, complex_data=False):
    if isinstance(names, str):
        names = [names]
    names = list(names)
    if not names or not all(isinstance(name, str) and name.strip() for name in names):
        raise MeasurementError(f"vector names must be non-empty strings, got {names!r}")
    if len(set(names)) != len(names):
        raise MeasurementError(f"vector names repeat: {names!r}")

    source = Path(path)
    if not source.is_file():
        raise MeasurementError(f"wrdata file {source} does not exist")
    lines = [line for line in source.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"wrdata file {source} is empty")

    # header check
    per_vector = 2 if complex_data else 1
    expected = []
    for name in names:
        expected += name.lower().split() * per_vector
    header = lines[0].split()
    if _is_number(header[0]):
        raise MeasurementError(f"{source} has no header line (set wr_vecnames before wrdata)")
    if [token.lower() for token in header[1:]] != expected:
        raise MeasurementError(
            f"{source} header {' '.join(header)!r} does not carry the vectors {names!r}"
            f" as {'complex' if complex_data else 'real'} data"
        )

    # data rows
    columns = 1 + per_vector * len(names)
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        if len(tokens) != columns:
            raise MeasurementError(f"{source} line {number} has {len(tokens)} columns, expected {columns}")
        try:
            values = [float(token) for token in tokens]
        except ValueError:
            raise MeasurementError(f"{source} line {number} holds a token that is not a number: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{source} line {number} holds a non-finite value: {line.strip()!r}")
        rows.append(values)
    if not rows:
        raise MeasurementError(f"{source} has a header but no data rows")

    table = np.array(rows, dtype=float)
    result = {"scale": table[:, 0]}
    for index, name in enumerate(names):
        first = 1 + per_vector * index
        if complex_data:
            result[name] = table[:, first] + 1j * table[:, first + 1]
        else:
            result[name] = table[:, first]
    return result


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True
