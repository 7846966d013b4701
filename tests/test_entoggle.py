# ------------------------------------------------------------------------------
# test_entoggle.py: enable-toggle figures on known clocks
# ------------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

import signals
from epiq import entoggle
from epiq.measure import MeasureError
from epiq.waves import WaveError

VDD = 1.8
PERIOD = 1 / signals.F_XTAL
CASES = Path(__file__).resolve().parent / "cases"
# EN low from 100 to 120 us, from 900 to 1200 us and after 2000 us
WINDOWS = [(120e-6, 900e-6), (1200e-6, 2000e-6)]
STOP = 2100e-6
# CLK falls this long after EN when EN cuts a high phase
NOR_DELAY = 3e-9


def pulses(t, spans, edge=2e-9):
    """Rail-to-rail trapezoids, high over each (start, stop) span."""
    level = np.zeros_like(t)
    for start, stop in spans:
        level = np.maximum(level, np.minimum(np.clip((t - start) / edge, 0, 1), np.clip((stop + edge - t) / edge, 0, 1)))
    return VDD * level


def clock_spans(release, duty=0.5, windows=WINDOWS, clean_stop=False):
    """High spans of a clock that first rises release after each EN rise.

    As EN falls the clock goes low at once, or with clean_stop finishes its
    running high phase first.
    """
    spans = []
    for rise, fall in windows:
        start = rise + release
        while start < fall:
            end = start + duty * PERIOD
            spans.append((start, end if clean_stop else min(end, fall + NOR_DELAY)))
            start += PERIOD
    return spans


def record(running, still=(), windows=WINDOWS):
    """EN, the running clock and the still clock on a time axis with points on every edge."""
    en = [(0.0, 100e-6)] + list(windows)
    corners = [x for start, stop in en + list(running) + list(still) for x in (start, stop, start + 2e-9, stop + 2e-9)]
    t = np.union1d(signals.uneven_time(STOP, points_per_cycle=200), corners)
    t = t[t <= STOP]
    return {"scale": t, "en": pulses(t, en), "running": pulses(t, running), "still": pulses(t, still)}


def test_a_clean_restart_gives_no_fault():
    release = 7.3 * PERIOD
    values = entoggle.figures(record(clock_spans(release, duty=0.47, clean_stop=True)), VDD, PERIOD)
    assert values["windows"] == 2
    assert values["clk_edges_still"] == 0
    assert values["short_phases"] == 0
    assert values["clk_high_at_enable"] == 0
    assert values["clk_glitches"] == 0
    assert values["shortest_phase_pct"] == pytest.approx(47.0, abs=0.1)
    assert values["release_max_us"] == pytest.approx(1e6 * release, abs=0.01)


def test_a_runt_after_enable_is_a_short_phase():
    """The first cut's fault: CLK high 1 ns after EN, low 60 us later, then a 2 us low pulse."""
    spans = clock_spans(3 * PERIOD)
    rise = WINDOWS[1][0]
    spans = [span for span in spans if not rise < span[0] < rise + 3 * PERIOD]
    spans += [(rise + 1e-9, rise + 60e-6), (rise + 62e-6, rise + 3 * PERIOD + 0.5 * PERIOD)]
    values = entoggle.figures(record(sorted(spans)), VDD, PERIOD)
    assert values["short_phases"] == 1
    assert values["shortest_phase_pct"] == pytest.approx(100 * 2e-6 / PERIOD, abs=0.1)
    assert values["clk_high_at_enable"] == 0


def test_a_phase_just_under_forty_percent_counts_and_one_above_does_not():
    for duty, count in ((0.39, 1), (0.41, 0)):
        spans = clock_spans(5 * PERIOD)
        first = spans[0]
        spans[0] = (first[0], first[0] + duty * PERIOD)
        assert entoggle.figures(record(spans), VDD, PERIOD)["short_phases"] == count


def test_a_still_crystal_pulse_gives_two_edges():
    rise = WINDOWS[0][0]
    values = entoggle.figures(record(clock_spans(4 * PERIOD), still=[(rise + 1e-9, rise + 60e-6)]), VDD, PERIOD)
    assert values["clk_edges_still"] == 2
    assert values["short_phases"] == 0


def test_a_pulse_below_half_the_supply_is_a_glitch():
    """A bump to 30 % of VDD in the middle of a low phase."""
    spans = clock_spans(4 * PERIOD)
    middle = spans[5][1] + 0.25 * PERIOD
    data = record(spans + [(middle, middle + 0.3e-6)])
    data["running"] = np.minimum(data["running"], np.where(np.abs(data["scale"] - middle) < 1e-6, 0.3 * VDD, VDD))
    values = entoggle.figures(data, VDD, PERIOD)
    assert values["clk_glitches"] == 1
    assert values["short_phases"] == 0


def test_a_clock_high_at_enable_is_counted():
    rise = WINDOWS[1][0]
    spans = [span for span in clock_spans(4 * PERIOD) if span[0] < WINDOWS[0][1]]
    spans += [(rise - 1e-6, rise + 10e-6)] + clock_spans(4 * PERIOD, windows=WINDOWS[1:])
    values = entoggle.figures(record(spans), VDD, PERIOD)
    assert values["clk_high_at_enable"] == 1


@pytest.mark.parametrize("shift, cut", [(0.0, 1), (5e-6, 2)])
def test_a_high_phase_cut_by_disable_is_counted_apart(shift, cut):
    """EN falls 17.1 us into a cycle in the first window, in its low phase until shifted by 5 us,
    and 6.5 us into one in the second, in its high phase."""
    values = entoggle.figures(record(clock_spans(4 * PERIOD + shift)), VDD, PERIOD)
    assert values["cut_at_disable"] == cut
    assert values["short_phases"] == 0


@pytest.mark.parametrize("shift", [0.0, 5e-6])
def test_a_high_phase_that_runs_to_its_end_after_disable_is_no_cut(shift):
    values = entoggle.figures(record(clock_spans(4 * PERIOD + shift, clean_stop=True)), VDD, PERIOD)
    assert values["cut_at_disable"] == 0
    assert values["high_at_disable"] == (2 if shift else 1)
    assert values["shortest_phase_pct"] == pytest.approx(50.0, abs=0.1)


def test_a_clock_running_on_through_a_short_enable_pulse_is_no_fault():
    """EN low for 2 us inside a high phase: the IP does not stop, and CLK carries on."""
    spans = []
    start = 120e-6 + 4 * PERIOD
    while start < 2000e-6:
        spans.append((start, start + 0.5 * PERIOD))
        start += PERIOD
    fall = next(a for a, b in spans if b > 900e-6) + 0.1 * PERIOD
    windows = [(120e-6, fall), (fall + 2e-6, 2000e-6)]
    data = record(spans, windows=windows)
    values = entoggle.figures(data, VDD, PERIOD)
    assert values["clk_high_at_enable"] == 0
    assert values["continued_through_disable"] == 1
    assert values["cut_at_disable"] == 0
    assert values["short_phases"] == 0


def test_a_clock_that_runs_on_while_en_is_low_is_counted():
    """An IP that does not power down: CLK keeps toggling through the 300 us gap."""
    release = 4 * PERIOD
    gap = clock_spans(release, windows=[(900e-6, 1200e-6)], clean_stop=True)
    values = entoggle.figures(record(clock_spans(release, clean_stop=True) + gap), VDD, PERIOD)
    assert len(gap) > 0
    assert values["clk_rises_disabled"] == len(gap)


def test_a_clean_stop_gives_no_rise_while_en_is_low():
    values = entoggle.figures(record(clock_spans(4 * PERIOD + 5e-6, clean_stop=True)), VDD, PERIOD)
    assert values["clk_rises_disabled"] == 0


@pytest.mark.parametrize("late", [0, 1])
def test_the_latest_release_is_reported_whichever_window_has_it(late):
    early, slow = 3 * PERIOD, 9 * PERIOD
    spans = []
    for index, window in enumerate(WINDOWS):
        spans += clock_spans(slow if index == late else early, windows=[window])
    values = entoggle.figures(record(spans), VDD, PERIOD)
    assert values["release_max_us"] == pytest.approx(1e6 * slow, abs=0.01)


def test_a_window_without_a_clock_fails():
    spans = clock_spans(4 * PERIOD, windows=WINDOWS[:1])
    with pytest.raises(MeasureError, match="no clock to judge"):
        entoggle.figures(record(spans), VDD, PERIOD)


def test_a_record_without_an_enable_edge_fails():
    data = record(clock_spans(4 * PERIOD))
    data["en"] = np.full_like(data["scale"], VDD)
    with pytest.raises(MeasureError, match="no enable edge"):
        entoggle.figures(data, VDD, PERIOD)


@pytest.mark.parametrize("case, words", [("missing.txt", "no such file"), ("garbled_wrdata.txt", "garbled")])
def test_a_missing_or_garbled_record_fails(tmp_path, monkeypatch, case, words):
    source = CASES / case
    if source.is_file():
        (tmp_path / "entoggle.txt").write_text(source.read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(WaveError, match=words):
        entoggle.measure()


def test_the_post_script_prints_its_figures(tmp_path, monkeypatch, capsys):
    data = record(clock_spans(4 * PERIOD))
    columns = [data["scale"], data["en"], data["running"], data["still"]]
    (tmp_path / "entoggle.txt").write_text(signals.wrdata_text(columns, names=["time", "v(en)", "v(clkr)", "v(clks)"]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert entoggle.main() == 0
    printed = capsys.readouterr().out
    assert "clk_edges_still = 0" in printed and "short_phases = 0" in printed
