# ------------------------------------------------------------------------------
# test_clkdip.py: dip and enable figures on hand-typed records
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

from epiq import clkdip
from epiq.measure import MeasureError
from epiq.waves import read_wrdata

VDD = 1.8
PERIOD = 1 / 32768
CASES = Path(__file__).resolve().parent / "cases"
# the clean record's supply passes 1.62 V at 218.5 us, and CLK first rises at 400 us
RETURN = 218.5e-6
RELEASE = 400.001e-6


def record(name, tmp_path):
    """A hand-typed record, its comment lines dropped, read as the post script reads ngspice's."""
    text = [line for line in (CASES / name).read_text().splitlines() if not line.startswith("#")]
    path = tmp_path / name
    path.write_text("\n".join(text) + "\n")
    return read_wrdata(path, clkdip.COLUMNS)


def test_a_clean_release_after_a_dip(tmp_path):
    values = clkdip.dip_case(record("clkdip_clean.txt", tmp_path), VDD, PERIOD)
    assert values["short"] == 0
    assert values["glitches"] == 0
    assert values["rdy_faults"] == 0
    assert values["high_at_start"] == 0
    assert values["first_edge_us"] == pytest.approx(1e6 * (RELEASE - RETURN), abs=0.01)
    assert values["shortest_pct"] == pytest.approx(50.0, abs=0.1)


def test_the_review_glitch_is_two_short_phases_and_the_bump_a_glitch(tmp_path):
    values = clkdip.dip_case(record("clkdip_glitch.txt", tmp_path), VDD, PERIOD)
    # the 24 ns high phase and the low phase it ends early are judged from the return
    assert values["short"] == 1
    assert values["glitches"] == 1
    assert values["shortest_pct"] == pytest.approx(100 * 22e-9 / PERIOD, rel=0.2)
    assert values["first_edge_us"] == pytest.approx(1e6 * (300.001e-6 - RETURN), abs=0.01)


def test_too_few_cycles_after_the_return_is_no_figure(tmp_path):
    with pytest.raises(MeasureError):
        clkdip.dip_case(record("clkdip_few.txt", tmp_path), VDD, PERIOD)


def test_a_rise_with_rdy_low_is_a_fault(tmp_path):
    data = record("clkdip_clean.txt", tmp_path)
    data["rdy"] = data["rdy"] * (data["scale"] > 420e-6)
    assert clkdip.dip_case(data, VDD, PERIOD)["rdy_faults"] == 1


def test_a_supply_that_never_dips_is_no_figure(tmp_path):
    data = record("clkdip_clean.txt", tmp_path)
    data["vdd"] = data["vdd"] * 0 + VDD
    with pytest.raises(MeasureError):
        clkdip.dip_case(data, VDD, PERIOD)
