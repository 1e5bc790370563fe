# ============================================================================
# doc/plots.py    datasheet plots from linearity run folders
# ============================================================================

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tdc import linearity  # noqa: E402

TYPICAL = "tt_027C_1v80"
SLOW = "ss_000C_1v70"
CORNERS = [TYPICAL, SLOW, "ff_070C_1v90"]
RANGES = {"100": "RANGE low", "200": "RANGE high"}
WINDOWS = {label: tuple(round(edge * 1e12, 3) for edge in window)
           for label, window in (("100", linearity.WINDOW_100), ("200", linearity.WINDOW_200))}
CODES = 15

# The linearity bench prints its code edges from its own time zero. START
# crosses half the supply 225 ps later (0.2 ns delay and a 50 ps edge), and
# the interval runs from there to STOP at half the supply.
START_HALF_PS = 225.0

SIZE = (6.0, 3.4)
DPI = 100


class PlotError(Exception):
    pass


# ----------------------------------------------------------------------------
# Log lines
# ----------------------------------------------------------------------------

def _one_line(text, pattern, what):
    found = [match for match in re.finditer(pattern, text, re.MULTILINE)]
    if not found:
        raise PlotError(f"no line '{what}'")
    if len(found) > 1:
        raise PlotError(f"{len(found)} lines '{what}'")
    return found[0].group(1)


def read_edges(text, label):
    """The 15 code edges (ps) of the line 'code edges LABEL (ps): ...'."""
    what = f"code edges {label} (ps)"
    fields = _one_line(text, rf"^code edges {re.escape(label)} \(ps\):(.*)$", what).split()
    try:
        edges = np.array([float(field) for field in fields])
    except ValueError as error:
        raise PlotError(f"'{what}' holds a field that is not a number ({error})") from error
    if edges.size != CODES:
        raise PlotError(f"'{what}' holds {edges.size} values, not {CODES}")
    if not np.all(np.isfinite(edges)):
        raise PlotError(f"'{what}' holds a value that is not finite")
    return edges


def read_figure(text, name):
    """The value of the figure line 'NAME = VALUE'."""
    field = _one_line(text, rf"^{re.escape(name)} = (\S+)\s*$", f"{name} = ...")
    try:
        value = float(field)
    except ValueError as error:
        raise PlotError(f"'{name}' reads '{field}', not a number") from error
    if not math.isfinite(value):
        raise PlotError(f"'{name}' is not finite")
    return value


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def find_logs(folders):
    """Linearity logs of the run folders, keyed by run name (the corner, or
    the corner and its seed as signoff names the folder). A run found in
    two folders raises, as does a folder with no linearity runs."""
    logs = {}
    for folder in folders:
        bench = Path(folder) / "spec" / "linearity"
        if not bench.is_dir():
            raise PlotError(f"{folder}: no folder spec/linearity")
        found = sorted(path for path in bench.glob("*/command.log"))
        if not found:
            raise PlotError(f"{bench}: no command.log")
        for path in found:
            name = path.parent.name
            if name in logs:
                raise PlotError(f"run {name} in {logs[name].parents[3]} and in {folder}")
            logs[name] = path
    return logs


def read_log(logs, name):
    if name not in logs:
        raise PlotError(f"no linearity run at {name} in the run folders")
    return logs[name].read_text()


def seed_runs(logs, corner):
    """Names of the mismatch runs of a corner, in seed order."""
    pattern = re.compile(rf"^{re.escape(corner)}_sample_(\d+)$")
    seeds = [(int(match.group(1)), name) for name in logs if (match := pattern.match(name))]
    return [name for _, name in sorted(seeds)]


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def pyplot():
    # imported here, so that the log readers and their tests run without it
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def staircase(text, label):
    """Interval from START (ps) and code of each step of the transfer, from
    one LSB before the first code edge to one LSB past the last."""
    edges = read_edges(text, label) - START_HALF_PS
    width = (edges[-1] - edges[0]) / (CODES - 1)
    interval = np.concatenate(([max(edges[0] - width, 0.0)], edges, [edges[-1] + width]))
    code = np.concatenate(([0], np.arange(1, CODES + 1), [CODES]))
    return interval, code


def plot_transfer(typical, run, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE)
    for label, name in RANGES.items():
        interval, code = staircase(typical, label)
        axes.step(interval / 1000, code, where="post", label=name)
    axes.set_xlabel("STOP after START (ns)")
    axes.set_ylabel("code")
    axes.set_yticks(range(0, CODES + 1, 3))
    axes.grid(alpha=0.3)
    axes.legend(loc="lower right")
    axes.set_title(f"Transfer at {TYPICAL}\n{run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": "doc/plots.py, generated", "Title": run})
    plt.close(figure)


def plot_dnl(typical, seeds, run, path):
    plt = pyplot()
    figure, panels = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    codes = np.arange(1, CODES)
    for axes, (label, name) in zip(panels, RANGES.items()):
        for index, text in enumerate(seeds):
            axes.plot(codes, linearity.dnl(read_edges(text, label)), color="0.6", linewidth=0.6,
                      label=f"{SLOW}, {len(seeds)} seeds" if index == 0 else None)
        axes.plot(codes, linearity.dnl(read_edges(typical, label)), color="C0", linewidth=1.6,
                  marker="o", markersize=3, label=TYPICAL)
        axes.axhline(0, color="0.3", linewidth=0.5)
        axes.set_xlabel("code")
        axes.set_title(name, fontsize=9)
        axes.grid(alpha=0.3)
    panels[0].set_ylabel("DNL (LSB)")
    panels[0].legend(loc="lower left", fontsize=7)
    figure.suptitle(f"DNL per code\n{run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": "doc/plots.py, generated", "Title": run})
    plt.close(figure)


def plot_lsb_corners(corners, run, path):
    plt = pyplot()
    figure, panels = plt.subplots(1, 2, figsize=SIZE)
    places = np.arange(len(CORNERS))
    for axes, (label, name) in zip(panels, RANGES.items()):
        low, high = WINDOWS[label]
        values = [read_figure(corners[corner], f"lsb_{label}_ps") for corner in CORNERS]
        axes.axhspan(low, high, color="C2", alpha=0.15, label=f"{low:g} to {high:g} ps")
        axes.plot(places, values, "o", color="C0")
        for place, value in zip(places, values):
            axes.annotate(f"{value:.1f}", (place, value), textcoords="offset points",
                          xytext=(6, -3), fontsize=7)
        axes.set_xticks(places, [corner.split("_")[0] for corner in CORNERS])
        axes.set_xlim(-0.5, len(CORNERS) - 0.5)
        axes.set_ylim(low - 0.2 * (high - low), high + 0.2 * (high - low))
        axes.set_ylabel(f"LSB_{label} (ps)")
        axes.set_title(name, fontsize=9)
        axes.grid(alpha=0.3)
        axes.legend(loc="upper right", fontsize=7)
    figure.suptitle(f"LSB at {', '.join(CORNERS)}\n{run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": "doc/plots.py, generated", "Title": run})
    plt.close(figure)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots from linearity run folders")
    parser.add_argument("folders", nargs="+", type=Path,
                        help="signoff run or signoff sim --out folders")
    parser.add_argument("--run", help="run named on every plot, e.g. its commit")
    parser.add_argument("--out", type=Path, default=Path(__file__).resolve().parent,
                        help="folder of the PNGs (default: doc)")
    options = parser.parse_args(argv)
    run = f"run: {options.run}" if options.run else "run folder: " + ", ".join(
        str(folder) for folder in options.folders)

    try:
        logs = find_logs(options.folders)
        typical = read_log(logs, TYPICAL)
        seeds = [read_log(logs, name) for name in seed_runs(logs, SLOW)]
        if not seeds:
            raise PlotError(f"no mismatch runs at {SLOW} in the run folders")
        corners = {corner: read_log(logs, corner) for corner in CORNERS}

        # read every line before the first plot is written
        for text in [*corners.values(), *seeds]:
            for label in RANGES:
                read_edges(text, label)
                read_figure(text, f"lsb_{label}_ps")

        options.out.mkdir(parents=True, exist_ok=True)
        plot_transfer(typical, run, options.out / "transfer.png")
        plot_dnl(typical, seeds, run, options.out / "dnl.png")
        plot_lsb_corners(corners, run, options.out / "lsb_corners.png")
    except (PlotError, linearity.LinearityError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    print(f"plots: transfer.png, dnl.png, lsb_corners.png in {options.out} "
          f"({len(seeds)} seeds at {SLOW})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
