# ============================================================================
# benches/rate_post.py    codes and supply power at 10 MS/s
# ============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from convert_post import check_codes  # noqa: E402
from tdc.power import average_power  # noqa: E402

# slots 8 to 27, the twenty placed conversions
WINDOW = (2.7e-6, 4.7e-6)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    errors, waves = check_codes(folder, "rate", vdd)
    if "i(vdd)" not in waves:
        raise ValueError("rate_codes.txt has no supply current column")
    power = average_power(waves["time"], waves["i(vdd)"], vdd, *WINDOW)
    print(f"code_errors = {errors}")
    print(f"power_uw = {power * 1e6:.2f}")


if __name__ == "__main__":
    main()
