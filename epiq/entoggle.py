# ------------------------------------------------------------------------------
# entoggle.py: clock edges and short phases across enable toggles
# ------------------------------------------------------------------------------
import sys

import numpy as np

from . import crystal, report
from .measure import MeasureError, crossings
from .waves import read_wrdata

SHORT = 0.4
LEAST_CYCLES = 3
# a clock edge takes a few ns; samples this close to a 50 % crossing belong to it
EDGE_GUARD = 0.1e-6


def enabled_windows(t, en, vdd):
    """(rise, fall) of every EN pulse after EN's first fall; a pulse still high at the end closes there."""
    rises = crossings(t, en, 0.5 * vdd, "rise")
    falls = crossings(t, en, 0.5 * vdd, "fall")
    if falls.size == 0 or not rises[rises > falls[0]].size:
        raise MeasureError("EN never rises again after falling: no enable edge to judge")
    windows = []
    for rise in rises[rises > falls[0]]:
        later = falls[falls > rise]
        windows.append((float(rise), float(later[0]) if later.size else float(t[-1])))
    return windows


def glitches(t, clk, vdd, edges, first, last):
    """Excursions past 10 % of VDD from a low level, or below 90 % from a high one, that do not cross 50 %."""
    cuts = np.concatenate(([first], edges, [last]))
    count = 0
    for start, stop in zip(cuts[:-1], cuts[1:]):
        inside = (t > start + EDGE_GUARD) & (t < stop - EDGE_GUARD)
        if not inside.any():
            continue
        level = clk[inside]
        high = np.interp(0.5 * (start + stop), t, clk) > 0.5 * vdd
        away = level < 0.9 * vdd if high else level > 0.1 * vdd
        count += int(np.count_nonzero(np.diff(away.astype(int)) == 1) + away[0])
    return count


def figures(data, vdd, period):
    """Edges of the still crystal's clock, and phases of the running one, inside every enabled window."""
    t = np.asarray(data["scale"], float)
    windows = enabled_windows(t, data["en"], vdd)
    start = windows[0][0]
    values = {"windows": len(windows)}

    still = crossings(t, data["still"], 0.5 * vdd, "rise"), crossings(t, data["still"], 0.5 * vdd, "fall")
    still_edges = np.sort(np.concatenate(still))
    still_edges = still_edges[still_edges > start]
    values["clk_edges_still"] = still_edges.size
    glitch_count = glitches(t, data["still"], vdd, still_edges, start, t[-1])

    running = data["running"]
    rises, falls = crossings(t, running, 0.5 * vdd, "rise"), crossings(t, running, 0.5 * vdd, "fall")
    en_falls = crossings(t, data["en"], 0.5 * vdd, "fall")
    phases, releases, short, high_at_enable, continued = [], [], 0, 0, 0
    for rise, fall in windows:
        up, down = rises[(rises > rise) & (rises < fall)], falls[(falls > rise) & (falls < fall)]
        edges = np.sort(np.concatenate((up, down)))
        if up.size < LEAST_CYCLES + 1:
            raise MeasureError(f"the running crystal's clock rises {up.size} times in the window from "
                               f"{1e6 * rise:.1f} us, fewer than {LEAST_CYCLES + 1}: no clock to judge")
        releases.append(up[0] - rise)
        if edges[0] != up[0]:
            # CLK is high as EN rises: a fault if it fell while EN was low,
            # the running phase carried on if the IP never stopped
            gap = en_falls[en_falls < rise]
            stopped = gap.size and (np.interp(gap[-1], t, running) <= 0.5 * vdd or
                                    np.any((falls > gap[-1]) & (falls < rise)))
            high_at_enable += int(bool(stopped))
            continued += int(not stopped)
        steps = np.diff(edges)
        phases.extend(steps)
        short += int(np.count_nonzero(steps < SHORT * period))
        glitch_count += glitches(t, running, vdd, edges, rise, fall)

    # a high phase running as EN falls is judged whole: from its rise to CLK's
    # next fall, which a clean stop leaves at the phase's natural end
    high_at_disable, cut = 0, 0
    for fall in en_falls:
        if fall >= t[-1] or np.interp(fall, t, running) <= 0.5 * vdd:
            continue
        high_at_disable += 1
        before, after = rises[rises < fall], falls[falls > fall]
        if not before.size or not after.size:
            cut += 1
            continue
        phases.append(after[0] - before[-1])
        cut += int(after[0] - before[-1] < SHORT * period)

    # with EN low the IP either stops or, inside a high phase, runs only to
    # that phase's fall: a CLK rise while EN is low means it did not stop
    en_rises = crossings(t, data["en"], 0.5 * vdd, "rise")
    rises_disabled = 0
    for fall in en_falls:
        later = en_rises[en_rises > fall]
        rises_disabled += int(np.count_nonzero((rises > fall) & (rises < (later[0] if later.size else t[-1]))))

    values |= {"short_phases": short, "clk_high_at_enable": high_at_enable, "clk_glitches": glitch_count,
               "phases_judged": len(phases), "shortest_phase_pct": 100 * min(phases) / period,
               "release_max_us": 1e6 * max(releases), "high_at_disable": high_at_disable,
               "cut_at_disable": cut, "continued_through_disable": continued,
               "clk_rises_disabled": rises_disabled}
    return values


def measure():
    folder = report.folder()
    vdd = report.supply_volts()
    data = read_wrdata(folder / "entoggle.txt", ["en", "running", "still"])
    return figures(data, vdd, 1 / crystal.read().f)


def main():
    return report.emit("entoggle", measure)


if __name__ == "__main__":
    sys.exit(main())
