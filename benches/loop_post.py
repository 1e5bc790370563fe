# ============================================================================
# benches/loop_post.py    reference and line bias loop margins
# ============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tdc.bias import crossovers, peak_gain, phase_margin, worst_margin  # noqa: E402
from tdc.waves import read_wrdata  # noqa: E402

COLUMNS = ["frequency", "positive_re", "positive_im", "local_re", "local_im",
           "nmos_re", "nmos_im", "pmos_re", "pmos_im"]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    replica_loops = []
    for level in ("low", "high"):
        waves = read_wrdata(folder / f"loop_{level}.txt", COLUMNS)
        frequency = waves["frequency"]
        positive = (frequency, waves["positive_re"], waves["positive_im"])
        local = (frequency, waves["local_re"], waves["local_im"])

        at, _ = crossovers(*local)
        print(f"RANGE {level}: local loop {waves['local_re'][0]:.1f} at DC, "
              f"crossover at {at[-1] / 1e6:.2f} MHz")
        print(f"gain_peak = {peak_gain(*positive):.4f}")
        print(f"phase_margin_deg = {phase_margin(*local):.2f}")

        for name in ("nmos", "pmos"):
            loop = (frequency, waves[f"{name}_re"], waves[f"{name}_im"])
            at, _ = crossovers(*loop)
            print(f"RANGE {level}: line bias {name.upper()} loop "
                  f"{waves[f'{name}_re'][0]:.1f} at DC, crossover at "
                  f"{at[-1] / 1e6:.2f} MHz, margin {phase_margin(*loop):.2f} deg")
            replica_loops.append(loop)

    print(f"linebias_margin_deg = {worst_margin(replica_loops):.2f}")


if __name__ == "__main__":
    main()
