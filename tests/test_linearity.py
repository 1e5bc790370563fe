# ============================================================================
# tests/test_linearity.py    code edges, DNL and sampler offsets
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from tdc import linearity
from tdc.linearity import LinearityError
from tdc.waves import WaveError, read_wrdata

CASES = Path(__file__).parent / "cases"


def uniform(step=100e-12, start=1e-9):
    return start + step * np.arange(15)


# ----------------------------------------------------------------------------
# LSB and DNL
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("lsb_100, lsb_200, expected", [
    (100e-12, 200e-12, 1),
    (70e-12, 260e-12, 1),
    (69.9e-12, 200e-12, 0),
    (130.1e-12, 200e-12, 0),
    (100e-12, 139.9e-12, 0),
    (100e-12, 260.1e-12, 0),
    (200e-12, 100e-12, 0),
    (50e-12, 100e-12, 0),
])
def test_in_windows(lsb_100, lsb_200, expected):
    assert linearity.in_windows(lsb_100, lsb_200) == expected


def test_in_windows_rejects_a_missing_lsb():
    with pytest.raises(LinearityError):
        linearity.in_windows(float("nan"), 200e-12)
    with pytest.raises(LinearityError):
        linearity.in_windows(100e-12, float("inf"))
    with pytest.raises(LinearityError):
        linearity.in_windows(200e-12, float("nan"))

def test_lsb_of_uniform_edges():
    assert linearity.lsb(uniform()) == pytest.approx(100e-12)
    assert linearity.lsb(uniform(200e-12)) == pytest.approx(200e-12)
    assert linearity.worst_dnl(uniform()) == pytest.approx(0, abs=1e-9)


def test_one_wide_code():
    edges = uniform()
    edges[8:] += 50e-12
    width = (edges[-1] - edges[0]) / 14
    dnl = linearity.dnl(edges)
    assert dnl.size == 14
    assert dnl[7] == pytest.approx(150e-12 / width - 1)
    assert dnl[0] == pytest.approx(100e-12 / width - 1)
    assert dnl[7] > 0.4


def test_worst_dnl_picks_either_sign_in_both_orders():
    wide = uniform()
    wide[3:] += 30e-12
    wide[10:] -= 60e-12
    narrow = uniform()
    narrow[3:] -= 60e-12
    narrow[10:] += 30e-12
    # each set has one code 0.3 LSB wide of nominal and one 0.6 narrow
    for edges in (wide, narrow):
        assert linearity.worst_dnl(edges) == pytest.approx(0.6, abs=0.02)
    assert linearity.worst_dnl(wide[::-1] * -1) == pytest.approx(linearity.worst_dnl(wide))


def test_monotonic_and_good():
    assert linearity.monotonic(uniform())
    assert linearity.good([uniform(), uniform(200e-12)]) == 1

    swapped = uniform()
    swapped[[5, 6]] = swapped[[6, 5]]
    assert not linearity.monotonic(swapped)
    assert linearity.good([uniform(), swapped]) == 0
    assert linearity.good([swapped, uniform()]) == 0

    # one code 0.87 LSB wide of nominal fails, 0.70 passes
    rough = uniform()
    rough[7:] += 100e-12
    assert linearity.monotonic(rough)
    assert linearity.good([rough]) == 0
    fair = uniform()
    fair[7:] += 80e-12
    assert linearity.good([fair]) == 1


def test_reversed_line_fails():
    with pytest.raises(LinearityError):
        linearity.dnl(uniform()[::-1])


def test_code_edges_add_offsets():
    offsets = np.full(15, -70e-12)
    offsets[4] = -60e-12
    edges = linearity.code_edges(uniform(), offsets)
    assert edges[0] == pytest.approx(1e-9 - 70e-12)
    assert edges[4] - edges[3] == pytest.approx(110e-12)


@pytest.mark.parametrize("crossings, offsets", [
    (np.zeros(14), np.zeros(15)),
    (np.zeros(15), np.zeros(16)),
    (np.full(15, np.nan), np.zeros(15)),
])
def test_code_edges_reject_bad_input(crossings, offsets):
    with pytest.raises(LinearityError):
        linearity.code_edges(crossings, offsets)


def test_good_needs_edges():
    with pytest.raises(LinearityError):
        linearity.good([])


# ----------------------------------------------------------------------------
# Sampler offset
# ----------------------------------------------------------------------------

def test_flip_offset_midpoint():
    delays = np.arange(-15, 16) * 1e-12 - 70e-12
    decisions = (delays > -72.5e-12).astype(int)
    assert linearity.flip_offset(delays, decisions) == pytest.approx(-72.5e-12)


def test_flip_offset_sign_and_order():
    delays = np.arange(-15, 16) * 1e-12
    late = (delays > 4e-12).astype(int)
    early = (delays > -6e-12).astype(int)
    assert linearity.flip_offset(delays, late) == pytest.approx(4.5e-12)
    assert linearity.flip_offset(delays, early) == pytest.approx(-5.5e-12)
    assert linearity.flip_offset(delays[::-1], late[::-1]) == pytest.approx(4.5e-12)


@pytest.mark.parametrize("decisions", [
    [0, 0, 0, 0, 0],
    [1, 1, 1, 1, 1],
    [1, 1, 0, 0, 0],
    [0, 1, 0, 1, 1],
    [0, 0, 2, 1, 1],
])
def test_flip_offset_rejects_no_single_step(decisions):
    with pytest.raises(LinearityError):
        linearity.flip_offset(np.arange(5) * 1e-12, decisions)


def test_flip_offset_takes_a_narrow_inversion_as_the_flip():
    delays = np.array([-471.93, -339.62, -269.08, -267.99, -267.88, -265.67, -261.89]) * 1e-12
    decisions = [0, 0, 0, 1, 0, 1, 1]
    assert linearity.flip_offset(delays, decisions) * 1e12 == pytest.approx(-267.935)
    assert linearity.flip_offset(delays[::-1], decisions[::-1]) * 1e12 == pytest.approx(-267.935)


def test_flip_offset_rejects_a_wide_inversion():
    delays = np.array([-10, -6, -5.4, -5, 0]) * 1e-12
    with pytest.raises(LinearityError):
        linearity.flip_offset(delays, [0, 1, 0, 1, 1])


def test_flip_offset_rejects_unequal_lists():
    with pytest.raises(LinearityError):
        linearity.flip_offset([0, 1e-12, 2e-12], [0, 1])


def test_decisions_at_samples_levels():
    time = np.array([0, 1, 2, 3]) * 1e-9
    q = np.array([0, 0, 1.8, 1.8])
    assert linearity.decisions_at(time, q, [0.5e-9, 2.5e-9], 0.9).tolist() == [0, 1]


# ----------------------------------------------------------------------------
# Tap crossings from a written file
# ----------------------------------------------------------------------------

def test_tap_crossings_from_file():
    waves = read_wrdata(CASES / "line_ramps.dat")
    times = linearity.tap_crossings(waves, "mid{}", "tap{}", count=3)
    assert times * 1e12 == pytest.approx([150, 250, 350], abs=0.01)


def test_tap_crossings_missing_column():
    waves = read_wrdata(CASES / "line_ramps.dat")
    with pytest.raises(LinearityError):
        linearity.tap_crossings(waves, "mid{}", "tap{}", count=4)


def test_garbled_file_fails():
    with pytest.raises(WaveError):
        read_wrdata(CASES / "line_garbled.dat")


# ----------------------------------------------------------------------------
# Replica search
# ----------------------------------------------------------------------------

def search_waves(delays, flip, vdd=1.8, period=1e-9, step=1e-12):
    """One replica channel: the clock rises 0.35 ns into each period, the pair
    crosses delays[i] before it, and Q reads 1 in the periods where the
    delay exceeds flip."""
    time = np.arange(0, len(delays) * period + step / 2, step)
    clock = np.zeros_like(time)
    tap = np.zeros_like(time)
    q = np.zeros_like(time)
    for index, delay in enumerate(delays):
        edge = index * period + 0.35e-9
        window = (time >= index * period) & (time < (index + 1) * period)
        rise = np.clip((time - edge) / 20e-12 + 0.5, 0, 1) * vdd
        clock[window & (time < edge + 0.3e-9)] = rise[window & (time < edge + 0.3e-9)]
        cross = edge - delay
        ramp = np.clip((time - cross) / 100e-12 + 0.5, 0, 1) * vdd
        tap[window] = ramp[window]
        if delay > flip:
            q[window & (time >= edge + 0.1e-9)] = vdd
    return {"time": time, "clk": clock, "rtap1": tap, "rmid1": vdd - tap, "rq1": q}


def test_search_offset_known_answer():
    delays = np.array([100, -156, -28, -92, -124, -108, -116, -120, -118, -119]) * 1e-12
    waves = search_waves(delays, flip=-118.5e-12)
    offsets = linearity.search_offsets(waves, 1.8, count=1)
    assert offsets[0] * 1e12 == pytest.approx(-118.5, abs=0.3)


def test_search_offset_sign_follows_clock_minus_crossing():
    delays = np.array([300, 44, 172, 236, 204, 220, 212, 216, 214, 215]) * 1e-12
    waves = search_waves(delays, flip=214.5e-12)
    assert linearity.search_offsets(waves, 1.8, count=1)[0] * 1e12 == pytest.approx(214.5, abs=0.3)


def test_search_offset_fails_without_a_step():
    delays = np.array([100, 90, 80]) * 1e-12
    with pytest.raises(LinearityError):
        linearity.search_offsets(search_waves(delays, flip=-500e-12), 1.8, count=1)


def test_search_offset_missing_column():
    waves = search_waves(np.array([100, -100]) * 1e-12, flip=0)
    del waves["rq1"]
    with pytest.raises(LinearityError):
        linearity.search_offsets(waves, 1.8, count=1)


# ----------------------------------------------------------------------------
# Operating point at time zero
# ----------------------------------------------------------------------------

def bias_waves(vbn, vbp):
    return {"time": np.array([0.0, 1e-9]), "vbnr": np.array([vbn, vbn]), "vbpr": np.array([vbp, vbp])}


def test_check_bias_passes_the_working_point():
    # typical corner: VBN 0.758 V, VBP 1.110 V at 1.8 V
    linearity.check_bias(bias_waves(0.758, 1.110), 1.8, "vbnr", "vbpr")


@pytest.mark.parametrize("vbn, vbp", [
    (0.164, 0.576),     # the zero-current state of a failed operating point
    (0.164, 1.110),     # VBN low alone
    (0.758, 1.650),     # VBP at the supply alone
    (1.600, 1.110),     # VBN at the supply
    (0.758, 0.100),     # VBP at ground
])
def test_check_bias_fails_off_the_working_point(vbn, vbp):
    with pytest.raises(LinearityError, match="operating point"):
        linearity.check_bias(bias_waves(vbn, vbp), 1.8, "vbnr", "vbpr")


def test_check_bias_reads_time_zero_only():
    waves = bias_waves(0.758, 1.110)
    waves["vbnr"] = np.array([0.164, 0.758])
    with pytest.raises(LinearityError):
        linearity.check_bias(waves, 1.8, "vbnr", "vbpr")


def test_check_bias_missing_column():
    waves = bias_waves(0.758, 1.110)
    del waves["vbpr"]
    with pytest.raises(LinearityError, match="vbpr"):
        linearity.check_bias(waves, 1.8, "vbnr", "vbpr")


# ----------------------------------------------------------------------------
# Line end
# ----------------------------------------------------------------------------

def tap_ramp(start, stop, vdd=1.8):
    time = np.linspace(0, 10e-9, 1001)
    return {"time": time, "xcore.tap16": np.clip((time - start) / (stop - start), 0, 1) * vdd}


def test_line_end_at_half_supply():
    # a ramp from 4 to 6 ns crosses 0.9 V at 5 ns
    assert linearity.line_end(tap_ramp(4e-9, 6e-9), "xcore.tap16", 1.8) == pytest.approx(5e-9, abs=1e-12)


def test_line_end_takes_the_supply_given():
    # the same ramp read against a 0.9 V supply crosses at 4.5 ns
    assert linearity.line_end(tap_ramp(4e-9, 6e-9), "xcore.tap16", 0.9) == pytest.approx(4.5e-9, abs=1e-12)


def test_line_end_fails_on_a_stalled_line():
    waves = tap_ramp(4e-9, 6e-9)
    waves["xcore.tap16"] = waves["xcore.tap16"] * 0.4
    with pytest.raises(LinearityError, match="does not reach"):
        linearity.line_end(waves, "xcore.tap16", 1.8)


def test_line_end_fails_on_a_falling_tap():
    waves = tap_ramp(4e-9, 6e-9)
    waves["xcore.tap16"] = 1.8 - waves["xcore.tap16"]
    with pytest.raises(LinearityError, match="does not reach"):
        linearity.line_end(waves, "xcore.tap16", 1.8)


def test_line_end_only_after_the_last_tap():
    with pytest.raises(LinearityError, match="does not reach"):
        linearity.line_end(tap_ramp(4e-9, 6e-9), "xcore.tap16", 1.8, after=7e-9)


def test_line_end_missing_column():
    waves = tap_ramp(4e-9, 6e-9)
    del waves["xcore.tap16"]
    with pytest.raises(LinearityError, match="tap16"):
        linearity.line_end(waves, "xcore.tap16", 1.8)
