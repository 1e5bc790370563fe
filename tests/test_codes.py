# ============================================================================
# tests/test_codes.py    output code reading and error count
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from tdc.codes import CodeError, count_errors, read_cases, read_codes, sample_code
from tdc.waves import WaveError, read_wrdata

CASES = Path(__file__).parent / "cases"
BITS = ["c0", "c1", "c2", "c3"]


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def test_codes_from_file():
    # 5 at 15 ns, 10 at 25 ns (bit order or a factor of 2 would change both)
    waves = read_wrdata(CASES / "codes_wrdata.txt", BITS)
    assert read_codes(waves, [15e-9, 25e-9], 1.8, BITS) == [5, 10]


def test_reversed_bit_order_differs():
    waves = read_wrdata(CASES / "codes_wrdata.txt", BITS)
    assert read_codes(waves, [15e-9, 25e-9], 1.8, BITS[::-1]) == [10, 5]


def test_half_level_bit_is_unreadable():
    waves = read_wrdata(CASES / "codes_wrdata.txt", BITS)
    assert read_codes(waves, [35e-9], 1.8, BITS) == [None]


def test_inverted_levels_read_as_complement():
    time = np.array([0.0, 1e-9])
    high, low = np.full(2, 1.8), np.zeros(2)
    assert sample_code(time, [high, low, high, high], 0.5e-9, 1.8) == 13
    assert sample_code(time, [low, high, low, low], 0.5e-9, 1.8) == 2


def test_threshold_follows_supply():
    time = np.array([0.0, 1e-9])
    bit = np.full(2, 1.2)
    # 1.2 V is a one on a 1.4 V supply and half-way on a 2.4 V supply
    assert sample_code(time, [bit], 0.5e-9, 1.4) == 1
    assert sample_code(time, [bit], 0.5e-9, 2.4) is None


@pytest.mark.parametrize("at", [-1e-9, 50e-9])
def test_read_outside_wave_fails(at):
    waves = read_wrdata(CASES / "codes_wrdata.txt", BITS)
    with pytest.raises(CodeError):
        read_codes(waves, [at], 1.8, BITS)


def test_missing_bit_fails():
    waves = read_wrdata(CASES / "codes_wrdata.txt", BITS)
    with pytest.raises(CodeError):
        read_codes(waves, [15e-9], 1.8, BITS + ["c4"])


@pytest.mark.parametrize("vdd", [0.0, -1.8, float("nan"), None])
def test_bad_supply_fails(vdd):
    time = np.array([0.0, 1e-9])
    with pytest.raises(CodeError):
        sample_code(time, [np.zeros(2)], 0.5e-9, vdd)


def test_garbled_wave_fails():
    time = np.array([0.0, 1e-9, 2e-9])
    with pytest.raises(CodeError):
        sample_code(time, [np.array([0.0, np.nan, 0.0])], 0.5e-9, 1.8)
    with pytest.raises(CodeError):
        sample_code(time, [np.zeros(2)], 0.5e-9, 1.8)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text(" time c0\n 0 0\n 1e-9 zero\n")
    with pytest.raises(WaveError):
        read_wrdata(path, ["c0"])
    with pytest.raises(WaveError):
        read_wrdata(tmp_path / "absent.txt", ["c0"])


# ----------------------------------------------------------------------------
# Checking
# ----------------------------------------------------------------------------

def test_count_errors():
    assert count_errors([7, 0, 14, 15], [7, 0, 14, 15]) == 0
    assert count_errors([7, 1, 14, 15], [7, 0, 14, 15]) == 1
    assert count_errors([14, 0, 7, 15], [7, 0, 14, 15]) == 2


def test_unreadable_code_is_an_error():
    assert count_errors([None, 3], [0, 3]) == 1


@pytest.mark.parametrize("expected", [[16], [-1], [3.0], [None], [True]])
def test_bad_expected_code_fails(expected):
    with pytest.raises(CodeError):
        count_errors([3], expected)


def test_length_mismatch_fails():
    with pytest.raises(CodeError):
        count_errors([3, 4], [3])
    with pytest.raises(CodeError):
        count_errors([], [])


# ----------------------------------------------------------------------------
# Case lists
# ----------------------------------------------------------------------------

def write_cases(folder, text):
    path = folder / "cases.txt"
    path.write_text(text)
    return path


def test_case_list(tmp_path):
    path = write_cases(tmp_path, "slot read_ns expected\n1 2060 7\n9 4860 14\nend 2\n")
    assert read_cases(path) == [(1, pytest.approx(2.06e-6), 7), (9, pytest.approx(4.86e-6), 14)]


@pytest.mark.parametrize("text", [
    "",
    "1 2060 7\nend 1\n",
    "slot read_ns expected\n1 2060 7\n",
    "slot read_ns expected\n1 2060 7\nend 2\n",
    "slot read_ns expected\nend 0\n",
    "slot read_ns expected\n1 2060\nend 1\n",
    "slot read_ns expected\n1 2060 seven\nend 1\n",
    "slot read_ns expected\n1 2060 7.5\nend 1\n",
    "slot read_ns expected\n1 2060 7\nend 1\n2 2160 3\n",
])
def test_cut_or_garbled_case_list_fails(tmp_path, text):
    with pytest.raises(CodeError):
        read_cases(write_cases(tmp_path, text))


def test_missing_case_list_fails(tmp_path):
    with pytest.raises(CodeError):
        read_cases(tmp_path / "absent.txt")
