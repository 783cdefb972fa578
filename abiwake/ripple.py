"""Post of the ripple bench"""

import sys

import numpy as np

from . import clock, rails, waves
from .errors import MeasureError

RUNS = 4
PERIODS = 6

# A run with too few clean or rippled periods has no deviation, so it reads as the whole period
DEAD_DEVIATION = 100.0


def onset(times, supply):
    """The time at which the ripple starts: where the supply first moves by half its largest excursion."""
    times, supply = waves.samples("v(vdd)", times, supply)
    excursion = np.abs(supply - supply[0])
    if not np.max(excursion) > 0:
        raise MeasureError("the supply holds no ripple")
    return float(times[np.argmax(excursion >= np.max(excursion) / 2)])


def deviation(times, clock_wave, level, start):
    """T_0 from the settled clean periods before start, and the largest deviation of the six rippled periods
    after the one that start falls in, in % of T_0. None where the run makes too few periods."""
    found = clock.rises(times, clock_wave, level)
    clean = [time for time in found[clock.SETTLED_RISE:] if time <= start]
    rippled = [time for time in found if time > start][:PERIODS + 1]
    if len(clean) < 2 or len(rippled) < PERIODS + 1:
        return None
    t_0 = (clean[-1] - clean[0]) / (len(clean) - 1)
    periods = np.diff(rippled)
    return t_0, float(100 * np.max(np.abs(periods - t_0)) / t_0)


def measure(folder, vdd):
    rails.check(folder / rails.START, vdd)
    figures, worst = {}, 0.0
    for step in range(RUNS):
        vectors = clock.read(folder / f"ripple_{step}.txt", (clock.CLOCK, clock.SUPPLY))
        times = vectors["time"]
        found = deviation(times, vectors[clock.CLOCK], vdd / 2, onset(times, vectors[clock.SUPPLY]))
        t_0, run_worst = (0.0, DEAD_DEVIATION) if found is None else found
        figures[f"t0_{step}_us"] = t_0 * 1e6
        figures[f"dev_{step}_pct"] = run_worst
        worst = max(worst, run_worst)
    figures["period_dev_pct"] = worst
    return figures


if __name__ == "__main__":
    sys.exit(clock.post("ripple", measure))
