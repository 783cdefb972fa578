"""ngspice runs"""

import os
import re
import shutil
import subprocess
from pathlib import Path

from .errors import InputError, ToolError
from .spec import KITS, PROCESSES

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
FAILURE = re.compile(r"(^|\s)(error|fatal|could not find|singular matrix|timestep too small|aborted)", re.I)


def executable():
    found = shutil.which("ngspice")
    if not found:
        raise ToolError("ngspice is not on the PATH; install ngspice 45 or put it on the PATH")
    return found


def library(kit, process):
    """The .lib line of the kit's combined models at one process corner."""
    if kit not in KITS:
        raise InputError(f"kit {kit!r} is not one Abiwake can simulate (known: {', '.join(KITS)})")
    if process not in PROCESSES:
        raise InputError(f"process corner {process!r} is not one of {', '.join(PROCESSES)}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ToolError("PDK_ROOT is not set, so the kit's models can't be found")
    path = Path(root) / KITS[kit] / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise ToolError(f"the kit's model library is missing: {path}")
    return f".lib {path} {process}"


def run(deck, folder, name):
    """Runs one deck in batch, one thread, and returns its printed 'name = number' figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run([executable(), "-b", path.name], cwd=folder, capture_output=True, text=True,
                            env=environment)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    failed = [line for line in log.splitlines() if FAILURE.search(line) and "warning" not in line.lower()]
    if result.returncode != 0 or failed:
        detail = failed[0].strip() if failed else f"exit code {result.returncode}"
        raise ToolError(f"ngspice failed on {path}: {detail}")
    return figures(log)


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match[1]] = float(match[2])
    return found


def read_table(path, columns):
    """Reads a wrdata file into a list of rows with the given number of value columns."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise ToolError(f"{path}:{number}: not a row of numbers: {line[:60]}") from None
        # Keep the value columns, since wrdata repeats the scale before each vector
        if len(values) != 2 * columns:
            raise ToolError(f"{path}:{number}: {len(values)} columns where {2 * columns} were written")
        rows.append(values[1::2])
    if not rows:
        raise ToolError(f"{path}: ngspice wrote no data")
    return rows
