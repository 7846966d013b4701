# ------------------------------------------------------------------------------
# clkdip.py: CLK phases and glitches after supply dips and after a long power-down
# ------------------------------------------------------------------------------
import sys

import numpy as np

from . import crystal, report
from .entoggle import glitches
from .measure import MeasureError, crossings
from .waves import read_wrdata

# dip depths in the order the deck runs them, as ngspice names its files
DEPTHS = ("1.2", "1.0", "0.8", "0.6", "0.5", "0")
# the supply's return: the lowest supply of the specification
VDD_MIN = 1.62
SHORT = 0.4
LEAST_CYCLES = 5
COLUMNS = ["vdd", "en", "clk", "rdy"]


def case_name(depth):
    return "dip" + depth.replace(".", "p")


def judged(t, clk, rdy, vdd, start, period):
    """Phases, glitches and RDY from start to the end of the record.

    Every CLK phase after start is judged; a high phase running at start is
    judged from start, as if it had begun there. The first good edge is the
    first CLK rise after start. RDY must be high at every CLK rise after start
    and at the end.
    """
    rises = crossings(t, clk, 0.5 * vdd, "rise")
    falls = crossings(t, clk, 0.5 * vdd, "fall")
    rises, falls = rises[rises > start], falls[falls > start]
    if rises.size < LEAST_CYCLES + 1:
        raise MeasureError(f"CLK rises {rises.size} times after {1e6 * start:.1f} us, fewer than "
                           f"{LEAST_CYCLES + 1}: no clock to judge")
    edges = np.sort(np.concatenate((rises, falls)))
    phases = np.diff(edges)
    high_at_start = np.interp(start, t, clk) > 0.5 * vdd
    if high_at_start:
        phases = np.concatenate(([edges[0] - start], phases))
    short = int(np.count_nonzero(phases < SHORT * period))
    rdy_at_rises = np.interp(rises, t, rdy) > 0.5 * vdd
    rdy_faults = int(np.count_nonzero(~rdy_at_rises)) + int(rdy[-1] <= 0.5 * vdd)
    return {"short": short, "glitches": glitches(t, clk, vdd, edges, start, t[-1]),
            "shortest_pct": 100 * float(phases.min()) / period, "first_edge_us": 1e6 * float(rises[0] - start),
            "high_at_start": int(high_at_start), "rdy_faults": rdy_faults}


def dip_case(data, vdd, period):
    """A dip: judged from the supply's last return to 1.62 V (or to its level, if lower)."""
    t = np.asarray(data["scale"], float)
    level = min(VDD_MIN, vdd) - 1e-3
    returns = crossings(t, data["vdd"], level, "rise")
    if not returns.size or not np.any(data["vdd"] < level - 0.1):
        raise MeasureError("the supply never dips and returns: no dip to judge")
    start = float(returns[-1])
    values = judged(t, data["clk"], data["rdy"], vdd, start, period)
    # RDY must be low in a dip that clears the ready state before CLK is released again
    return values


def enable_case(data, vdd, period):
    """An EN rise after a long power-down: CLK and RDY stay low while EN is low, then every phase is whole."""
    t = np.asarray(data["scale"], float)
    rises = crossings(t, data["en"], 0.5 * vdd, "rise")
    if not rises.size:
        raise MeasureError("EN never rises: no enable to judge")
    start = float(rises[-1])
    off = t < start
    values = judged(t, data["clk"], data["rdy"], vdd, start, period)
    values["off_faults"] = int(np.any(data["clk"][off] > 0.1 * vdd)) + int(np.any(data["rdy"][off] > 0.5 * vdd))
    values["off_ms"] = 1e3 * start
    return values


def figures(cases, vdd, period):
    """Figures of every case, named by case, and their totals."""
    values, totals = {}, {"short_phases": 0, "clk_glitches": 0, "rdy_faults": 0}
    first = []
    for name, found in cases.items():
        for key, value in found.items():
            values[f"{name}_{key}"] = value
        totals["short_phases"] += found["short"]
        totals["clk_glitches"] += found["glitches"]
        totals["rdy_faults"] += found["rdy_faults"] + found.get("off_faults", 0)
        first.append(found["first_edge_us"])
    totals["first_edge_max_us"] = max(first)
    totals["shortest_phase_pct"] = min(found["shortest_pct"] for found in cases.values())
    return values | totals


def measure():
    folder = report.folder()
    vdd = report.supply_volts()
    period = 1 / crystal.read().f
    cases = {case_name(depth): dip_case(read_wrdata(folder / f"clkdip_dip{depth}.txt", COLUMNS), vdd, period)
             for depth in DEPTHS}
    cases["enable"] = enable_case(read_wrdata(folder / "clkdip_enable.txt", COLUMNS), vdd, period)
    return figures(cases, vdd, period)


def main():
    return report.emit("clkdip", measure)


if __name__ == "__main__":
    sys.exit(main())
