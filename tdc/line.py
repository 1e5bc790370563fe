# ============================================================================
# tdc/line.py    starved share of the element delay
# ============================================================================

import math


class LineError(ValueError):
    pass


def starved_share(delay_100, delay_200, current_ratio):
    """Share s of the RANGE low element delay that scales with 1/I, from
    d200 / d100 = 1 + s (r - 1), where r is the line current on RANGE low
    over the line current on RANGE high."""
    for name, value in (("delay_100", delay_100), ("delay_200", delay_200),
                        ("current ratio", current_ratio)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise LineError(f"{name} {value!r} is not a finite number")
        if value <= 0:
            raise LineError(f"{name} {value!r} is not positive")
    if current_ratio <= 1:
        raise LineError(f"current ratio {current_ratio} does not starve RANGE high")
    share = (delay_200 / delay_100 - 1) / (current_ratio - 1)
    if not 0 <= share <= 1:
        raise LineError(f"starved share {share:.3f} lies outside 0 to 1 "
                        f"(delays {delay_100} and {delay_200}, current ratio {current_ratio})")
    return share
