# ------------------------------------------------------------------------------
# iref.py: reference current at a corner or sample, against nominal
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

from . import deck, ngspice, report
from .measure import MeasureError, mean_between
from .waves import read_wrdata

VDD_LOW = 1.62
VDD_HIGH = 1.98
RAMP = 10e-6
# supply steps: (start of hold, end of hold); IREF is averaged over the last 100 us of each.
# The corner's supply comes first and is held past the start-up's settling
# tail (about 0.3 to 0.45 ms), which the low step would otherwise read as line
# sensitivity (0.91 %/V at tt against 0.15 %/V settled).
HOLDS = {"corner": (RAMP, 1.0e-3), "low": (1.1e-3, 1.6e-3), "high": (1.7e-3, 2.2e-3)}
AVERAGE = 100e-6
RUNNING_SHARE = 0.5


def supply(vdd):
    """PWL of the supply: a 10 us ramp to the corner's vdd, then 1.62 V, then 1.98 V."""
    points = [(0, 0), (RAMP, vdd), (HOLDS["corner"][1], vdd), (HOLDS["low"][0], VDD_LOW),
              (HOLDS["low"][1], VDD_LOW), (HOLDS["high"][0], VDD_HIGH), (HOLDS["high"][1], VDD_HIGH)]
    return "pwl(" + " ".join(f"{t:g} {v:g}" for t, v in points) + ")"


def circuit(header, netlist, vdd, supply=None):
    """The whole IP wired as its top level, an ammeter between the reference and the bias block, and the crystal board."""
    return f"""{deck.includes(header, netlist)}
{deck.pins(vdd, supply=supply)}
XREF     vdd 0 eni iref_ref pg pg epiq_ref
VAMP     iref_ref iref 0
XBIAS    vdd 0 en clk gm1 gm0 iref xout isq irf eni epiq_bias
XCORE    vdd 0 xin xout irf epiq_pierce
XSQ      vdd 0 eni xin isq clk rdy epiq_squarer
XBOARD   xin xout vpad 0 xtal_board
.save i(vamp)"""


def write_deck(title, header, netlist, vdd):
    return f"""* {title}
{circuit(header, netlist, vdd, supply(vdd))}
.control
set wr_singlescale
set wr_vecnames
tran 1u {HOLDS['high'][1]:g} 0 2u
wrdata iref.txt i(vamp)
.endc
.end
"""


def currents(path):
    """IREF (A) at the end of each supply hold."""
    data = read_wrdata(path, ["iref"])
    t, i = data["scale"], data["iref"]
    found = {name: mean_between(t, i, end - AVERAGE, end) for name, (_, end) in HOLDS.items()}
    for name, value in found.items():
        if not np.isfinite(value) or value <= 0:
            raise MeasureError(f"IREF at the {name} supply is {value:.3g} A: the reference is not running")
    return found


def figures(at_corner, nominal):
    """Deviation from nominal, and the size of the line sensitivity per volt as a share of the corner's value."""
    if min(at_corner["corner"], nominal["corner"]) < RUNNING_SHARE * 25e-9:
        raise MeasureError("IREF is below half its design value: the reference did not reach its running state")
    return {"iref_na": 1e9 * at_corner["corner"], "iref_nominal_na": 1e9 * nominal["corner"],
            "iref_dev_pct": 100 * (at_corner["corner"] / nominal["corner"] - 1),
            "line_pct_per_v": 100 * abs(at_corner["high"] - at_corner["low"]) / (VDD_HIGH - VDD_LOW) / at_corner["corner"]}


def measure():
    env = ngspice.environment()
    folder = Path(env["SIGNOFF_DIR"])
    ngspice.run(write_deck(f"iref at {env['SIGNOFF_CORNER']} {env['SIGNOFF_SEED']}", env["SIGNOFF_HEADER"],
                           env["SIGNOFF_NETLIST"], float(env["SIGNOFF_VDD"])), folder, "iref")
    at_corner = currents(folder / "iref.txt")
    header, vdd = ngspice.nominal_header()
    (folder / "nominal_header.spice").write_text(header)
    nominal_folder = folder / "nominal"
    nominal_folder.mkdir(exist_ok=True)
    ngspice.run(write_deck("iref at nominal tt", folder / "nominal_header.spice", env["SIGNOFF_NETLIST"], vdd),
                nominal_folder, "iref")
    return figures(at_corner, currents(nominal_folder / "iref.txt"))


def main():
    return report.emit("iref", measure)


if __name__ == "__main__":
    sys.exit(main())
