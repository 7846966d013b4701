# ------------------------------------------------------------------------------
# osc.py: whole-oscillator bench with the crystal preset below steady state
# ------------------------------------------------------------------------------
import csv
import sys
from pathlib import Path

import numpy as np

from . import deck, ngspice, report
from .measure import (MeasureError, clock, crossings, envelope, fitted_period, growth_rate, mean_between,
                      operating_point_faults)
from .waves import read_wrdata

PRESETS = ngspice.ROOT / "benches" / "osc_preset.csv"
PRESET_SHARE = 0.85
STOP = 4e-3
SETTLE = 0.5e-3
CLOCK_FROM = 2e-3
# At 0.25 us the trapezoidal rule's phase error pulled f_clk 214 ppm low at tt
# (32.76623 against 32.77323 kHz at 0.05 us); at 0.05 us it is about 9 ppm.
MAX_STEP = 0.05e-6
TRIODE = 50e-3
WAVES = ["xin", "xout", "clk", "vdd", "in", "rep"]


def steady_amplitude(corner, table=PRESETS):
    """The steady XIN amplitude (V) that a transistor run found at this corner."""
    with Path(table).open() as file:
        rows = [row for row in csv.DictReader(line for line in file if not line.startswith("#"))]
    found = [row for row in rows if row.get("corner") == corner]
    if len(found) != 1:
        raise MeasureError(f"{table} has {len(found)} rows for corner {corner}, not one")
    return float(found[0]["a_steady_mv"]) * 1e-3


def write_deck(env, vpreset):
    return f"""* osc at {env['SIGNOFF_CORNER']}
{deck.oscillator(env, vpreset)}
.save v(xin) v(xout) v(clk) i(vdd) v(xdut.xsq.in) v(xdut.xsq.rep)
.control
set wr_singlescale
set wr_vecnames
op
wrdata osc_op.txt v(xin) v(xout)
tran 0.1u {STOP:g} 0 {MAX_STEP:g}
wrdata osc.txt v(xin) v(xout) v(clk) i(vdd) v(xdut.xsq.in) v(xdut.xsq.rep)
.endc
.end
"""


def figures(data, vdd):
    """Growth first; clock figures only for an envelope that grows."""
    t = data["scale"]
    times, amplitudes = envelope(t, data["xin"], start=SETTLE)
    values = {"growth_per_s": growth_rate(times, amplitudes), "a_first_mv": 1e3 * amplitudes[0],
              "a_last_mv": 1e3 * amplitudes[-1]}
    if values["growth_per_s"] <= 0:
        return values, (f"the XIN envelope does not grow ({values['growth_per_s']:.3g} /s from "
                        f"{values['a_first_mv']:.1f} mV): no sustained oscillation, so no clock figure")
    found = clock(t, data["clk"], vdd, start=CLOCK_FROM)
    rises = found["rises"]
    values |= {"f_clk_khz": found["f_hz"] / 1e3, "duty_pct": 100 * found["duty"],
               "idd_na": -1e9 * mean_between(t, data["vdd"], rises[0], rises[-1])}
    values |= swing(t, data, rises[0], rises[-1])
    # the squarer's input against its replica, while duty is read (a schematic node)
    values["in_offset_mv"] = 1e3 * mean_between(t, data["in"] - data["rep"], rises[0], rises[-1])
    return values, ""


def swing(t, data, first, last):
    """XIN's own frequency and both pins' extremes over the clock window.

    XIN's frequency is fitted through its rising and its falling crossings of
    its mean, each interpolated. A drifting mean moves the two sets of
    crossings apart at equal and opposite rates, so their mean period holds.
    """
    inside = (t >= first) & (t <= last)
    level = mean_between(t, data["xin"], first, last)
    periods = [fitted_period(crossings(t[inside], data["xin"][inside], level, edge)) for edge in ("rise", "fall")]
    values = {"f_xin_khz": 1e-3 / np.mean(periods)}
    for name in ("xin", "xout"):
        values[f"{name}_min_mv"] = 1e3 * float(data[name][inside].min())
        values[f"{name}_max_mv"] = 1e3 * float(data[name][inside].max())
    # below about 2 U_T of V_DS Mn has left saturation
    low = (data["xout"] < TRIODE).astype(float)
    values["xout_triode_pct"] = 100 * mean_between(t, low, first, last)
    return values


def measure():
    env = ngspice.environment()
    folder = Path(env["SIGNOFF_DIR"])
    preset = PRESET_SHARE * steady_amplitude(env["SIGNOFF_CORNER"])
    ngspice.run(write_deck(env, deck.preset_volts(preset)), folder, "osc")
    op = read_wrdata(folder / "osc_op.txt", ["xin", "xout"])
    faults = operating_point_faults(float(op["xin"][-1]), float(op["xout"][-1]))
    if faults:
        raise MeasureError("refused operating point: " + "; ".join(faults))
    values, verdict = figures(read_wrdata(folder / "osc.txt", WAVES), float(env["SIGNOFF_VDD"]))
    if verdict:
        print(f"osc: {verdict}")
    return values | {"a_preset_mv": 1e3 * preset}


def main():
    return report.emit("osc", measure)


if __name__ == "__main__":
    sys.exit(main())
