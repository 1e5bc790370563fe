# ============================================================================
# supply_post.py    LSB shift over the supply from the supply runs
# ============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tdc import linearity  # noqa: E402
from tdc.supply import lsb_shift_pct  # noqa: E402
from tdc.waves import read_wrdata  # noqa: E402

SUPPLIES = ("1.7", "1.8", "1.9")
START = 3.0e-9


def line_lsb(path):
    waves = read_wrdata(path)
    edges = linearity.tap_crossings(waves, "v(xcore.mid{})", "v(xcore.tap{})", after=START)
    return linearity.lsb(edges)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for level, name in ((0, "lsb_100"), (1, "lsb_200")):
        values = [line_lsb(folder / f"supply-{supply}-{level}.txt") for supply in SUPPLIES]
        for supply, value in zip(SUPPLIES, values):
            print(f"{name}_ps_{supply.replace('.', 'v')} = {value * 1e12:.3f}")
        print(f"{name}_shift_pct = {lsb_shift_pct(*values):.3f}")


if __name__ == "__main__":
    main()
