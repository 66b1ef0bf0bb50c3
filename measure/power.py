"""Supply power from current records."""

import numpy as np


def average_power(time, current, volts, start, stop):
    """Mean of volts * current over [start, stop], with current drawn from the supply counted positive."""
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    if not start < stop or start < time[0] or stop > time[-1]:
        raise ValueError(f"the window {start:g} .. {stop:g} s is empty or outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(grid, time, current)
    return volts * float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2) / (stop - start)
