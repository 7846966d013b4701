# ------------------------------------------------------------------------------
# test_crystal.py: reading the bench crystal
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

from epiq import crystal, deck

CASES = Path(__file__).resolve().parent / "cases"


def test_bench_crystal_is_the_specified_one():
    xtal = crystal.read()
    assert (xtal.f, xtal.rm, xtal.cm, xtal.c0, xtal.cl) == pytest.approx((32768, 70e3, 3e-15, 1.5e-12, 14e-12))
    assert xtal.lm == pytest.approx(7863.5, rel=1e-4)
    assert xtal.decay_per_s == pytest.approx(-4.45, rel=1e-3)


def test_another_crystal_moves_the_preset():
    other = crystal.read(CASES / "xtal_other.spice")
    assert other.rm == 50e3 and other.cl == pytest.approx(22e-12)
    # C = C1 + 2 C0' for equal pins: 22.6 pF + 2.8 pF against 15.1 pF + 3.6 pF
    assert other.xin_cap == pytest.approx(25.4e-12)
    assert crystal.read().xin_cap == pytest.approx(18.7e-12)
    assert deck.preset_volts(0.1, other) == pytest.approx(0.1 * 25.4e-12 / 2.5e-15)


@pytest.mark.parametrize("text, value", [("14p", 14e-12), ("70k", 70e3), ("1.5meg", 1.5e6), ("3f", 3e-15),
                                         ("32768", 32768.0), ("2.2uF", 2.2e-6), ("1e-3", 1e-3)])
def test_spice_numbers(text, value):
    assert crystal.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("case, words", [("xtal_no_rm.spice", "no default for rm"),
                                         ("xtal_garbled.spice", "not a SPICE number"),
                                         ("missing.spice", "No such file")])
def test_bad_crystal_files_fail(case, words):
    with pytest.raises(crystal.CrystalError, match=words):
        crystal.read(CASES / case)
