# ============================================================================
# tests/test_plots.py    datasheet plots: log lines and run folders
# ============================================================================

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases"

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import plots  # noqa: E402
from plots import PlotError, find_logs, read_edges, read_figure, seed_runs, staircase  # noqa: E402

KNOWN = (CASES / "linearity_known.log").read_text()
TYPICAL = "tt_027C_1v80"
SLOW = "ss_000C_1v70"
FAST = "ff_070C_1v90"


# ----------------------------------------------------------------------------
# Log lines
# ----------------------------------------------------------------------------

def test_edges_known():
    low = read_edges(KNOWN, "100")
    high = read_edges(KNOWN, "200")
    assert low[0] == 400.0 and low[7] == 1100.0 and low[8] == 1250.0 and low[-1] == 1850.0
    assert np.allclose(np.diff(high), 200.0)
    assert high[0] == 600.0


def test_figures_known():
    assert read_figure(KNOWN, "lsb_100_ps") == pytest.approx(103.571)
    assert read_figure(KNOWN, "lsb_200_ps") == pytest.approx(200.0)


def test_staircase_from_start():
    # edges less the 225 ps from time zero to START, one LSB either side
    interval, code = staircase(KNOWN, "200")
    assert interval[0] == pytest.approx(175.0)
    assert interval[1] == pytest.approx(375.0)
    assert interval[-2] == pytest.approx(3175.0)
    assert interval[-1] == pytest.approx(3375.0)
    assert list(code) == [0] + list(range(1, 16)) + [15]


def test_cut_log_fails():
    text = (CASES / "linearity_cut.log").read_text()
    assert read_edges(text, "100")[0] == 400.0
    with pytest.raises(PlotError, match="6 values"):
        read_edges(text, "200")
    with pytest.raises(PlotError, match="no line"):
        read_figure(text, "lsb_100_ps")


@pytest.mark.parametrize("old, new", [
    ("code edges 100 (ps): 400.00", "code edges 100 (ps): 4OO.00"),
    ("code edges 100 (ps): 400.00", "code edges 100 (ps): nan"),
    ("code edges 100 (ps):", "code edge 100 (ps):"),
    ("code edges 100 (ps): 400.00", "code edges 100 (ps): 400.00 1900.00"),
])
def test_garbled_edges_fail(old, new):
    with pytest.raises(PlotError):
        read_edges(KNOWN.replace(old, new), "100")


def test_repeated_line_fails():
    line = next(line for line in KNOWN.splitlines() if line.startswith("code edges 200"))
    with pytest.raises(PlotError, match="2 lines"):
        read_edges(KNOWN + line + "\n", "200")
    with pytest.raises(PlotError, match="2 lines"):
        read_figure(KNOWN + "lsb_100_ps = 95.0\n", "lsb_100_ps")


@pytest.mark.parametrize("value", ["abc", "inf", "95.0 ps"])
def test_garbled_figure_fails(value):
    text = KNOWN.replace("lsb_100_ps = 103.571", f"lsb_100_ps = {value}")
    with pytest.raises(PlotError):
        read_figure(text, "lsb_100_ps")


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def run_folder(root, names, text=KNOWN):
    for name in names:
        folder = root / "spec" / "linearity" / name
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    return root


def test_logs_over_two_folders(tmp_path):
    first = run_folder(tmp_path / "tt", [TYPICAL])
    second = run_folder(tmp_path / "ss", [SLOW, f"{SLOW}_sample_10", f"{SLOW}_sample_2"])
    logs = find_logs([first, second])
    assert sorted(logs) == sorted([TYPICAL, SLOW, f"{SLOW}_sample_10", f"{SLOW}_sample_2"])
    assert seed_runs(logs, SLOW) == [f"{SLOW}_sample_2", f"{SLOW}_sample_10"]
    assert seed_runs(logs, TYPICAL) == []


def test_run_in_two_folders_fails(tmp_path):
    first = run_folder(tmp_path / "a", [TYPICAL])
    second = run_folder(tmp_path / "b", [TYPICAL])
    with pytest.raises(PlotError, match=f"run {TYPICAL} in"):
        find_logs([first, second])


def test_folder_without_runs_fails(tmp_path):
    with pytest.raises(PlotError, match="spec/linearity"):
        find_logs([tmp_path])
    (tmp_path / "spec" / "linearity" / TYPICAL).mkdir(parents=True)
    with pytest.raises(PlotError, match="command.log"):
        find_logs([tmp_path])


def test_missing_corner_exits_nonzero(tmp_path, capsys):
    root = run_folder(tmp_path / "run", [TYPICAL, SLOW, f"{SLOW}_sample_1"])
    out = tmp_path / "png"
    assert plots.main([str(root), "--out", str(out)]) == 1
    assert FAST in capsys.readouterr().err
    assert not out.exists()


def test_missing_seeds_exit_nonzero(tmp_path, capsys):
    root = run_folder(tmp_path / "run", [TYPICAL, SLOW, FAST])
    assert plots.main([str(root), "--out", str(tmp_path / "png")]) == 1
    assert "mismatch" in capsys.readouterr().err


def test_garbled_seed_exits_nonzero(tmp_path):
    root = run_folder(tmp_path / "run", [TYPICAL, SLOW, FAST])
    run_folder(root, [f"{SLOW}_sample_1"], (CASES / "linearity_cut.log").read_text())
    assert plots.main([str(root), "--out", str(tmp_path / "png")]) == 1


def test_plots_written(tmp_path):
    root = run_folder(tmp_path / "run", [TYPICAL, SLOW, FAST, f"{SLOW}_sample_1", f"{SLOW}_sample_2"])
    out = tmp_path / "png"
    assert plots.main([str(root), "--out", str(out), "--run", "test run"]) == 0
    for name in ("transfer.png", "dnl.png", "lsb_corners.png"):
        size = (out / name).stat().st_size
        assert 5_000 < size < 150_000
    shutil.rmtree(out)
