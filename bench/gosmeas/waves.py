import numpy as np

from . import MeasureError

POINTS_PER_PERIOD = 32
PERIOD_SLACK = 1e-6


def check_window(time, start, stop):
    if not 0 <= start < stop:
        raise MeasureError(f"window {start * 1e9:g} to {stop * 1e9:g} ns is empty")
    slack = 1e-9 * (stop - start)
    if time[0] > start + slack:
        raise MeasureError(f"run starts at {time[0] * 1e9:g} ns, after the window opens at {start * 1e9:g} ns")
    if time[-1] < stop - slack:
        raise MeasureError(f"run ends at {time[-1] * 1e9:g} ns, before the window closes at {stop * 1e9:g} ns")


def integral(time, values, points):
    """Running integral of the trace at the given points, exact for the piecewise-linear trace."""
    steps = np.diff(time) * (values[1:] + values[:-1]) / 2
    cumulative = np.concatenate(([0.0], np.cumsum(steps)))
    points = np.asarray(points, dtype=float)
    index = np.clip(np.searchsorted(time, points, side="right") - 1, 0, len(time) - 2)
    at = np.interp(points, time, values)
    return cumulative[index] + (points - time[index]) * (values[index] + at) / 2


def mean(time, values, start, stop):
    check_window(time, start, stop)
    first, last = integral(time, values, [start, stop])
    return (last - first) / (stop - start)


def minimum(time, values, start, stop):
    check_window(time, start, stop)
    inside = values[(time > start) & (time < stop)]
    ends = np.interp([start, stop], time, values)
    return min(inside.min(initial=np.inf), ends.min())


def rising_crossing(time, values, level, after):
    """Time of the first rising crossing of level strictly after the given time.

    A trace already above the level at that time must fall and rise again.
    """
    if time[-1] <= after:
        raise MeasureError(f"run ends at {time[-1] * 1e9:g} ns, before {after * 1e9:g} ns")
    later = time > after
    times = np.concatenate(([after], time[later]))
    trace = np.concatenate(([np.interp(after, time, values)], values[later]))
    rises = np.flatnonzero((trace[:-1] < level) & (trace[1:] >= level))
    if not len(rises):
        raise MeasureError(f"no rising crossing of {level:g} after {after * 1e9:g} ns")
    k = rises[0]
    return times[k] + (level - trace[k]) / (trace[k + 1] - trace[k]) * (times[k + 1] - times[k])


def falling_crossing(time, values, level, after):
    """Time of the first falling crossing of level strictly after the given time."""
    return rising_crossing(time, -np.asarray(values), -level, after)


def periods(frequencies, start, stop):
    """Whole periods of each tone in the window, which must be whole to within 1e-6 of a period."""
    cycles = np.asarray(frequencies, dtype=float) * (stop - start)
    whole = np.round(cycles)
    for frequency, count, exact in zip(frequencies, whole, cycles):
        if count < 1 or abs(exact - count) > PERIOD_SLACK:
            raise MeasureError(
                f"window of {(stop - start) * 1e9:g} ns holds {exact:.6g} periods of {frequency / 1e6:g} MHz"
            )
    return whole.astype(int)


def tones(time, values, start, stop, frequencies):
    """Complex peak amplitudes of tones that fit the window in whole periods.

    The trace is resampled linearly onto a uniform grid of twice the raw density and
    transformed with a rectangular window, which leaks nothing between tones on the
    window's frequency grid.
    """
    check_window(time, start, stop)
    bins = periods(frequencies, start, stop)

    # resolution of the raw trace
    first = max(np.searchsorted(time, start, side="right") - 1, 0)
    last = max(min(np.searchsorted(time, stop, side="left"), len(time) - 1), first + 1)
    widest = np.diff(time[first:last + 1]).max()
    finest = 1 / (POINTS_PER_PERIOD * max(frequencies))
    if widest > finest * (1 + 1e-9):
        raise MeasureError(
            f"time step of {widest * 1e12:.4g} ps in the window is too coarse for {max(frequencies) / 1e6:g} MHz"
        )

    count = max(2 * (last - first), 4 * POINTS_PER_PERIOD * int(bins.max()))
    grid = start + (stop - start) * np.arange(count) / count
    samples = np.interp(grid, time, values)
    index = np.arange(count)
    return np.array([2 * np.sum(samples * np.exp(-2j * np.pi * k * index / count)) / count for k in bins])
