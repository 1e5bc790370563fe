# ============================================================================
# make_line_ramps.py    writes line_ramps.dat and line_garbled.dat
# ============================================================================
# Three ideal element pairs in ngspice's wrdata layout: MID_k falls and
# TAP_k rises over 100 ps from 100 ps * k, so the pairs cross at 150, 250
# and 350 ps. The garbled copy has one letter in place of a digit.

from pathlib import Path

VDD = 1.8
STEP = 7e-12
ROWS = 72
PAIRS = 3
RAMP = 100e-12
GARBLED_ROW = 19


def level(time, start):
    fraction = min(max((time - start) / RAMP, 0.0), 1.0)
    return VDD * fraction


def rows():
    names = ["time"] + [f"{name}{k}" for k in range(1, PAIRS + 1) for name in ("mid", "tap")]
    yield " " + "".join(name.ljust(19) for name in names)[:-1]
    for index in range(ROWS):
        time = index * STEP
        values = [time]
        for k in range(1, PAIRS + 1):
            tap = level(time, k * RAMP)
            values += [VDD - tap, tap]
        yield "".join(f"  {value:.10e}" for value in values)


def main():
    folder = Path(__file__).parent
    lines = list(rows())
    (folder / "line_ramps.dat").write_text("\n".join(lines) + "\n")
    garbled = lines[:]
    garbled[GARBLED_ROW + 1] = garbled[GARBLED_ROW + 1].replace("e-01", "e-0l", 1)
    (folder / "line_garbled.dat").write_text("\n".join(garbled) + "\n")


if __name__ == "__main__":
    main()
