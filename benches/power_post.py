# ============================================================================
# benches/power_post.py    supply power by block at 10 MS/s
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tdc.codes import sample_code  # noqa: E402
from tdc.power import PowerError, average_power  # noqa: E402
from tdc.waves import WaveError, read_wrdata  # noqa: E402

BLOCKS = {
    "reference": "i(vref)",
    "mirror":    "i(vmirr)",
    "line":      "i(vline)",
    "arm":       "i(varm)",
    "bank":      "i(vbank)",
}
TOTAL = "i(vdd)"
OUTPUTS = [f"v(q{index})" for index in range(1, 16)]

# twenty conversions from 2.7 us, each read 60 ns into its slot
WINDOW = (2.7e-6, 4.7e-6)
SLOT = 100e-9
READ_DELAY = 60e-9

# The ammeters carry every block current, so their sum must equal VDD's.
# A larger gap means a block left on the undivided supply.
SUM_TOLERANCE = 0.005


# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

def block_powers(waves, vdd, start, stop):
    """Average power of each block and of the whole supply over the window,
    in W. Raises if a current is missing or the blocks do not add up to the
    supply."""
    missing = [name for name in [*BLOCKS.values(), TOTAL] if name not in waves]
    if missing:
        raise PowerError(f"no current for {', '.join(missing)}")
    powers = {block: average_power(waves["time"], waves[name], vdd, start, stop)
              for block, name in BLOCKS.items()}
    total = average_power(waves["time"], waves[TOTAL], vdd, start, stop)
    gap = abs(sum(powers.values()) - total) / total
    if gap > SUM_TOLERANCE:
        raise PowerError(f"blocks add up to {sum(powers.values()) * 1e6:.2f} uW against "
                         f"{total * 1e6:.2f} uW from the supply")
    return powers, total


# ----------------------------------------------------------------------------
# Conversions
# ----------------------------------------------------------------------------

def slot_ones(waves, vdd, times):
    """Number of flip-flops set at each read time. A line that never ran
    reads 0 and a latch left armed reads 15, so either raises, as does an
    output between the rails."""
    missing = [name for name in OUTPUTS if name not in waves]
    if missing:
        raise PowerError(f"no waveform for {', '.join(missing)}")
    bits = [waves[name] for name in OUTPUTS]
    counts = []
    for at in times:
        code = sample_code(waves["time"], bits, at, vdd)
        if code is None:
            raise PowerError(f"a flip-flop output lies between the rails at {at * 1e9:.1f} ns")
        ones = bin(code).count("1")
        if ones in (0, len(OUTPUTS)):
            raise PowerError(f"{ones} flip-flops set at {at * 1e9:.1f} ns, not a conversion")
        counts.append(ones)
    return counts


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    waves = read_wrdata(folder / "power_waves.txt", [TOTAL, *BLOCKS.values(), *OUTPUTS])

    times = np.arange(WINDOW[0], WINDOW[1] - SLOT / 2, SLOT) + READ_DELAY
    counts = slot_ones(waves, vdd, times)
    print("flip-flops set in the averaged slots:", " ".join(str(count) for count in counts))

    powers, total = block_powers(waves, vdd, *WINDOW)
    for block, power in powers.items():
        print(f"power_{block}_uw = {power * 1e6:.2f}")
    print(f"power_total_uw = {total * 1e6:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (PowerError, WaveError, KeyError, ValueError) as error:
        print(f"power: {error}", file=sys.stderr)
        sys.exit(1)
