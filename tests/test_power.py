# ============================================================================
# tests/test_power.py    average supply power
# ============================================================================

import numpy as np
import pytest

from tdc.power import PowerError, average_power


def square_current():
    # 100 uA idle with a 1 mA pulse of 10 ns in every 100 ns, drawn from the
    # source, so ngspice gives it a negative sign
    time = np.arange(0, 400e-9 + 1e-15, 0.5e-9)
    current = np.where((time % 100e-9) < 10e-9, -1e-3, -100e-6)
    return time, current


def test_known_average():
    time, current = square_current()
    # 1.8 V x (0.1 x 1 mA + 0.9 x 100 uA) = 342 uW, to the step of the grid
    power = average_power(time, current, 1.8, 100e-9, 300e-9)
    assert power == pytest.approx(342e-6, rel=0.01)


def test_constant_current_exact():
    time = np.array([0.0, 1e-6, 2e-6])
    current = np.full(3, -50e-6)
    assert average_power(time, current, 1.8, 0.3e-6, 1.7e-6) == pytest.approx(90e-6, rel=1e-12)
    assert average_power(time, current, 0.9, 0.3e-6, 1.7e-6) == pytest.approx(45e-6, rel=1e-12)


def test_window_ends_interpolated():
    time = np.array([0.0, 1e-6])
    current = np.array([0.0, -200e-6])
    # ramp: average current over 0.5 to 1 us is 150 uA
    assert average_power(time, current, 1.0, 0.5e-6, 1e-6) == pytest.approx(150e-6, rel=1e-12)
    assert average_power(time, current, 1.0, 0.0, 0.5e-6) == pytest.approx(50e-6, rel=1e-12)


def test_swapped_sign_fails():
    time, current = square_current()
    with pytest.raises(PowerError):
        average_power(time, -current, 1.8, 100e-9, 300e-9)


@pytest.mark.parametrize("window", [(300e-9, 100e-9), (100e-9, 100e-9), (-1e-9, 100e-9), (0, 500e-9)])
def test_bad_window_fails(window):
    time, current = square_current()
    with pytest.raises(PowerError):
        average_power(time, current, 1.8, *window)


def test_garbled_input_fails():
    time, current = square_current()
    with pytest.raises(PowerError):
        average_power(time, current[:-1], 1.8, 100e-9, 300e-9)
    broken = current.copy()
    broken[5] = np.nan
    with pytest.raises(PowerError):
        average_power(time, broken, 1.8, 100e-9, 300e-9)
    with pytest.raises(PowerError):
        average_power(time[::-1], current, 1.8, 100e-9, 300e-9)
    with pytest.raises(PowerError):
        average_power(time, current, 0.0, 100e-9, 300e-9)
