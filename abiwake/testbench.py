"""Cell testbench decks"""

import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2

from . import ngspice
from .errors import InputError, ToolError

TEMPLATES = Path(__file__).resolve().parent.parent / "testbenches"
SUFFIX = ".sp.j2"

# Corners run side by side, as CI's two cores allow
CORNERS_AT_ONCE = 2

# A missing model makes ngspice warn and then drop the device, and it may still exit 0
MISSING_MODEL = re.compile(r"can't find model|unable to find definition of model|could not find a valid modelname|"
                           r"no such device or model|unknown subckt|unknown model", re.I)
POINT = re.compile(r"^\s*point\s*=\s*(\S+)\s*$")

# alter keeps the model bin of the old geometry (design review DR-28), so geometry moves only by alterparam
ALTERED_GEOMETRY = re.compile(r"^\s*alter\s+(?:@\S+\[(?:w|l|nf)\]|\S+\s+(?:w|l|nf)\s*=)", re.I | re.M)


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)


def names():
    """The testbench templates under testbenches/, by name."""
    return sorted(path.name[:-len(SUFFIX)] for path in TEMPLATES.glob(f"*{SUFFIX}"))


def check_geometry(deck, where="the deck"):
    """Refuses a deck that changes a device's w, l or nf with alter."""
    match = ALTERED_GEOMETRY.search(deck)
    if match:
        raise InputError(f"{where} alters a device's geometry ({match[0].strip()}), which keeps the old model bin; "
                         f"use alterparam and reset")


def render(name, **context):
    """The deck of one testbench, rendered from testbenches/NAME.sp.j2."""
    path = TEMPLATES / f"{name}{SUFFIX}"
    if not path.is_file():
        raise InputError(f"{path}: no such testbench template")
    try:
        deck = environment().get_template(path.name).render(**context)
    except jinja2.UndefinedError as error:
        raise InputError(f"{path.name}: {error}") from None
    if not deck.startswith("*"):
        raise InputError(f"{path.name}: a deck starts with its title line")
    check_geometry(deck, path.name)
    return deck


def check_log(text, where):
    """Raises ToolError on an error, fatal or missing-model line of an ngspice log."""
    for line in text.splitlines():
        if MISSING_MODEL.search(line):
            raise ToolError(f"{where}: a model is missing: {line.strip()}")
        if ngspice.FAILURE.search(line) and "warning" not in line.lower():
            raise ToolError(f"{where}: {line.strip()}")


def points(text, figures, where, fresh=None):
    """The figures of each point, in order, from 'point = K' lines each followed by its 'name = number' lines.

    Every point must print each name of figures exactly once, as a finite number, and the points must run 1, 2, 3
    and so on. A point whose figures of fresh (all of figures unless given) repeat the previous point's exactly gave
    no new result, as when its analysis failed, and fails the run.
    """
    figures = tuple(figures)
    fresh = tuple(figures if fresh is None else fresh)

    # Split the log at its point lines
    blocks = [[]]
    for line in text.splitlines():
        match = POINT.match(line)
        if match:
            if match[1] != str(len(blocks)):
                raise ToolError(f"{where}: point {match[1]} comes where point {len(blocks)} is due")
            blocks.append([])
        else:
            blocks[-1].append(line)
    before, blocks = blocks[0], blocks[1:]
    early = [line.partition("=")[0].strip() for line in before if line.partition("=")[0].strip() in figures]
    if early:
        raise ToolError(f"{where}: {early[0]} is printed before the first point")
    if not blocks:
        raise ToolError(f"{where}: ngspice printed no point")

    # Read each point's figures, and refuse one that repeats the point before it
    found = []
    for number, block in enumerate(blocks, 1):
        point = ngspice.required_figures("\n".join(block), figures, who=f"{where}: point {number}")
        if found and fresh and all(point[name] == found[-1][name] for name in fresh):
            raise ToolError(f"{where}: point {number} gave no new result (its figures repeat point {number - 1})")
        found.append(point)
    return found


def run(deck, folder, name="bench"):
    """Runs one deck in its own folder with one ngspice thread, checks its log, and returns the log."""
    folder = Path(folder)
    log_path = folder / f"{name}.log"
    log_path.unlink(missing_ok=True)
    try:
        ngspice.run(deck, folder, name)
    except ToolError:
        if log_path.is_file():
            check_log(log_path.read_text(), str(folder / f"{name}.sp"))
        raise
    text = log_path.read_text()
    check_log(text, str(folder / f"{name}.sp"))
    return text


def workers(jobs=None):
    """The corners run at once: jobs if given, else two, never more than the usable cores."""
    usable = len(os.sched_getaffinity(0))
    if jobs is not None and jobs < 1:
        raise InputError(f"at least one corner runs at a time, not {jobs}")
    return max(1, min(jobs or CORNERS_AT_ONCE, usable))


def side_by_side(jobs, at_once=None):
    """Calls each job, a corner's run, with at most at_once of them running, and returns their results in order."""
    jobs = list(jobs)
    if not jobs:
        return []
    with ThreadPoolExecutor(max_workers=workers(at_once)) as pool:
        futures = [pool.submit(job) for job in jobs]
        return [future.result() for future in futures]
