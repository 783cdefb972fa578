"""Post of the supply bench"""

import sys

from . import clock, rails
from .errors import InputError

SUPPLIES = ("2.5", "3.0", "3.3", "3.5", "4.0", "4.5", "5.0")
REFERENCE = "3.3"

# A sweep with a dead point has no slope, so it reads far past any limit
DEAD_SLOPE = 1000.0


def slope_pct_per_v(points, reference):
    """Largest step-to-step frequency change per volt over the frequency at the reference supply, in %/V.

    points maps each supply in volts to its frequency. A dead point (0 Hz) gives DEAD_SLOPE.
    """
    if len(points) < 2 or reference not in points:
        raise InputError("the sweep needs two supplies or more, the reference among them")
    if any(not frequency > 0 for frequency in points.values()):
        return DEAD_SLOPE
    supplies = sorted(points)
    steps = [abs(points[high] - points[low]) / (high - low) for low, high in zip(supplies, supplies[1:])]
    return 100 * max(steps) / points[reference]


def measure(folder, vdd=None):
    """The frequency at each supply of the sweep and the slope, from the bench's wrdata files."""
    frequencies = {}
    for supply in SUPPLIES:
        volts = float(supply)
        rails.check(folder / f"start_{supply}.raw", volts)
        vectors = clock.read(folder / f"clk_{supply}.txt")
        frequencies[volts] = clock.frequency_khz(vectors["time"], vectors[clock.CLOCK], volts / 2)
    figures = {f"freq_{clock.label(volts)}_khz": frequency for volts, frequency in frequencies.items()}
    figures["slope_pct_per_v"] = slope_pct_per_v(frequencies, float(REFERENCE))
    return figures


if __name__ == "__main__":
    sys.exit(clock.post("supply", measure))
