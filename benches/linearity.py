# ============================================================================
# linearity.py    the linearity bench: LSB, ratio and DNL on both ranges
# ============================================================================
# The command of signoff's linearity bench. It runs two decks in the run
# folder, each with the corner's models and the cells' netlists in front:
# benches/linearity_line.sp, the converter's line run once a range for its
# tap crossings, and benches/linearity_replica.sp, the search for the
# flip-flop time offsets on a replica. The converter's line needs a 5 ps
# step only for its first few nanoseconds, the replica's search 30 ns a
# range, so apart the two take about half the time and two thirds of the
# memory of one deck that holds both. A code edge is a tap crossing plus
# that flip-flop's offset.

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tdc import linearity, ngspice  # noqa: E402
from tdc.waves import WaveError, read_wrdata  # noqa: E402

START = 0.2e-9
RANGES = {"low": "100", "high": "200"}
LINE = "linearity_line"
REPLICA = "linearity_replica"


def line_run(root, folder):
    """(deck, folder, outputs, params) of the converter's line, both ranges."""
    return root / "benches" / f"{LINE}.sp", folder, ["line_low.dat", "line_high.dat"], None


def replica_run(root, folder, names=tuple(RANGES)):
    """(deck, folder, outputs, params) of the offset replica on the given
    ranges, which must follow each other in RANGES."""
    levels = [list(RANGES).index(name) for name in names]
    if not levels or levels != list(range(levels[0], levels[-1] + 1)):
        raise ValueError(f"replica ranges {names} are not a run of {tuple(RANGES)}")
    return (root / "benches" / f"{REPLICA}.sp", folder, [f"replica_{name}.dat" for name in names],
            {"first_level": levels[0], "last_level": levels[-1]})


def replica_offsets(folder, name, vdd):
    replica = read_wrdata(folder / f"replica_{name}.dat")
    linearity.check_bias(replica, vdd, "vbnr", "vbpr")
    return linearity.search_offsets(replica, vdd)


def range_edges(folder, name, vdd):
    line = read_wrdata(folder / f"line_{name}.dat")
    linearity.check_bias(line, vdd, "xcore.vbn", "xcore.vbp")
    crossings = linearity.tap_crossings(line, "xcore.mid{}", "xcore.tap{}", after=START)
    linearity.line_end(line, "xcore.tap16", vdd, after=crossings[-1])
    offsets = replica_offsets(folder, name, vdd)
    return crossings + offsets, offsets


def simulate(folder, root):
    for deck, where, outputs, params in (line_run(root, folder), replica_run(root, folder)):
        ngspice.run(deck, where, root, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                    float(os.environ["SIGNOFF_TEMP"]), outputs, params)


def figures(folder, vdd):
    edges = {}
    for name, label in RANGES.items():
        edges[name], offsets = range_edges(folder, name, vdd)
        print(f"flip-flop offsets {label} (ps):", " ".join(f"{value * 1e12:.1f}" for value in offsets))
        print(f"offset spread {label} (ps): {np.std(offsets) * 1e12:.2f}")
        print(f"code edges {label} (ps):", " ".join(f"{value * 1e12:.2f}" for value in edges[name]))

    lsb_100 = linearity.lsb(edges["low"])
    lsb_200 = linearity.lsb(edges["high"])
    print(f"lsb_100_ps = {lsb_100 * 1e12:.3f}")
    print(f"lsb_200_ps = {lsb_200 * 1e12:.3f}")
    print(f"lsb_ratio = {lsb_200 / lsb_100:.4f}")
    print(f"dnl_100_lsb = {linearity.worst_dnl(edges['low']):.4f}")
    print(f"dnl_200_lsb = {linearity.worst_dnl(edges['high']):.4f}")
    print(f"good = {linearity.good([edges['low'], edges['high']])}")
    print(f"windows = {linearity.in_windows(lsb_100, lsb_200)}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    simulate(folder, Path(__file__).resolve().parent.parent)
    figures(folder, float(os.environ["SIGNOFF_VDD"]))


if __name__ == "__main__":
    try:
        main()
    except (WaveError, linearity.LinearityError, ngspice.SpiceError, KeyError, ValueError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        sys.exit(1)
