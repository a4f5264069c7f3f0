import numpy as np

from . import MeasureError
from .waves import integral, mean

SETTLED_SPAN = 100e-9
STEPS_PER_PERIOD = 50


def settled(time, values):
    return mean(time, values, time[-1] - SETTLED_SPAN, time[-1])


def settle_time(time, bands, period, start):
    """Last time after start when the one-period average of any trace in bands
    (label, trace, centre, tolerance) lies outside its band.

    Each average is centred on its time. The search runs backwards from the end of the
    run, so a late excursion is never missed, and a trace still outside at the end fails.
    """
    if period <= 0:
        raise MeasureError("clock period must be positive")
    step = period / STEPS_PER_PERIOD
    count = int(np.floor((time[-1] - start - period) / step)) + 1
    if count < 2:
        raise MeasureError(f"run ends at {time[-1] * 1e9:g} ns, too soon after {start * 1e9:g} ns")
    grid = start + period / 2 + step * np.arange(count)

    latest = None
    excesses = []
    for label, trace, centre, tolerance in bands:
        average = (integral(time, trace, grid + period / 2) - integral(time, trace, grid - period / 2)) / period
        excess = np.abs(average - centre) - tolerance
        if excess[-1] > 0:
            raise MeasureError(f"{label} is still outside its band at the end of the run")
        outside = np.flatnonzero(excess > 0)
        if len(outside) and (latest is None or outside[-1] > latest):
            latest = outside[-1]
        excesses.append(excess)
    if latest is None:
        return grid[0]

    crossings = []
    for excess in excesses:
        if excess[latest] > 0:
            share = excess[latest] / (excess[latest] - excess[latest + 1])
            crossings.append(grid[latest] + share * step)
    return max(crossings)
