# ------------------------------------------------------------------------------
# test_curves.py: growth and reference curves on known data
# ------------------------------------------------------------------------------
import re

import numpy as np
import pytest

import signals
from epiq import curves, deck, growth, report
from epiq.measure import MeasureError

IREF = 25e-9
TC = 1.5e-3
LINE = 2e-3


# ---- growth ------------------------------------------------------------------

def write_growth(folder, rate, v_xin=0.476, v_xout=0.475, stop=5e-3):
    (folder / "growth_op.txt").write_text(signals.wrdata_text([np.array([v_xin]), np.array([v_xin]), np.array([v_xout])]))
    t = signals.uneven_time(stop)
    xin = signals.sine(t, 3e-3, rate=rate, mean=v_xin)
    (folder / "growth.txt").write_text(signals.wrdata_text([t, xin], names=["time", "v(xin)"]))


@pytest.mark.parametrize("rate", [15.7, -4.45])
def test_growth_of_a_small_envelope(tmp_path, rate):
    write_growth(tmp_path, rate)
    values = growth.figures(tmp_path)
    assert values["growth_per_s"] == pytest.approx(rate, rel=0.01)
    # the first whole cycle ends after the 0.5 ms settling time
    assert values["a_first_mv"] == pytest.approx(3 * np.exp(rate * 0.5e-3), rel=0.01)
    assert values["a_last_mv"] == pytest.approx(3 * np.exp(rate * 5e-3), rel=0.01)


def test_growth_envelope_file(tmp_path):
    write_growth(tmp_path, 15.7)
    growth.figures(tmp_path)
    lines = (tmp_path / growth.ENVELOPE_CSV).read_text().splitlines()
    assert lines[0] == "time_ms,xin_amplitude_mv"
    rows = np.loadtxt(lines[1:], delimiter=",")
    # one amplitude a whole cycle from 0.5 to 5 ms
    assert rows.shape[0] == pytest.approx(4.5e-3 * signals.F_XTAL, abs=2)
    assert rows[0, 0] > 0.5 and rows[-1, 0] < 5.0
    assert np.all(np.diff(rows[:, 1]) > 0)


def test_growth_of_a_still_xin_prints_no_figure(tmp_path, capsys):
    write_growth(tmp_path, 0.0)
    t = signals.uneven_time(5e-3)
    (tmp_path / "growth.txt").write_text(signals.wrdata_text([t, 0.476 + 0 * t]))
    assert report.emit("growth", lambda: growth.figures(tmp_path)) == 1
    out, err = capsys.readouterr()
    assert out == "" and "cycles" in err
    assert not (tmp_path / growth.ENVELOPE_CSV).exists()


def test_growth_refuses_an_operating_point_that_rf_does_not_hold(tmp_path):
    write_growth(tmp_path, 15.7, v_xin=0.50, v_xout=0.47)
    with pytest.raises(MeasureError, match="beyond"):
        growth.figures(tmp_path)


# ---- curves: measuring functions ---------------------------------------------

def test_share_slope_of_a_straight_line():
    temps = curves.TEMPS_C
    assert curves.share_slope(temps, IREF * (1 + TC * (temps - 27)), 27) == pytest.approx(TC, rel=1e-9)
    supplies = curves.SUPPLIES_V
    assert curves.share_slope(supplies, IREF * (1 - LINE * (supplies - 1.8)), 1.8) == pytest.approx(-LINE, rel=1e-9)


def test_share_slope_needs_three_points():
    with pytest.raises(MeasureError, match="three"):
        curves.share_slope([0, 70], [24e-9, 27e-9], 27)


def test_a_point_below_half_the_design_current_is_not_running():
    with pytest.raises(MeasureError, match="at supply .V. 1.74, below 12.5 nA"):
        curves.running("supply (V)", [1.62, 1.68, 1.74], [25e-9, 25e-9, 3e-12])
    with pytest.raises(MeasureError, match="not running"):
        curves.running("temperature (C)", [0.0], [float("nan")])
    curves.running("temperature (C)", [0.0, 70.0], [12.6e-9, 27e-9])


def test_sweep_and_settled_transient_must_agree():
    curves.agreed("supply (V)", 1.62, 25.2e-9, 25.1e-9)
    with pytest.raises(MeasureError, match="not in the running state"):
        curves.agreed("supply (V)", 1.62, 25.2e-9, 24.6e-9)


# ---- curves: whole figures ---------------------------------------------------

def reference(temp, vdd):
    return IREF * (1 + TC * (temp - 27)) * (1 + LINE * (vdd - 1.8))


def write_curves(folder, vdd=1.8, temp=27.0, checks=None):
    """The sweep deck's files and each check's transient: a 10 us ramp, then a settled IREF."""
    folder.mkdir(exist_ok=True)
    point = lambda value: signals.wrdata_text([np.array([value]), np.array([value])])
    (folder / "curves_op.txt").write_text(point(reference(temp, vdd)))
    (folder / "curves_temp.txt").write_text(signals.wrdata_text([curves.TEMPS_C, reference(curves.TEMPS_C, vdd)]))
    for index, supply in enumerate(curves.SUPPLIES_V):
        (folder / f"curves_vdd_{index}.txt").write_text(point(reference(temp, supply)))
    t = np.linspace(0, curves.HOLD, 1001)
    for key, (_, _, check_vdd, check_temp) in curves.checks(vdd, temp).items():
        final = (checks or {}).get(key, reference(check_temp, check_vdd))
        (folder / key).mkdir(exist_ok=True)
        (folder / key / "check.txt").write_text(signals.wrdata_text([t, final * (1 - np.exp(-t / 50e-6))]))


def test_curves_of_a_running_reference(tmp_path):
    write_curves(tmp_path)
    values = curves.figures(tmp_path, 1.8, 27.0)
    assert values["iref_na"] == pytest.approx(25.0, rel=1e-9)
    assert values["iref_tc_pct_per_c"] == pytest.approx(100 * TC, rel=1e-6)
    assert values["iref_line_pct_per_v"] == pytest.approx(100 * LINE, rel=1e-6)
    assert values["sweep_gap_pct"] < 1e-6
    temp = np.loadtxt(tmp_path / "curves_temp.csv", delimiter=",", skiprows=1)
    supply = np.loadtxt(tmp_path / "curves_vdd.csv", delimiter=",", skiprows=1)
    assert (tmp_path / "curves_temp.csv").read_text().startswith("temp_c,iref_na\n")
    assert (tmp_path / "curves_vdd.csv").read_text().startswith("vdd_v,iref_na\n")
    assert list(temp[:, 0]) == [0, 10, 20, 30, 40, 50, 60, 70]
    assert list(supply[:, 0]) == [1.62, 1.68, 1.74, 1.8, 1.86, 1.92, 1.98]
    assert temp[-1, 1] == pytest.approx(1e9 * reference(70, 1.8), rel=1e-6)


def test_curves_with_a_dead_check_fail(tmp_path):
    write_curves(tmp_path, checks={"temp_high": 2e-12})
    with pytest.raises(MeasureError, match="not running"):
        curves.figures(tmp_path, 1.8, 27.0)


def test_curves_whose_sweep_left_the_settled_state_fail(tmp_path):
    write_curves(tmp_path, checks={"vdd_low": 0.9 * reference(27, 1.62)})
    with pytest.raises(MeasureError, match="not in the running state"):
        curves.figures(tmp_path, 1.8, 27.0)


def test_curves_of_a_sweep_point_in_the_zero_state_fail(tmp_path):
    write_curves(tmp_path)
    (tmp_path / "curves_vdd_2.txt").write_text(signals.wrdata_text([np.array([1e-15]), np.array([1e-15])]))
    with pytest.raises(MeasureError, match="1.74"):
        curves.figures(tmp_path, 1.8, 27.0)


def test_supply_sweep_moves_every_source_that_follows_the_supply():
    env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_CORNER": "tt",
           "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"}
    following = {name.lower() for name, value in re.findall(r"(?m)^(V\w+)\s+\S+\s+0\s+(\S+)$", deck.pins(1.8))
                 if value == "1.8"}
    text = curves.sweep_deck(env)
    assert following == set(curves.SUPPLY_SOURCES)
    for supply in curves.SUPPLIES_V:
        assert {source for source in following if f"alter {source} = {supply:g}" in text} == following
    assert "set num_threads=1" in text and "set num_threads=1" in curves.check_deck(env, 1.62, 0.0)
