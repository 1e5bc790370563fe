# ============================================================================
# tdc/model.py    timing file, edges and brackets of the model bench
# ============================================================================

import math
from pathlib import Path

import numpy as np

TAPS = 15
RANGES = ("low", "high")
EDGES = (1, TAPS)


class ModelError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Block timing
# ----------------------------------------------------------------------------

def block_timing(start, crossings, offsets):
    """Arm delay, element delays and sampling offsets of one range, in
    seconds. start is START's crossing at half the supply, crossings[k] the
    crossing of TAP_k with MID_k for k = 0 .. 15, offsets[k - 1] flip-flop
    k's offset."""
    crossings = np.asarray(crossings, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if crossings.shape != (TAPS + 1,) or offsets.shape != (TAPS,):
        raise ModelError(f"need {TAPS + 1} crossings and {TAPS} offsets")
    if not (np.all(np.isfinite(crossings)) and np.all(np.isfinite(offsets)) and math.isfinite(start)):
        raise ModelError("crossing, offset or START time not finite")
    arm = crossings[0] - start
    delays = np.diff(crossings)
    if arm <= 0 or np.any(delays <= 0):
        raise ModelError("the line's crossings do not follow START in order")
    return arm, delays, offsets


def timing_text(timing):
    """The model's timing file from {range: (arm, delays, offsets)} in
    seconds, in picoseconds, as model/tdc_model.sv reads it."""
    lines = []
    for name in RANGES:
        if name not in timing:
            raise ModelError(f"no timing for RANGE {name}")
        arm, delays, offsets = timing[name]
        lines.append(f"arm {name} 0 {arm * 1e12:.4f}")
        lines += [f"delay {name} {k} {value * 1e12:.4f}" for k, value in enumerate(delays, start=1)]
        lines += [f"offset {name} {k} {value * 1e12:.4f}" for k, value in enumerate(offsets, start=1)]
    lines.append(f"end {len(lines)}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# The model's edges from its Icarus run
# ----------------------------------------------------------------------------

def read_model_edges(text):
    """{(range, edge): seconds} from the lines that benches/model_edges.sv
    prints. Fails unless the run printed its end line and every edge once."""
    edges = {}
    done = False
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["model_edge"]:
            if len(fields) != 4 or fields[1] not in RANGES:
                raise ModelError(f"unparsed line: {line.strip()}")
            try:
                edge, value = int(fields[2]), float(fields[3]) * 1e-12
            except ValueError:
                raise ModelError(f"unparsed line: {line.strip()}") from None
            key = (fields[1], edge)
            if edge not in EDGES or key in edges or not math.isfinite(value):
                raise ModelError(f"unexpected line: {line.strip()}")
            edges[key] = value
        elif line.strip() == "model_edges done":
            done = True
    if not done:
        raise ModelError("the model's run did not finish")
    missing = [key for key in ((name, edge) for name in RANGES for edge in EDGES) if key not in edges]
    if missing:
        raise ModelError(f"no model edge for {missing}")
    return edges


def lsb(first, last):
    return (last - first) / (TAPS - 1)


# ----------------------------------------------------------------------------
# Brackets of the transistor bisection
# ----------------------------------------------------------------------------

def halvings(half_width, final_width):
    """Halvings that take a bracket of 2 * half_width below final_width."""
    if half_width <= 0 or final_width <= 0:
        raise ModelError("bracket widths must be positive")
    return max(0, math.floor(math.log2(2 * half_width / final_width)) + 1)


def brackets_text(edges, widths, batches, side, edge):
    """.csparam lines for benches/model.sp: the predicted edges, and for
    each range the bracket half-width, the guide width and the final width
    ({range: (half, guide, final)}), the most conversions, and the range
    and the edge that the run searches."""
    lines = [f".csparam {name}_{edge} = {edges[(name, edge)]:.6e}" for name in RANGES for edge in EDGES]
    for name in RANGES:
        half, guide, final = widths[name]
        if not 0 < guide < half or final <= 0:
            raise ModelError(f"RANGE {name}: widths {widths[name]} out of order")
        lines += [f".csparam half_{name} = {half:.6e}", f".csparam guide_{name} = {guide:.6e}",
                  f".csparam final_{name} = {final:.6e}"]
    if side not in RANGES or edge not in EDGES:
        raise ModelError(f"no edge {edge!r} of range {side!r}")
    lines.append(f".csparam batches = {batches}")
    lines.append(f".csparam run_side = {RANGES.index(side)}")
    lines.append(f".csparam run_edge = {EDGES.index(edge)}")
    return "\n".join(lines) + "\n"


def read_bisect(path, expected=None):
    """{(range, edge): (below, above, placed, spread, decided, slowest)} in
    seconds from a run's model_bisect.txt, which holds the expected edges
    (keys (range, edge); all four by default), each line with its run's
    conversions. decided and slowest are STOP to Q_k where Q_k rose, at the
    latest STOP that set it and at the slowest probe."""
    expected = set(expected) if expected is not None else {(name, edge) for name in RANGES for edge in EDGES}
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise ModelError(f"{path}: {error}") from None
    count = len(expected)
    if not lines or lines[0][:2] != ["range", "edge"]:
        raise ModelError(f"{path}: no header line")
    if lines[-1] != ["end", str(count)]:
        raise ModelError(f"{path}: no end line")
    found = {}
    for fields in lines[1:-1]:
        try:
            side, edge = int(fields[0]), int(fields[1])
            values = tuple(float(value) * 1e-12 for value in fields[2:6] + fields[7:9])
            batches = int(fields[6])
        except (ValueError, IndexError):
            raise ModelError(f"{path}: unparsed line {' '.join(fields)}") from None
        if len(fields) != 9 or batches < 3 or min(values[4:]) <= 0 or side not in (0, 1) or edge not in EDGES or not all(map(math.isfinite, values)):
            raise ModelError(f"{path}: unparsed line {' '.join(fields)}")
        key = (RANGES[side], edge)
        if key not in expected:
            raise ModelError(f"{path}: edge {edge} of RANGE {key[0]}, which this run does not search")
        if key in found:
            raise ModelError(f"{path}: edge {edge} of RANGE {key[0]} twice")
        if values[1] <= values[0]:
            raise ModelError(f"{path}: empty bracket for edge {edge} of RANGE {key[0]}")
        found[key] = values
    if len(found) != count:
        raise ModelError(f"{path}: {len(found)} edges, {count} expected")
    return found


def bisected_edge(bracket):
    """An edge from its final bracket, moved by the mean STOP placement
    error."""
    below, above, placed = bracket[:3]
    return 0.5 * (below + above) + placed


def error_pct(model, transistors):
    if transistors <= 0:
        raise ModelError("the transistors' LSB is not positive")
    return abs(model / transistors - 1) * 100
