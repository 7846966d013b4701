# ------------------------------------------------------------------------------
# test_deck.py: the code that benches hold in place of the controller
# ------------------------------------------------------------------------------
import re

import pytest

from epiq import deck
from epiq.ngspice import SimulationError


@pytest.mark.parametrize("gm1, gm0, s", [(0, 0, 8), (0, 1, 12), (1, 0, 16), (1, 1, 20)])
def test_start_code_is_twice_n(gm1, gm0, s):
    assert deck.start_code(gm1, gm0) == s == 2 * (4 + 4 * gm1 + 2 * gm0)


@pytest.mark.parametrize("k", range(7, 21))
def test_code_sources_are_a_thermometer_of_k(k):
    lines = deck.code_sources(k, "1.8").splitlines()
    high = [int(re.match(r"VKT(\d+)", line)[1]) for line in lines if line.startswith("VKT") and line.split()[-1] == "1.8"]
    assert high == list(range(k - 7))
    assert "VDET     det      0   0" in lines


@pytest.mark.parametrize("k", [6, 21])
def test_code_outside_the_dac_is_refused(k):
    with pytest.raises(SimulationError):
        deck.code_sources(k, "1.8")


def test_fixed_top_ties_the_code_to_s_and_det_low():
    text = deck.fixed_top(1, 0)
    bias = re.search(r"(?m)^XBIAS  VDD VSS EN CLK (.*)$", text)[1].split()
    assert bias[0] == "VSS"
    assert bias[1:] == ["VDD"] * 9 + ["VSS"] * 4
    assert "XCTRL" not in text and re.search(r"XDET\s+VDD VSS VSS XIN", text)


def test_dut_follows_the_top_level_pin_order():
    pins = (deck.ROOT / "cells" / "epiq.spice").read_text()
    order = re.search(r"(?m)^\.subckt epiq (.*)$", pins)[1].split()
    assert order == ["VDD", "VSS", "EN", "GM1", "GM0", "AREG", "XIN", "XOUT", "CLK", "RDY"]
    assert deck.dut().split()[1:-1] == ["vdd", "0", "en", "gm1", "gm0", "areg", "xin", "xout", "clk", "rdy"]
