"""Post of the current bench"""

import sys

from . import clock, rails, waves

# The last three nominal periods of the window, where a dead block is read
DEAD_STRETCH = 30e-6


def window(times, clock_wave, level):
    """The three settled periods, or the last stretch of the run with no period when the block is dead."""
    found = clock.settled(times, clock_wave, level)
    if found is None:
        return times[-1] - DEAD_STRETCH, times[-1], 0
    return found[0], found[1], clock.SETTLED_PERIODS


def supply_current(vectors, vdd):
    """The block's mean VDD current in amperes over its window, and the whole periods in that window."""
    times = vectors["time"]
    start, stop, periods = window(times, vectors[clock.CLOCK], vdd / 2)
    return -waves.mean(times, vectors["i(vdd)"], start, stop, "i(vdd)"), periods


def measure(folder, vdd):
    rails.check(folder / rails.START, vdd)
    idd, _ = supply_current(clock.read(folder / "current.txt", (clock.CLOCK, "i(vdd)")), vdd)
    return {"idd_ua": idd * 1e6}


if __name__ == "__main__":
    sys.exit(clock.post("current", measure))
