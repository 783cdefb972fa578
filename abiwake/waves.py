"""Waveform measurements"""

import dataclasses
import math

import numpy as np

from .errors import InputError, MeasureError


@dataclasses.dataclass(frozen=True)
class Crossing:
    time: float
    rising: bool


def samples(name, times, values):
    """The two rows as arrays, checked to be equal, finite and on a rising scale."""
    times, values = np.asarray(times, float), np.asarray(values, float)
    if times.ndim != 1 or times.shape != values.shape or times.size < 2:
        raise InputError(f"{name}: the samples must be two equal rows of at least two points")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise InputError(f"{name}: the samples hold a value that is not a finite number")
    if np.any(np.diff(times) <= 0):
        raise InputError(f"{name}: the scale does not rise from sample to sample")
    return times, values


def crossings(times, values, level, name="waveform"):
    """Every time the waveform passes the level, linearly interpolated, with its direction."""
    times, values = samples(name, times, values)
    above = values >= level
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        first, second = values[index], values[index + 1]
        share = (level - first) / (second - first)
        found.append(Crossing(float(times[index] + share * (times[index + 1] - times[index])), bool(second > first)))
    return found


def delay(times, ramp, out, threshold, out_level, ramp_rising, out_rising, start=0.0):
    """Time from the ramp's first crossing of threshold after start to the output's next crossing of out_level.

    The output must cross in the given direction before the ramp crosses back, else the comparator did not
    decide on that edge and the measurement fails.
    """
    edges = [edge for edge in crossings(times, ramp, threshold, "ramp") if edge.time > start]
    direction = "rising" if ramp_rising else "falling"
    wanted = [edge for edge in edges if edge.rising == ramp_rising]
    if not wanted:
        raise MeasureError(f"the ramp never crosses {threshold:g} V {direction} after {start * 1e6:g} us")
    crossing = wanted[0]
    later = [edge.time for edge in edges if edge.time > crossing.time]
    limit = later[0] if later else math.inf
    answers = [edge for edge in crossings(times, out, out_level, "output")
               if crossing.time < edge.time < limit and edge.rising == out_rising]
    if not answers:
        sense = "rise" if out_rising else "fall"
        raise MeasureError(f"the output does not {sense} through {out_level:g} V after the ramp crosses "
                           f"{direction} at {crossing.time * 1e6:.3f} us")
    return answers[0].time - crossing.time


def trip(sweep, out, level, name="output"):
    """Input of a DC sweep at which the output passes the level, which it must do exactly once."""
    found = crossings(sweep, out, level, name)
    if len(found) != 1:
        raise MeasureError(f"the {name} crosses {level:g} V {len(found)} times in the sweep where once is due")
    return found[0].time


def mean(times, values, start, stop, name="current"):
    """Time average of a waveform between start and stop (trapezoids)."""
    times, values = samples(name, times, values)
    if not times[0] <= start < stop <= times[-1]:
        raise InputError(f"{name}: the window {start:g} to {stop:g} s lies outside the samples")
    grid = np.concatenate(([start], times[(times > start) & (times < stop)], [stop]))
    level = np.interp(grid, times, values)
    return float(np.sum((level[1:] + level[:-1]) * np.diff(grid)) / 2 / (stop - start))


def least_mean(times, values, start, stop, span, name="current"):
    """The least time average over any stretch of length span inside start to stop."""
    times, values = samples(name, times, values)
    if not times[0] <= start < stop <= times[-1]:
        raise InputError(f"{name}: the window {start:g} to {stop:g} s lies outside the samples")
    if not 0 < span <= stop - start:
        raise InputError(f"{name}: a stretch of {span:g} s does not fit the window {start:g} to {stop:g} s")
    grid = np.concatenate(([start], times[(times > start) & (times < stop)], [stop]))
    level = np.interp(grid, times, values)
    charge = np.concatenate(([0.0], np.cumsum((level[1:] + level[:-1]) * np.diff(grid) / 2)))

    # Try a stretch from every sample that leaves room for the span, and one ending at every sample
    heads = grid[grid <= stop - span]
    tails = grid[grid >= start + span]
    means = [(np.interp(heads + span, grid, charge) - np.interp(heads, grid, charge)) / span,
             (np.interp(tails, grid, charge) - np.interp(tails - span, grid, charge)) / span]
    return float(min(np.min(part) for part in means if part.size))
