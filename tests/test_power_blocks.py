# ============================================================================
# tests/test_power_blocks.py    supply power by block
# ============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tdc.power import PowerError
from tdc.waves import WaveError, read_wrdata

CASES = Path(__file__).parent / "cases"

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import power_post  # noqa: E402
from power_post import block_powers, slot_ones  # noqa: E402

# reference 30, mirror 10, line 70, arm 1 and bank 40 uA at 1.8 V
EXPECTED_UW = {"reference": 54.0, "mirror": 18.0, "line": 126.0, "arm": 1.8, "bank": 72.0}


def waves():
    return read_wrdata(CASES / "power_waves.txt")


# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

def test_known_blocks():
    powers, total = block_powers(waves(), 1.8, 1e-6, 3e-6)
    assert {block: value * 1e6 for block, value in powers.items()} == pytest.approx(EXPECTED_UW)
    assert total * 1e6 == pytest.approx(271.8)


def test_supply_scales_power():
    powers, total = block_powers(waves(), 0.9, 1e-6, 3e-6)
    assert powers["line"] * 1e6 == pytest.approx(63.0)
    assert total * 1e6 == pytest.approx(135.9)


def test_swapped_sign_fails():
    data = waves()
    data["i(vline)"] = -data["i(vline)"]
    with pytest.raises(PowerError):
        block_powers(data, 1.8, 1e-6, 3e-6)


def test_block_on_undivided_supply_fails():
    # the line's current reaches VDD but not its own ammeter
    data = waves()
    data["i(vline)"] = np.full_like(data["i(vline)"], -1e-9)
    with pytest.raises(PowerError, match="add up"):
        block_powers(data, 1.8, 1e-6, 3e-6)


def test_missing_current_fails():
    data = waves()
    del data["i(varm)"]
    with pytest.raises(PowerError, match="i\\(varm\\)"):
        block_powers(data, 1.8, 1e-6, 3e-6)


# ----------------------------------------------------------------------------
# Conversions
# ----------------------------------------------------------------------------

def test_ones_known():
    assert slot_ones(waves(), 1.8, [1.5e-6, 2.5e-6]) == [8, 8]


@pytest.mark.parametrize("level, message", [(0.0, "0 flip-flops"), (1.8, "15 flip-flops"),
                                            (0.9, "between the rails")])
def test_bad_conversion_fails(level, message):
    data = waves()
    for index in range(1, 16):
        data[f"v(q{index})"] = np.full_like(data["time"], level)
    with pytest.raises(PowerError, match=message):
        slot_ones(data, 1.8, [1.5e-6])


# ----------------------------------------------------------------------------
# Post script
# ----------------------------------------------------------------------------

def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "power_waves.txt", tmp_path / "power_waves.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    power_post.main()
    out = capsys.readouterr().out
    assert "power_line_uw = 126.00" in out
    assert "power_arm_uw = 1.80" in out
    assert "power_total_uw = 271.80" in out


def test_main_garbled_file_fails(tmp_path, monkeypatch):
    lines = (CASES / "power_waves.txt").read_text().splitlines()
    lines[3] = lines[3].rsplit(" ", 1)[0]
    (tmp_path / "power_waves.txt").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(WaveError):
        power_post.main()


def test_main_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(WaveError):
        power_post.main()


def test_script_exits_nonzero(tmp_path):
    script = Path(__file__).resolve().parents[1] / "benches" / "power_post.py"
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"}
    result = subprocess.run([sys.executable, str(script)], env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "power_waves.txt" in result.stderr
    assert "power_total_uw" not in result.stdout
