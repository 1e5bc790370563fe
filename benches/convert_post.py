# ============================================================================
# benches/convert_post.py    output codes against the expected ones
# ============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tdc.codes import (CodeError, codes_for_interval, count_errors,  # noqa: E402
                       read_cases, read_codes, read_edges, slot_interval)
from tdc.waves import WaveError, read_wrdata  # noqa: E402

BITS = ["v(c0)", "v(c1)", "v(c2)", "v(c3)"]
READ_DELAY = 60e-9
FULL_SCALE = 15

# An interval this close to a code edge (in LSB) may read either code, since
# the edges come from the crossings and one bisected sampling shift.
EDGE_GUARD = 0.15


# ----------------------------------------------------------------------------
# Cases whose code follows the code edges
# ----------------------------------------------------------------------------

def codes_from_edges(folder, stem, waves, at, vdd):
    """Right codes of the slot read at `at`, from its START and STOP times
    and the RANGE low code edges of the same run. A case that can only read
    0 or full scale cannot tell an armed latch from a dead one, and raises."""
    edges = read_edges(folder / f"{stem}_edges.txt")["low"]
    lsb = (edges[-1] - edges[0]) / (len(edges) - 1)
    for name in ("v(start)", "v(stop)"):
        if name not in waves:
            raise CodeError(f"{stem}_codes.txt has no column {name}")
    interval = slot_interval(waves["time"], waves["v(start)"], waves["v(stop)"],
                             vdd / 2, at - READ_DELAY, at)
    codes = codes_for_interval(edges, interval, EDGE_GUARD * lsb)
    if codes[0] == 0 or codes[-1] == FULL_SCALE:
        raise CodeError(f"interval {interval * 1e12:.1f} ps may read {codes}, not a middle code")
    return codes, interval


# ----------------------------------------------------------------------------
# Whole check
# ----------------------------------------------------------------------------

def check_codes(folder, stem, vdd):
    cases = read_cases(folder / f"{stem}_cases.txt")
    waves = read_wrdata(folder / f"{stem}_codes.txt", BITS)
    end = waves["time"][-1]

    # a case past the end of a cut-short run reads as unreadable
    reached = [at for _, at, _ in cases if at <= end]
    read = read_codes(waves, reached, vdd, BITS) + [None] * (len(cases) - len(reached))

    expected, notes = [], []
    for slot, at, code in cases:
        if code is not None:
            expected.append(code)
            notes.append("")
            continue
        try:
            codes, interval = codes_from_edges(folder, stem, waves, at, vdd)
        except (CodeError, WaveError) as error:
            expected.append(None)
            notes.append(f"  no expected code: {error}")
            continue
        expected.append(codes)
        notes.append(f"  interval {interval * 1e12:.1f} ps")

    print("slot  read (ns)  expected  read")
    for (slot, at, _), want, got, note in zip(cases, expected, read, notes):
        if want is None:
            shown_want = "?"
        elif isinstance(want, tuple):
            shown_want = "/".join(str(code) for code in want)
        else:
            shown_want = str(want)
        shown = "unreadable" if got is None else str(got)
        right = want is not None and got in (want if isinstance(want, tuple) else (want,))
        flag = "" if right else "  wrong"
        print(f"{slot:4d}  {at * 1e9:9.1f}  {shown_want:>8}  {shown}{flag}{note}")

    # a case with no expected code is an error
    checked = [(got, want) for got, want in zip(read, expected) if want is not None]
    errors = len(cases) - len(checked)
    if checked:
        errors += count_errors([got for got, _ in checked], [want for _, want in checked])
    return errors, waves


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    errors, _ = check_codes(folder, "convert", vdd)
    print(f"code_errors = {errors}")


if __name__ == "__main__":
    main()
