# ============================================================================
# tdc/codes.py    output codes read from waveforms
# ============================================================================

import math
from pathlib import Path

import numpy as np

from tdc.waves import WaveError, crossing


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
    (slot, read time in s, expected code). An expected code of '?' is to be
    found from the code edges and comes back as None. A list that lacks its
    end line or whose count differs was cut short, and raises."""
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
            open_code = fields[2] == "?"
            slot, read_ns = float(fields[0]), float(fields[1])
            code = 0.0 if open_code else float(fields[2])
        except ValueError as error:
            raise CodeError(f"{path}:{number}: unparsed line ({error})") from error
        if not all(math.isfinite(value) for value in (slot, read_ns, code)):
            raise CodeError(f"{path}:{number}: value not finite")
        if code != int(code) or slot != int(slot):
            raise CodeError(f"{path}:{number}: slot and code must be integers")
        cases.append((int(slot), read_ns * 1e-9, None if open_code else int(code)))
    if count is None:
        raise CodeError(f"{path}: no end line")
    if count != len(cases) or count == 0:
        raise CodeError(f"{path}: end line counts {count} cases, {len(cases)} found")
    return cases


def _split_lines(path):
    """The non-blank lines of a list that a bench deck wrote, split into
    fields; a file that can't be read raises CodeError."""
    try:
        return [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise CodeError(f"{path}: {error}") from error


def _check_end(path, lines, count, what):
    """A list holds a header line, `count` entries and a last line 'end
    COUNT'."""
    if lines[-1] != ["end", str(count)] or len(lines) != count + 2:
        raise CodeError(f"{path}: expected {count} {what} and an end line")


def read_edges(path, count=15):
    """Code edges that a bench deck wrote: a header line 'code NAME_ps ...',
    one line per code edge 1 to count, and a last line 'end COUNT'. Returns a
    dict of arrays in seconds keyed by NAME (for example 'low'). Each column
    must rise strictly from edge to edge."""
    lines = _split_lines(path)
    if not lines or lines[0][0] != "code" or len(lines[0]) < 2:
        raise CodeError(f"{path}: no header line")
    names = []
    for field in lines[0][1:]:
        if not field.endswith("_ps") or len(field) == 3:
            raise CodeError(f"{path}: column '{field}' is not NAME_ps")
        names.append(field[:-3])
    _check_end(path, lines, count, "edges")

    rows = []
    for number, fields in enumerate(lines[1:-1], start=1):
        if len(fields) != len(names) + 1 or fields[0] != str(number):
            raise CodeError(f"{path}: line of edge {number} is garbled")
        try:
            values = [float(field) * 1e-12 for field in fields[1:]]
        except ValueError as error:
            raise CodeError(f"{path}: edge {number} unparsed ({error})") from error
        rows.append(values)
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise CodeError(f"{path}: edge not finite")
    edges = {name: table[:, column] for column, name in enumerate(names)}
    for name, column in edges.items():
        if np.any(np.diff(column) <= 0):
            raise CodeError(f"{path}: {name} edges do not rise from code to code")
    return edges


def read_misses(path):
    """Decisions against the bisected edges that a bench deck wrote: a line
    'misses N', N lines 'RANGE EDGE STOP_PS Q' (RANGE 0 low, 1 high; Q the
    flip-flop's decision, 0 or 1) and a last line 'end N'. Returns a list of
    (range, edge, STOP in seconds, Q)."""
    lines = _split_lines(path)
    if not lines or len(lines[0]) != 2 or lines[0][0] != "misses" or not lines[0][1].isdigit():
        raise CodeError(f"{path}: no 'misses N' line")
    count = int(lines[0][1])
    _check_end(path, lines, count, "misses")
    misses = []
    for fields in lines[1:-1]:
        if len(fields) != 4:
            raise CodeError(f"{path}: garbled miss line {' '.join(fields)}")
        try:
            side, edge, stop, decision = int(fields[0]), int(fields[1]), float(fields[2]), int(fields[3])
        except ValueError as error:
            raise CodeError(f"{path}: miss unparsed ({error})") from error
        if side not in (0, 1) or not 1 <= edge <= 15 or decision not in (0, 1):
            raise CodeError(f"{path}: miss out of range: {' '.join(fields)}")
        misses.append((side, edge, stop * 1e-12, decision))
    return misses


def slot_interval(time, start, stop, level, after, before):
    """Time from the first rising START to the first rising STOP at `level`
    within (after, before). STOP must follow START."""
    try:
        t_start = crossing(time, start, level, "rise", after, before)
        t_stop = crossing(time, stop, level, "rise", after, before)
    except WaveError as error:
        raise CodeError(f"slot from {after:g} s: {error}") from error
    if t_stop <= t_start:
        raise CodeError(f"slot from {after:g} s: STOP at {t_stop:g} s is not after START")
    return t_stop - t_start


# ----------------------------------------------------------------------------
# Checking
# ----------------------------------------------------------------------------

def codes_for_interval(edges, interval, guard):
    """Codes that a START to STOP interval may read, given the code edges
    (edge k is the least interval that reads k or more). Within guard of an
    edge both codes beside it are right. Returns a tuple of codes."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0 or not np.all(np.isfinite(edges)):
        raise CodeError("edges must be a finite array")
    if np.any(np.diff(edges) <= 0):
        raise CodeError("edges do not rise from code to code")
    if not math.isfinite(interval) or not math.isfinite(guard) or guard < 0:
        raise CodeError(f"interval {interval!r} or guard {guard!r} is not usable")
    lowest = int(np.sum(edges <= interval - guard))
    highest = int(np.sum(edges <= interval + guard))
    return tuple(range(lowest, highest + 1))


def count_errors(read, expected, full_scale=15):
    """Number of read codes that differ from the expected ones. An expected
    entry is a code or a tuple of right codes. An unreadable code (None) is
    an error."""
    if len(read) != len(expected):
        raise CodeError(f"{len(read)} codes read against {len(expected)} expected")
    if len(expected) == 0:
        raise CodeError("no codes to check")
    right = []
    for entry in expected:
        codes = entry if isinstance(entry, tuple) else (entry,)
        if not codes:
            raise CodeError("empty set of right codes")
        for code in codes:
            if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= full_scale:
                raise CodeError(f"expected code {code!r} is not an integer from 0 to {full_scale}")
        right.append(codes)
    return sum(1 for got, codes in zip(read, right) if got not in codes)
