# ============================================================================
# tests/test_codes.py    output code reading and error count
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

from tdc.codes import (CodeError, codes_for_interval, count_errors, read_cases, read_codes,
                       read_edges, read_misses, sample_code, slot_interval)
from tdc.waves import WaveError, read_wrdata

CASES = Path(__file__).parent / "cases"
BITS = ["c0", "c1", "c2", "c3"]

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from convert_post import check_codes  # noqa: E402

# code edges every 100 ps from 100 ps
EDGES = np.arange(1, 16) * 100e-12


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
    assert count_errors([None], [(6, 7)]) == 1


def test_count_errors_with_two_right_codes():
    assert count_errors([6, 7, 8], [(6, 7), (6, 7), (6, 7)]) == 1
    with pytest.raises(CodeError):
        count_errors([6], [()])
    with pytest.raises(CodeError):
        count_errors([6], [(6, 16)])


def test_codes_for_interval():
    assert codes_for_interval(EDGES, 750e-12, 10e-12) == (7,)
    assert codes_for_interval(EDGES, 50e-12, 10e-12) == (0,)
    assert codes_for_interval(EDGES, 1550e-12, 10e-12) == (15,)
    # an LSB of half the size reads twice the code
    assert codes_for_interval(EDGES / 2, 725e-12, 10e-12) == (14,)


def test_codes_near_an_edge():
    assert codes_for_interval(EDGES, 705e-12, 10e-12) == (6, 7)
    assert codes_for_interval(EDGES, 695e-12, 10e-12) == (6, 7)
    assert codes_for_interval(EDGES, 705e-12, 0.0) == (7,)


@pytest.mark.parametrize("edges", [EDGES[::-1], np.array([]), np.append(EDGES[:-1], np.nan)])
def test_bad_edges_fail(edges):
    with pytest.raises(CodeError):
        codes_for_interval(edges, 750e-12, 10e-12)


@pytest.mark.parametrize("interval, guard", [(float("nan"), 10e-12), (750e-12, -1e-12)])
def test_bad_interval_fails(interval, guard):
    with pytest.raises(CodeError):
        codes_for_interval(EDGES, interval, guard)


# ----------------------------------------------------------------------------
# Slot interval
# ----------------------------------------------------------------------------

def pulse(time, rise, vdd=1.8, edge=50e-12):
    return np.clip((time - rise) / edge, 0.0, 1.0) * vdd


def test_slot_interval():
    time = np.linspace(0, 10e-9, 2001)
    start, stop = pulse(time, 1e-9), pulse(time, 1.75e-9)
    # the earlier pulse before the window is left out
    stop = np.maximum(stop, pulse(time, -1e-9) - pulse(time, 0.2e-9))
    assert slot_interval(time, start, stop, 0.9, 0.5e-9, 9e-9) == pytest.approx(0.75e-9, abs=1e-13)


def test_slot_interval_swapped_fails():
    time = np.linspace(0, 10e-9, 2001)
    start, stop = pulse(time, 1e-9), pulse(time, 1.75e-9)
    with pytest.raises(CodeError):
        slot_interval(time, stop, start, 0.9, 0.5e-9, 9e-9)


def test_slot_interval_missing_stop_fails():
    time = np.linspace(0, 10e-9, 2001)
    with pytest.raises(CodeError):
        slot_interval(time, pulse(time, 1e-9), np.zeros_like(time), 0.9, 0.5e-9, 9e-9)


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


def test_open_expected_code(tmp_path):
    path = write_cases(tmp_path, "slot read_ns expected\n0 1960 ?\n1 2060 15\nend 2\n")
    assert read_cases(path) == [(0, pytest.approx(1.96e-6), None), (1, pytest.approx(2.06e-6), 15)]


# ----------------------------------------------------------------------------
# Code edge lists
# ----------------------------------------------------------------------------

def edge_text(low, high, count=15):
    lines = ["code low_ps high_ps"]
    lines += [f"{k} {a} {b}" for k, a, b in zip(range(1, count + 1), low, high)]
    return "\n".join(lines + [f"end {count}"]) + "\n"


def test_edge_list(tmp_path):
    path = tmp_path / "edges.txt"
    path.write_text(edge_text(np.arange(1, 16) * 100.0, np.arange(1, 16) * 200.0))
    edges = read_edges(path)
    assert edges["low"] == pytest.approx(EDGES)
    assert edges["high"] == pytest.approx(2 * EDGES)


@pytest.mark.parametrize("text", [
    "",
    edge_text(np.arange(1, 16) * 100.0, np.arange(1, 16) * 200.0).replace("end 15", "end 14"),
    edge_text(np.arange(1, 15) * 100.0, np.arange(1, 15) * 200.0, 14),
    edge_text(np.arange(15, 0, -1) * 100.0, np.arange(1, 16) * 200.0),
    edge_text(np.arange(1, 16) * 100.0, np.arange(1, 16) * 200.0).replace("7 700.0", "7 seven"),
    edge_text(np.arange(1, 16) * 100.0, np.arange(1, 16) * 200.0).replace("7 700.0 1400.0", "7 700.0"),
    edge_text(np.arange(1, 16) * 100.0, np.arange(1, 16) * 200.0).replace("low_ps", "low"),
])
def test_garbled_edge_list_fails(tmp_path, text):
    path = tmp_path / "edges.txt"
    path.write_text(text)
    with pytest.raises(CodeError):
        read_edges(path)


@pytest.mark.parametrize("reader", [read_edges, read_misses])
def test_missing_list_fails(tmp_path, reader):
    with pytest.raises(CodeError):
        reader(tmp_path / "absent.txt")


def test_miss_list(tmp_path):
    path = tmp_path / "confirm.txt"
    path.write_text("misses 2\n1 6 1234.89 1\n0 13 2552.08 0\nend 2\n")
    misses = read_misses(path)
    assert [(side, edge, decision) for side, edge, _, decision in misses] == [(1, 6, 1), (0, 13, 0)]
    assert misses[0][2] == pytest.approx(1234.89e-12)
    assert misses[1][2] == pytest.approx(2552.08e-12)


def test_empty_miss_list(tmp_path):
    path = tmp_path / "confirm.txt"
    path.write_text("misses 0\nend 0\n")
    assert read_misses(path) == []


@pytest.mark.parametrize("text", [
    "",
    "misses 1\nend 1\n",
    "misses 1\n1 6 1234.89 1\nend 0\n",
    "misses 1\n1 6 1234.89\nend 1\n",
    "misses 1\n2 6 1234.89 1\nend 1\n",
    "misses 1\n1 16 1234.89 1\nend 1\n",
    "misses 1\n1 6 late 1\nend 1\n",
    "misses two\nend 2\n",
])
def test_garbled_miss_list_fails(tmp_path, text):
    path = tmp_path / "confirm.txt"
    path.write_text(text)
    with pytest.raises(CodeError):
        read_misses(path)


# ----------------------------------------------------------------------------
# Convert post script, first conversion after power-up
# ----------------------------------------------------------------------------

def write_run(folder, first_code, interval_ns=0.75, edges=True):
    """A run whose slot 0 (START at 1 ns, read at 60 ns) reads first_code and
    whose slot 1 (read at 160 ns) reads 15."""
    time = np.linspace(0, 200e-9, 4001)
    start = pulse(time, 1e-9) - pulse(time, 11e-9)
    stop = pulse(time, 1e-9 + interval_ns * 1e-9) - pulse(time, 6e-9 + interval_ns * 1e-9)
    bits = [np.where(time < 100e-9, (first_code >> k) & 1, 1) * 1.8 for k in range(4)]
    rows = np.column_stack([time, start, stop] + bits)
    header = "time v(start) v(stop) v(c0) v(c1) v(c2) v(c3)"
    np.savetxt(folder / "convert_codes.txt", rows, header=header, comments="")
    (folder / "convert_cases.txt").write_text("slot read_ns expected\n0 60 ?\n1 160 15\nend 2\n")
    if edges:
        (folder / "convert_edges.txt").write_text(
            edge_text(np.arange(1, 16) * 100.0, np.arange(1, 16) * 200.0))


def test_first_conversion_right(tmp_path):
    write_run(tmp_path, 7)
    assert check_codes(tmp_path, "convert", 1.8)[0] == 0


def test_first_conversion_armed(tmp_path):
    # a latch that powered up armed reads full scale
    write_run(tmp_path, 15)
    assert check_codes(tmp_path, "convert", 1.8)[0] == 1


def test_first_conversion_without_edges_is_an_error(tmp_path):
    write_run(tmp_path, 7, edges=False)
    assert check_codes(tmp_path, "convert", 1.8)[0] == 1


def test_first_conversion_at_full_scale_is_an_error(tmp_path):
    # an interval past the last edge cannot tell an armed latch
    write_run(tmp_path, 15, interval_ns=1.7)
    assert check_codes(tmp_path, "convert", 1.8)[0] == 1


def test_cut_short_run_counts_unreached_cases(tmp_path):
    write_run(tmp_path, 7)
    path = tmp_path / "convert_codes.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:2001]) + "\n")
    assert check_codes(tmp_path, "convert", 1.8)[0] == 1
