# ============================================================================
# tdc/supply.py    LSB change over the supply range
# ============================================================================

import math


def lsb_shift_pct(lsb_low_supply, lsb_nominal, lsb_high_supply):
    """Change of the LSB from the lowest to the highest supply, in percent of
    the LSB at the nominal supply: 100 |LSB(1.7 V) - LSB(1.9 V)| / LSB(1.8 V).
    The two ends are compared with each other, never each with the middle,
    so a line that runs slow at one end and fast at the other counts in full."""
    values = (lsb_low_supply, lsb_nominal, lsb_high_supply)
    for value in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"LSB {value!r} is not a finite number")
        if value <= 0:
            raise ValueError(f"LSB {value!r} is not positive")
    return 100.0 * abs(lsb_low_supply - lsb_high_supply) / lsb_nominal
