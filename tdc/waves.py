# ============================================================================
# tdc/waves.py    ngspice wrdata reader and crossing times
# ============================================================================

import numpy as np


class WaveError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

def read_wrdata(path, names=None):
    """Read a file written by ngspice's wrdata with wr_singlescale and
    wr_vecnames set. Returns a dict of arrays keyed by the header names,
    the scale under 'time' (or the header's first name)."""
    try:
        with open(path) as stream:
            header = stream.readline().split()
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise WaveError(f"{path}: {error}") from error

    if not header:
        raise WaveError(f"{path}: no header line (set wr_vecnames)")
    if not rows:
        raise WaveError(f"{path}: no data rows")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise WaveError(f"{path}:{number}: {len(row)} columns, header has {len(header)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise WaveError(f"{path}: unparsed value ({error})") from error
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: value not finite")

    waves = {name.lower(): data[:, column] for column, name in enumerate(header)}
    scale = header[0].lower()
    if np.any(np.diff(waves[scale]) < 0):
        raise WaveError(f"{path}: scale '{scale}' is not monotonic")
    for name in names or []:
        if name.lower() not in waves:
            raise WaveError(f"{path}: no column '{name}'")
    return waves


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def crossings(time, value, level, edge="rise"):
    """Every time at which value crosses level in the given direction
    ('rise', 'fall' or 'both'), interpolated linearly."""
    if edge not in ("rise", "fall", "both"):
        raise WaveError(f"unknown edge '{edge}'")
    time = np.asarray(time, dtype=float)
    above = np.asarray(value, dtype=float) - level
    if time.shape != above.shape or time.size < 2:
        raise WaveError("time and value must be equal arrays of two points or more")

    sign = np.sign(above)
    # a sample exactly on the level takes the sign of the one before it
    for index in range(1, sign.size):
        if sign[index] == 0:
            sign[index] = sign[index - 1]
    change = np.nonzero(sign[1:] != sign[:-1])[0]
    change = change[sign[change] != 0]
    rising = sign[change + 1] > 0
    if edge == "rise":
        change = change[rising]
    elif edge == "fall":
        change = change[~rising]

    t0, t1 = time[change], time[change + 1]
    v0, v1 = above[change], above[change + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0)


def crossing(time, value, level, edge="rise", after=None, before=None):
    """The first crossing within (after, before); raises if there is none."""
    times = crossings(time, value, level, edge)
    if after is not None:
        times = times[times > after]
    if before is not None:
        times = times[times < before]
    if times.size == 0:
        raise WaveError(f"no {edge} crossing of {level} between {after} and {before}")
    return float(times[0])


def difference_crossing(time, first, second, edge="rise", after=None, before=None):
    """First time at which first - second crosses zero in the given direction."""
    return crossing(time, np.asarray(first) - np.asarray(second), 0.0, edge, after, before)
