"""Tables and verdicts of the own checks"""

import json
import os
import sys
from pathlib import Path


def write_tables(stem, text, data, name):
    """Writes the table as stem.md and the figures as stem.json."""
    stem = Path(stem)
    stem.parent.mkdir(parents=True, exist_ok=True)
    stem.with_suffix(".md").write_text(text)
    stem.with_suffix(".json").write_text(json.dumps(data, indent=1))
    print(f"{name}: wrote {stem.with_suffix('.md')} and {stem.with_suffix('.json')}")


def verdict(name, faults):
    """Prints a FAIL line for each fault, or PASS, and returns the exit status."""
    for fault in faults:
        print(f"{name} FAIL {fault}")
    if faults:
        return 1
    print(f"{name} PASS")
    return 0


# Front end of the studies that run signoff sim

def study_options(parser, config, table):
    """Adds the signoff configuration, the table stem and the cores that a study through signoff sim takes."""
    parser.add_argument("--config", default=config, help="signoff configuration")
    parser.add_argument("--table", default=table, help="table stem; .md and .json are written")
    parser.add_argument("-j", "--jobs", type=int, help="cores for signoff sim, all usable ones unless given")


def cores(jobs):
    """The cores given, or all that the process may run on."""
    return jobs or len(os.sched_getaffinity(0))


def command_line(module, argv):
    """The command that made a table, as its first line names it."""
    return f"python -m {module} " + " ".join(sys.argv[1:] if argv is None else argv)


def clear_tables(stem):
    """Drops the last run's tables, so that a failed run leaves none."""
    for suffix in (".md", ".json"):
        Path(stem).with_suffix(suffix).unlink(missing_ok=True)


# Agreement with an earlier run

def moves(rows):
    """One line for each (figure, old, new, tolerance) row whose figure moves past its tolerance."""
    return [f"{figure} moved from {old:.6g} to {new:.6g}, by {new - old:+.3g}, past {tolerance:.3g}"
            for figure, old, new, tolerance in rows if not abs(new - old) <= tolerance]
