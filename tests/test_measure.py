# ------------------------------------------------------------------------------
# test_measure.py: measurements on known signals
# ------------------------------------------------------------------------------
import numpy as np
import pytest

import signals
from epiq.measure import (MeasureError, clock, crossings, envelope, fitted_period, growth_rate, mean_between, rneg_ohm,
                          settling_time)

VDD = 1.8
PERIOD = 1 / signals.F_XTAL


# ---- crossings ---------------------------------------------------------------

def test_crossings_rise_and_fall_are_half_a_period_apart():
    t = signals.uneven_time(10 * PERIOD, points_per_cycle=400)
    v = signals.sine(t, 0.1, phase=0.0)
    rises = crossings(t, v, 0.4, "rise")
    falls = crossings(t, v, 0.4, "fall")
    assert rises[0] == pytest.approx(PERIOD, rel=1e-4)
    assert falls[0] == pytest.approx(PERIOD / 2, rel=1e-4)


def test_crossings_refuse_an_unknown_edge():
    with pytest.raises(MeasureError):
        crossings([0, 1, 2], [0, 1, 0], 0.5, "both")


# ---- clock -------------------------------------------------------------------

@pytest.mark.parametrize("duty", [0.45, 0.55])
def test_clock_gives_frequency_and_duty(duty):
    t = signals.clock_time(40 * PERIOD, duty)
    found = clock(t, signals.square(t, VDD, duty), VDD)
    assert found["f_hz"] == pytest.approx(signals.F_XTAL, rel=1e-6)
    assert 100 * found["duty"] == pytest.approx(100 * duty, abs=0.05)


def test_clock_inverted_gives_the_other_duty():
    t = signals.clock_time(40 * PERIOD, 0.45)
    found = clock(t, VDD - signals.square(t, VDD, 0.45), VDD)
    assert 100 * found["duty"] == pytest.approx(55, abs=0.05)


def test_clock_that_is_not_rail_to_rail_is_no_clock():
    t = signals.clock_time(40 * PERIOD, 0.5)
    with pytest.raises(MeasureError, match="10% to 90%"):
        clock(t, 0.2 + 0.75 * signals.square(t, VDD, 0.5), VDD)


def test_clock_with_too_few_edges_is_no_clock():
    t = signals.clock_time(3 * PERIOD, 0.5)
    with pytest.raises(MeasureError, match="rising edges"):
        clock(t, signals.square(t, VDD, 0.5), VDD)


# ---- envelope and growth -----------------------------------------------------

@pytest.mark.parametrize("rate", [12.0, -4.45])
def test_growth_rate_of_an_exponential_envelope(rate):
    t = signals.uneven_time(6e-3)
    times, amplitudes = envelope(t, signals.sine(t, 0.12, rate=rate), start=0.2e-3)
    assert amplitudes[0] == pytest.approx(0.12 * np.exp(rate * times[0]), rel=1e-3)
    assert growth_rate(times, amplitudes) == pytest.approx(rate, rel=0.03)


def test_growth_rate_needs_points():
    with pytest.raises(MeasureError):
        growth_rate([0.0, 1.0], [1.0, 2.0])


def test_envelope_of_a_flat_line_has_no_cycles():
    t = signals.uneven_time(1e-3)
    with pytest.raises(MeasureError, match="cycles"):
        envelope(t, 0.4 + 0 * t)


# ---- settling ----------------------------------------------------------------

def test_settling_of_an_exponential():
    t = np.linspace(0, 1e-3, 20001)
    tau = 50e-6
    v = 25e-9 * (1 - np.exp(-t / tau))
    assert settling_time(t, v, 0.05 * 25e-9, final=25e-9) == pytest.approx(tau * np.log(20), rel=1e-3)


@pytest.mark.parametrize("order", [(1.3, 0.9), (0.9, 1.3)])
def test_settling_takes_the_last_excursion_in_either_order(order):
    t = np.linspace(0, 1.0, 10001)
    v = np.ones_like(t)
    v[(t > 0.2) & (t < 0.3)] = order[0]
    v[(t > 0.5) & (t < 0.6)] = order[1]
    assert settling_time(t, v, 0.05) == pytest.approx(0.6, abs=2e-4)


def test_settling_still_outside_at_the_end_fails():
    t = np.linspace(0, 1, 101)
    with pytest.raises(MeasureError, match="still outside"):
        settling_time(t, t, 0.01, final=2.0)


# ---- means -------------------------------------------------------------------

def test_mean_over_whole_cycles():
    t = signals.uneven_time(20 * PERIOD)
    current = 600e-9 + 400e-9 * np.sin(2 * np.pi * signals.F_XTAL * t)
    assert mean_between(t, current, PERIOD, 15 * PERIOD) == pytest.approx(600e-9, rel=1e-4)


def test_mean_outside_the_waveform_fails():
    with pytest.raises(MeasureError):
        mean_between([0, 1, 2], [1, 1, 1], 1, 3)


# ---- negative resistance -----------------------------------------------------

def test_rneg_is_minus_the_real_part():
    frequencies = np.array([32700.0, 32768.0, 32836.0])
    impedance = np.array([-1e3 + 1j, -250e3 - 5e5j, -1e3 + 1j])
    assert rneg_ohm(frequencies, impedance, 32768.0) == pytest.approx(250e3)


def test_rneg_of_a_lossy_stage_fails():
    with pytest.raises(MeasureError, match="no negative resistance"):
        rneg_ohm([32768.0], [250e3 - 5e5j], 32768.0)


def test_rneg_needs_the_crystal_frequency():
    with pytest.raises(MeasureError, match="no point"):
        rneg_ohm([30000.0], [-250e3 - 5e5j], 32768.0)


# ---- fitted period -----------------------------------------------------------

def test_fitted_period_through_jittered_edges():
    rng = np.random.default_rng(3)
    edges = 1e-6 + PERIOD * np.arange(60) + rng.normal(0, 2e-9, 60)
    assert fitted_period(edges) == pytest.approx(PERIOD, rel=10e-6)


@pytest.mark.parametrize("missing", [5, 40])
def test_fitted_period_refuses_a_missed_edge(missing):
    edges = np.delete(PERIOD * np.arange(60), missing)
    with pytest.raises(MeasureError, match="missed or extra"):
        fitted_period(edges)


def test_clock_frequency_resolves_ten_ppm():
    frequency = signals.F_XTAL * (1 + 160e-6)
    t = signals.clock_time(60 / frequency, 0.5, frequency=frequency)
    found = clock(t, signals.square(t, VDD, 0.5, frequency=frequency), VDD)
    assert found["f_hz"] / signals.F_XTAL - 1 == pytest.approx(160e-6, abs=2e-6)
