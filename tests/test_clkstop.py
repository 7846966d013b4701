# ------------------------------------------------------------------------------
# test_clkstop.py: last-edge and power-down figures on known records
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from epiq import clkstop
from epiq.measure import MeasureError

VDD = 1.8
STOP, EN_FALL = 100e-6, 110e-6


def record(clk_fall, fall_time, idd_running=600e-9, idd_off=1e-9, off_after=1e-6):
    """CLK high from 20 us, falling at clk_fall over fall_time (0 to 100 %); the supply
    current drops to idd_off off_after the fall; the stop latch and EN as the deck makes them."""
    edges = [20e-6, 20.002e-6, clk_fall - fall_time / 2, clk_fall + fall_time / 2]
    t = np.union1d(np.linspace(0, 2e-3, 4001), edges + [STOP, EN_FALL, clk_fall + off_after])
    clk = VDD * np.interp(t, edges, [0, 1, 1, 0])
    return {"scale": t, "clk": clk, "rdy": clk.copy(), "lat": np.clip((t - STOP) / 1e-6 + 0.5, 0, 1),
            "en": VDD * (t < EN_FALL), "idd": -np.where(t < clk_fall + off_after, idd_running, idd_off)}


def test_a_normal_edge_after_the_time_out():
    values = clkstop.case_figures(record(600e-6, 2.5e-9), VDD)
    assert values["fall_ns"] == pytest.approx(0.8 * 2.5, rel=0.01)
    assert values["clk_fall_after_en_us"] == pytest.approx(490, abs=0.01)
    assert values["pd_us"] == pytest.approx(495, abs=5.01)
    assert values["rises_after_stop"] == 0
    assert values["clk_high_at_en"] == 1


def test_the_review_slow_edge_is_read():
    assert clkstop.case_figures(record(600e-6, 300e-9), VDD)["fall_ns"] == pytest.approx(240, rel=0.01)


def test_an_ip_that_never_powers_down_is_no_figure():
    with pytest.raises(MeasureError):
        clkstop.case_figures(record(600e-6, 2.5e-9, idd_off=300e-9), VDD)
