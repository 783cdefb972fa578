"""Post of the startup bench"""

import dataclasses
import sys

import numpy as np

from . import clock, rails, spec, waves
from .errors import MeasureError

WINDOW = 100e-6
START_LEVEL = 2.5

# VDD is taken to pass 2.5 V at 2.499 V, because at the 2.5 V corners the ramp ends exactly on it
START_MARGIN = 1e-3

# Levels of a full swing as shares of VDD at the same instant, read once VDD is a tenth of its final value
LOW, HALF, HIGH = 0.1, 0.5, 0.9
AWAKE = 0.1

LIMITS_FILE = "signoff/relax_osc.limits.toml"
FREQUENCY_ROW = "freq_range"


@dataclasses.dataclass(frozen=True)
class Edge:
    time: float
    rising: bool
    full: bool


def start_time(times, supply, level=START_LEVEL):
    """The time at which VDD first passes level."""
    found = [edge.time for edge in waves.crossings(times, supply, level - START_MARGIN, "v(vdd)") if edge.rising]
    if not found:
        raise MeasureError(f"VDD never reaches {level:g} V")
    return found[0]


def edges(times, clock_wave, supply):
    """Every crossing of half of VDD by the clock, marked full where the phases on both sides swing fully.

    A high phase is full when it passes 90 % of VDD, a low one when it passes 10 %.
    """
    times, clock_wave = waves.samples("v(clk)", times, clock_wave)
    _, supply = waves.samples("v(vdd)", times, supply)
    awake = supply >= AWAKE * np.max(supply)
    if np.count_nonzero(awake) < 2:
        raise MeasureError("VDD never rises")
    times, share = times[awake], clock_wave[awake] / supply[awake]
    found = waves.crossings(times, share, HALF, "v(clk)")
    if not found:
        return []

    # Check how far each phase between crossings swings
    bounds = [times[0]] + [edge.time for edge in found] + [times[-1]]
    high = [not found[0].rising] + [edge.rising for edge in found]
    reached = []
    for first, last, is_high in zip(bounds, bounds[1:], high):
        inside = share[(times >= first) & (times <= last)]
        reached.append(inside.size > 0 and bool(np.max(inside) >= HIGH if is_high else np.min(inside) <= LOW))
    return [Edge(edge.time, edge.rising, reached[index] and reached[index + 1]) for index, edge in enumerate(found)]


def first_edge(found, start, stop, low_hz, high_hz):
    """Time of the first full falling edge in start to stop that two full periods inside the limits follow.

    The periods run from falling edge to falling edge, and all five of their edges must be full and by stop.
    Returns None where there is none.
    """
    for index, edge in enumerate(found):
        if edge.rising or edge.time < start:
            continue
        chain = found[index:index + 5]
        if len(chain) < 5 or chain[-1].time > stop:
            return None
        if not all(link.full for link in chain) or [link.rising for link in chain] != [False, True, False, True, False]:
            continue
        periods = (chain[2].time - chain[0].time, chain[4].time - chain[2].time)
        if all(low_hz <= 1 / period <= high_hz for period in periods):
            return edge.time
    return None


def early_periods(found, start, stop):
    """Frequencies in Hz of the two periods after the first full falling edge in start to stop, 0 where missing."""
    falls = [edge for edge in found if not edge.rising and start <= edge.time <= stop]
    first = next((index for index, edge in enumerate(falls) if edge.full), None)
    if first is None:
        return 0.0, 0.0
    times = [edge.time for edge in falls[first:first + 3]]
    frequencies = [1 / (later - earlier) for earlier, later in zip(times, times[1:])]
    return tuple(frequencies + [0.0] * (2 - len(frequencies)))


def frequency_limits(path=LIMITS_FILE):
    row = spec.load(path).bounds(FREQUENCY_ROW)
    return row.minimum * 1e3, row.maximum * 1e3


def timing(vectors, low_hz, high_hz):
    """first_edge_us and the two early periods of a power-up."""
    times = vectors["time"]
    start = start_time(times, vectors[clock.SUPPLY])
    stop = start + WINDOW
    if times[-1] < stop:
        raise MeasureError(f"the run ends at {times[-1] * 1e6:.1f} us, before the window's end at {stop * 1e6:.1f} us")
    found = edges(times, vectors[clock.CLOCK], vectors[clock.SUPPLY])
    edge = first_edge(found, start, stop, low_hz, high_hz)
    first, second = early_periods(found, start, stop)
    return {"first_edge_us": (WINDOW if edge is None else edge - start) * 1e6,
            "first_period_khz": first / 1e3, "second_period_khz": second / 1e3}


def measure(folder, vdd):
    rails.check(folder / "held.raw", vdd)
    low_hz, high_hz = frequency_limits()
    vectors = clock.read(folder / "startup.txt", (clock.CLOCK, clock.SUPPLY))
    return timing(vectors, low_hz, high_hz)


if __name__ == "__main__":
    sys.exit(clock.post("startup", measure))
