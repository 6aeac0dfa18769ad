"""ngspice runs of the model's decks and strict reading of what they write."""

import math
import re
import subprocess
from pathlib import Path

import numpy as np

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*(\S.*?)\s*$")
SUPPLY = re.compile(r"^\.param\s+vdd\s*=\s*\S+\s*$", re.IGNORECASE)
MISMATCH = re.compile(r"^\.param\s+mc_mm_switch\s*=\s*\S+\s*$", re.IGNORECASE)
SEED = re.compile(r"^\.option\s+seed\s*=\s*\S+\s*$", re.IGNORECASE)

# lines of an ngspice log that void a run
FAILURES = re.compile(r"^\s*(error|fatal)|\berror:|doAnalyses:|simulation\(s\) aborted|"
                      r"no convergence|timestep too small|singular matrix", re.IGNORECASE)
# A stop condition that a deck sets to end its run early pauses the analysis, and
# ngspice reports the pause as doAnalyses with the last message it holds, which
# can be one from a gmin step that later converged, then "simulation interrupted".
# A failed analysis is "aborted" instead.
ANALYSES = re.compile(r"^\s*doAnalyses:")
PAUSED = re.compile(r"^\s*(run )?simulation interrupted\s*$")


class SimulationError(RuntimeError):
    pass


def _replaced(lines, pattern, label, line):
    found = [n for n, text in enumerate(lines) if pattern.match(text)]
    if len(found) != 1:
        raise SimulationError(f"header has {len(found)} '{label}' lines, expected one")
    lines[found[0]] = line


def header_at_supply(text, vdd):
    """The header with its one .param vdd line set to vdd."""
    lines = text.splitlines()
    _replaced(lines, SUPPLY, ".param vdd", f".param vdd={vdd:g}")
    return "\n".join(lines) + "\n"


def header_with_mismatch(text, seed):
    """The header with the kit's mismatch switched on and its seed set."""
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise SimulationError(f"seed {seed!r} is not a positive integer")
    lines = text.splitlines()
    _replaced(lines, MISMATCH, ".param MC_MM_SWITCH", ".param MC_MM_SWITCH=1")
    _replaced(lines, SEED, ".option seed", f".option seed={seed}")
    return "\n".join(lines) + "\n"


def run(deck, name, folder):
    """Runs one deck in folder and returns what it printed. Raises when ngspice fails.

    Messages on stderr are kept apart from the printed figures, because ngspice
    writes them unbuffered and they would split a figure's line.
    """
    folder = Path(folder)
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    messages = folder / f"{name}.err"
    path.write_text(deck)
    with open(log, "w") as out, open(messages, "w") as err:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=err,
                                stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"{path}: ngspice exited with {result.returncode}, see {log} and {messages}")
    failed = failure(text.splitlines() + messages.read_text(errors="replace").splitlines())
    if failed is not None:
        raise SimulationError(f"{path}: {failed.strip()}")
    return text


def failure(lines):
    """The first line of a log that voids its run, or None."""
    lines = list(lines)
    for n, line in enumerate(lines):
        if not FAILURES.search(line):
            continue
        following = [text for text in lines[n + 1:] if text.strip()]
        if ANALYSES.match(line) and following and PAUSED.match(following[0]):
            continue
        return line
    return None


def figures(text, names, source="log"):
    """Values of the 'name = number' lines for every one of names."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, field = match.groups()
        if not re.fullmatch(NUMBER, field):
            raise SimulationError(f"{source}: unparsed value in '{line.strip()}'")
        value = float(field)
        if not math.isfinite(value):
            raise SimulationError(f"{source}: {name} is not finite")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"{source}: no value for {', '.join(missing)}")
    return values


def table(path, columns):
    """A wrdata file as an array of its columns. Raises on a missing, short or garbled file."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns or not all(re.fullmatch(NUMBER, f) for f in fields):
            raise SimulationError(f"{path}:{number}: unparsed line '{line.strip()}'")
        rows.append([float(f) for f in fields])
    if len(rows) < 2:
        raise SimulationError(f"{path}: {len(rows)} rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: values that are not finite")
    return data
