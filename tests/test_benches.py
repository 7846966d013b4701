# ------------------------------------------------------------------------------
# test_benches.py: post scripts and bench figures on known data
# ------------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

import signals
from epiq import iref, osc, preset, rneg, wake
from epiq.measure import MeasureError, operating_point_faults
from epiq.waves import WaveError, read_wrdata

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
PERIOD = 1 / signals.F_XTAL


# ---- wrdata files ------------------------------------------------------------

@pytest.mark.parametrize("single", [True, False])
def test_wrdata_real_and_complex(tmp_path, single):
    scale = np.array([1.0, 2.0, 3.0])
    (tmp_path / "real.txt").write_text(signals.wrdata_text([scale, scale * 2, scale * 3], single_scale=single))
    (tmp_path / "complex.txt").write_text(signals.wrdata_text([scale, scale * (1 + 2j), -scale * 1j], single_scale=single))
    real = read_wrdata(tmp_path / "real.txt", ["a", "b"])
    assert list(real["b"]) == [3.0, 6.0, 9.0]
    both = read_wrdata(tmp_path / "complex.txt", ["a", "b"], complex_values=True)
    assert both["a"][1] == 2 + 4j and both["b"][2] == -3j


def test_wrdata_with_names_on_the_first_line(tmp_path):
    scale = np.array([0.0, 1e-6])
    (tmp_path / "named.txt").write_text(signals.wrdata_text([scale, scale + 1], names=["time", "v(xin)"]))
    assert list(read_wrdata(tmp_path / "named.txt", ["xin"])["xin"]) == [1.0, 1.000001]


@pytest.mark.parametrize("case, words", [("missing.txt", "no such file"), ("empty.txt", "no data"),
                                         ("garbled_wrdata.txt", "garbled"), ("short_row_wrdata.txt", "garbled")])
def test_wrdata_refuses_bad_files(case, words):
    with pytest.raises(WaveError, match=words):
        read_wrdata(CASES / case, ["a", "b"])


def test_wrdata_refuses_the_wrong_number_of_vectors(tmp_path):
    (tmp_path / "two.txt").write_text(signals.wrdata_text([np.arange(3.0), np.ones(3), np.ones(3)]))
    with pytest.raises(WaveError, match="columns"):
        read_wrdata(tmp_path / "two.txt", ["a", "b", "c"])


# ---- rneg post ---------------------------------------------------------------

def write_rneg(folder, v_xin, v_xout, impedance, v_irf=0.395):
    (folder / "rneg_op.txt").write_text(signals.wrdata_text([np.zeros(1), np.array([v_xin]), np.array([v_xout]),
                                                             np.array([v_irf])], single_scale=False))
    frequency = np.array([32768.0])
    (folder / "rneg_ac.txt").write_text(signals.wrdata_text([frequency, np.array([impedance + 0.2 - 0.1j]),
                                                             np.array([0.2 - 0.1j])], single_scale=False))


def test_rneg_post_gives_kohm(tmp_path):
    write_rneg(tmp_path, 0.402, 0.400, -263e3 - 4.1e5j)
    values = rneg.figures(tmp_path)
    assert values["rneg_kohm"] == pytest.approx(263.0, rel=1e-6)
    assert values["offset_mv"] == pytest.approx(2.0)
    assert values["rf_track_mv"] == pytest.approx(7.0)


@pytest.mark.parametrize("v_xin, v_xout, words", [(0.42, 0.40, "beyond"), (0.38, 0.40, "beyond"),
                                                  (0.05, 0.05, "triode")])
def test_rneg_post_refuses_a_bad_operating_point(tmp_path, v_xin, v_xout, words):
    write_rneg(tmp_path, v_xin, v_xout, -263e3 - 4.1e5j)
    with pytest.raises(MeasureError, match=words):
        rneg.figures(tmp_path)


def test_rneg_post_without_ac_data_fails(tmp_path):
    write_rneg(tmp_path, 0.4, 0.4, -263e3)
    (tmp_path / "rneg_ac.txt").unlink()
    with pytest.raises(WaveError, match="no such file"):
        rneg.figures(tmp_path)


# ---- osc figures -------------------------------------------------------------

def oscillator(rate, stop=4e-3, duty=0.48, idd=520e-9):
    t = signals.clock_time(stop, duty)
    return {"scale": t, "xin": signals.sine(t, 0.12, rate=rate), "xout": signals.sine(t, 0.3, rate=rate, phase=3.44),
            "clk": signals.square(t, VDD, duty), "in": signals.sine(t, 0.12, rate=rate, mean=0.424),
            "rep": np.full(t.shape, 0.42),
            "vdd": -idd * (1 + 0.5 * np.cos(2 * np.pi * signals.F_XTAL * t))}


def test_osc_gives_clock_figures_for_a_growing_envelope():
    values, verdict = osc.figures(oscillator(rate=3.0), VDD)
    assert verdict == ""
    assert values["growth_per_s"] == pytest.approx(3.0, rel=0.1)
    assert values["f_clk_khz"] == pytest.approx(32.768, rel=1e-6)
    assert values["duty_pct"] == pytest.approx(48.0, abs=0.05)
    assert values["idd_na"] == pytest.approx(520.0, rel=1e-3)
    assert values["f_xin_khz"] == pytest.approx(32.768, rel=2e-6)
    # the window ends near 4 ms, where the envelope has grown by exp(3 x 4 ms)
    assert values["xin_max_mv"] == pytest.approx(400 + 120 * np.exp(0.012), abs=0.5)
    assert values["xout_min_mv"] == pytest.approx(400 - 300 * np.exp(0.012), abs=1.0)
    # never below 50 mV here
    assert values["xout_triode_pct"] == 0
    assert values["in_offset_mv"] == pytest.approx(4.0, abs=0.05)


def test_osc_xin_frequency_holds_under_a_drifting_mean():
    data = oscillator(rate=3.0)
    data["xin"] = data["xin"] + 5.0 * data["scale"]
    values, verdict = osc.figures(data, VDD)
    assert verdict == "" and values["f_xin_khz"] == pytest.approx(32.768, rel=2e-6)


def test_osc_triode_share_of_a_clipped_xout():
    """XOUT = 0.3 + 0.35 sin is below 50 mV while sin < -0.25/0.35: 1/2 - asin(0.25/0.35)/pi of each period."""
    t = signals.clock_time(4e-3, 0.48)
    data = oscillator(rate=3.0)
    data["xout"] = np.maximum(0.3 + 0.35 * np.sin(2 * np.pi * signals.F_XTAL * t), 0.0)
    values, verdict = osc.figures(data, VDD)
    expected = 100 * (0.5 - np.arcsin(0.25 / 0.35) / np.pi)
    assert verdict == "" and values["xout_triode_pct"] == pytest.approx(expected, abs=0.3)


def test_osc_gives_no_clock_figure_for_a_crystal_ringing_down():
    """A dead Pierce stage: the crystal rings down at -Rm/(2 Lm), the clock still toggles."""
    values, verdict = osc.figures(oscillator(rate=-4.45), VDD)
    assert "does not grow" in verdict
    assert values["growth_per_s"] == pytest.approx(-4.45, rel=0.05)
    assert not {"f_clk_khz", "duty_pct", "idd_na"} & set(values)


def test_osc_preset_table(tmp_path):
    table = tmp_path / "preset.csv"
    table.write_text("# generated\ncorner,a_steady_mv,run\ntt,150,x\nff_hot,110,y\n")
    assert osc.steady_amplitude("ff_hot", table) == pytest.approx(0.110)
    with pytest.raises(MeasureError, match="not one"):
        osc.steady_amplitude("ss_cold", table)


# ---- iref figures ------------------------------------------------------------

def test_iref_deviation_in_both_directions():
    nominal = {"low": 24.9e-9, "corner": 25e-9, "high": 25.1e-9}
    high = iref.figures({"low": 29.9e-9, "corner": 30e-9, "high": 30.2e-9}, nominal)
    low = iref.figures({"low": 19.9e-9, "corner": 20e-9, "high": 20.1e-9}, nominal)
    assert high["iref_dev_pct"] == pytest.approx(20.0)
    assert low["iref_dev_pct"] == pytest.approx(-20.0)
    assert high["line_pct_per_v"] == pytest.approx(100 * 0.3e-9 / 0.36 / 30e-9)


@pytest.mark.parametrize("low, high", [(25.5e-9, 24.5e-9), (24.5e-9, 25.5e-9)])
def test_iref_line_sensitivity_is_a_size_either_way(low, high):
    nominal = {"low": 25e-9, "corner": 25e-9, "high": 25e-9}
    found = iref.figures({"low": low, "corner": 25e-9, "high": high}, nominal)
    assert found["line_pct_per_v"] == pytest.approx(100 * 1e-9 / 0.36 / 25e-9)


def test_iref_of_a_dead_reference_fails():
    with pytest.raises(MeasureError, match="running state"):
        iref.figures({"low": 1e-12, "corner": 1e-12, "high": 1e-12}, {"low": 25e-9, "corner": 25e-9, "high": 25e-9})


def test_operating_point_check_refuses_the_point_that_the_kit_diode_gave():
    assert operating_point_faults(0.478, 0.477) == []
    assert len(operating_point_faults(0.0, 0.02)) == 2


# ---- wake post ---------------------------------------------------------------

def write_wake(folder, tau_en, tau_supply, final=0.478):
    t = np.linspace(0, 10e-3, 20001)
    enable = np.where(t < 100e-6, 0.0, final * (1 - np.exp(-(t - 100e-6) / tau_en)))
    supply = final * (1 - np.exp(-t / tau_supply))
    (folder / "wake.txt").write_text(signals.wrdata_text([t, enable, supply], names=["time", "v(xine)", "v(xins)"]))


@pytest.mark.parametrize("tau_en, tau_supply", [(0.2e-3, 0.5e-3), (0.5e-3, 0.2e-3)])
def test_wake_times_from_each_start(tmp_path, tau_en, tau_supply):
    write_wake(tmp_path, tau_en, tau_supply)
    values = wake.figures(tmp_path)
    assert values["t_wake_en_ms"] == pytest.approx(1e3 * tau_en * np.log(478 / 5), rel=2e-3)
    assert values["t_wake_supply_ms"] == pytest.approx(1e3 * tau_supply * np.log(478 / 5), rel=2e-3)


def test_wake_of_an_unbiased_stage_fails(tmp_path):
    write_wake(tmp_path, 0.2e-3, 0.2e-3, final=0.01)
    with pytest.raises(MeasureError, match="not biased"):
        wake.figures(tmp_path)


# ---- preset ------------------------------------------------------------------

@pytest.mark.parametrize("below, above, steady", [((0.24, 1.2), (0.30, -0.6), 0.28), ((0.25, 0.5), (0.27, -1.5), 0.255)])
def test_preset_zero_growth_between_a_growing_and_a_decaying_start(below, above, steady):
    assert preset.zero_growth(below, above) == pytest.approx(steady)


@pytest.mark.parametrize("below, above", [((0.24, 1.2), (0.30, 0.3)), ((0.24, -0.2), (0.30, -0.6)),
                                          ((0.30, -0.6), (0.24, 1.2))])
def test_preset_refuses_a_pair_that_does_not_bracket(below, above):
    with pytest.raises(MeasureError, match="not a bracket"):
        preset.zero_growth(below, above)


def test_preset_steady_amplitude_where_rneg_meets_rm():
    points = [(0.233, 94e3), (0.296, 65.7e3), (0.358, 48e3)]
    assert preset.steady(points[::-1], 70e3) == pytest.approx(0.233 + 24 / 28.3 * 0.063, rel=1e-3)
    with pytest.raises(MeasureError, match="does not cross"):
        preset.steady(points, 30e3)
