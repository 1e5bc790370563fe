# ============================================================================
# tdc/ngspice.py    the project's plain decks run from a command bench
# ============================================================================
# A command bench of signoff gets the corner's models and the cells' netlists
# as two files ($SIGNOFF_HEADER, $SIGNOFF_NETLIST). This module puts them in
# front of a plain deck of benches/, runs ngspice on it in the run folder and
# fails on any sign that the simulation did not run through.

import re
import subprocess
from pathlib import Path


class SpiceError(RuntimeError):
    pass


# Lines of an ngspice log that mean a simulation did not run as written. The
# warnings of gmin and source stepping are not among them: they end in a
# converged operating point or in one of these.
FAILURES = [
    re.compile(r"(?im)^\s*error\b.*$"),
    re.compile(r"(?im)^.*\b(aborted|timestep too small|no such vector|cannot open|unable to open)\b.*$"),
    re.compile(r"(?im)^\s*\S+\s*=\s*failed\b.*$"),
    re.compile(r"(?im)^.*\bmeas(ure)?\b.*\bfailed\b.*$"),
]
TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+)")


def compose(deck, root, header, netlist, params=None):
    """The text that ngspice reads: the deck's title line, the models, the
    cells' netlists, a .csparam line for each of params (a name and a
    number, for the deck's control section), then the rest of the deck with
    $ROOT made the project's root. ngspice keeps a subcircuit's first
    definition, so the netlists (extracted where drawn) stand in for the
    deck's own schematic includes."""
    lines = Path(deck).read_text().replace("$ROOT", str(root)).split("\n")
    if not lines[0].strip() or lines[0].lstrip().startswith("."):
        raise SpiceError(f"{deck}: the first line must be the deck's title")
    settings = []
    for name, value in (params or {}).items():
        if not name.isidentifier() or isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SpiceError(f"{deck}: parameter {name!r} = {value!r} is not a name and a number")
        settings.append(f".csparam {name} = {value}")
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', *settings, *lines[1:]])


def check(log, temperature=None):
    """Raise SpiceError unless the log shows an analysis that ran through
    without an error, at the given temperature (degrees C) where one is
    given."""
    for pattern in FAILURES:
        found = pattern.search(log)
        if found:
            raise SpiceError(f"ngspice: {found.group(0).strip()}")
    temperatures = {float(value) for value in TEMPERATURE.findall(log)}
    if not temperatures:
        raise SpiceError("ngspice ran no analysis")
    if temperature is not None and any(abs(value - temperature) > 0.01 for value in temperatures):
        raise SpiceError(f"ngspice ran at {sorted(temperatures)} C, not {temperature:g} C")


def start(deck, folder, root, header, netlist, outputs=(), params=None):
    """Start one deck of benches/ in folder as <deck name>.sp, its log in
    <deck name>.log, after removing any old copy of its outputs. Returns
    what finish() needs."""
    folder = Path(folder)
    name = Path(deck).stem
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    (folder / f"{name}.sp").write_text(compose(deck, root, header, netlist, params))
    log = open(folder / f"{name}.log", "w")
    try:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    except OSError:
        log.close()
        raise
    return folder, name, outputs, log, process


def finish(started, temperature=None):
    """Wait for a deck that start() began. Fails on a non-zero exit, a
    failure in the log, or an output file that the run did not write."""
    folder, name, outputs, log, process = started
    code = process.wait()
    log.close()
    text = (folder / f"{name}.log").read_text(errors="replace")
    if code != 0:
        raise SpiceError(f"{name}: ngspice exited with {code}")
    try:
        check(text, temperature)
    except SpiceError as error:
        raise SpiceError(f"{name}: {error}") from None
    missing = [output for output in outputs if not (folder / output).is_file()]
    if missing:
        raise SpiceError(f"{name}: wrote no {', '.join(missing)}")
    return text


def run(deck, folder, root, header, netlist, temperature=None, outputs=(), params=None):
    """Run one deck of benches/ in folder and return its log (start, then
    finish)."""
    return finish(start(deck, folder, root, header, netlist, outputs, params), temperature)


def run_together(runs, root, header, netlist, temperature=None):
    """Run several decks at once, each a (deck, folder, outputs, params) of
    its own name or folder, and return their logs in order. Every run is
    waited for before the first failure is raised, so none is left
    running."""
    started, logs, failures = [], [], []
    for deck, folder, outputs, params in runs:
        try:
            started.append(start(deck, folder, root, header, netlist, outputs, params))
        except Exception as error:  # noqa: BLE001 -- raised once the started runs end
            failures.append(error)
            break
    for one in started:
        try:
            logs.append(finish(one, temperature))
        except SpiceError as error:
            failures.append(error)
    if failures:
        raise failures[0]
    return logs
