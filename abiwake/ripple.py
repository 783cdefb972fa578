"""Post of the ripple bench"""

import sys

import numpy as np

from . import clock, rails, waves
from .errors import MeasureError

CLEAN = "clean.txt"
RUNS = 4
PERIODS = 6

# T_0 is the mean of the clean run's first two settled periods, and each phase run ripples from its first
# settled edge
SETTLED_PERIODS = 2

# The clean run's supply is a plain source, so any movement means that its ripple was not held off
CLEAN_SPREAD = 1e-6

# A run with too few clean or rippled periods has no deviation, so it reads as the whole period
DEAD_DEVIATION = 100.0


def onset(times, supply):
    """The time at which the ripple starts: where the supply first moves by half its largest excursion."""
    times, supply = waves.samples("v(vdd)", times, supply)
    excursion = np.abs(supply - supply[0])
    if not np.max(excursion) > 0:
        raise MeasureError("the supply holds no ripple")
    return float(times[np.argmax(excursion >= np.max(excursion) / 2)])


def reference(times, clock_wave, level):
    """T_0 from the clean run's first two settled periods, or None where it makes fewer."""
    window = clock.settled(times, clock_wave, level, periods=SETTLED_PERIODS)
    if window is None:
        return None
    first, last = window
    return (last - first) / SETTLED_PERIODS


def deviation(times, clock_wave, level, start, t_0):
    """The largest deviation from t_0 of the six rippled periods after the one that start falls in, in % of t_0.

    None where the ripple starts before the block has settled (its second rising edge), or where the run makes
    fewer than six periods after the onset.
    """
    found = clock.rises(times, clock_wave, level)
    settled = [time for time in found[clock.SETTLED_RISE:] if time <= start]
    rippled = [time for time in found if time > start][:PERIODS + 1]
    if not settled or len(rippled) < PERIODS + 1:
        return None
    periods = np.diff(rippled)
    return float(100 * np.max(np.abs(periods - t_0)) / t_0)


def clean_reference(path, level):
    """T_0 of the clean run's file, which must hold a still supply."""
    vectors = clock.read(path, (clock.CLOCK, clock.SUPPLY))
    spread = float(np.ptp(vectors[clock.SUPPLY]))
    if spread > CLEAN_SPREAD:
        raise MeasureError(f"{path.name}: the clean run's supply moves by {spread * 1e3:.3g} mV")
    return reference(vectors["time"], vectors[clock.CLOCK], level)


def measure(folder, vdd):
    rails.check(folder / rails.START, vdd)
    t_0 = clean_reference(folder / CLEAN, vdd / 2)
    figures = {"t0_us": 0.0 if t_0 is None else t_0 * 1e6}
    for step in range(RUNS):
        vectors = clock.read(folder / f"ripple_{step}.txt", (clock.CLOCK, clock.SUPPLY))
        times = vectors["time"]
        start = onset(times, vectors[clock.SUPPLY])
        found = None if t_0 is None else deviation(times, vectors[clock.CLOCK], vdd / 2, start, t_0)
        figures[f"dev_{step}_pct"] = DEAD_DEVIATION if found is None else found
    figures["period_dev_pct"] = max(figures[f"dev_{step}_pct"] for step in range(RUNS))
    return figures


if __name__ == "__main__":
    sys.exit(clock.post("ripple", measure))
