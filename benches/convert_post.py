# ============================================================================
# benches/convert_post.py    output codes against the expected ones
# ============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tdc.codes import count_errors, read_cases, read_codes  # noqa: E402
from tdc.waves import read_wrdata  # noqa: E402

BITS = ["v(c0)", "v(c1)", "v(c2)", "v(c3)"]


def check_codes(folder, stem, vdd):
    cases = read_cases(folder / f"{stem}_cases.txt")
    waves = read_wrdata(folder / f"{stem}_codes.txt", BITS)
    read = read_codes(waves, [at for _, at, _ in cases], vdd, BITS)
    expected = [code for _, _, code in cases]

    print("slot  read (ns)  expected  read")
    for (slot, at, want), got in zip(cases, read):
        shown = "unreadable" if got is None else str(got)
        flag = "" if got == want else "  wrong"
        print(f"{slot:4d}  {at * 1e9:9.1f}  {want:8d}  {shown}{flag}")
    return count_errors(read, expected), waves


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    errors, _ = check_codes(folder, "convert", vdd)
    print(f"code_errors = {errors}")


if __name__ == "__main__":
    main()
