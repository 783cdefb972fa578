"""Tables and verdicts of the own checks"""

import json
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
