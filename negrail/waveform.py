# ----------------------------------------------------------------------
# waveform.py  time averages, crossings and windows
# ----------------------------------------------------------------------
import numpy as np
from scipy.integrate import cumulative_trapezoid, trapezoid


class MeasurementError(Exception):
    pass


def window(time, values, start, stop):
    """Samples in [start, stop], with both ends interpolated in."""
    if not start < stop:
        raise MeasurementError(f"empty window {start:g} to {stop:g} s")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(
            f"window {start:g} to {stop:g} s lies outside the record {time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside],
                              [np.interp(stop, time, values)]))
    return times, samples


def time_average(time, values, start, stop):
    times, samples = window(time, values, start, stop)
    return trapezoid(samples, times) / (stop - start)


def crossings(time, values, level, direction):
    """Interpolated times at which values cross level, rising or falling."""
    above = values > level
    if direction == "rise":
        edges = np.nonzero(~above[:-1] & above[1:])[0]
    elif direction == "fall":
        edges = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(direction)
    first, second = values[edges], values[edges + 1]
    fraction = (level - first) / (second - first)
    return time[edges] + fraction * (time[edges + 1] - time[edges])


def pulses(time, values, level):
    """(rise, fall) of each high pulse, with fall None where the record ends high."""
    falls = crossings(time, values, level, "fall")
    result = []
    for rise in crossings(time, values, level, "rise"):
        later = falls[falls > rise]
        result.append((rise, later[0] if later.size else None))
    return result


def first_crossing(time, values, level, direction, after=None, name="signal"):
    found = crossings(time, values, level, direction)
    if after is not None:
        found = found[found >= after]
    if found.size == 0:
        raise MeasurementError(f"{name} never crosses {level:g} ({direction})")
    return found[0]


def trailing_average(time, values, span):
    """Average over [t - span, t] at every sample from time[0] + span on."""
    area = cumulative_trapezoid(values, time, initial=0.0)
    valid = time >= time[0] + span
    ends = time[valid]
    starts = ends - span
    area_start = np.interp(starts, time, area)
    return ends, (area[valid] - area_start) / span


def settle_time(time, values, low, high, start, stop):
    """Time after start of the last entry into [low, high] that holds until stop."""
    times, samples = window(time, values, start, stop)
    outside = (samples < low) | (samples > high)
    if outside[-1]:
        raise MeasurementError(
            f"not within {low:g} to {high:g} at {stop:g} s (value {samples[-1]:g})")
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    level = low if samples[last] < low else high
    first, second = samples[last], samples[last + 1]
    fraction = (level - first) / (second - first)
    entry = times[last] + fraction * (times[last + 1] - times[last])
    return entry - start


def burst_groups(time, clock, threshold, gap):
    """(start, pulse count) of each group of rising clock edges no more than gap apart."""
    groups = []
    last = None
    for rise in crossings(time, clock, threshold, "rise"):
        if last is not None and rise - last <= gap:
            groups[-1][1] += 1
        else:
            groups.append([rise, 1])
        last = rise
    return [(start, count) for start, count in groups]


def burst_starts(time, clock, threshold, gap):
    """Rising clock edges that follow more than gap of quiet."""
    return np.array([start for start, _ in burst_groups(time, clock, threshold, gap)])


def half_drift(time, values, starts):
    """Mean over the later half of the periods between starts, less the mean over the earlier half.

    With an odd number of periods the middle one belongs to neither half.
    """
    periods = len(starts) - 1
    if periods < 2:
        raise MeasurementError(f"{periods} whole periods, two are needed to judge drift")
    earlier = time_average(time, values, starts[0], starts[periods // 2])
    later = time_average(time, values, starts[(periods + 1) // 2], starts[-1])
    return later - earlier
