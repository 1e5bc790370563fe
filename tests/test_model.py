# ============================================================================
# tests/test_model.py    model timing, edges and bisection brackets
# ============================================================================

import subprocess
from pathlib import Path

import numpy as np
import pytest

from tdc import model
from tdc.model import ModelError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def line(arm=300e-12, step=100e-12, start=0.2e-9):
    return start, start + arm + step * np.arange(16)


# ----------------------------------------------------------------------------
# Block timing and the timing file
# ----------------------------------------------------------------------------

def test_block_timing_of_a_uniform_line():
    start, crossings = line()
    arm, delays, offsets = model.block_timing(start, crossings, np.full(15, -200e-12))
    assert arm == pytest.approx(300e-12)
    assert delays == pytest.approx(np.full(15, 100e-12))
    assert offsets == pytest.approx(np.full(15, -200e-12))


@pytest.mark.parametrize("crossings, offsets", [
    (np.arange(15) * 1e-10 + 1e-9, np.zeros(15)),
    (np.arange(16) * 1e-10 + 1e-9, np.zeros(14)),
    (np.arange(16)[::-1] * 1e-10 + 1e-9, np.zeros(15)),
    (np.arange(16) * 1e-10, np.zeros(15)),
    (np.full(16, np.nan), np.zeros(15)),
])
def test_block_timing_refuses_bad_runs(crossings, offsets):
    with pytest.raises(ModelError):
        model.block_timing(0.2e-9, crossings, offsets)


def uneven_timing():
    low = (150e-12, np.full(15, 100e-12), np.full(15, -200e-12))
    delays = np.full(15, 200e-12)
    delays[14] = 260e-12
    high = (250e-12, delays, np.full(15, -190e-12))
    return {"low": low, "high": high}


def test_timing_text_lists_every_value_once():
    text = model.timing_text(uneven_timing())
    lines = text.splitlines()
    assert lines[-1] == "end 62"
    assert len(lines) == 63
    assert "arm high 0 250.0000" in lines
    assert "delay high 15 260.0000" in lines
    assert "offset low 1 -200.0000" in lines


def test_timing_text_needs_both_ranges():
    with pytest.raises(ModelError):
        model.timing_text({"low": uneven_timing()["low"]})


def test_model_edges_in_icarus(tmp_path):
    # edge k = arm + k element delays + offset k, through the encoder
    (tmp_path / "tdc_model.txt").write_text(model.timing_text(uneven_timing()))
    sources = [str(ROOT / name) for name in ("benches/model_edges.sv", "model/tdc_model.sv", "rtl/tdc_encoder.sv")]
    subprocess.run(["iverilog", "-g2012", "-s", "model_edges", "-o", "edges.vvp", *sources],
                   cwd=tmp_path, check=True)
    run = subprocess.run(["vvp", "-n", "edges.vvp"], cwd=tmp_path, capture_output=True, text=True, check=True)
    edges = model.read_model_edges(run.stdout)
    assert edges[("low", 1)] == pytest.approx(50e-12, abs=0.01e-12)
    assert edges[("low", 15)] == pytest.approx(1450e-12, abs=0.01e-12)
    assert edges[("high", 1)] == pytest.approx(260e-12, abs=0.01e-12)
    assert edges[("high", 15)] == pytest.approx(250e-12 + 14 * 200e-12 + 260e-12 - 190e-12, abs=0.01e-12)


def test_model_refuses_a_short_timing_file(tmp_path):
    text = model.timing_text(uneven_timing()).replace("delay low 7 100.0000\n", "")
    (tmp_path / "tdc_model.txt").write_text(text)
    sources = [str(ROOT / name) for name in ("benches/model_edges.sv", "model/tdc_model.sv", "rtl/tdc_encoder.sv")]
    subprocess.run(["iverilog", "-g2012", "-s", "model_edges", "-o", "edges.vvp", *sources],
                   cwd=tmp_path, check=True)
    run = subprocess.run(["vvp", "-n", "edges.vvp"], cwd=tmp_path, capture_output=True, text=True)
    with pytest.raises(ModelError):
        model.read_model_edges(run.stdout)


# ----------------------------------------------------------------------------
# The model's printed edges
# ----------------------------------------------------------------------------

def test_read_model_edges():
    edges = model.read_model_edges((CASES / "model_edges.log").read_text())
    assert edges[("low", 1)] == pytest.approx(145e-12)
    assert edges[("high", 15)] == pytest.approx(2940.5e-12)
    assert model.lsb(edges[("low", 1)], edges[("low", 15)]) == pytest.approx(95e-12)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("model_edges done\n", ""),
    lambda text: text.replace("model_edge high 1 300.5000\n", ""),
    lambda text: text.replace("1475.0000", "14x5"),
    lambda text: text + "model_edge  low 1 146.0000\n",
    lambda text: text.replace(" low 15", " mid 15"),
    lambda text: "",
])
def test_read_model_edges_refuses_garbled_runs(change):
    with pytest.raises(ModelError):
        model.read_model_edges(change((CASES / "model_edges.log").read_text()))


# ----------------------------------------------------------------------------
# Brackets and bisection
# ----------------------------------------------------------------------------

def test_halvings_take_the_bracket_under_the_final_width():
    count = model.halvings(150e-12, 7e-12)
    assert count == 6
    assert 300e-12 / 2 ** count < 7e-12 < 300e-12 / 2 ** (count - 1)
    assert model.halvings(1e-12, 7e-12) == 0
    with pytest.raises(ModelError):
        model.halvings(0, 7e-12)


def test_brackets_text():
    edges = {("low", 1): 145e-12, ("low", 15): 1475e-12, ("high", 1): 300e-12, ("high", 15): 2940e-12}
    widths = {"low": (142.5e-12, 12e-12, 6.6e-12), "high": (282e-12, 24e-12, 13e-12)}
    text = model.brackets_text(edges, widths, 10, "high", 1)
    assert ".csparam low_15 = 1.475000e-09" in text
    assert ".csparam half_high = 2.820000e-10" in text
    assert ".csparam guide_low = 1.200000e-11" in text
    assert ".csparam final_high = 1.300000e-11" in text
    assert text.splitlines()[-3:] == [".csparam batches = 10", ".csparam run_side = 1", ".csparam run_edge = 0"]
    assert model.brackets_text(edges, widths, 10, "low", 15).splitlines()[-2:] == [
        ".csparam run_side = 0", ".csparam run_edge = 1"]
    with pytest.raises(ModelError):
        model.brackets_text(edges, {"low": widths["low"], "high": (24e-12, 282e-12, 13e-12)}, 10, "low", 1)
    for side, edge in (("nokit", 1), ("low", 2), ("high", 0)):
        with pytest.raises(ModelError):
            model.brackets_text(edges, widths, 10, side, edge)


def test_read_bisect():
    brackets = model.read_bisect(CASES / "model_bisect.txt")
    assert brackets[("low", 1)] == pytest.approx((140e-12, 142e-12, 0.5e-12, 0.1e-12, 310.5e-12, 420e-12))
    assert brackets[("high", 15)][4:] == pytest.approx((331e-12, 480e-12))
    assert model.bisected_edge(brackets[("low", 1)]) == pytest.approx(141.5e-12)
    assert model.bisected_edge(brackets[("high", 15)]) == pytest.approx(2941.75e-12)


def test_read_bisect_of_one_edge():
    lines = (CASES / "model_bisect.txt").read_text().splitlines()
    one = "\n".join([lines[0], lines[4], "end 1"]) + "\n"
    path = CASES / "model_bisect_high_15.txt"
    assert path.read_text() == one
    brackets = model.read_bisect(path, [("high", 15)])
    assert list(brackets) == [("high", 15)]
    assert brackets[("high", 15)] == pytest.approx((2940e-12, 2944e-12, -0.25e-12, 0.2e-12, 331e-12, 480e-12))


@pytest.mark.parametrize("expected", [[("high", 1)], [("low", 15)], [("high", 15), ("high", 1)]])
def test_read_bisect_refuses_a_file_of_other_edges(expected):
    with pytest.raises(ModelError):
        model.read_bisect(CASES / "model_bisect_high_15.txt", expected)


def test_read_bisect_refuses_four_edges_where_one_is_searched():
    with pytest.raises(ModelError):
        model.read_bisect(CASES / "model_bisect.txt", [("high", 15)])


@pytest.mark.parametrize("change", [
    lambda text: text.replace("end 4\n", ""),
    lambda text: text.replace("1 15 2940.00", "1 15 29x0.00"),
    lambda text: text.replace("0 15 1470.00 1472.00", "0 1 1470.00 1472.00"),
    lambda text: text.replace("1 1 300.00 304.00", "1 1 304.00 300.00"),
    lambda text: text.replace("1 15 2940.00 2944.00 -0.25 0.20 7 331.0 480.0\n", ""),
    lambda text: text.replace(" 7 330.0 500.0", " 7 -1 500.0"),
    lambda text: text.replace("range edge", "edge"),
    lambda text: text.replace("-0.25 0.20 7 330.0 500.0\n1 15", "-0.25 0.20 7 330.0\n1 15"),
    lambda text: text.replace("0.10 6 310.5", "0.10 six 310.5"),
])
def test_read_bisect_refuses_garbled_files(tmp_path, change):
    path = tmp_path / "model_bisect.txt"
    path.write_text(change((CASES / "model_bisect.txt").read_text()))
    with pytest.raises(ModelError):
        model.read_bisect(path)


def test_read_bisect_needs_its_file(tmp_path):
    with pytest.raises(ModelError):
        model.read_bisect(tmp_path / "model_bisect.txt")


def test_error_against_the_transistors():
    assert model.error_pct(103e-12, 100e-12) == pytest.approx(3.0)
    assert model.error_pct(97e-12, 100e-12) == pytest.approx(3.0)
    assert model.error_pct(100e-12, 103e-12) == pytest.approx(2.9126, abs=1e-4)
    with pytest.raises(ModelError):
        model.error_pct(100e-12, 0)
