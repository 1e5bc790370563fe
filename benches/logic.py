# ============================================================================
# benches/logic.py    encoder logic and reset benches in Icarus
# ============================================================================

import copy
import os
import random
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["model/tdc_model.sv", "rtl/tdc_encoder.sv"]

# bench: (top module, figure, prefix of its lines for each counted item)
BENCHES = {
    "logic": ("logic_bench", "failures", "failure:"),
    "reset": ("reset_bench", "unknown_outputs", "unknown:"),
}

# ----------------------------------------------------------------------------
# Timing files
# ----------------------------------------------------------------------------
SEED    = 20
SIDES   = ["low", "high"]
NOMINAL = {"low": 100.0, "high": 200.0}
ARM     = {"low": 180.0, "high": 240.0}
OFFSET  = -200.0

# Bubble sites k, and how far edges k+1 (and k+2) are moved below edge k, in
# nominal LSB. The gaps stay under the narrowest code that the draw allows
# (0.7 LSB), so the moved edges stay above edge k-1 and the line reads a real
# bubble.
SINGLE = {"sites": [1, 6, 14], "gaps": [0.5]}
DOUBLE = {"sites": [3, 9, 13], "gaps": [0.6, 0.3]}


class BenchError(Exception):
    pass


def monotonic_timing():
    """Uneven element delays (within 10 % of nominal) and offsets (within
    10 ps of -200 ps) from a fixed seed."""
    draw = random.Random(SEED)
    timing = {}
    for side in SIDES:
        timing[side] = {
            "arm": ARM[side],
            "delay": [NOMINAL[side] * draw.uniform(0.9, 1.1) for _ in range(15)],
            "offset": [OFFSET + draw.uniform(-10.0, 10.0) for _ in range(15)],
        }
    return timing


def code_edges(timing, side):
    values = timing[side]
    line = values["arm"]
    edges = []
    for delay, offset in zip(values["delay"], values["offset"]):
        line += delay
        edges.append(line + offset)
    return edges


def with_bubbles(timing, bubbles):
    """Offsets moved so that edges k+1 (and k+2) fall below edge k."""
    moved = copy.deepcopy(timing)
    for side in SIDES:
        values = moved[side]
        for site in bubbles["sites"]:
            edges = code_edges(moved, side)
            for step, gap in enumerate(bubbles["gaps"], start=1):
                index = site - 1 + step
                target = edges[site - 1] - gap * NOMINAL[side]
                values["offset"][index] += target - edges[index]
    return moved


def timing_text(timing):
    lines = [f"arm {side} 0 {timing[side]['arm']:.3f}" for side in SIDES]
    for quantity in ("delay", "offset"):
        for side in SIDES:
            for index, value in enumerate(timing[side][quantity], start=1):
                lines.append(f"{quantity} {side} {index} {value:.3f}")
    lines.append(f"end {len(lines)}")
    return "\n".join(lines) + "\n"


def write_timing(folder):
    timing = monotonic_timing()
    files = {
        "timing_monotonic.txt": timing,
        "timing_single.txt": with_bubbles(timing, SINGLE),
        "timing_double.txt": with_bubbles(timing, DOUBLE),
    }
    for name, values in files.items():
        (folder / name).write_text(timing_text(values))


# ----------------------------------------------------------------------------
# Simulator output
# ----------------------------------------------------------------------------

def read_result(text, figure, prefix):
    """The figure and the count of checks from a bench's output. The bench
    prints one prefixed line for each item that it counts, so a count that
    disagrees with those lines means a garbled output."""
    values = {}
    for name in (figure, "checks"):
        found = re.findall(rf"^{name} = (\S*)$", text, re.MULTILINE)
        if not found:
            raise BenchError(f"no line '{name} = N': the simulation did not reach its end")
        if len(found) > 1:
            raise BenchError(f"{len(found)} lines '{name} = N'")
        if not found[0].isdigit():
            raise BenchError(f"unreadable line '{name} = {found[0]}'")
        values[name] = int(found[0])

    if values["checks"] == 0:
        raise BenchError("no checks ran")
    listed = [line for line in text.splitlines() if line.startswith(prefix)]
    if len(listed) != values[figure]:
        raise BenchError(f"{figure} = {values[figure]}, but {len(listed)} lines '{prefix}'")
    return values[figure], values["checks"], listed


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def run(command, folder):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{command[0]}: {error}") from error
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}\n"
                         f"{result.stdout}{result.stderr}")
    return result.stdout + result.stderr


def simulate(bench, folder):
    top, _, _ = BENCHES[bench]
    write_timing(folder)
    sources = [str(ROOT / "benches" / f"{bench}.sv")] + [str(ROOT / name) for name in SOURCES]
    run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", f"{bench}.vvp"] + sources, folder)
    output = run(["vvp", "-n", f"{bench}.vvp"], folder)
    (folder / f"{bench}.log").write_text(output)
    return output


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        raise BenchError(f"usage: logic.py {'|'.join(BENCHES)}")
    bench = argv[1]
    _, figure, prefix = BENCHES[bench]
    if "SIGNOFF_DIR" not in os.environ:
        raise BenchError("SIGNOFF_DIR is not set")
    folder = Path(os.environ["SIGNOFF_DIR"])

    value, checks, listed = read_result(simulate(bench, folder), figure, prefix)
    for line in listed:
        print(line)
    print(f"{bench} checks: {checks}")
    print(f"{figure} = {value}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except BenchError as error:
        print(f"logic.py: {error}", file=sys.stderr)
        sys.exit(1)
