# ============================================================================
# tdc/shares.py    device group shares of the die-to-die LSB spread
# ============================================================================

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

RANGES = ("100", "200")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
SHARES = re.compile(r"^\w+_(units|step_mv|current_na|(100|200)_(ps|half_mv|resistor_ua))$")
SEEDS = re.compile(r"^delay_(100|200)_ps$")


class SharesError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Kit mismatch
# ----------------------------------------------------------------------------
# The kit's continuous models (libs.tech/combined) vary only delvto of these
# devices, by a coefficient over sqrt(W L). In nfet_01v8 the draw sits inside
# the geometry factor that also scales the corner shift, so a small unit
# varies about four times more than the coefficient alone gives.
COEFFICIENT = {
    "nfet_01v8":     3.356e-3,
    "nfet_01v8_lvt": 5.456e-3,
    "pfet_01v8":     5.856e-3,
    "pfet_01v8_lvt": 1.089e-2,
    "res_high_po":   2.060e-2,
}


def sigma_vt(device, width, length):
    """Kit sigma of one unit's threshold (V), width and length in um."""
    if device not in COEFFICIENT or device == "res_high_po":
        raise SharesError(f"no threshold mismatch for '{device}'")
    if width <= 0 or length <= 0:
        raise SharesError(f"{device} W={width} L={length} is not a device")
    sigma = COEFFICIENT[device] / math.sqrt(width * length)
    if device == "nfet_01v8":
        sigma *= ((0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965)
                  * (0.001 * 56 / (width * length) + 0.999))
    return sigma


def sigma_resistor(width, length):
    """Kit sigma of a res_high_po body, relative to its value."""
    if width <= 0 or length <= 0:
        raise SharesError(f"res_high_po W={width} L={length} is not a resistor")
    return COEFFICIENT["res_high_po"] / math.sqrt(width * length)


# ----------------------------------------------------------------------------
# Device groups
# ----------------------------------------------------------------------------
# kind "vt": units in parallel that take one threshold step together, each
# drawing its own; "half": the half-supply divider, stepped at its node;
# "resistor": one resistor, stepped by a parallel current.

@dataclass(frozen=True)
class Step:
    case: str
    device: str
    width: float
    length: float
    units: int
    kind: str = "vt"
    minus: str = ""

    def sigma(self):
        if self.kind == "vt":
            return sigma_vt(self.device, self.width, self.length)
        return sigma_resistor(self.width, self.length)


@dataclass(frozen=True)
class Role:
    name: str
    block: str
    steps: tuple


N, NL, P, PL, R = "nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt", "res_high_po"

# Each replica array (three stacks of three units) is stepped as a whole and
# taken as n = 9. The units of a stack do not weigh quite alike. In an
# operating point at ss_000C_1v70 on RANGE low, 5 mV on the drain-side NMOS
# unit moved VBNL by 0.77 mV and on the source-side unit by 0.44 mV. Over
# both replicas and ranges the arrays act as 8.3 to 8.8 equal units, so
# their shares are 1 to 4 % above those given.

ROLES = (
    Role("NMOS replica array", "line bias", (Step("replica_n", N, 0.42, 0.15, 9, minus="replica_n_minus"),)),
    Role("PMOS replica array", "line bias", (Step("replica_p", P, 0.84, 0.15, 9, minus="replica_p_minus"),)),
    Role("NMOS replica feed", "line bias", (Step("replica_n_feed", PL, 4, 4, 20),)),
    Role("PMOS replica feed", "line bias", (Step("replica_p_feed", N, 1, 8, 36),)),
    Role("VBNL amplifier input pair", "line bias", (Step("amp_n_input_a", PL, 4, 0.35, 1),
                                                    Step("amp_n_input_b", PL, 4, 0.35, 1))),
    Role("VBNL amplifier load", "line bias", (Step("amp_n_load_a", N, 1, 1, 1),
                                              Step("amp_n_load_b", N, 1, 1, 1))),
    Role("VBNL amplifier tail", "line bias", (Step("amp_n_tail", PL, 4, 4, 5),)),
    Role("VBPL amplifier input pair", "line bias", (Step("amp_p_input_a", NL, 4, 0.5, 1),
                                                    Step("amp_p_input_b", NL, 4, 0.5, 1))),
    Role("VBPL amplifier load", "line bias", (Step("amp_p_load_a", P, 2, 2, 1),
                                              Step("amp_p_load_b", P, 2, 2, 1))),
    Role("VBPL amplifier tail", "line bias", (Step("amp_p_tail", N, 1, 8, 10),)),
    Role("Half-supply divider", "line bias", (Step("divider", R, 0.35, 500, 2, kind="half"),)),
    Role("VBN diode, fixed units", "mirror", (Step("mirror_vbn", N, 1, 8, 16),)),
    Role("VBN diode, switched share", "mirror", (Step("mirror_share", N, 1, 8, 10),)),
    Role("NMOS copy", "mirror", (Step("mirror_copy", N, 1, 8, 16),)),
    Role("VBP diode", "mirror", (Step("mirror_vbp", PL, 4, 4, 8),)),
    Role("MN1, fixed units", "reference", (Step("ref_mn1", N, 1, 0.5, 13),)),
    Role("MN1, switched units", "reference", (Step("ref_mn1_share", N, 1, 0.5, 3),)),
    Role("MN2", "reference", (Step("ref_mn2", N, 40, 1, 1),)),
    Role("PMOS mirror", "reference", (Step("ref_mp1", PL, 16, 2, 2),
                                      Step("ref_mp2", PL, 16, 2, 2),
                                      Step("ref_mp3", PL, 16, 2, 2))),
    Role("R (XR1, XR2)", "reference", (Step("ref_r1", R, 0.35, 64, 1, kind="resistor"),
                                       Step("ref_r2", R, 0.35, 64, 1, kind="resistor"))),
    Role("NMOS starving units", "line", (Step("line_starve_n", N, 0.42, 0.15, 126),)),
    Role("PMOS starving units", "line", (Step("line_starve_p", P, 0.84, 0.15, 126),)),
    Role("NMOS switches", "line", (Step("line_switch_n", N, 1.7, 0.15, 14),)),
    Role("PMOS switches", "line", (Step("line_switch_p", P, 3.4, 0.15, 14),)),
    Role("Reset devices", "line", (Step("line_reset_p", P, 0.42, 0.15, 14),
                                   Step("line_reset_n", N, 0.42, 0.15, 14))),
)

WIDE = (("NMOS replica array", "replica_n_wide", "replica_n_wide_minus"),
        ("PMOS replica array", "replica_p_wide", "replica_p_wide_minus"))


# ----------------------------------------------------------------------------
# Bench output
# ----------------------------------------------------------------------------

def number(text, name, origin):
    try:
        value = float(text)
    except ValueError:
        raise SharesError(f"{origin}: {name} = {text!r} is not a number") from None
    if not math.isfinite(value):
        raise SharesError(f"{origin}: {name} = {text} is not finite")
    return value


def read_figures(path, names=SHARES):
    """The 'name = number' lines of one run log whose names match, as
    {name: value}. ngspice's own measures repeat in every case, so they are
    left out. A name printed twice with different values is an error."""
    path = Path(path)
    if not path.is_file():
        raise SharesError(f"no run log {path}")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if not match or not names.match(match.group(1)):
            continue
        name, value = match.group(1), number(match.group(2), match.group(1), path)
        if name in figures and figures[name] != value:
            raise SharesError(f"{path}: {name} printed as {figures[name]} and {value}")
        figures[name] = value
    return figures


@dataclass(frozen=True)
class Case:
    lsb: dict          # range -> ps
    step_mv: float
    current_na: float
    half_mv: dict      # range -> mV
    resistor_ua: dict  # range -> uA


def cases_of(figures, origin="run"):
    """{case: Case} from one run's figures, with the run's own nominal."""
    names = {key[:-len("_units")] for key in figures if key.endswith("_units")}
    if "nominal" not in names:
        raise SharesError(f"{origin}: no nominal case")
    cases = {}
    for name in names:
        try:
            cases[name] = Case(
                lsb={r: figures[f"{name}_{r}_ps"] for r in RANGES},
                step_mv=figures[f"{name}_step_mv"],
                current_na=figures[f"{name}_current_na"],
                half_mv={r: figures[f"{name}_{r}_half_mv"] for r in RANGES},
                resistor_ua={r: figures[f"{name}_{r}_resistor_ua"] for r in RANGES})
        except KeyError as missing:
            raise SharesError(f"{origin}: case {name} lacks {missing}") from None
        for r in RANGES:
            if cases[name].lsb[r] <= 0:
                raise SharesError(f"{origin}: case {name} has LSB {cases[name].lsb[r]} ps")
    return cases


def sensitivities(runs):
    """Merge runs into {case: {'100', '200', 'ratio': change per unit step}}
    and the nominal {range: LSB ps}. Each case is taken against the nominal
    of its own run. 'Unit step' is 1 V of threshold for a threshold case,
    1 V at the half-supply node for the divider, and a relative change of 1
    for a resistor."""
    merged, nominal = {}, None
    for origin, figures in runs:
        cases = cases_of(figures, origin)
        base = cases["nominal"]
        if nominal is None:
            nominal = base.lsb
        elif any(abs(base.lsb[r] - nominal[r]) > 1e-3 * nominal[r] for r in RANGES):
            raise SharesError(f"{origin}: nominal {base.lsb} differs from {nominal}")
        for name, case in cases.items():
            if name == "nominal":
                continue
            if name in merged:
                raise SharesError(f"{origin}: case {name} appears in two runs")
            merged[name] = change_per_step(name, case, base)
    if nominal is None:
        raise SharesError("no runs")
    return merged, nominal


def change_per_step(name, case, base):
    change = {}
    ratio_base = base.lsb["200"] / base.lsb["100"]
    ratio_case = case.lsb["200"] / case.lsb["100"]
    if case.current_na == 0 and case.step_mv == 0:
        raise SharesError(f"case {name} has no step")
    for r in RANGES:
        if case.step_mv != 0:
            size = case.step_mv * 1e-3
        elif name == "divider":
            size = (case.half_mv[r] - base.half_mv[r]) * 1e-3
        else:
            size = case.current_na * 1e-3 / base.resistor_ua[r]
        if size == 0:
            raise SharesError(f"case {name} moved nothing on range {r}")
        change[r] = (case.lsb[r] - base.lsb[r]) / size
        if r == "100":
            change["ratio"] = (ratio_case - ratio_base) / size
    return change


# ----------------------------------------------------------------------------
# Shares
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Share:
    role: Role
    sensitivity: tuple  # per step, {key: change per unit step}
    share: dict         # key -> ps on each range, ratio units for 'ratio'
    linearity: dict     # range -> (plus, minus) per unit step, replicas only


def step_sigma(step, half_mv):
    """Sigma of the step's variable: a unit's threshold divided by the square
    root of the units that share the step, the half-supply node's voltage,
    or a resistor's relative value."""
    if step.kind == "vt":
        return step.sigma() / math.sqrt(step.units)
    if step.kind == "half":
        # half = VDD R2 / (R1 + R2), so each unit moves it by half / 2 times its
        # relative error, and the two add in power
        return half_mv * 1e-3 / 2 * step.sigma() * math.sqrt(step.units)
    return step.sigma()


def shares(changes, nominal_half_mv=None, roles=ROLES):
    """One Share a role. changes is the first result of sensitivities(); a
    replica with a minus case is taken as the central difference of both."""
    result = []
    for role in roles:
        sensitivity, power, linearity = [], {}, {}
        for step in role.steps:
            if step.case not in changes:
                raise SharesError(f"no case {step.case} for {role.name}")
            change = dict(changes[step.case])
            if step.minus:
                if step.minus not in changes:
                    raise SharesError(f"no case {step.minus} for {role.name}")
                other = changes[step.minus]
                for key in change:
                    linearity[key] = (change[key], other[key])
                    change[key] = (change[key] + other[key]) / 2
            if step.kind == "half" and nominal_half_mv is None:
                raise SharesError("the divider needs the nominal half-supply voltage")
            sigma = step_sigma(step, nominal_half_mv)
            sensitivity.append(change)
            for key, value in change.items():
                power[key] = power.get(key, 0.0) + (value * sigma) ** 2
        result.append(Share(role, tuple(sensitivity), {k: math.sqrt(v) for k, v in power.items()},
                            linearity))
    return result


def total(share_list, key):
    return math.sqrt(sum(item.share[key] ** 2 for item in share_list))


def largest(share_list, key):
    """The role with the largest share on one range or the ratio."""
    if not share_list:
        raise SharesError("no shares")
    return max(share_list, key=lambda item: item.share[key])


# ----------------------------------------------------------------------------
# Measured spread
# ----------------------------------------------------------------------------

def seed_figures(folder):
    """[(sample, delay_100, delay_200)] from a line bench run with
    --samples, one per sample folder, in sample order."""
    folder = Path(folder)
    logs = sorted(folder.glob("spec/line/*_sample_*/run.log"),
                  key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    if not logs:
        raise SharesError(f"no sample runs under {folder}")
    seeds = []
    for log in logs:
        figures = read_figures(log, SEEDS)
        sample = int(log.parent.name.rsplit("_", 1)[1])
        try:
            seeds.append((sample, figures["delay_100_ps"], figures["delay_200_ps"]))
        except KeyError as missing:
            raise SharesError(f"{log}: no {missing}") from None
    return seeds


def spread(values):
    """Mean, sample sigma and sigma over mean of a list of two or more."""
    if len(values) < 2:
        raise SharesError("a spread needs two or more values")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
    return mean, sigma, sigma / mean


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def geometry(role):
    parts = []
    for step in role.steps:
        if step.kind == "vt":
            text = f"{step.device} {step.width:g}/{step.length:g}"
        else:
            text = f"res_high_po {step.width:g}/{step.length:g}"
        if text not in parts:
            parts.append(text)
    return ", ".join(parts)


def sigma_text(role):
    values = []
    for step in role.steps:
        text = (f"{step.sigma() * 1e3:.2f} mV" if step.kind == "vt"
                else f"{step.sigma() * 100:.3f} %")
        if text not in values:
            values.append(text)
    return ", ".join(values)


def units_text(role):
    counts = [step.units for step in role.steps]
    return str(counts[0]) if len(counts) == 1 else " + ".join(str(c) for c in counts)


def unit_of(role):
    kind = role.steps[0].kind
    return {"vt": "ps/mV", "half": "ps/mV at the node", "resistor": "ps/%"}[kind]


def report(share_list, nominal, seeds=None, wide=None, out=sys.stdout):
    print(f"nominal LSB_100 {nominal['100']:.3f} ps, LSB_200 {nominal['200']:.3f} ps, "
          f"ratio {nominal['200'] / nominal['100']:.4f}", file=out)
    print("", file=out)
    print("| Block | Role | Devices (W/L um) | Units | Kit sigma | Sensitivity 100 | "
          "Sensitivity 200 | Unit | Share 100 (%) | Share 200 (%) | Share of ratio |", file=out)
    print("|---|---|---|---|---|---|---|---|---|---|---|", file=out)
    for item in share_list:
        scale = 1e-2 if item.role.steps[0].kind == "resistor" else 1e-3
        low, high = (" / ".join(f"{change[r] * scale:+.4g}" for change in item.sensitivity) for r in RANGES)
        print(f"| {item.role.block} | {item.role.name} | {geometry(item.role)} | {units_text(item.role)} | "
              f"{sigma_text(item.role)} | {low} | {high} | {unit_of(item.role)} | "
              f"{100 * item.share['100'] / nominal['100']:.3f} | "
              f"{100 * item.share['200'] / nominal['200']:.3f} | {item.share['ratio']:.4f} |", file=out)
    rss = {key: total(share_list, key) for key in ("100", "200", "ratio")}
    print(f"| | RSS | | | | | | | {100 * rss['100'] / nominal['100']:.3f} | "
          f"{100 * rss['200'] / nominal['200']:.3f} | {rss['ratio']:.4f} |", file=out)
    print("", file=out)
    for key, label in (("100", "RANGE low"), ("200", "RANGE high"), ("ratio", "ratio")):
        print(f"largest share on {label}: {largest(share_list, key).role.name}", file=out)

    linear = [item for item in share_list if item.linearity]
    if linear:
        print("", file=out)
        print("Replica steps of +5 and -5 mV (ps/mV):", file=out)
        for item in linear:
            texts = [f"{r} {item.linearity[r][0] * 1e-3:+.4f} / {item.linearity[r][1] * 1e-3:+.4f}"
                     for r in RANGES]
            print(f"  {item.role.name}: " + ", ".join(texts), file=out)

    if wide:
        print("", file=out)
        print("One sigma of a replica array's mean threshold against the linear sensitivity (ps):", file=out)
        for line in wide:
            print("  " + line, file=out)

    if seeds:
        print("", file=out)
        print("| Sample | delay_100_ps | delay_200_ps | Ratio |", file=out)
        print("|---|---|---|---|", file=out)
        for sample, low, high in seeds:
            print(f"| {sample} | {low:.3f} | {high:.3f} | {high / low:.4f} |", file=out)
        low = spread([s[1] for s in seeds])
        high = spread([s[2] for s in seeds])
        ratio = spread([s[2] / s[1] for s in seeds])
        print("", file=out)
        print(f"{len(seeds)} seeds: LSB_100 mean {low[0]:.3f} ps, sigma {low[1]:.3f} ps "
              f"({100 * low[2]:.2f} %); LSB_200 mean {high[0]:.3f} ps, sigma {high[1]:.3f} ps "
              f"({100 * high[2]:.2f} %); ratio mean {ratio[0]:.4f}, sigma {ratio[1]:.4f}", file=out)
        print(f"RSS of the table against the seeds: {100 * rss['100'] / nominal['100']:.2f} / "
              f"{100 * low[2]:.2f} % (RANGE low), {100 * rss['200'] / nominal['200']:.2f} / "
              f"{100 * high[2]:.2f} % (RANGE high), ratio {rss['ratio']:.4f} / {ratio[1]:.4f}", file=out)
    return rss


def wide_lines(runs, share_list, nominal):
    """Each wide replica case's LSB against the nominal plus the replica
    role's sensitivity (the central difference of its small steps) times
    the same step."""
    figures = {}
    for origin, values in runs:
        for name, case in cases_of(values, origin).items():
            figures.setdefault(name, case)
    slopes = {item.role.name: item.sensitivity[0] for item in share_list}
    lines = []
    for role, plus, minus in WIDE:
        if plus not in figures or minus not in figures or role not in slopes:
            continue
        for name in (plus, minus):
            case = figures[name]
            texts = []
            for r in RANGES:
                linear = nominal[r] + slopes[role][r] * case.step_mv * 1e-3
                texts.append(f"{r} {case.lsb[r]:.2f} (linear {linear:.2f})")
            lines.append(f"{role} {case.step_mv:+g} mV: " + ", ".join(texts))
    return lines


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def shares_logs(folder):
    logs = sorted(Path(folder).glob("spec/shares/*/run.log"))
    if not logs:
        raise SharesError(f"no shares runs under {folder}")
    return logs


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tdc.shares",
                                     description="Device group shares of the LSB spread")
    parser.add_argument("runs", nargs="+", help="signoff sim folders of the shares bench")
    parser.add_argument("--seeds", help="signoff sim folder of the line bench with --samples")
    args = parser.parse_args(argv)
    try:
        runs = [(str(log), read_figures(log)) for folder in args.runs for log in shares_logs(folder)]
        changes, nominal = sensitivities(runs)
        half = cases_of(runs[0][1], runs[0][0])["nominal"].half_mv["100"]
        share_list = shares(changes, half)
        seeds = seed_figures(args.seeds) if args.seeds else None
        report(share_list, nominal, seeds, wide_lines(runs, share_list, nominal))
    except SharesError as error:
        print(f"ERROR: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
