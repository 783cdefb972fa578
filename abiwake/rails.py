"""Rails check of a bench's start"""

import os
import sys
from pathlib import Path

from . import ngspice
from .errors import AbiwakeError, InputError

START = "start.raw"


def check(path, vdd, margin=ngspice.RAIL_MARGIN):
    """Fails when any node of the raw file leaves the rails 0 and vdd by more than margin at any point."""
    names, kinds, points = ngspice.read_raw(path)
    spans = ngspice.voltages_over(names, kinds, points)
    lowest = {name: low for name, (low, _) in spans.items()}
    highest = {name: high for name, (_, high) in spans.items()}
    ngspice.check_rails(lowest, (0.0, vdd), margin)
    ngspice.check_rails(highest, (0.0, vdd), margin)
    return len(spans), len(points)


def environment_supply():
    """The corner's supply that signoff gives a post in SIGNOFF_VDD."""
    word = os.environ.get("SIGNOFF_VDD")
    if word is None:
        raise InputError("SIGNOFF_VDD is not set, so the rails are unknown")
    try:
        vdd = float(word)
    except ValueError:
        raise InputError(f"SIGNOFF_VDD is not a voltage: {word!r}") from None
    if not vdd > 0:
        raise InputError(f"SIGNOFF_VDD is not a positive voltage: {word!r}")
    return vdd


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = Path(arguments[0]) if arguments else folder / START
    try:
        vdd = environment_supply()
        nodes, points = check(path, vdd)
    except AbiwakeError as error:
        print(f"rails: {error}", file=sys.stderr)
        return 1
    print(f"rails: {nodes} nodes stay within 0 and {vdd:g} V over the {points} points of {path.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
