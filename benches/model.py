# ============================================================================
# model.py    the model bench: model LSB against the transistors
# ============================================================================
# The command of signoff's model bench, run in the corner's run folder. The
# linearity bench's two decks give the block runs: the converter's line
# (benches/linearity_line.sp) the arm delay and the element delays, the
# offset replica (benches/linearity_replica.sp) each flip-flop's sampling
# offset. They go into the model's timing file, the
# model finds its first and last code edges in Icarus, and
# benches/model.sp bisects the same two edges of the whole transistor
# converter from brackets around the model's prediction.
#
# The block runs go at once (the line, and the replica's two ranges each in
# a folder of its own), and so do the bisections of the four code edges,
# each in a folder of its own: the bench holds up to four ngspice runs of
# one thread at a time (4.3 GB at most). That counts where the planted fault
# of a mis-wired flip-flop runs it at three corners on few cores.

import os
import resource
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import linearity as linearity_bench  # noqa: E402
from tdc import linearity, model, ngspice  # noqa: E402
from tdc.waves import WaveError, crossing, difference_crossing, read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
NOMINAL = {"low": "100", "high": "200"}
SOURCES = ["benches/model_edges.sv", "model/tdc_model.sv", "rtl/tdc_encoder.sv"]

HALF_WIDTH = 1.5        # bracket half-width, in model LSB
GUIDE = 0.13            # guides either side of the model's edge, in model LSB
FINAL_SHARE = 0.005     # final bracket against the 14-LSB span
PLACEMENT = 0.5e-12     # widest spread of STOP placement errors


class Clock:
    """Wall and child CPU time of each part of the run."""

    def __init__(self):
        self.wall, self.cpu = time.monotonic(), self.children()

    @staticmethod
    def children():
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return usage.ru_utime + usage.ru_stime

    def lap(self, part):
        wall, cpu = time.monotonic(), self.children()
        print(f"{part}: {wall - self.wall:.0f} s wall, {cpu - self.cpu:.0f} s CPU")
        self.wall, self.cpu = wall, cpu


def spice_together(runs):
    """Run decks at once, each a (deck, folder, outputs, params)."""
    ngspice.run_together(runs, ROOT, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                         float(os.environ["SIGNOFF_TEMP"]))


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------

def range_timing(folder, name, vdd):
    line = read_wrdata(folder / f"line_{name}.dat")
    linearity.check_bias(line, vdd, "xcore.vbn", "xcore.vbp")
    start = crossing(line["time"], line["start"], vdd / 2, "rise")
    crossings = [difference_crossing(line["time"], line[f"xcore.tap{k}"], line[f"xcore.mid{k}"], "rise", after=start)
                 for k in range(model.TAPS + 1)]
    offsets = linearity_bench.replica_offsets(folder / f"replica_{name}", name, vdd)
    return model.block_timing(start, crossings, offsets)


def block_runs(folder, vdd):
    # the line, and the replica's two ranges in folders of their own
    runs = [linearity_bench.line_run(ROOT, folder)]
    for name in model.RANGES:
        (folder / f"replica_{name}").mkdir(exist_ok=True)
        runs.append(linearity_bench.replica_run(ROOT, folder / f"replica_{name}", (name,)))
    spice_together(runs)
    timing = {name: range_timing(folder, name, vdd) for name in model.RANGES}
    for name in model.RANGES:
        arm, delays, offsets = timing[name]
        label = NOMINAL[name]
        print(f"arm delay {label} (ps): {arm * 1e12:.2f}")
        print(f"element delays {label} (ps):", " ".join(f"{value * 1e12:.2f}" for value in delays))
        print(f"flip-flop offsets {label} (ps):", " ".join(f"{value * 1e12:.2f}" for value in offsets))
    (folder / "tdc_model.txt").write_text(model.timing_text(timing))


# ----------------------------------------------------------------------------
# The model in Icarus
# ----------------------------------------------------------------------------

def model_edges(folder):
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "model_edges", "-o", "model_edges.vvp",
                            *[str(ROOT / source) for source in SOURCES]],
                           cwd=folder, capture_output=True, text=True)
    if build.returncode != 0:
        raise model.ModelError(f"iverilog: {build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", "model_edges.vvp"], cwd=folder, capture_output=True, text=True)
    (folder / "model_edges.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise model.ModelError(f"vvp exited with {run.returncode}: {run.stdout.strip()} {run.stderr.strip()}")
    return model.read_model_edges(run.stdout)


# ----------------------------------------------------------------------------
# Bisection of the transistor converter
# ----------------------------------------------------------------------------

def transistor_edges(folder, predicted):
    # The bracket is wide enough to hold an edge one element away from the
    # model's. The guides catch the edge near the model's, where two more
    # halvings take it under the final width; the most batches allow for an
    # edge outside the guides.
    widths = {}
    for name in model.RANGES:
        width = model.lsb(predicted[(name, 1)], predicted[(name, 15)])
        widths[name] = (HALF_WIDTH * width, GUIDE * width, FINAL_SHARE * (model.TAPS - 1) * width)
    batches = 2 + max(model.halvings(half, final) for half, _, final in widths.values())
    searches = [(name, edge) for name in model.RANGES for edge in model.EDGES]
    runs = []
    for name, edge in searches:
        where = folder / f"{name}_{edge}"
        where.mkdir(exist_ok=True)
        (where / "model_brackets.inc").write_text(model.brackets_text(predicted, widths, batches, name, edge))
        runs.append((ROOT / "benches" / "model.sp", where, ["model_bisect.txt"], None))
    try:
        spice_together(runs)
    except ngspice.SpiceError:
        for name, edge in searches:
            path = folder / f"{name}_{edge}" / "model.log"
            log = path.read_text(errors="replace") if path.is_file() else ""
            for line in log.splitlines():
                if line.startswith("edge ") or "bisection failed" in line:
                    print(line)
        raise

    brackets = {}
    for name, edge in searches:
        brackets.update(model.read_bisect(folder / f"{name}_{edge}" / "model_bisect.txt", [(name, edge)]))
    edges = {}
    for name, edge in searches:
        bracket = brackets[(name, edge)]
        below, above, _, spread, decided, slowest = bracket
        if spread > PLACEMENT:
            raise model.ModelError(f"STOP placement spread {spread * 1e12:.2f} ps on RANGE {name}")
        edges[(name, edge)] = model.bisected_edge(bracket)
        print(f"edge {edge} {NOMINAL[name]} (ps): bracket {below * 1e12:.2f} to {above * 1e12:.2f}, "
              f"edge {edges[(name, edge)] * 1e12:.2f}, model {predicted[(name, edge)] * 1e12:.2f}")
        print(f"STOP to Q{edge} {NOMINAL[name]} (ps): {decided * 1e12:.1f} at the latest STOP that set it, "
              f"{slowest * 1e12:.1f} at the slowest probe that set it from low")
    for name in model.RANGES:
        span = edges[(name, 15)] - edges[(name, 1)]
        for edge in model.EDGES:
            below, above = brackets[(name, edge)][:2]
            if above - below >= FINAL_SHARE * span:
                raise model.ModelError(f"edge {edge} on RANGE {name}: final bracket "
                                       f"{(above - below) * 1e12:.2f} ps, not under {FINAL_SHARE:.1%} of the span")
        # the brackets bound the transistors' LSB
        least = model.lsb(brackets[(name, 1)][1], brackets[(name, 15)][0])
        most = model.lsb(brackets[(name, 1)][0], brackets[(name, 15)][1])
        print(f"transistor LSB {NOMINAL[name]} (ps): {least * 1e12:.3f} to {most * 1e12:.3f} from the brackets")
    return edges


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    clock = Clock()

    block_runs(folder, vdd)
    clock.lap("block runs")
    predicted = model_edges(folder)
    clock.lap("model")
    measured = transistor_edges(folder, predicted)
    clock.lap("bisection")

    for name in model.RANGES:
        label = NOMINAL[name]
        model_lsb = model.lsb(predicted[(name, 1)], predicted[(name, 15)])
        transistor_lsb = model.lsb(measured[(name, 1)], measured[(name, 15)])
        print(f"model_lsb_{label}_ps = {model_lsb * 1e12:.3f}")
        print(f"transistor_lsb_{label}_ps = {transistor_lsb * 1e12:.3f}")
        print(f"lsb_{label}_error_pct = {model.error_pct(model_lsb, transistor_lsb):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (WaveError, linearity.LinearityError, model.ModelError, ngspice.SpiceError, KeyError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
