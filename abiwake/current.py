"""Post of the current bench"""

import sys

from . import clock, rails, waves
from .errors import MeasureError

PARTS = ("bias", "ramp", "upper", "lower", "latch")
COMPARATORS = ("upper", "lower")

# The last three nominal periods of the window, where a dead block is read
DEAD_STRETCH = 30e-6

# The stretch over which the comparator's least current is taken: long against the ringing of the ammeters
# and short against the half period in which its second stage is off
TAIL_SPAN = 1e-6

# The copy is the same circuit as the block, so its parts add up to the block's current
PARTS_TOLERANCE = 0.01


def window(times, clock_wave, level):
    """The three settled periods, or the last stretch of the run with no period when the block is dead."""
    found = clock.settled(times, clock_wave, level)
    if found is None:
        return times[-1] - DEAD_STRETCH, times[-1], 0
    return found[0], found[1], clock.SETTLED_PERIODS


def shares(vectors, vdd):
    """idd_ua of the block, and the mean current of each part of the copy with the comparators' split."""
    times = vectors["time"]
    start, stop, periods = window(times, vectors[clock.CLOCK], vdd / 2)
    idd = -waves.mean(times, vectors["i(vdd)"], start, stop, "i(vdd)")
    figures = {"idd_ua": idd * 1e6}

    # Read the copy over its own settled periods
    copy_start, copy_stop, copy_periods = window(times, vectors["v(copy_clk)"], vdd / 2)
    if copy_periods != periods:
        raise MeasureError("the copy of the block oscillates where the block does not, or the other way round")
    parts = {}
    for part in PARTS:
        parts[part] = waves.mean(times, vectors[f"i(v{part})"], copy_start, copy_stop, f"i(v{part})")
        figures[f"{part}_ua"] = parts[part] * 1e6
    total = sum(parts.values())
    figures["parts_ua"] = total * 1e6
    if abs(total - idd) > PARTS_TOLERANCE * abs(idd):
        raise MeasureError(f"the parts of the copy draw {total * 1e6:.4g} uA against the block's {idd * 1e6:.4g} uA, "
                           f"so the copy is not wired as the block")

    # Split each comparator into its least current and the charge it draws above that in a period
    period = (copy_stop - copy_start) / copy_periods if copy_periods else 0.0
    for part in COMPARATORS:
        tail = waves.least_mean(times, vectors[f"i(v{part})"], copy_start, copy_stop, TAIL_SPAN, f"i(v{part})")
        figures[f"{part}_tail_ua"] = tail * 1e6
        figures[f"{part}_output_pc"] = (parts[part] - tail) * period * 1e12
    figures["latch_pc"] = parts["latch"] * period * 1e12
    return figures


def measure(folder, vdd):
    rails.check(folder / rails.START, vdd)
    names = (clock.CLOCK, "i(vdd)", "v(copy_clk)", *(f"i(v{part})" for part in PARTS))
    return shares(clock.read(folder / "current.txt", names), vdd)


if __name__ == "__main__":
    sys.exit(clock.post("current", measure))
