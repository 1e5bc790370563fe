# ============================================================================
# tests/test_waves.py    wrdata reader and crossing times
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from tdc.waves import WaveError, crossing, crossings, difference_crossing, read_wrdata

CASES = Path(__file__).parent / "cases"


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

def test_read_columns_by_name():
    waves = read_wrdata(CASES / "line_ramps.dat", names=["MID1", "tap3"])
    assert set(waves) == {"time", "mid1", "tap1", "mid2", "tap2", "mid3", "tap3"}
    assert waves["time"][1] == pytest.approx(7e-12)
    assert waves["mid1"][0] == pytest.approx(1.8)
    assert waves["tap1"][0] == pytest.approx(0)


def test_read_missing_name():
    with pytest.raises(WaveError):
        read_wrdata(CASES / "line_ramps.dat", names=["tap4"])


def test_read_missing_file():
    with pytest.raises(WaveError):
        read_wrdata(CASES / "no_such_file.dat")


def test_read_garbled_value():
    with pytest.raises(WaveError):
        read_wrdata(CASES / "line_garbled.dat")


@pytest.mark.parametrize("text", [
    "",
    " time v1\n",
    " time v1\n 0 1\n 1e-9\n",
    " time v1\n 1e-9 1\n 0 1\n",
    " time v1\n 0 nan\n 1e-9 1\n",
])
def test_read_bad_files(tmp_path, text):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(WaveError):
        read_wrdata(path)


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def triangle():
    time = np.linspace(0, 4e-9, 401)
    value = 1.8 * (1 - np.abs((time % 2e-9) - 1e-9) / 1e-9)
    return time, value


def test_crossings_each_direction():
    time, value = triangle()
    assert crossings(time, value, 0.9, "rise") * 1e9 == pytest.approx([0.5, 2.5])
    assert crossings(time, value, 0.9, "fall") * 1e9 == pytest.approx([1.5, 3.5])
    assert crossings(time, value, 0.9, "both") * 1e9 == pytest.approx([0.5, 1.5, 2.5, 3.5])


def test_crossing_level_scales():
    time, value = triangle()
    assert crossing(time, value, 0.45) == pytest.approx(0.25e-9)
    assert crossing(time, value, 1.35) == pytest.approx(0.75e-9)


def test_crossing_window():
    time, value = triangle()
    assert crossing(time, value, 0.9, "rise", after=1e-9) == pytest.approx(2.5e-9)
    assert crossing(time, value, 0.9, "fall", before=2e-9) == pytest.approx(1.5e-9)
    with pytest.raises(WaveError):
        crossing(time, value, 0.9, "rise", after=3e-9)


def test_crossing_sample_on_level():
    time = np.array([0, 1, 2]) * 1e-9
    assert crossings(time, [0, 0.9, 1.8], 0.9, "rise") * 1e9 == pytest.approx([1])
    assert crossings(time, [1.8, 0.9, 0], 0.9, "fall") * 1e9 == pytest.approx([1])


def test_crossing_plateau_on_level_counts_when_left():
    time = np.array([0, 1, 2, 3]) * 1e-9
    assert crossings(time, [0, 0.9, 0.9, 1.8], 0.9, "rise") * 1e9 == pytest.approx([2])
    assert crossings(time, [0, 0.9, 0.9, 0], 0.9, "both").size == 0


def test_crossing_never_reached():
    time, value = triangle()
    with pytest.raises(WaveError):
        crossing(time, value, 2.0)


def test_crossing_bad_arguments():
    time, value = triangle()
    with pytest.raises(WaveError):
        crossings(time, value, 0.9, "up")
    with pytest.raises(WaveError):
        crossings(time[:-1], value, 0.9)


def test_difference_crossing_sign():
    time = np.linspace(0, 1e-9, 101)
    rising = 1.8 * time / 1e-9
    falling = 1.8 - rising
    assert difference_crossing(time, rising, falling, "rise") == pytest.approx(0.5e-9)
    assert difference_crossing(time, falling, rising, "fall") == pytest.approx(0.5e-9)
    with pytest.raises(WaveError):
        difference_crossing(time, falling, rising, "rise")
