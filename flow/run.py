#!/usr/bin/env python3
# ============================================================================
# flow/run.py    encoder through the OpenROAD flow, slack and violations
# ============================================================================

import argparse
import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
STAGE = Path("sky130hd") / "tdc_encoder" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# The per-corner report carries 4 decimals, the metrics file full precision.
METRIC_TOLERANCE_NS = 0.001

TOOLS = ("make", "yosys", "openroad", "klayout")
LOG_TAIL = 30


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
# Report readers
# ----------------------------------------------------------------------------

def read_corner_slacks(text):
    """Worst slack in ns of every (corner, check) section of the per-corner
    report, the smallest over its path groups."""
    slacks = {}
    section = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or set(line.strip()) == {"-"}:
            continue
        if words[0] == "corner":
            if len(words) != 3 or words[2] not in CHECKS:
                raise FlowError(f"line {number}: bad section title {line.strip()!r}")
            section = (words[1], words[2])
            if section in slacks:
                raise FlowError(f"line {number}: section {' '.join(section)} repeated")
            slacks[section] = []
        elif words == ["Group", "Slack"]:
            if section is None:
                raise FlowError(f"line {number}: table before any section title")
        else:
            if section is None or len(words) != 2:
                raise FlowError(f"line {number}: unparsed {line.strip()!r}")
            try:
                slack = float(words[1])
            except ValueError:
                raise FlowError(f"line {number}: slack {words[1]!r} is not a number") from None
            if not math.isfinite(slack):
                raise FlowError(f"line {number}: slack {words[1]!r} is not finite")
            slacks[section].append(slack)
    for section, values in slacks.items():
        if not values:
            raise FlowError(f"section {' '.join(section)} has no path group")
    return {section: min(values) for section, values in slacks.items()}


def worst_slack(slacks, check, corners=CORNERS):
    """Smallest slack of one check over the given corners."""
    missing = [corner for corner in corners if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"no {check} slack for corner {', '.join(missing)}")
    return min(slacks[(corner, check)] for corner in corners)


def read_metric(metrics, key):
    """A number from a flow metrics file's dictionary."""
    if key not in metrics:
        raise FlowError(f"metric {key} missing")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"metric {key} is {value!r}, not a number")
    return value


def agree_with_metric(slack, metrics, key):
    """Checks a worst slack against the flow's own metric of the same path set."""
    metric = read_metric(metrics, key)
    if abs(metric - slack) > METRIC_TOLERANCE_NS:
        raise FlowError(f"worst slack {slack} ns differs from {key} = {metric} ns")
    return slack


def count_drc_violations(text):
    """Number of violations in the detailed router's DRC report."""
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif line[0].isspace() and count:
            continue
        else:
            raise FlowError(f"line {number}: unparsed {line.strip()!r}")
    return count


def route_violations(drc_text, route_metrics):
    """Router DRC violations plus nets that break the antenna rule after
    routing. The DRC report and the router's own count must agree."""
    reported = count_drc_violations(drc_text)
    counted = read_metric(route_metrics, "detailedroute__route__drc_errors")
    if counted != reported:
        raise FlowError(f"DRC report holds {reported} violations, router metric {counted}")
    antenna = read_metric(route_metrics, "detailedroute__antenna__violating__nets")
    if antenna < 0 or antenna != int(antenna):
        raise FlowError(f"antenna net count {antenna} is not a count")
    return reported + int(antenna)


def read_text(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(encoding="utf-8", errors="replace")


def read_json(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path}: not a metrics dictionary")
    return metrics


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

def check_tools():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError(f"missing tool: {', '.join(missing)}")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    makefile = Path(os.environ["FLOW_HOME"]) / "Makefile"
    if not makefile.is_file():
        raise FlowError(f"missing {makefile}")
    return makefile


def run_flow(makefile, work):
    # Stale results would let make skip steps, so the flow's folders start
    # empty on every run.
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # Yosys's ABC can hang where TERM is unset and TMPDIR is long, so TMPDIR
    # is pointed at /tmp.
    environment = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-f", str(makefile), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", "finish"]
    log = work / "flow.log"
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=work, env=environment, stdout=output,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-LOG_TAIL:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise FlowError(f"flow stopped with exit code {result.returncode}, log {log}")

    results = work / "results" / STAGE
    for name in ("6_final.odb", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"flow ended without {results / name}")


def figures(work):
    reports = work / "reports" / STAGE
    logs = work / "logs" / STAGE
    slacks = read_corner_slacks(read_text(reports / "6_corner_slack.rpt"))
    final = read_json(logs / "6_report.json")
    route = read_json(logs / "5_2_route.json")

    setup = agree_with_metric(worst_slack(slacks, "setup"), final, "finish__timing__setup__ws")
    hold = agree_with_metric(worst_slack(slacks, "hold"), final, "finish__timing__hold__ws")
    violations = route_violations(read_text(reports / "5_route_drc.rpt"), route)
    return setup, hold, violations


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Takes the encoder from RTL to a routed design in the stock "
                    "OpenROAD flow and prints its worst slack and violations.")
    parser.add_argument("--out", type=Path,
                        help="run folder (default $SIGNOFF_DIR, else build/flow)")
    args = parser.parse_args(argv)

    if args.out is not None:
        folder = args.out
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = ROOT / "build" / "flow"
    work = folder.resolve() / "orfs"

    try:
        run_flow(check_tools(), work)
        setup, hold, violations = figures(work)
    except (FlowError, OSError) as error:
        sys.stderr.write(f"flow: {error}\n")
        return 1

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
