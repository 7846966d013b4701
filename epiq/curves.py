# ------------------------------------------------------------------------------
# curves.py: reference current against temperature and supply
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

from . import iref, ngspice, report
from .measure import MeasureError, mean_between
from .waves import read_wrdata

# Temperature is a DC sweep at the corner's supply; the supply, whose five
# sources move together, one operating point a step at the corner's
# temperature. The Oguey loop has a zero-current state, but SENSE's DC path
# leaves it no solution: each operating point (gmin stepping) found the
# running state, and each sweep's ends agree with a settled transient from a
# supply ramp within 0.014 % (tt, ss_cold, ff_hot), so no transient per point.
TEMPS_C = np.arange(0.0, 71.0, 10.0)
SUPPLIES_V = np.round(np.arange(1.62, 1.981, 0.06), 2)
SUPPLY_SOURCES = ("vdd", "vpad", "vhost", "ven", "vgm1")
# below half the design value of 25 nA the reference is not running
RUNNING_A = 12.5e-9
# transient check: a 10 us supply ramp, then IREF averaged over the last
# 100 us of a 1 ms hold, past the start-up's settling tail
RAMP = 10e-6
HOLD = 1e-3
AVERAGE = 100e-6
# largest gap between a swept point and its settled transient
AGREE = 0.01


# ---- decks -------------------------------------------------------------------

def circuit(env, vdd, supply=None):
    """The iref bench's circuit: the whole IP with an ammeter on IREF, and the crystal board."""
    return iref.circuit(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vdd, supply)


def sweep_deck(env):
    """Operating point at the corner, a DC sweep of temperature, and one operating point a supply."""
    vdd, temp = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])
    points = []
    for index, supply in enumerate(SUPPLIES_V):
        points += [f"alter {source} = {supply:g}" for source in SUPPLY_SOURCES]
        points += ["op", f"wrdata curves_vdd_{index}.txt i(vamp)"]
    lines = "\n".join(points)
    return f"""* curves sweeps at {env['SIGNOFF_CORNER']}
{circuit(env, vdd)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option temp={temp:g}
op
wrdata curves_op.txt i(vamp)
dc temp {TEMPS_C[0]:g} {TEMPS_C[-1]:g} {TEMPS_C[1] - TEMPS_C[0]:g}
wrdata curves_temp.txt i(vamp)
option temp={temp:g}
{lines}
.endc
.end
"""


def check_deck(env, vdd, temp):
    """A supply ramp to vdd at temp, held until the reference has settled."""
    supply = f"pwl(0 0 {RAMP:g} {vdd:g})"
    return f"""* curves check at {env['SIGNOFF_CORNER']}, {vdd:g} V, {temp:g} C
{circuit(env, vdd, supply=supply)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option temp={temp:g}
tran 1u {HOLD:g} 0 2u
wrdata check.txt i(vamp)
.endc
.end
"""


# ---- figures -----------------------------------------------------------------

def share_slope(x, y, at):
    """Slope of a least-squares line through (x, y), as a share of the line's value at at."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if x.size < 3 or x.shape != y.shape:
        raise MeasureError("a fitted slope needs three or more points, one value for each")
    slope, offset = np.polyfit(x, y, 1)
    value = slope * at + offset
    if value <= 0:
        raise MeasureError(f"the fitted line is {value:.3g} at {at:g}: no share of it")
    return float(slope / value)


def running(name, x, current):
    """Refuse a point at which the reference is not running."""
    low = np.nonzero(~(np.asarray(current, float) >= RUNNING_A))[0]
    if low.size:
        raise MeasureError(f"IREF is {1e9 * current[low[0]]:.3g} nA at {name} {x[low[0]]:g}, below "
                           f"{1e9 * RUNNING_A:g} nA: the reference is not running")


def settled(path):
    """IREF (A) averaged over the end of a check transient."""
    data = read_wrdata(path, ["iref"])
    t = data["scale"]
    return mean_between(t, data["iref"], t[-1] - AVERAGE, t[-1])


def agreed(name, x, swept, transient):
    """The swept point must be the state that a settled transient reaches."""
    if not abs(swept / transient - 1) <= AGREE:
        raise MeasureError(f"at {name} {x:g} the sweep gives {1e9 * swept:.4g} nA and the settled transient "
                           f"{1e9 * transient:.4g} nA: the sweep is not in the running state")


def write_curve(path, name, x, current):
    np.savetxt(path, np.column_stack((x, 1e9 * np.asarray(current))), fmt="%.7g", delimiter=",",
               header=f"{name},iref_na", comments="")


def checks(vdd, temp):
    """The ends of each sweep, each checked by a transient: (sweep, end, check supply, check temperature)."""
    return {"temp_low": ("temperature (C)", 0, vdd, TEMPS_C[0]),
            "temp_high": ("temperature (C)", -1, vdd, TEMPS_C[-1]),
            "vdd_low": ("supply (V)", 0, SUPPLIES_V[0], temp),
            "vdd_high": ("supply (V)", -1, SUPPLIES_V[-1], temp)}


def figures(folder, vdd, temp):
    """Both curves from the sweep deck's data, each end checked against its settled transient."""
    folder = Path(folder)
    corner = float(read_wrdata(folder / "curves_op.txt", ["iref"])["iref"][-1])
    sweep = read_wrdata(folder / "curves_temp.txt", ["iref"])
    if not np.allclose(sweep["scale"], TEMPS_C):
        raise MeasureError(f"the temperature sweep ran over {sweep['scale']}, not {TEMPS_C}")
    curves = {"temperature (C)": (TEMPS_C, sweep["iref"]),
              "supply (V)": (SUPPLIES_V, np.array([read_wrdata(folder / f"curves_vdd_{index}.txt", ["iref"])["iref"][-1]
                                                   for index in range(SUPPLIES_V.size)]))}
    running("the corner's supply (V)", [vdd], [corner])
    for name, (x, current) in curves.items():
        running(name, x, current)
    gaps = []
    for key, (name, end, _, _) in checks(vdd, temp).items():
        x, current = curves[name]
        transient = settled(folder / key / "check.txt")
        running(name, [x[end]], [transient])
        agreed(name, x[end], current[end], transient)
        gaps.append(abs(current[end] / transient - 1))

    write_curve(folder / "curves_temp.csv", "temp_c", *curves["temperature (C)"])
    write_curve(folder / "curves_vdd.csv", "vdd_v", *curves["supply (V)"])
    typical_vdd, typical_temp = ngspice.typical_corner()
    return {"iref_na": 1e9 * corner,
            "iref_tc_pct_per_c": 100 * share_slope(*curves["temperature (C)"], typical_temp),
            "iref_line_pct_per_v": 100 * share_slope(*curves["supply (V)"], typical_vdd),
            "sweep_gap_pct": 100 * max(gaps)}


def measure():
    env = ngspice.environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd, temp = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])
    ngspice.run(sweep_deck(env), folder, "curves")
    for key, (_, _, check_vdd, check_temp) in checks(vdd, temp).items():
        (folder / key).mkdir(exist_ok=True)
        ngspice.run(check_deck(env, check_vdd, check_temp), folder / key, "check")
    return figures(folder, vdd, temp)


def main():
    return report.emit("curves", measure)


if __name__ == "__main__":
    sys.exit(main())
