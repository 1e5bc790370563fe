# ============================================================================
# tests/test_line.py    starved share of the element delay
# ============================================================================

import math
import subprocess
import sys
from pathlib import Path

import pytest

from tdc.line import LineError, starved_share

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "line_post.py"


def test_known_share():
    # 40 ps unstarved and 60 ps starved on RANGE low, a third of the current on RANGE high
    assert starved_share(100.0, 40.0 + 3 * 60.0, 3.0) == pytest.approx(0.6)
    assert starved_share(100.0, 40.0 + 2 * 60.0, 2.0) == pytest.approx(0.6)


def test_fully_starved_and_unstarved():
    assert starved_share(100.0, 250.0, 2.5) == pytest.approx(1.0)
    assert starved_share(100.0, 100.0, 2.5) == pytest.approx(0.0)


def test_swapped_ranges_fail():
    with pytest.raises(LineError):
        starved_share(220.0, 100.0, 3.0)


def test_swapped_current_ratio_fails():
    with pytest.raises(LineError):
        starved_share(100.0, 220.0, 1 / 3.0)


def test_faster_than_the_current_fails():
    with pytest.raises(LineError):
        starved_share(100.0, 400.0, 3.0)


@pytest.mark.parametrize("value", [float("nan"), math.inf, -1.0, 0.0, "100"])
def test_bad_inputs_fail(value):
    with pytest.raises(LineError):
        starved_share(value, 200.0, 3.0)
    with pytest.raises(LineError):
        starved_share(100.0, value, 3.0)
    with pytest.raises(LineError):
        starved_share(100.0, 200.0, value)


def run_post(folder):
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})


def test_post_prints_ratio_and_share(tmp_path):
    (tmp_path / "line_figures.txt").write_text(
        "delay_100_ps = 100\ncopy_100_ua = 9\ndelay_200_ps = 220\ncopy_200_ua = 3\n")
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "current_ratio = 3.0000" in result.stdout
    assert "starved_share = 0.6000" in result.stdout


def test_post_fails_on_a_missing_figure(tmp_path):
    (tmp_path / "line_figures.txt").write_text("delay_100_ps = 100\ncopy_100_ua = 9\ndelay_200_ps = 220\n")
    assert run_post(tmp_path).returncode != 0


def test_post_fails_on_a_garbled_figure(tmp_path):
    (tmp_path / "line_figures.txt").write_text(
        "delay_100_ps = 100\ncopy_100_ua = nine\ndelay_200_ps = 220\ncopy_200_ua = 3\n")
    assert run_post(tmp_path).returncode != 0


def test_post_fails_without_its_file(tmp_path):
    assert run_post(tmp_path).returncode != 0
