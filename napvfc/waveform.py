"""Waveform edges, periods and averages"""

import numpy as np

from napvfc.errors import MeasurementError

# Smallest swing taken as a digital signal, in V
MIN_SWING = 0.5


def swing_midpoint(values, name="waveform"):
    """Threshold at half the swing of a digital record."""
    low = float(np.min(values))
    high = float(np.max(values))
    if high - low < MIN_SWING:
        raise MeasurementError(
            f"{name} swings {high - low:.3g} V, less than the {MIN_SWING} V of a digital signal")
    return (high + low) / 2


def crossings(time, values, threshold, direction):
    """Times at which values cross the threshold, interpolated linearly between samples.

    A sample exactly at the threshold counts as high.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    above = values >= threshold
    if direction == "rising":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif direction == "falling":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise ValueError(f"direction must be rising or falling, not {direction}")

    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def edges(time, values, direction, threshold=None, name="waveform"):
    """Rising or falling edges of a digital waveform, by default at half its swing."""
    midpoint = swing_midpoint(values, name)
    if threshold is None:
        threshold = midpoint
    return crossings(time, values, threshold, direction)


def edges_after(edge_times, start):
    """Edges strictly later than start."""
    edge_times = np.asarray(edge_times, dtype=float)
    return edge_times[edge_times > start]


def release_time(time, reset_n):
    """Rising crossing of an active-low reset at half its swing.

    The reset must stay released to the end of the record, because periods
    counted across a second reset would mean nothing.
    """
    threshold = swing_midpoint(reset_n, "rst_n")
    rising = crossings(time, reset_n, threshold, "rising")
    if rising.size == 0:
        raise MeasurementError("rst_n is never released")
    release = rising[0]

    falling = edges_after(crossings(time, reset_n, threshold, "falling"), release)
    if falling.size:
        raise MeasurementError(
            f"rst_n is asserted again at {falling[0] * 1e6:.4g} us, after its release")
    return release


def period_window(falling, first, last):
    """Start and end of periods first to last, counted from 1 on the falling edges.

    Period n lies between falling edges n and n + 1.
    """
    if not 1 <= first <= last:
        raise ValueError(f"periods {first} to {last} do not make a window")
    needed = last + 1
    if len(falling) < needed:
        raise MeasurementError(
            f"fout has {len(falling)} falling edges after release, {needed} needed")
    start, stop = float(falling[first - 1]), float(falling[last])
    if stop <= start:
        raise MeasurementError(f"periods {first} to {last} span no time")
    return start, stop


def frequency(falling, first, last):
    """Mean frequency of periods first to last."""
    start, stop = period_window(falling, first, last)
    return (last - first + 1) / (stop - start)


def high_time(time, values, threshold, start, stop):
    """Time within [start, stop] that values spend at or above the threshold."""
    rising = crossings(time, values, threshold, "rising")
    falling = crossings(time, values, threshold, "falling")

    # Pair each high interval's start with its end
    if values[0] >= threshold:
        rising = np.concatenate(([time[0]], rising))
    if values[-1] >= threshold:
        falling = np.concatenate((falling, [time[-1]]))

    overlap = np.minimum(falling, stop) - np.maximum(rising, start)
    return float(np.sum(np.clip(overlap, 0.0, None)))


def duty_cycle(time, values, start, stop, threshold=None, name="waveform"):
    """Fraction of [start, stop] for which a digital waveform is high."""
    if threshold is None:
        threshold = swing_midpoint(values, name)
    return high_time(time, values, threshold, start, stop) / (stop - start)


def high_level(time, values, start, stop, threshold=None, name="waveform"):
    """Lowest mid-pulse level of the high phases that end within (start, stop]."""
    if threshold is None:
        threshold = swing_midpoint(values, name)
    rising = crossings(time, values, threshold, "rising")
    falling = crossings(time, values, threshold, "falling")
    levels = []
    for fall in falling[(falling > start) & (falling <= stop)]:
        before = rising[rising < fall]
        if before.size == 0:
            raise MeasurementError(f"{name} falls at {fall * 1e6:.4g} us with no rise before it")
        levels.append(np.interp((before[-1] + fall) / 2, time, values))
    if not levels:
        raise MeasurementError(f"{name} has no high phase in the window")
    return float(min(levels))


def time_average(time, values, start=None, stop=None):
    """Average over [start, stop] by the trapezoid rule on the samples' own grid.

    The ends are interpolated linearly, and default to the ends of the record.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(
            f"window {start:.6g} s to {stop:.6g} s lies outside the record "
            f"({time[0]:.6g} s to {time[-1]:.6g} s)")

    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(
        ([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    area = np.sum((samples[1:] + samples[:-1]) * np.diff(grid)) / 2
    return float(area / (stop - start))


def average_current(time, source_current, start, stop):
    """Average current that a supply source delivers over [start, stop].

    ngspice counts a source's current into its positive terminal, so a supply
    that delivers reads negative. Flip the sign to report delivery as positive.
    """
    return -time_average(time, source_current, start, stop)
