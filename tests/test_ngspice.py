# ============================================================================
# test_ngspice.py    decks run from a command bench
# ============================================================================

import math
import re
from pathlib import Path

import pytest

from tdc import ngspice
from tdc.ngspice import SpiceError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

GOOD_LOG = """
Circuit: rc step

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting source stepping
Note: Source stepping completed
t_half              =  6.931472e-10
"""


def files(folder, temp=27.0, netlist_text="* no cells\n"):
    header = folder / "header.spice"
    header.write_text(f".temp {temp}\n.param vdd=1.8\n")
    netlist = folder / "cells.spice"
    netlist.write_text(netlist_text)
    return header, netlist


def t_half(log):
    return float(re.search(r"t_half\s*=\s*(\S+)", log).group(1))


# ----------------------------------------------------------------------------
# compose
# ----------------------------------------------------------------------------

def test_compose_puts_models_and_netlist_after_the_title(tmp_path):
    text = ngspice.compose(CASES / "ngspice_rc.sp", ROOT, "/h/header.spice", "/n/cells.spice")
    lines = text.split("\n")
    assert lines[0].startswith("rc step")
    assert lines[1] == '.include "/h/header.spice"'
    assert lines[2] == '.include "/n/cells.spice"'
    assert f".include {ROOT}/tests/cases/ngspice_rc_cell.sp" in text
    assert "$ROOT" not in text


def test_compose_puts_parameters_after_the_netlist():
    text = ngspice.compose(CASES / "ngspice_rc.sp", ROOT, "/h/header.spice", "/n/cells.spice",
                           {"first_level": 0, "run_stop": 5e-9})
    lines = text.split("\n")
    assert lines[2] == '.include "/n/cells.spice"'
    assert lines[3:5] == [".csparam first_level = 0", ".csparam run_stop = 5e-09"]
    assert lines[5].startswith("* The test's header")


@pytest.mark.parametrize("params", [{"run stop": 1}, {"run_stop": "5n"}, {"run_stop": True}, {"x": None}])
def test_compose_refuses_a_parameter_that_is_not_a_name_and_a_number(params):
    with pytest.raises(SpiceError, match="not a name and a number"):
        ngspice.compose(CASES / "ngspice_rc.sp", ROOT, "h", "n", params)


def test_compose_needs_a_title(tmp_path):
    deck = tmp_path / "untitled.sp"
    deck.write_text(".include x.sp\n.end\n")
    with pytest.raises(SpiceError, match="title"):
        ngspice.compose(deck, ROOT, "h", "n")


def test_compose_of_a_missing_deck_fails(tmp_path):
    with pytest.raises(OSError):
        ngspice.compose(tmp_path / "none.sp", ROOT, "h", "n")


# ----------------------------------------------------------------------------
# check
# ----------------------------------------------------------------------------

def test_check_passes_a_log_that_ran_through():
    ngspice.check(GOOD_LOG, 27)


@pytest.mark.parametrize("line", [
    "Error: measure  t1  when(WHEN) : out of interval",
    " meas tran t1 when v(a)=2 rise=1 failed!",
    "t1 = failed",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1e-21: trouble with node \"x\"",
    "tran simulation(s) aborted",
    "Error: no such vector v(nonode)",
])
def test_check_fails_on_a_failure_line(line):
    with pytest.raises(SpiceError):
        ngspice.check(GOOD_LOG + line + "\n", 27)


def test_check_fails_without_an_analysis():
    with pytest.raises(SpiceError, match="no analysis"):
        ngspice.check("Circuit: rc step\nNote: nothing run\n")


@pytest.mark.parametrize("wanted", [0.0, 70.0])
def test_check_fails_at_another_temperature(wanted):
    with pytest.raises(SpiceError, match="not"):
        ngspice.check(GOOD_LOG, wanted)


def test_check_fails_if_any_analysis_is_at_another_temperature():
    log = GOOD_LOG + "Doing analysis at TEMP = 70.000000 and TNOM = 27.000000\n"
    with pytest.raises(SpiceError):
        ngspice.check(log, 27)
    with pytest.raises(SpiceError):
        ngspice.check(log, 70)


# ----------------------------------------------------------------------------
# run, with ngspice
# ----------------------------------------------------------------------------

def test_run_simulates_the_deck_in_the_folder(tmp_path):
    header, netlist = files(tmp_path)
    log = ngspice.run(CASES / "ngspice_rc.sp", tmp_path, ROOT, header, netlist, 27, ["out.dat"])
    # 1 kOhm and 1 pF cross half the step at ln 2 ns
    assert t_half(log) == pytest.approx(math.log(2) * 1e-9, rel=0.02)
    assert (tmp_path / "ngspice_rc.sp").is_file()
    assert (tmp_path / "ngspice_rc.log").is_file()


def test_run_takes_the_netlist_before_the_deck_own_copy(tmp_path):
    # 2 kOhm in the netlist: twice the time constant of the deck's own copy
    header, netlist = files(tmp_path, netlist_text=".subckt rc a b\nR1 a b 2k\nC1 b 0 1p\n.ends rc\n")
    log = ngspice.run(CASES / "ngspice_rc.sp", tmp_path, ROOT, header, netlist, 27, ["out.dat"])
    assert t_half(log) == pytest.approx(2 * math.log(2) * 1e-9, rel=0.02)


def test_run_fails_on_a_measure_that_found_nothing(tmp_path):
    header, netlist = files(tmp_path)
    with pytest.raises(SpiceError, match="ngspice_rc_missed: ngspice: Error: measure"):
        ngspice.run(CASES / "ngspice_rc_missed.sp", tmp_path, ROOT, header, netlist, 27, ["out.dat"])


def test_run_fails_on_an_output_not_written(tmp_path):
    header, netlist = files(tmp_path)
    with pytest.raises(SpiceError, match="wrote no other.dat"):
        ngspice.run(CASES / "ngspice_rc.sp", tmp_path, ROOT, header, netlist, 27, ["out.dat", "other.dat"])


def test_run_does_not_take_an_old_output_for_a_new_one(tmp_path):
    header, netlist = files(tmp_path)
    (tmp_path / "old.dat").write_text("time v(out)\n0 0\n")
    with pytest.raises(SpiceError, match="wrote no old.dat"):
        ngspice.run(CASES / "ngspice_rc.sp", tmp_path, ROOT, header, netlist, 27, ["old.dat"])


def test_run_fails_at_the_wrong_temperature(tmp_path):
    header, netlist = files(tmp_path, temp=70)
    with pytest.raises(SpiceError, match="not 27"):
        ngspice.run(CASES / "ngspice_rc.sp", tmp_path, ROOT, header, netlist, 27, ["out.dat"])


def test_run_fails_on_a_missing_header(tmp_path):
    _, netlist = files(tmp_path)
    with pytest.raises(SpiceError):
        ngspice.run(CASES / "ngspice_rc.sp", tmp_path, ROOT, tmp_path / "none.spice", netlist, 27, ["out.dat"])


# ----------------------------------------------------------------------------
# run_together, with ngspice
# ----------------------------------------------------------------------------

def test_run_together_returns_each_log_in_order(tmp_path):
    header, netlist = files(tmp_path)
    first, second = tmp_path / "a", tmp_path / "b"
    first.mkdir()
    second.mkdir()
    logs = ngspice.run_together([(CASES / "ngspice_rc.sp", first, ["out.dat"], None),
                                 (CASES / "ngspice_rc.sp", second, ["out.dat"], {})], ROOT, header, netlist, 27)
    assert len(logs) == 2
    for log in logs:
        assert t_half(log) == pytest.approx(math.log(2) * 1e-9, rel=0.02)
    assert (first / "out.dat").is_file() and (second / "out.dat").is_file()


@pytest.mark.parametrize("failing_first", [True, False])
def test_run_together_fails_on_either_run_after_both_end(tmp_path, failing_first):
    header, netlist = files(tmp_path)
    runs = [(CASES / "ngspice_rc_missed.sp", tmp_path, [], None), (CASES / "ngspice_rc.sp", tmp_path, ["out.dat"], None)]
    if not failing_first:
        runs.reverse()
    with pytest.raises(SpiceError, match="ngspice_rc_missed: ngspice: Error: measure"):
        ngspice.run_together(runs, ROOT, header, netlist, 27)
    assert (tmp_path / "out.dat").is_file()
    assert "Doing analysis" in (tmp_path / "ngspice_rc.log").read_text()


def test_run_together_waits_for_a_started_run_when_a_deck_is_missing(tmp_path):
    header, netlist = files(tmp_path)
    runs = [(CASES / "ngspice_rc.sp", tmp_path, ["out.dat"], None), (tmp_path / "none.sp", tmp_path, [], None)]
    with pytest.raises(OSError):
        ngspice.run_together(runs, ROOT, header, netlist, 27)
    assert (tmp_path / "out.dat").is_file()


def test_run_passes_parameters_to_the_control_section(tmp_path):
    header, netlist = files(tmp_path)
    log = ngspice.run(CASES / "ngspice_rc_param.sp", tmp_path, ROOT, header, netlist, 27, ["out.dat"],
                      {"run_stop": 5e-9})
    assert t_half(log) == pytest.approx(math.log(2) * 1e-9, rel=0.02)
    # a stop time before the crossing leaves the measure empty
    with pytest.raises(SpiceError):
        ngspice.run(CASES / "ngspice_rc_param.sp", tmp_path, ROOT, header, netlist, 27, ["out.dat"],
                    {"run_stop": 0.5e-9})


def test_run_fails_without_the_parameter_that_the_deck_reads(tmp_path):
    header, netlist = files(tmp_path)
    with pytest.raises(SpiceError):
        ngspice.run(CASES / "ngspice_rc_param.sp", tmp_path, ROOT, header, netlist, 27, ["out.dat"])
