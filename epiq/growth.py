# ------------------------------------------------------------------------------
# growth.py: small-signal start-up of the whole oscillator
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

from . import deck, ngspice, report
from .measure import MeasureError, envelope, growth_rate, operating_point_faults
from .waves import read_wrdata

# XIN amplitude of the preset, well inside the small-signal range (A << n U_T)
PRESET = 3e-3
# Fitted from 0.5 ms on, the rate up to 5 ms lies within 0.12 % of the rate
# up to 20 ms at tt, ss_cold and ff_hot (0.4 % up to 3 ms, 0.8 % up to 2 ms).
STOP = 5e-3
SETTLE = 0.5e-3
# At tt over 5 ms: 15.399, 15.654, 15.730, 15.750, 15.756 and 15.758 /s at
# 1.6, 0.8, 0.4, 0.2, 0.1 and 0.05 us; halving 0.4 us moves the rate 0.13 %.
MAX_STEP = 0.4e-6
ENVELOPE_CSV = "growth_envelope.csv"


def write_deck(env, vpreset):
    return f"""* growth at {env['SIGNOFF_CORNER']}
{deck.oscillator(env, vpreset)}
.save v(xin) v(xout)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata growth_op.txt v(xin) v(xout)
tran 0.1u {STOP:g} 0 {MAX_STEP:g}
wrdata growth.txt v(xin)
.endc
.end
"""


def envelope_figures(t, xin):
    """Envelope after the settling time, and the growth rate fitted through it."""
    times, amplitudes = envelope(t, xin, start=SETTLE)
    return times, amplitudes, {"growth_per_s": growth_rate(times, amplitudes), "a_first_mv": 1e3 * amplitudes[0],
                               "a_last_mv": 1e3 * amplitudes[-1]}


def write_envelope(path, times, amplitudes):
    np.savetxt(path, np.column_stack((1e3 * times, 1e3 * amplitudes)), fmt="%.7g", delimiter=",",
               header="time_ms,xin_amplitude_mv", comments="")


def figures(folder):
    """Growth figures from the deck's data, on a Pierce bias point that holds; the envelope is written out."""
    folder = Path(folder)
    op = read_wrdata(folder / "growth_op.txt", ["xin", "xout"])
    faults = operating_point_faults(float(op["xin"][-1]), float(op["xout"][-1]))
    if faults:
        raise MeasureError("refused operating point: " + "; ".join(faults))
    data = read_wrdata(folder / "growth.txt", ["xin"])
    times, amplitudes, values = envelope_figures(data["scale"], data["xin"])
    write_envelope(folder / ENVELOPE_CSV, times, amplitudes)
    return values


def measure():
    env = ngspice.environment()
    folder = Path(env["SIGNOFF_DIR"])
    ngspice.run(write_deck(env, deck.preset_volts(PRESET)), folder, "growth")
    return figures(folder)


def main():
    return report.emit("growth", measure)


if __name__ == "__main__":
    sys.exit(main())
