# ------------------------------------------------------------------------------
# clkstop.py: CLK's last edge and the power-down after the crystal stops high
# ------------------------------------------------------------------------------
import sys

import numpy as np

from . import report
from .measure import MeasureError, crossings
from .waves import read_wrdata

# the deck's cases, in the order of its param kind
CASES = ("clamp", "short", "open")
COLUMNS = ["en", "clk", "rdy", "lat", "idd"]
# powered down: the supply current's means over WINDOW stay below this share of
# its mean over RUNNING before the stop (20 nA flat would refuse ff_hot, whose
# power-down leakage is 18 to 23 nA)
POWERED_DOWN = 0.05
WINDOW = 5e-6
RUNNING = 100e-6


def window_means(t, current, start, stop):
    """Time-weighted means of current over consecutive windows from start to stop, and the windows' ends."""
    edges = np.arange(start, stop, WINDOW)
    means = []
    for left in edges:
        inside = (t >= left) & (t <= left + WINDOW)
        grid = np.concatenate(([left], t[inside], [left + WINDOW]))
        means.append(np.trapezoid(np.interp(grid, t, current), grid) / WINDOW)
    return edges + WINDOW, np.array(means)


def fall_time(t, clk, vdd, fall):
    """10 to 90 % time of the CLK fall that crosses 50 % at fall."""
    above = crossings(t, clk, 0.9 * vdd, "fall")
    below = crossings(t, clk, 0.1 * vdd, "fall")
    above, below = above[above <= fall], below[below >= fall]
    if not above.size or not below.size:
        raise MeasureError(f"CLK's fall at {1e6 * fall:.2f} us does not pass both 90 % and 10 %")
    return float(below[0] - above[-1])


def case_figures(data, vdd):
    """EN's fall, CLK's last fall and its 10-90 % time, and the power-down, for one way of stopping."""
    t = np.asarray(data["scale"], float)
    idd = -np.asarray(data["idd"], float)
    stops = crossings(t, data["lat"], 0.5, "rise")
    en_falls = crossings(t, data["en"], 0.5 * vdd, "fall")
    if not stops.size or not en_falls.size:
        raise MeasureError("the crystal never stops or EN never falls: no case to judge")
    stop, en_fall = float(stops[0]), float(en_falls[0])
    falls = crossings(t, data["clk"], 0.5 * vdd, "fall")
    rises = crossings(t, data["clk"], 0.5 * vdd, "rise")
    falls = falls[falls > stop]
    if not falls.size:
        raise MeasureError("CLK never falls after the crystal stops")
    last = float(falls[-1])
    level = POWERED_DOWN * float(np.mean(window_means(t, idd, stop - RUNNING, stop)[1]))
    ends, means = window_means(t, idd, en_fall, t[-1])
    running = ends[means > level]
    if means.size < 2 or means[-1] > level:
        raise MeasureError(f"the supply current is {1e9 * means[-1]:.1f} nA at the end, over "
                           f"{1e9 * level:.1f} nA: the IP does not power down")
    down = float(running[-1]) if running.size else en_fall
    return {"clk_high_at_en": int(np.interp(en_fall, t, data["clk"]) > 0.5 * vdd),
            "clk_fall_after_en_us": 1e6 * (last - en_fall), "fall_ns": 1e9 * fall_time(t, data["clk"], vdd, last),
            "pd_us": 1e6 * (down - en_fall), "rises_after_stop": int(np.count_nonzero(rises > stop)),
            "rdy_high_at_end": int(data["rdy"][-1] > 0.5 * vdd), "idd_pd_na": 1e9 * float(means[-1])}


def figures(cases):
    values = {}
    for name, found in cases.items():
        values |= {f"{name}_{key}": value for key, value in found.items()}
    values |= {"fall_max_ns": max(found["fall_ns"] for found in cases.values()),
               "pd_max_us": max(found["pd_us"] for found in cases.values()),
               "rises_after_stop": sum(found["rises_after_stop"] for found in cases.values()),
               "rdy_high_at_end": sum(found["rdy_high_at_end"] for found in cases.values())}
    return values


def measure():
    folder = report.folder()
    vdd = report.supply_volts()
    return figures({name: case_figures(read_wrdata(folder / f"clkstop_{kind}.txt", COLUMNS), vdd)
                    for kind, name in enumerate(CASES, 1)})


def main():
    return report.emit("clkstop", measure)


if __name__ == "__main__":
    sys.exit(main())
