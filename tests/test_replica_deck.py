# ============================================================================
# tests/test_replica_deck.py    the offset replica's deck and its runs
# ============================================================================
# The replica loads each pre-element with the input pair of an unclocked
# flip-flop in place of the whole cell; these tests hold that stand-in to
# the flip-flop's netlist.

import re
from pathlib import Path

import pytest

from benches import linearity as linearity_bench

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "linearity_replica.sp"
SAFF = ROOT / "cells" / "tdc_saff.sp"


def devices(text, subckt):
    """{name: (drain, gate, source, body, model, {param: value})} of one
    subcircuit's transistors."""
    body = re.search(rf"^\.subckt {subckt} .*?^\.ends", text, re.M | re.S | re.I)
    assert body, f"no subcircuit {subckt}"
    found = {}
    for line in body.group(0).splitlines():
        line = line.split("$")[0].strip()
        if not line.upper().startswith("XM"):
            continue
        fields = line.split()
        params = dict(field.split("=") for field in fields[6:])
        found[fields[0].upper()] = (*[net.upper() for net in fields[1:5]], fields[5], params)
    return found


def test_stand_in_has_the_input_pair_of_the_flip_flop():
    saff = devices(SAFF.read_text(), "tdc_saff")
    stand_in = devices(DECK.read_text(), "tdc_saff_input")
    assert sorted(stand_in) == ["XMIN", "XMIP"]
    for name, gate in (("XMIP", "INP"), ("XMIN", "INN")):
        assert saff[name][1] == gate and stand_in[name][1] == gate
        # same kind of device and the same sizes and junctions
        assert stand_in[name][3:] == saff[name][3:]
        # drain and source at VSS, where the unclocked flip-flop holds them
        assert stand_in[name][0] == stand_in[name][2] == "VSS"


def test_unclocked_flip_flop_holds_the_input_pair_at_vss():
    saff = devices(SAFF.read_text(), "tdc_saff")
    # CLK low makes CLKB high through the clock inverter
    assert saff["XMCP"][:4] == ("CLKB", "CLK", "VDD", "VDD") and "pfet" in saff["XMCP"][4]
    assert saff["XMCN"][:3] == ("CLKB", "CLK", "VSS") and "nfet" in saff["XMCN"][4]
    # CLKB high turns the tail off and the three resets on
    assert saff["XMT1"][:3] == ("TAIL1", "CLKB", "VDD") and "pfet" in saff["XMT1"][4]
    for name, node in (("XMRP", "DP"), ("XMRN", "DN"), ("XMRT", "TAIL1")):
        assert saff[name][:3] == (node, "CLKB", "VSS") and "nfet" in saff[name][4]
    # and those are the input pair's drains and source
    assert saff["XMIP"][0::2][:2] == ("DP", "TAIL1")
    assert saff["XMIN"][0::2][:2] == ("DN", "TAIL1")


def test_pre_elements_two_to_fifteen_carry_the_stand_in():
    text = DECK.read_text()
    loads = re.findall(r"^XRD(\d+)\s+vdd vss (\S+) (\S+) (\S+)$", text, re.M)
    assert [int(k) for k, *_ in loads] == list(range(2, 16))
    for k, tap, mid, cell in loads:
        assert (tap, mid, cell) == (f"rptap{k}", f"rpmid{k}", "tdc_saff_input")
    assert not re.search(r"^XRD\d+ .* tdc_saff$", text, re.M)


# ----------------------------------------------------------------------------
# Runs of the deck
# ----------------------------------------------------------------------------

def test_replica_run_of_both_ranges():
    deck, folder, outputs, params = linearity_bench.replica_run(ROOT, Path("/run"))
    assert deck == DECK and folder == Path("/run")
    assert outputs == ["replica_low.dat", "replica_high.dat"]
    assert params == {"first_level": 0, "last_level": 1}


@pytest.mark.parametrize("name, level", [("low", 0), ("high", 1)])
def test_replica_run_of_one_range(name, level):
    _, _, outputs, params = linearity_bench.replica_run(ROOT, Path("/run"), (name,))
    assert outputs == [f"replica_{name}.dat"]
    assert params == {"first_level": level, "last_level": level}


@pytest.mark.parametrize("names", [(), ("high", "low"), ("nokit",), ("low", "low")])
def test_replica_run_refuses_other_ranges(names):
    with pytest.raises(ValueError):
        linearity_bench.replica_run(ROOT, Path("/run"), names)


def test_deck_runs_the_levels_it_is_given():
    text = DECK.read_text()
    assert "let level = first_level" in text and "while level le last_level" in text
