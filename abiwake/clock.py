"""Clock measures of the block's benches"""

import os
import sys
from pathlib import Path

from . import ngspice, rails, waves
from .errors import AbiwakeError, InputError

CLOCK = "v(clk)"
SUPPLY = "v(vdd)"

# Skip the partial first cycle and the first whole period, then average three, as the freq bench does
SETTLED_RISE = 1
SETTLED_PERIODS = 3


def rises(times, clock, level):
    """Times at which the clock rises through level."""
    return [edge.time for edge in waves.crossings(times, clock, level, "clock") if edge.rising]


def settled(times, clock, level, first=SETTLED_RISE, periods=SETTLED_PERIODS):
    """Start and stop of the settled whole periods (second to fifth rise), or None when the clock makes fewer."""
    found = rises(times, clock, level)
    if len(found) < first + periods + 1:
        return None
    return found[first], found[first + periods]


def frequency_khz(times, clock, level, periods=SETTLED_PERIODS):
    """Mean frequency over the settled periods in kHz, or 0 when the block makes too few of them."""
    window = settled(times, clock, level, periods=periods)
    if window is None:
        return 0.0
    start, stop = window
    return periods / (stop - start) / 1e3


def read(path, names=(CLOCK,)):
    """The vectors of one wrdata file of a bench, with its time scale."""
    vectors = ngspice.read_vectors(path, ("time", *names))
    waves.samples(Path(path).name, vectors["time"], vectors[names[0]])
    return vectors


def label(volts):
    """A supply as it appears in a figure's name, 2v5 for 2.5 V."""
    whole, _, fraction = f"{float(volts):.1f}".partition(".")
    return f"{whole}v{fraction}"


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def post(name, measure, argv=None):
    """Runs a bench's post: measure(folder, vdd) returns its figures, which are printed as name = number."""
    arguments = sys.argv[1:] if argv is None else argv
    folder = Path(arguments[0]) if arguments else Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = rails.environment_supply()
        if not folder.is_dir():
            raise InputError(f"{folder}: the run folder is missing")
        figures = measure(folder, vdd)
    except AbiwakeError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    show(figures)
    return 0
