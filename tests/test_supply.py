# ============================================================================
# tests/test_supply.py    LSB supply shift
# ============================================================================

import math

import pytest

from tdc.supply import lsb_shift_pct


def test_ends_against_each_other():
    # 110, 100 and 92 ps: 10 % from the middle at worst, 18 % end to end
    assert lsb_shift_pct(110.0, 100.0, 92.0) == pytest.approx(18.0, abs=1e-9)


def test_order_of_ends_does_not_matter():
    assert lsb_shift_pct(92.0, 100.0, 110.0) == pytest.approx(18.0, abs=1e-9)


def test_divides_by_nominal():
    assert lsb_shift_pct(220.0, 200.0, 184.0) == pytest.approx(18.0, abs=1e-9)
    assert lsb_shift_pct(110.0, 50.0, 92.0) == pytest.approx(36.0, abs=1e-9)


def test_flat_line():
    assert lsb_shift_pct(100.0, 100.0, 100.0) == 0.0


@pytest.mark.parametrize("bad", [None, "100", math.nan, math.inf, 0.0, -100.0])
def test_garbled_input_fails(bad):
    with pytest.raises(ValueError):
        lsb_shift_pct(bad, 100.0, 92.0)
    with pytest.raises(ValueError):
        lsb_shift_pct(110.0, bad, 92.0)
