# ============================================================================
# tdc/codes.py    output codes read from waveforms
# ============================================================================

import math
from pathlib import Path

import numpy as np


class CodeError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def sample_code(time, bits, at, vdd, margin=0.2):
    """Code held by the bit waveforms at time `at`, bit 0 first. A bit must
    lie within margin * vdd of a rail, otherwise the code is unreadable and
    None is returned, so a half-switched output counts as a wrong code."""
    if not isinstance(vdd, (int, float)) or not math.isfinite(vdd) or vdd <= 0:
        raise CodeError(f"supply {vdd!r} is not a positive number")
    if not 0 < margin < 0.5:
        raise CodeError(f"margin {margin!r} must lie between 0 and 0.5")
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or not np.all(np.isfinite(time)):
        raise CodeError("time must be a finite array of two points or more")
    if np.any(np.diff(time) < 0):
        raise CodeError("time is not monotonic")
    if not time[0] <= at <= time[-1]:
        raise CodeError(f"read time {at:g} s lies outside {time[0]:g} to {time[-1]:g} s")
    if len(bits) == 0:
        raise CodeError("no code bits")

    code = 0
    for weight, wave in enumerate(bits):
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape or not np.all(np.isfinite(wave)):
            raise CodeError(f"bit {weight} is not a finite array as long as time")
        level = float(np.interp(at, time, wave))
        if level > (1 - margin) * vdd:
            code |= 1 << weight
        elif level >= margin * vdd:
            return None
    return code


def read_codes(waves, times, vdd, names):
    """Codes at each of `times` from a dict of waveforms (tdc.waves layout),
    with the bit columns listed in `names`, bit 0 first."""
    missing = [name for name in names if name.lower() not in waves]
    if missing:
        raise CodeError(f"no waveform for {', '.join(missing)}")
    if "time" not in waves:
        raise CodeError("no time column")
    bits = [waves[name.lower()] for name in names]
    return [sample_code(waves["time"], bits, at, vdd) for at in times]


def read_cases(path):
    """Cases that a bench deck wrote: a header line 'slot read_ns expected',
    one line per reading, and a last line 'end COUNT'. Returns a list of
    (slot, read time in s, expected code). A list that lacks its end line or
    whose count differs was cut short, and raises."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CodeError(f"{path}: {error}") from error
    if not lines or lines[0].split() != ["slot", "read_ns", "expected"]:
        raise CodeError(f"{path}: no header line")

    cases, count = [], None
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if count is not None:
            raise CodeError(f"{path}:{number}: line after the end line")
        try:
            if fields[0] == "end" and len(fields) == 2:
                count = int(fields[1])
                continue
            if len(fields) != 3:
                raise ValueError("three fields expected")
            slot, read_ns, code = (float(field) for field in fields)
        except ValueError as error:
            raise CodeError(f"{path}:{number}: unparsed line ({error})") from error
        if not all(math.isfinite(value) for value in (slot, read_ns, code)):
            raise CodeError(f"{path}:{number}: value not finite")
        if code != int(code) or slot != int(slot):
            raise CodeError(f"{path}:{number}: slot and code must be integers")
        cases.append((int(slot), read_ns * 1e-9, int(code)))
    if count is None:
        raise CodeError(f"{path}: no end line")
    if count != len(cases) or count == 0:
        raise CodeError(f"{path}: end line counts {count} cases, {len(cases)} found")
    return cases


# ----------------------------------------------------------------------------
# Checking
# ----------------------------------------------------------------------------

def count_errors(read, expected, full_scale=15):
    """Number of read codes that differ from the expected ones. An unreadable
    code (None) is an error."""
    if len(read) != len(expected):
        raise CodeError(f"{len(read)} codes read against {len(expected)} expected")
    if len(expected) == 0:
        raise CodeError("no codes to check")
    for code in expected:
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= full_scale:
            raise CodeError(f"expected code {code!r} is not an integer from 0 to {full_scale}")
    return sum(1 for got, want in zip(read, expected) if got != want)
