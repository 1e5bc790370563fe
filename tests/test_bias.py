# ============================================================================
# tests/test_bias.py    loop gain peak and phase margins
# ============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from tdc.bias import LoopError, crossovers, peak_gain, phase_margin, worst_margin
from tdc.waves import WaveError, read_wrdata

CASES = Path(__file__).parent / "cases"
COLUMNS = ["frequency", "positive_re", "positive_im", "local_re", "local_im",
           "nmos_re", "nmos_im", "pmos_re", "pmos_im"]


def sweep(gain_of, start=1.0, stop=1e9, points_per_decade=20):
    frequency = np.logspace(math.log10(start), math.log10(stop),
                            int(round(points_per_decade * math.log10(stop / start))) + 1)
    gain = gain_of(1j * frequency)
    return frequency, gain.real, gain.imag


def steps(magnitudes, phases, points=10):
    # piecewise-constant loop gain, points per segment, on a log grid
    magnitude = np.repeat(magnitudes, points)
    phase = np.radians(np.repeat(phases, points))
    frequency = np.logspace(0, 6, magnitude.size)
    gain = magnitude * np.exp(1j * phase)
    return frequency, gain.real, gain.imag


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_single_pole_margin():
    # 100 at DC, pole at 1 kHz: crossover near 100 kHz, margin 90.57 degrees
    frequency, real, imag = sweep(lambda s: 100 / (1 + s / 1e3))
    expected = 180 - math.degrees(math.atan(math.sqrt(100**2 - 1)))
    assert phase_margin(frequency, real, imag) == pytest.approx(expected, abs=0.1)
    at, _ = crossovers(frequency, real, imag)
    assert at[-1] == pytest.approx(1e3 * math.sqrt(100**2 - 1), rel=0.01)


def test_two_pole_margin_of_45_degrees():
    # poles at 10 Hz and 1 MHz, gain set so that the crossover sits on the
    # second pole: margin 135 - atan(1e5) in degrees, so 45.0
    gain = math.sqrt(2) * 1e6 / 10
    frequency, real, imag = sweep(lambda s: gain / ((1 + s / 10) * (1 + s / 1e6)))
    assert phase_margin(frequency, real, imag) == pytest.approx(45.0, abs=0.3)


def test_margin_from_file():
    waves = read_wrdata(CASES / "loop_wrdata.txt", COLUMNS)
    local = (waves["frequency"], waves["local_re"], waves["local_im"])
    positive = (waves["frequency"], waves["positive_re"], waves["positive_im"])
    assert phase_margin(*local) == pytest.approx(90.57, abs=0.1)
    assert peak_gain(*positive) == pytest.approx(0.1, rel=1e-6)


def test_replica_margins_from_file():
    # NMOS: poles at 10 Hz and 1 MHz, crossover on the second, 45 degrees;
    # PMOS: 1000 at DC, pole at 1 kHz, 90.06 degrees
    waves = read_wrdata(CASES / "loop_wrdata.txt", COLUMNS)
    nmos = (waves["frequency"], waves["nmos_re"], waves["nmos_im"])
    pmos = (waves["frequency"], waves["pmos_re"], waves["pmos_im"])
    assert phase_margin(*nmos) == pytest.approx(45.0, abs=0.3)
    assert phase_margin(*pmos) == pytest.approx(90.06, abs=0.1)
    assert worst_margin([nmos, pmos]) == pytest.approx(45.0, abs=0.3)


def test_peak_gain_is_a_magnitude():
    frequency = np.array([1.0, 10.0, 100.0])
    assert peak_gain(frequency, [0.1, 0.0, -0.2], [0.0, 0.4, 0.0]) == pytest.approx(0.4)


# ----------------------------------------------------------------------------
# Worst of several, in both orders
# ----------------------------------------------------------------------------

def test_peak_gain_either_order():
    frequency = np.array([1.0, 10.0])
    assert peak_gain(frequency, [0.3, 0.1], [0.0, 0.0]) == pytest.approx(0.3)
    assert peak_gain(frequency, [0.1, 0.3], [0.0, 0.0]) == pytest.approx(0.3)


def test_smallest_margin_first_crossover():
    # falls at -150 then at -100 degrees: margins 30 and 80
    frequency, real, imag = steps([10, 10, 0.5, 2, 0.1], [-10, -150, -150, -100, -100])
    assert phase_margin(frequency, real, imag) == pytest.approx(30, abs=1e-6)


def test_smallest_margin_second_crossover():
    frequency, real, imag = steps([10, 10, 0.5, 2, 0.1], [-10, -100, -100, -150, -150])
    assert phase_margin(frequency, real, imag) == pytest.approx(30, abs=1e-6)


def test_worst_margin_either_order():
    # margins near 90.57 (single pole) and 45 (two poles)
    single = sweep(lambda s: 100 / (1 + s / 1e3))
    gain = math.sqrt(2) * 1e6 / 10
    double = sweep(lambda s: gain / ((1 + s / 10) * (1 + s / 1e6)))
    assert worst_margin([single, double]) == pytest.approx(45.0, abs=0.3)
    assert worst_margin([double, single]) == pytest.approx(45.0, abs=0.3)
    assert worst_margin([single]) == pytest.approx(90.57, abs=0.1)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_inverted_loop_raises():
    frequency, real, imag = sweep(lambda s: -100 / (1 + s / 1e3))
    with pytest.raises(LoopError):
        phase_margin(frequency, real, imag)


def test_no_crossover_raises():
    frequency, real, imag = sweep(lambda s: 100 / (1 + s / 1e3), stop=1e4)
    with pytest.raises(LoopError):
        phase_margin(frequency, real, imag)


def test_gain_below_one_raises():
    frequency, real, imag = sweep(lambda s: 0.5 / (1 + s / 1e3))
    with pytest.raises(LoopError):
        phase_margin(frequency, real, imag)


def test_worst_margin_of_nothing_raises():
    with pytest.raises(LoopError):
        worst_margin([])


def test_worst_margin_with_an_inverted_loop_raises():
    good = sweep(lambda s: 100 / (1 + s / 1e3))
    inverted = sweep(lambda s: -100 / (1 + s / 1e3))
    with pytest.raises(LoopError):
        worst_margin([good, inverted])


def test_unequal_lengths_raise():
    with pytest.raises(LoopError):
        peak_gain([1.0, 10.0, 100.0], [0.1, 0.2], [0.0, 0.0])


def test_not_finite_raises():
    with pytest.raises(LoopError):
        peak_gain([1.0, 10.0], [0.1, float("nan")], [0.0, 0.0])


def test_falling_frequency_raises():
    with pytest.raises(LoopError):
        peak_gain([10.0, 1.0], [0.1, 0.2], [0.0, 0.0])


def test_missing_column_raises(tmp_path):
    lines = (CASES / "loop_wrdata.txt").read_text().splitlines()
    garbled = tmp_path / "loop_low.txt"
    garbled.write_text("\n".join(" ".join(line.split()[:8]) for line in lines) + "\n")
    with pytest.raises(WaveError):
        read_wrdata(garbled, COLUMNS)
