# ============================================================================
# tdc/linearity.py    code edges, LSB, DNL and sampler time offsets
# ============================================================================

import numpy as np

from tdc.waves import WaveError, crossing, crossings, difference_crossing

TAPS = 15
DNL_LIMIT = 0.8
TIE = 0.5e-12       # widest 1-below-0 inversion read as metastable

# LSB windows of the two ranges (s)
WINDOW_100 = (70e-12, 130e-12)
WINDOW_200 = (140e-12, 260e-12)


class LinearityError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------

def check_bias(waves, vdd, vbn, vbp, margin=0.3):
    """Fail unless the mirror's outputs at time zero are those of a working
    operating point: VBN above ground and VBP below the supply each by more
    than margin (V), and neither within margin of the other rail. In the
    zero-current state that a failed operating point leaves, VBN sits a few
    tenths of a volt above ground."""
    for name in (vbn, vbp):
        if name.lower() not in waves:
            raise LinearityError(f"no column '{name}'")
    n = waves[vbn.lower()][0]
    p = vdd - waves[vbp.lower()][0]
    if not (margin < n < vdd - margin and margin < p < vdd - margin):
        raise LinearityError(
            f"bias at time zero is off ({vbn} {n:.3f} V, {vbp} {vdd - p:.3f} V), "
            "the operating point probably failed")


# ----------------------------------------------------------------------------
# Crossings of the line
# ----------------------------------------------------------------------------

def line_end(waves, tap, vdd, after=None):
    """Time at which the last element's output tap rises through half the
    supply; raises if the line never gets there, so a die whose line stalls
    gives no figures."""
    name = tap.lower()
    if name not in waves:
        raise LinearityError(f"no column '{tap}'")
    try:
        return crossing(waves["time"], waves[name], vdd / 2, "rise", after=after)
    except WaveError:
        raise LinearityError(f"the line does not reach {tap}") from None


def tap_crossings(waves, mid, tap, after=None, count=TAPS):
    """Time at which TAP_k rises through MID_k, for k = 1 .. count. mid and
    tap are name patterns with one '{}' for k."""
    time = waves["time"]
    times = []
    for k in range(1, count + 1):
        names = (mid.format(k).lower(), tap.format(k).lower())
        for name in names:
            if name not in waves:
                raise LinearityError(f"no column '{name}'")
        times.append(difference_crossing(time, waves[names[1]], waves[names[0]], "rise", after=after))
    return np.array(times)


# ----------------------------------------------------------------------------
# Sampler time offset
# ----------------------------------------------------------------------------

def flip_offset(delays, decisions):
    """Time offset of one flip-flop from a stepped or searched clock.
    delays[i] is the clock edge minus the input crossing in period i,
    decisions[i] the bit that it captured (1 once the clock comes after the
    crossing). The offset is the midpoint between the last 0 and the first 1.
    A 1 may lie below a 0 by less than TIE: such probes sit inside the
    flip-flop's metastable window, and the midpoint of the two is taken."""
    delays = np.asarray(delays, dtype=float)
    decisions = np.asarray(decisions)
    if delays.ndim != 1 or delays.shape != decisions.shape or delays.size < 2:
        raise LinearityError("delays and decisions must be equal lists of two or more")
    if not np.all(np.isin(decisions, (0, 1))):
        raise LinearityError("decisions must be 0 or 1")
    order = np.argsort(delays)
    delays, decisions = delays[order], decisions[order]
    if np.any(np.diff(delays) <= 0):
        raise LinearityError("clock delays repeat")
    ones = np.nonzero(decisions == 1)[0]
    zeros = np.nonzero(decisions == 0)[0]
    if ones.size == 0 or zeros.size == 0:
        raise LinearityError(f"no 0 to 1 step in {decisions.tolist()}")
    first_one, last_zero = delays[ones[0]], delays[zeros[-1]]
    if last_zero - first_one >= TIE:
        raise LinearityError(f"no single 0 to 1 step in {decisions.tolist()}")
    return 0.5 * (first_one + last_zero)


def decisions_at(time, q, times, level):
    """Flip-flop output sampled at the given times, as 0 or 1."""
    values = np.interp(times, time, q)
    return (values > level).astype(int)


def search_offsets(waves, vdd, count=TAPS, clock="clk", mid="rmid{}", tap="rtap{}", q="rq{}"):
    """Time offset of each replica flip-flop from a clocked search: in every
    clock period channel k's TAP rises through its MID once, and the
    flip-flop's output is read 0.6 of a period after the clock edge. The
    offset is clock minus crossing at the 0 to 1 step."""
    time = waves["time"]
    if clock not in waves:
        raise LinearityError(f"no column '{clock}'")
    clocks = crossings(time, waves[clock], vdd / 2, "rise")
    if clocks.size < 2:
        raise LinearityError(f"{clocks.size} replica clock edges, two or more needed")
    period = float(np.median(np.diff(clocks)))
    samples = clocks + 0.6 * period
    if samples[-1] > time[-1]:
        raise LinearityError("the run ends before the last decision is read")

    offsets = []
    for k in range(1, count + 1):
        names = (mid.format(k), tap.format(k), q.format(k))
        for name in names:
            if name not in waves:
                raise LinearityError(f"no column '{name}'")
        pair = crossings(time, waves[names[1]] - waves[names[0]], 0.0, "rise")
        if pair.size == 0:
            raise LinearityError(f"replica pair {k} never crosses")
        nearest = pair[np.argmin(np.abs(pair[None, :] - clocks[:, None]), axis=1)]
        delays = clocks - nearest
        if np.any(np.abs(delays) > period / 2):
            raise LinearityError(f"replica pair {k} missed a period")
        decisions = decisions_at(time, waves[names[2]], samples, vdd / 2)
        offsets.append(flip_offset(delays, decisions))
    return np.array(offsets)


# ----------------------------------------------------------------------------
# Code edges and figures
# ----------------------------------------------------------------------------

def code_edges(crossings, offsets):
    crossings = np.asarray(crossings, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if crossings.shape != (TAPS,) or offsets.shape != (TAPS,):
        raise LinearityError(f"need {TAPS} crossings and {TAPS} offsets")
    if not np.all(np.isfinite(crossings)) or not np.all(np.isfinite(offsets)):
        raise LinearityError("crossing or offset not finite")
    return crossings + offsets


def lsb(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.shape != (TAPS,):
        raise LinearityError(f"need {TAPS} code edges")
    return (edges[-1] - edges[0]) / (TAPS - 1)


def dnl(edges):
    """DNL of the 14 inner codes in LSB."""
    width = lsb(edges)
    if width <= 0:
        raise LinearityError("last code edge is not after the first")
    return np.diff(np.asarray(edges, dtype=float)) / width - 1


def worst_dnl(edges):
    return float(np.max(np.abs(dnl(edges))))


def monotonic(edges):
    return bool(np.all(np.diff(np.asarray(edges, dtype=float)) > 0))


def good(edge_sets, limit=DNL_LIMIT):
    """1 if every set of code edges is monotonic with every |DNL| within
    limit, else 0."""
    if not edge_sets:
        raise LinearityError("no code edges")
    for edges in edge_sets:
        if lsb(edges) <= 0 or not monotonic(edges) or worst_dnl(edges) > limit:
            return 0
    return 1


def inside(value, window):
    low, high = window
    if not np.isfinite(value):
        raise LinearityError(f"LSB {value!r} is not finite")
    return low <= value <= high


def in_windows(lsb_100, lsb_200):
    """1 if the LSB of each range lies inside its window, else 0. Both are
    checked before either decides, so a garbled LSB always fails."""
    low = inside(lsb_100, WINDOW_100)
    high = inside(lsb_200, WINDOW_200)
    return int(low and high)
