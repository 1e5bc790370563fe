# ============================================================================
# tests/test_shares.py    device group shares of the LSB spread
# ============================================================================

import math
import re
from pathlib import Path

import pytest

from tdc.shares import (ROLES, Role, SharesError, Step, cases_of, largest, main, read_figures, seed_figures,
                        sensitivities, shares, sigma_resistor, sigma_vt, spread, total)

CELLS = Path(__file__).resolve().parents[1] / "cells"


def case_lines(name, low, high, step_mv=0.0, current_na=0.0, half_mv=850.0, resistor_ua=10.0):
    return [f"{name}_units = 1", f"{name}_step_mv = {step_mv}", f"{name}_current_na = {current_na}",
            f"{name}_100_ps = {low}", f"{name}_100_half_mv = {half_mv}", f"{name}_100_resistor_ua = {resistor_ua}",
            f"{name}_200_ps = {high}", f"{name}_200_half_mv = {half_mv}", f"{name}_200_resistor_ua = {resistor_ua}"]


def figures(*cases):
    lines = case_lines("nominal", 100.0, 200.0)
    for case in cases:
        lines += case_lines(*case[:3], **case[3] if len(case) > 3 else {})
    result = {}
    for line in lines:
        name, value = line.split(" = ")
        result[name] = float(value)
    return result


ONE = Step("one", "pfet_01v8", 0.84, 0.15, 1)
FOUR = Step("four", "pfet_01v8", 0.84, 0.15, 4)


# ----------------------------------------------------------------------------
# Kit mismatch
# ----------------------------------------------------------------------------

def test_kit_sigmas():
    assert sigma_vt("pfet_01v8", 0.84, 0.15) == pytest.approx(5.856e-3 / math.sqrt(0.126))
    assert sigma_vt("pfet_01v8_lvt", 4, 4) == pytest.approx(1.089e-2 / 4)
    # the geometry factor of nfet_01v8 scales its draw
    assert sigma_vt("nfet_01v8", 0.42, 0.15) == pytest.approx(55.45e-3, rel=1e-3)
    assert sigma_vt("nfet_01v8", 1, 8) == pytest.approx(1.444e-3, rel=1e-3)
    assert sigma_resistor(0.35, 500) == pytest.approx(2.06e-2 / math.sqrt(175))


@pytest.mark.parametrize("device, width, length", [("nokit", 1, 1), ("res_high_po", 1, 1),
                                                   ("nfet_01v8", 0, 1), ("pfet_01v8", 1, -1)])
def test_bad_device_fails(device, width, length):
    with pytest.raises(SharesError):
        sigma_vt(device, width, length)


# ----------------------------------------------------------------------------
# Device groups against the cells
# ----------------------------------------------------------------------------
# case: cell, instance names, copies of the cell
GROUPS = {
    "replica_n":      ("tdc_linebias", r"XMNR\d\d", 1),
    "replica_p":      ("tdc_linebias", r"XMPR\d\d", 1),
    "replica_n_feed": ("tdc_linebias", r"XMPF\d\d", 1),
    "replica_p_feed": ("tdc_linebias", r"XMNF\d\d", 1),
    "amp_n_input_a":  ("tdc_linebias", r"XMPIa", 1),
    "amp_n_input_b":  ("tdc_linebias", r"XMPIb", 1),
    "amp_n_load_a":   ("tdc_linebias", r"XMNLa", 1),
    "amp_n_load_b":   ("tdc_linebias", r"XMNLb", 1),
    "amp_n_tail":     ("tdc_linebias", r"XMPT\d+", 1),
    "amp_p_input_a":  ("tdc_linebias", r"XMNIa", 1),
    "amp_p_input_b":  ("tdc_linebias", r"XMNIb", 1),
    "amp_p_load_a":   ("tdc_linebias", r"XMPLa", 1),
    "amp_p_load_b":   ("tdc_linebias", r"XMPLb", 1),
    "amp_p_tail":     ("tdc_linebias", r"XMNT\d+", 1),
    "divider":        ("tdc_linebias", r"XRH\d", 1),
    "mirror_vbn":     ("tdc_mirror", r"XMN1_(0[1-9]|1[0-6])", 1),
    "mirror_share":   ("tdc_mirror", r"XMN1_(1[7-9]|2[0-6])", 1),
    "mirror_copy":    ("tdc_mirror", r"XMN2_\d\d", 1),
    "mirror_vbp":     ("tdc_mirror", r"XMP1_\d\d", 1),
    "ref_mn1":        ("tdc_reference_core", r"XMN1[a-m]", 1),
    "ref_mn1_share":  ("tdc_reference_core", r"XMN1[n-p]", 1),
    "ref_mn2":        ("tdc_reference_core", r"XMN2", 1),
    "ref_mp1":        ("tdc_reference_core", r"XMP1[ab]", 1),
    "ref_mp2":        ("tdc_reference_core", r"XMP2[ab]", 1),
    "ref_mp3":        ("tdc_reference_core", r"XMP3[ab]", 1),
    "ref_r1":         ("tdc_reference_core", r"XR1", 1),
    "ref_r2":         ("tdc_reference_core", r"XR2", 1),
    "line_starve_n":  ("tdc_delay", r"XMN1S\d", 14),
    "line_starve_p":  ("tdc_delay", r"XMP2S\d", 14),
    "line_switch_n":  ("tdc_delay", r"XMN1", 14),
    "line_switch_p":  ("tdc_delay", r"XMP2", 14),
    "line_reset_p":   ("tdc_delay", r"XMP1", 14),
    "line_reset_n":   ("tdc_delay", r"XMN2", 14),
}
DEVICE = re.compile(r"^(X\S+)\s.*?sky130_fd_pr__(\w+?)(_0p35)?\s+(.*)$")


def cell_devices(cell):
    devices = {}
    for line in (CELLS / f"{cell}.sp").read_text().splitlines():
        match = DEVICE.match(line)
        if not match:
            continue
        values = dict(re.findall(r"(\w+)=(\S+)", match.group(4)))
        width = 0.35 if match.group(3) else float(values["w"])
        devices[match.group(1)] = (match.group(2), width, float(values["l"]))
    return devices


def test_every_step_has_a_group():
    assert {step.case for role in ROLES for step in role.steps} == set(GROUPS)


@pytest.mark.parametrize("step", [step for role in ROLES for step in role.steps], ids=lambda step: step.case)
def test_roles_follow_the_cells(step):
    cell, pattern, copies = GROUPS[step.case]
    found = [value for name, value in cell_devices(cell).items() if re.fullmatch(pattern, name)]
    assert len(found) * copies == step.units
    assert set(found) == {(step.device, step.width, step.length)}


# ----------------------------------------------------------------------------
# Sensitivities and shares
# ----------------------------------------------------------------------------

def test_known_threshold_share():
    changes, nominal = sensitivities([("run", figures(("one", 101.0, 204.0, {"step_mv": 5})))])
    assert nominal == {"100": 100.0, "200": 200.0}
    assert changes["one"]["100"] == pytest.approx(200.0)
    assert changes["one"]["200"] == pytest.approx(800.0)
    assert changes["one"]["ratio"] == pytest.approx((204.0 / 101.0 - 2.0) / 0.005)

    item, = shares(changes, roles=(Role("one", "block", (ONE,)),))
    sigma = 5.856e-3 / math.sqrt(0.126)
    assert item.share["100"] == pytest.approx(200.0 * sigma)
    assert item.share["200"] == pytest.approx(800.0 * sigma)
    assert item.share["ratio"] == pytest.approx(abs(changes["one"]["ratio"]) * sigma)


def test_units_share_one_step():
    changes, _ = sensitivities([("run", figures(("four", 101.0, 204.0, {"step_mv": 5})))])
    item, = shares(changes, roles=(Role("four", "block", (FOUR,)),))
    assert item.share["100"] == pytest.approx(200.0 * 5.856e-3 / math.sqrt(0.126) / 2)


def test_steps_of_a_role_add_in_power():
    run = figures(("one", 101.0, 204.0, {"step_mv": 5}), ("four", 99.0, 197.0, {"step_mv": 5}))
    changes, _ = sensitivities([("run", run)])
    item, = shares(changes, roles=(Role("both", "block", (ONE, FOUR)),))
    sigma = 5.856e-3 / math.sqrt(0.126)
    assert item.share["100"] == pytest.approx(math.hypot(200.0 * sigma, 200.0 * sigma / 2))


def test_minus_step_gives_central_difference():
    run = figures(("up", 102.0, 206.0, {"step_mv": 5}), ("down", 99.0, 197.0, {"step_mv": -5}))
    changes, _ = sensitivities([("run", run)])
    step = Step("up", "pfet_01v8", 0.84, 0.15, 1, minus="down")
    item, = shares(changes, roles=(Role("replica", "block", (step,)),))
    assert item.linearity["100"] == pytest.approx((400.0, 200.0))
    assert item.share["100"] == pytest.approx(300.0 * 5.856e-3 / math.sqrt(0.126))


def test_divider_scaled_by_its_node():
    changes, _ = sensitivities([("run", figures(("divider", 100.5, 201.0, {"current_na": 20, "half_mv": 855.0})))])
    assert changes["divider"]["100"] == pytest.approx(100.0)
    step = Step("divider", "res_high_po", 0.35, 500, 2, kind="half")
    item, = shares(changes, 850.0, roles=(Role("divider", "line bias", (step,)),))
    sigma_half = 0.85 / 2 * 2.06e-2 / math.sqrt(175) * math.sqrt(2)
    assert item.share["100"] == pytest.approx(100.0 * sigma_half)


def test_resistor_scaled_by_its_current():
    changes, _ = sensitivities([("run", figures(("r", 100.2, 200.0, {"current_na": 50})))])
    assert changes["r"]["100"] == pytest.approx(40.0)
    step = Step("r", "res_high_po", 0.35, 64, 1, kind="resistor")
    item, = shares(changes, roles=(Role("r", "reference", (step,)),))
    assert item.share["100"] == pytest.approx(40.0 * 2.06e-2 / math.sqrt(0.35 * 64))


def test_runs_merge_against_their_own_nominal():
    first = figures(("one", 101.0, 204.0, {"step_mv": 5}))
    second = figures(("four", 99.0, 197.0, {"step_mv": 5}))
    changes, _ = sensitivities([("first", first), ("second", second)])
    assert set(changes) == {"one", "four"}


def test_largest_either_order():
    changes, _ = sensitivities([("run", figures(("one", 101.0, 204.0, {"step_mv": 5}),
                                                ("four", 103.0, 201.0, {"step_mv": 5})))])
    roles = (Role("one", "b", (ONE,)), Role("four", "b", (FOUR,)))
    for order in (roles, roles[::-1]):
        share_list = shares(changes, roles=order)
        assert largest(share_list, "100").role.name == "four"
        assert largest(share_list, "200").role.name == "one"
    assert total(share_list, "100") == pytest.approx(math.hypot(*(s.share["100"] for s in share_list)))


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_missing_figure_fails():
    run = figures(("one", 101.0, 204.0, {"step_mv": 5}))
    del run["one_200_ps"]
    with pytest.raises(SharesError):
        sensitivities([("run", run)])


def test_missing_nominal_fails():
    run = figures(("one", 101.0, 204.0, {"step_mv": 5}))
    run = {key: value for key, value in run.items() if not key.startswith("nominal")}
    with pytest.raises(SharesError):
        cases_of(run)


def test_case_without_step_fails():
    with pytest.raises(SharesError):
        sensitivities([("run", figures(("one", 101.0, 204.0)))])


def test_case_in_two_runs_fails():
    run = figures(("one", 101.0, 204.0, {"step_mv": 5}))
    with pytest.raises(SharesError):
        sensitivities([("first", run), ("second", run)])


def test_unequal_nominals_fail():
    first = figures(("one", 101.0, 204.0, {"step_mv": 5}))
    second = figures(("four", 99.0, 197.0, {"step_mv": 5}))
    second["nominal_100_ps"] = 101.0
    with pytest.raises(SharesError):
        sensitivities([("first", first), ("second", second)])


def test_role_without_its_case_fails():
    changes, _ = sensitivities([("run", figures(("one", 101.0, 204.0, {"step_mv": 5})))])
    with pytest.raises(SharesError):
        shares(changes, roles=(Role("four", "b", (FOUR,)),))


def test_garbled_log_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("nominal_100_ps = 1.0.0\n")
    with pytest.raises(SharesError):
        read_figures(log)
    log.write_text("nominal_100_ps = nan\n")
    with pytest.raises(SharesError):
        read_figures(log)
    with pytest.raises(SharesError):
        read_figures(tmp_path / "absent.log")


def test_command_fails_without_runs(tmp_path, capsys):
    assert main([str(tmp_path)]) == 1
    assert "ERROR" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Measured spread
# ----------------------------------------------------------------------------

def test_seeds_in_sample_order(tmp_path):
    for sample, low, high in ((10010, 110.0, 230.0), (10002, 90.0, 170.0), (10001, 100.0, 200.0)):
        folder = tmp_path / "spec" / "line" / f"ss_000C_1v70_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"ngspice chatter\ndelay_100_ps = {low}\ndelay_200_ps = {high}\n")
    assert seed_figures(tmp_path) == [(10001, 100.0, 200.0), (10002, 90.0, 170.0), (10010, 110.0, 230.0)]


def test_seed_without_figure_fails(tmp_path):
    folder = tmp_path / "spec" / "line" / "ss_000C_1v70_sample_10001"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("delay_100_ps = 100\n")
    with pytest.raises(SharesError):
        seed_figures(tmp_path)


def test_known_spread():
    mean, sigma, relative = spread([90.0, 100.0, 110.0])
    assert (mean, sigma) == pytest.approx((100.0, 10.0))
    assert relative == pytest.approx(0.1)
    with pytest.raises(SharesError):
        spread([100.0])
