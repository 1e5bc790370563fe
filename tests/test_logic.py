# ============================================================================
# tests/test_logic.py    logic and reset bench runner
# ============================================================================

import sys
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import logic  # noqa: E402
from logic import BenchError, read_result  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
# Simulator output
# ----------------------------------------------------------------------------

def test_clean_output():
    assert read_result(case("logic_clean.log"), "failures", "failure:") == (0, 2151, [])


# Both logs come from an encoder whose reset acts only on STOP's falling edge
def test_failures_listed():
    value, checks, listed = read_result(case("logic_failed.log"), "failures", "failure:")
    assert (value, checks) == (6, 2151)
    assert listed[1].startswith("failure: reset between conversions, single bubble line, RANGE 0")


def test_unknown_outputs():
    value, checks, listed = read_result(case("reset_unknown.log"), "unknown_outputs", "unknown:")
    assert (value, checks, len(listed)) == (24, 18, 24)


def test_other_figure_is_not_read():
    with pytest.raises(BenchError):
        read_result(case("logic_failed.log"), "unknown_outputs", "unknown:")


@pytest.mark.parametrize("name", ["logic_cut.log", "logic_fatal.log"])
def test_output_without_end_fails(name):
    with pytest.raises(BenchError):
        read_result(case(name), "failures", "failure:")


@pytest.mark.parametrize("text", [
    "",
    "checks = 2151\n",
    "failures = 0\n",
    "checks = 0\nfailures = 0\n",
    "checks = 2151\nfailures = -1\n",
    "checks = 2151\nfailures = 2.5\n",
    "checks = 2151\nfailures = x\n",
    "checks = 2151\nfailures =\n",
    "checks = many\nfailures = 0\n",
    "checks = 2151\nfailures = 0\nfailures = 0\n",
    "checks = 2151\nchecks = 2151\nfailures = 0\n",
    "failure: random, monotonic line\nchecks = 2151\nfailures = 0\n",
    "failure: random, monotonic line\nchecks = 2151\nfailures = 2\n",
])
def test_garbled_output_fails(text):
    with pytest.raises(BenchError):
        read_result(text, "failures", "failure:")


# ----------------------------------------------------------------------------
# Timing files
# ----------------------------------------------------------------------------

def edge_lists(bubbles=None):
    timing = logic.monotonic_timing()
    if bubbles:
        timing = logic.with_bubbles(timing, bubbles)
    return {side: logic.code_edges(timing, side) for side in logic.SIDES}


def test_monotonic_edges():
    for side, edges in edge_lists().items():
        widths = [b - a for a, b in zip(edges, edges[1:])]
        lsb = (edges[-1] - edges[0]) / 14
        assert edges[0] > 0
        assert min(widths) > 0.6 * logic.NOMINAL[side]
        assert lsb == pytest.approx(logic.NOMINAL[side], rel=0.05)
        assert max(widths) - min(widths) > 0.1 * logic.NOMINAL[side]


def test_offsets_near_minus_200_ps():
    timing = logic.monotonic_timing()
    for side in logic.SIDES:
        assert all(-210 <= value <= -190 for value in timing[side]["offset"])
        assert timing["low"]["offset"] != timing["high"]["offset"]


@pytest.mark.parametrize("bubbles", [logic.SINGLE, logic.DOUBLE])
def test_bubble_edges(bubbles):
    plain = edge_lists()
    for side, edges in edge_lists(bubbles).items():
        moved = set()
        for site in bubbles["sites"]:
            below = edges[site - 2] if site > 1 else 0.0
            for step in range(1, len(bubbles["gaps"]) + 1):
                assert below < edges[site - 1 + step] < edges[site - 1]
                moved.add(site - 1 + step)
        # every other edge where it was
        for index, (edge, before) in enumerate(zip(edges, plain[side])):
            if index not in moved:
                assert edge == before


def test_double_bubble_gaps_in_lsb():
    edges = edge_lists(logic.DOUBLE)["high"]
    site = logic.DOUBLE["sites"][0]
    assert edges[site - 1] - edges[site] == pytest.approx(120.0)
    assert edges[site - 1] - edges[site + 1] == pytest.approx(60.0)


def test_timing_text():
    lines = logic.timing_text(logic.monotonic_timing()).splitlines()
    assert len(lines) == 63
    assert lines[0] == "arm low 0 180.000"
    assert lines[-1] == "end 62"
    assert lines[2].startswith("delay low 1 ")
    assert lines[47].startswith("offset high 1 -")
    assert {line.split()[0] for line in lines} == {"arm", "delay", "offset", "end"}


# ----------------------------------------------------------------------------
# Whole runs in Icarus
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("bench, figure", [("logic", "failures"), ("reset", "unknown_outputs")])
def test_bench_runs_clean(bench, figure, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    logic.main(["logic.py", bench])
    output = capsys.readouterr().out.splitlines()
    assert output[-1] == f"{figure} = 0"
    assert (tmp_path / f"{bench}.log").exists()


def test_unreadable_timing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "timing_text", lambda timing: "delay low x\n")
    with pytest.raises(BenchError):
        logic.main(["logic.py", "logic"])


def test_missing_source_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "SOURCES", logic.SOURCES + ["rtl/absent.sv"])
    with pytest.raises(BenchError):
        logic.main(["logic.py", "reset"])


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchError):
        logic.main(["logic.py", "logic"])


@pytest.mark.parametrize("argv", [["logic.py"], ["logic.py", "flow"], ["logic.py", "logic", "reset"]])
def test_bad_arguments_fail(argv, tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(BenchError):
        logic.main(argv)


def test_missing_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(BenchError):
        logic.main(["logic.py", "logic"])
