# ============================================================================
# supply_post.py    LSB shift over the supply from the supply runs
# ============================================================================

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from tdc.supply import lsb_shift_pct  # noqa: E402
from tdc.waves import difference_crossing, read_wrdata  # noqa: E402

SUPPLIES = ("1.7", "1.8", "1.9")
START_NS = 3.0


def line_lsb_ps(path):
    names = [f"v(xcore.{node}{k})" for k in (1, 15) for node in ("tap", "mid")]
    waves = read_wrdata(path, names)
    edges = [
        difference_crossing(waves["time"], waves[f"v(xcore.tap{k})"],
                            waves[f"v(xcore.mid{k})"], "rise", after=START_NS * 1e-9)
        for k in (1, 15)
    ]
    return (edges[1] - edges[0]) / 14 * 1e12


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    for level, name in ((0, "lsb_100"), (1, "lsb_200")):
        lsb = [line_lsb_ps(os.path.join(folder, f"supply-{supply}-{level}.txt"))
               for supply in SUPPLIES]
        for supply, value in zip(SUPPLIES, lsb):
            print(f"{name}_ps_{supply.replace('.', 'v')} = {value:.3f}")
        print(f"{name}_shift_pct = {lsb_shift_pct(*lsb):.3f}")


if __name__ == "__main__":
    main()
