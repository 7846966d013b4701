# ------------------------------------------------------------------------------
# test_model.py: the oscillator model on known answers
# ------------------------------------------------------------------------------
import dataclasses
import math

import numpy as np
import pytest

from conftest import ROOT
from epiq import model

CASES = ROOT / "tests" / "cases"


@pytest.fixture
def tt():
    return model.load(CASES / "model_tt.json")


def lossless(p):
    return dataclasses.replace(p, ga=0.0, gf=0.0, go=0.0)


# ---- small signal ------------------------------------------------------------------

def test_linear_pierce_matches_the_closed_form(tt):
    p = lossless(tt)
    for gm in (1e-7, 1e-6, 5e-6, 2e-5, 1e-4):
        assert model.rneg(p, gm) == pytest.approx(model.vittoz_rneg(gm, p.c1, p.c2, p.c3, p.f), rel=1e-9)


def test_closed_form_peaks_at_the_optimum_transconductance(tt):
    # d|Rneg|/dgm = 0 at gm = w (C1 C2 + C1 C3 + C2 C3) / C3, where |Rneg| = 1 / (2 w C3 (1 + C1 C2 / ...))
    p = lossless(tt)
    w = 2 * math.pi * p.f
    best = w * (p.c1 * p.c2 + p.c1 * p.c3 + p.c2 * p.c3) / p.c3
    top = model.vittoz_rneg(best, p.c1, p.c2, p.c3, p.f)
    assert top > model.vittoz_rneg(0.9 * best, p.c1, p.c2, p.c3, p.f)
    assert top > model.vittoz_rneg(1.1 * best, p.c1, p.c2, p.c3, p.f)
    assert top == pytest.approx(p.c1 * p.c2 / (2 * w * p.c3 * (p.c1 * p.c2 + p.c1 * p.c3 + p.c2 * p.c3)), rel=1e-12)


def test_losses_lower_the_negative_resistance(tt):
    assert model.rneg(tt, tt.gm) < model.rneg(lossless(tt), tt.gm)


def test_a_stage_with_no_gain_damps_the_crystal(tt):
    assert model.rneg(tt, 0.0) < 0


# ---- large signal ------------------------------------------------------------------

def test_bessel_ratio_at_small_signal():
    for x in (0.0, 1e-8, 1e-3, 0.05):
        assert float(model.bessel_ratio(x)) == pytest.approx(1 - x * x / 8, abs=1e-6)


def test_bessel_ratio_at_large_signal():
    # I1 / I0 -> 1 - 1 / (2x), so 2 I1 / (x I0) -> 2 / x
    for x in (50.0, 200.0, 1000.0):
        assert float(model.bessel_ratio(x)) == pytest.approx(2 / x * (1 - 1 / (2 * x)), rel=1e-3)


def test_saturated_describing_function_is_the_bessel_ratio(tt):
    for a in (1e-4, 0.01, 0.05, 0.2, 0.4):
        x = a / tt.n_ut
        assert model.large_signal_gm(tt, a, 1.0, triode=False) == pytest.approx(
            tt.gm * float(model.bessel_ratio(x)), rel=1e-6)


def test_triode_lowers_the_large_signal_gain(tt):
    assert model.effective_gm(tt, 0.25) < model.effective_gm(tt, 0.25, triode=False)
    # far from the trough the triode factor does not matter
    assert model.effective_gm(tt, 0.01) == pytest.approx(model.effective_gm(tt, 0.01, triode=False), rel=1e-6)


def test_steady_amplitude_balances_the_motional_resistance(tt):
    a = model.steady_amplitude(tt)
    assert model.rneg_at(tt, a) == pytest.approx(tt.rm, rel=1e-4)
    # without the triode region the stage runs to a larger amplitude
    assert model.steady_amplitude(tt, triode=False) > a


# ---- start-up ----------------------------------------------------------------------

def test_start_up_time_for_a_constant_growth_rate(tt):
    resistance = 2 * tt.rm
    rate = (resistance - tt.rm) / (2 * tt.lm)
    t, _, _ = model.envelope(tt, 0.3, resistance=lambda a: resistance)
    assert t == pytest.approx(math.log(0.9 * 0.3 / 1e-6) / rate, rel=1e-5)


def test_start_up_time_for_a_logistic_envelope(tt):
    # |Rneg| falls linearly to Rm at a_s: dA/dt = r A (1 - A / a_s), whose time
    # from A0 to A1 is (ln(A1 / A0) - ln((a_s - A1) / (a_s - A0))) / r
    a_s, r0 = 0.3, 3 * tt.rm
    rate = (r0 - tt.rm) / (2 * tt.lm)
    t, _, _ = model.envelope(tt, a_s, resistance=lambda a: tt.rm + (r0 - tt.rm) * (1 - a / a_s))
    a0, a1 = 1e-6, 0.9 * a_s
    known = (math.log(a1 / a0) - math.log((a_s - a1) / (a_s - a0))) / rate
    # below 0.1 mV the envelope holds |Rneg| at its value there, a 3e-4 share of the way
    assert t == pytest.approx(known, rel=1e-3)


def test_no_start_up_without_enough_negative_resistance(tt):
    starved = dataclasses.replace(tt, gm=0.2 * tt.gm, i0=0.2 * tt.i0)
    with pytest.raises(model.ModelError):
        model.steady_amplitude(starved)


# ---- pulling and jitter ------------------------------------------------------------

def test_pulling_is_the_load_formula(tt):
    c_load = tt.c1 * tt.c2 / (tt.c1 + tt.c2)
    assert model.pulling(tt) == pytest.approx(tt.cm / (2 * (tt.c3 + c_load)), rel=1e-12)


def test_pulling_is_where_the_loop_reactance_vanishes(tt):
    # Im(Z_c) + w Lm - 1 / (w Cm) = 0 for a lossless stage with no gain
    p = dataclasses.replace(lossless(tt), gm=1e-12)
    from scipy.optimize import brentq

    def reactance(f):
        w = 2 * math.pi * f
        return model.z_c(p, f, p.gm).imag + w * p.lm - 1 / (w * p.cm)
    f = brentq(reactance, p.f, p.f * 1.001, xtol=1e-6)
    assert f / p.f - 1 == pytest.approx(model.pulling(p), rel=0.01)


def test_jitter_of_white_noise_is_root_two_noise_over_slope(tt):
    band = 10e6
    f = np.linspace(1.0, band, 2_000_001)
    p = dataclasses.replace(tt, noise=tuple(zip(f, np.full(f.size, 1e-14))))
    # integral of S (1 - cos(2 pi f / f0)) over the band
    vn2 = 1e-14 * ((band - 1.0) - tt.f / (2 * math.pi) * (math.sin(2 * math.pi * band / tt.f) -
                                                           math.sin(2 * math.pi / tt.f)))
    assert model.noise_vn(p) == pytest.approx(math.sqrt(vn2), rel=1e-6)
    assert model.jitter(p, 0.25) == pytest.approx(math.sqrt(2 * vn2) / (2 * math.pi * tt.f * 0.25), rel=1e-6)


# ---- parameter files ---------------------------------------------------------------

def test_parameters_survive_a_round_trip(tt, tmp_path):
    model.save(tt, tmp_path / "params.json")
    assert model.load(tmp_path / "params.json") == tt


@pytest.mark.parametrize("name", ["model_garbled.json", "model_no_rm.json", "model_nan.json", "empty.txt",
                                  "no_such_file.json"])
def test_a_missing_or_garbled_parameter_file_fails(name):
    with pytest.raises(model.ModelError):
        model.load(CASES / name)


def test_the_command_fails_on_a_garbled_parameter_file(capsys):
    assert model.main(["model", str(CASES / "model_garbled.json")]) != 0
    assert "model_garbled.json" in capsys.readouterr().err


def test_the_command_prints_figures_from_a_parameter_file(capsys):
    assert model.main(["model", str(CASES / "model_tt.json")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    for name in ("t_start_s", "rneg_model_kohm", "jitter_ns", "a_steady_mv", "pulling_ppm", "growth_per_s"):
        assert math.isfinite(float(printed[name]))
