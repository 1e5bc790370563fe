# ============================================================================
# tdc/power.py    average supply power over a window
# ============================================================================

import math

import numpy as np


class PowerError(ValueError):
    pass


def average_power(time, current, supply, start, stop):
    """Average power that a supply of `supply` volts delivers between start
    and stop, from its branch current as ngspice gives it (negative while the
    source delivers). A window with net power flowing back into the source
    is taken as a sign error and raises."""
    if not isinstance(supply, (int, float)) or not math.isfinite(supply) or supply <= 0:
        raise PowerError(f"supply {supply!r} is not a positive number")
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.size < 2 or time.shape != current.shape:
        raise PowerError("time and current must be equal arrays of two points or more")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(current)):
        raise PowerError("time or current is not finite")
    if np.any(np.diff(time) < 0):
        raise PowerError("time is not monotonic")
    if not start < stop:
        raise PowerError(f"window {start:g} to {stop:g} s is empty")
    if start < time[0] or stop > time[-1]:
        raise PowerError(f"window {start:g} to {stop:g} s lies outside the waveform")

    # integrate over the exact window, with its ends interpolated
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, current)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_current = np.concatenate(([edges[0]], current[inside], [edges[1]]))
    charge = np.sum(np.diff(window_time) * (window_current[1:] + window_current[:-1]) / 2)

    power = -supply * charge / (stop - start)
    if power <= 0:
        raise PowerError(f"supply absorbs {-power:g} W on average; check the current's sign")
    return float(power)
