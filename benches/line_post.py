# ============================================================================
# benches/line_post.py    starved share of the element delay
# ============================================================================

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tdc.line import LineError, starved_share  # noqa: E402
from tdc.shares import SharesError, read_figures  # noqa: E402

NAMES = re.compile(r"^(delay|copy)_(100|200)_(ps|ua)$")


def main():
    path = Path(os.environ["SIGNOFF_DIR"]) / "line_figures.txt"
    figures = read_figures(path, NAMES)
    try:
        ratio = figures["copy_100_ua"] / figures["copy_200_ua"]
        share = starved_share(figures["delay_100_ps"], figures["delay_200_ps"], ratio)
    except KeyError as missing:
        raise LineError(f"{path} has no {missing}") from None
    print(f"current_ratio = {ratio:.4f}")
    print(f"starved_share = {share:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (LineError, SharesError, ZeroDivisionError) as error:
        sys.exit(f"ERROR: {error}")
