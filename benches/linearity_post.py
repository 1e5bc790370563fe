# ============================================================================
# linearity_post.py    LSB, ratio and DNL from the linearity runs
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tdc import linearity  # noqa: E402
from tdc.waves import WaveError, crossings, read_wrdata  # noqa: E402

TAPS = linearity.TAPS
START = 0.2e-9
PERIOD = 1.2e-9
WALK = 51


def bias_check(waves, vdd):
    vbn = waves["xcore.vbn"][0]
    vbp = waves["xcore.vbp"][0]
    if not (0.3 < vbn < vdd - 0.3 and 0.3 < vdd - vbp < vdd - 0.3):
        raise linearity.LinearityError(
            f"bias at time zero is off (vbn {vbn:.3f} V, vbp {vbp:.3f} V), "
            "the operating point probably failed")


def line_crossings(folder, name, vdd):
    waves = read_wrdata(folder / f"{name}.dat")
    bias_check(waves, vdd)
    return linearity.tap_crossings(waves, "xcore.mid{}", "xcore.tap{}", after=START)


def sampler_offsets(folder, vdd):
    waves = read_wrdata(folder / "replica.dat", names=["clk"])
    time = waves["time"]
    clocks = crossings(time, waves["clk"], vdd / 2, "rise")
    if clocks.size == 0:
        raise linearity.LinearityError("replica clock never rises")
    # Q is read just before the next clock edge
    samples = np.append(clocks[1:], clocks[-1] + PERIOD) - 0.1e-9
    kept = samples < time[-1]
    clocks, samples = clocks[kept], samples[kept]
    if clocks.size < WALK:
        raise linearity.LinearityError(f"only {clocks.size} replica periods, {WALK} needed")

    offsets = []
    for k in range(1, TAPS + 1):
        pair = crossings(time, waves[f"rtap{k}"] - waves[f"rmid{k}"], 0.0, "rise")
        if pair.size == 0:
            raise linearity.LinearityError(f"replica pair {k} never crosses")
        nearest = pair[np.argmin(np.abs(pair[None, :] - clocks[:, None]), axis=1)]
        delays = clocks - nearest
        if np.any(np.abs(delays) > PERIOD / 2):
            raise linearity.LinearityError(f"replica pair {k} missed a period")
        decisions = linearity.decisions_at(time, waves[f"rq{k}"], samples, vdd / 2)
        offsets.append(linearity.flip_offset(delays, decisions))
    return np.array(offsets)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])

    offsets = sampler_offsets(folder, vdd)
    edges = {}
    for name in ("low", "high"):
        edges[name] = linearity.code_edges(line_crossings(folder, f"line_{name}", vdd), offsets)

    lsb_100 = linearity.lsb(edges["low"])
    lsb_200 = linearity.lsb(edges["high"])
    print("sampler offsets (ps):", " ".join(f"{value * 1e12:.2f}" for value in offsets))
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
