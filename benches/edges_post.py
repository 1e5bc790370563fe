# ============================================================================
# benches/edges_post.py    bisected code edges of the whole converter
# ============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tdc.codes import read_edges, read_misses  # noqa: E402
from tdc.linearity import lsb, worst_dnl  # noqa: E402

RANGES = [("low", "100"), ("high", "200")]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    edges = read_edges(folder / "edges.txt")

    print("code  RANGE low (ps)  RANGE high (ps), STOP after START at 50 %")
    for index in range(len(edges["low"])):
        print(f"{index + 1:4d}  {edges['low'][index] * 1e12:14.2f}  {edges['high'][index] * 1e12:15.2f}")

    for name, nominal in RANGES:
        for index, edge in enumerate(edges[name], start=1):
            print(f"edge_{nominal}_{index:02d}_ps = {edge * 1e12:.2f}")
    for name, nominal in RANGES:
        print(f"lsb_{nominal}_ps = {lsb(edges[name]) * 1e12:.3f}")
        print(f"dnl_{nominal}_lsb = {worst_dnl(edges[name]):.4f}")

    # STOP 3 ps either side of each bisected edge must give the same side
    misses = read_misses(folder / "confirm.txt")
    for side, edge, stop, decision in misses:
        print(f"edge {edge} on RANGE {RANGES[side][0]}: Q{edge} read {decision} "
              f"with STOP {stop * 1e12:.2f} ps after START, against the bisected edge")
    print(f"confirm_misses = {len(misses)}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
