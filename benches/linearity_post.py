# ============================================================================
# linearity_post.py    LSB, ratio and DNL from the linearity runs
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tdc import linearity  # noqa: E402
from tdc.waves import WaveError, read_wrdata  # noqa: E402

START = 0.2e-9
RANGES = {"low": "100", "high": "200"}


def bias_check(waves, vdd):
    vbn = waves["xcore.vbn"][0]
    vbp = waves["xcore.vbp"][0]
    if not (0.3 < vbn < vdd - 0.3 and 0.3 < vdd - vbp < vdd - 0.3):
        raise linearity.LinearityError(
            f"bias at time zero is off (vbn {vbn:.3f} V, vbp {vbp:.3f} V), "
            "the operating point probably failed")


def range_edges(folder, name, vdd):
    line = read_wrdata(folder / f"line_{name}.dat")
    bias_check(line, vdd)
    crossings = linearity.tap_crossings(line, "xcore.mid{}", "xcore.tap{}", after=START)
    offsets = linearity.search_offsets(read_wrdata(folder / f"replica_{name}.dat"), vdd)
    return crossings + offsets, offsets


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])

    edges = {}
    for name, label in RANGES.items():
        edges[name], offsets = range_edges(folder, name, vdd)
        print(f"flip-flop offsets {label} (ps):", " ".join(f"{value * 1e12:.1f}" for value in offsets))
        print(f"offset spread {label} (ps): {np.std(offsets) * 1e12:.2f}")

    lsb_100 = linearity.lsb(edges["low"])
    lsb_200 = linearity.lsb(edges["high"])
    print(f"lsb_100_ps = {lsb_100 * 1e12:.3f}")
    print(f"lsb_200_ps = {lsb_200 * 1e12:.3f}")
    print(f"lsb_ratio = {lsb_200 / lsb_100:.4f}")
    print(f"dnl_100_lsb = {linearity.worst_dnl(edges['low']):.4f}")
    print(f"dnl_200_lsb = {linearity.worst_dnl(edges['high']):.4f}")
    print(f"good = {linearity.good([edges['low'], edges['high']])}")


if __name__ == "__main__":
    try:
        main()
    except (WaveError, linearity.LinearityError, KeyError, ValueError) as error:
        print(f"linearity_post: {error}", file=sys.stderr)
        sys.exit(1)
