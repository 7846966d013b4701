# ------------------------------------------------------------------------------
# regidd.py: supply current with the code forced, at the regulated amplitudes
# ------------------------------------------------------------------------------
# The analog blocks of the IP run with the code held by the bench at S = 16
# (fixed mode) and at k = 9 and 8, the levels the regulation holds near
# 150 and 130 mV at XIN; the crystal is preset at that level. The supply
# current is the time-weighted mean over whole CLK cycles of the last
# millisecond. The controller is left out (its 1064 transistors would
# multiply the CPU time); its own draw, 4.73 nA regulating on its netlist
# alone at tt (design review, finding R18), is not in these figures.
import sys
from pathlib import Path

from . import deck, ngspice, report
from .measure import clock, envelope, mean_between
from .waves import read_wrdata

# code: XIN amplitude of the preset (V)
CASES = {16: 0.28, 9: 0.15, 8: 0.13}
STOP = 2.5e-3
MEAN_FROM = 1.5e-3
MAX_STEP = 0.5e-6


def write_deck(env, k, amplitude):
    vdd = float(env["SIGNOFF_VDD"])
    return f"""* regidd at {env['SIGNOFF_CORNER']}, k = {k}
{deck.includes(env['SIGNOFF_HEADER'], env['SIGNOFF_NETLIST'])}
{deck.pins(vdd)}
{deck.analog_blocks(k, f"{vdd:g}")}
XBOARD   xin xout vpad 0 xtal_board
XXTAL    xin xout xtal_motional vpreset={deck.preset_volts(amplitude):.6g}
.option klu
.save v(xin) v(clk) i(vdd)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1u {STOP:g} 0 {MAX_STEP:g}
wrdata regidd.txt v(xin) v(clk) i(vdd)
.endc
.end
"""


def measure():
    env = ngspice.environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    values = {}
    for k, amplitude in CASES.items():
        name = f"regidd_k{k}"
        ngspice.run(write_deck(env, k, amplitude), folder, name, minutes=40)
        (folder / "regidd.txt").rename(folder / f"{name}.txt")
        data = read_wrdata(folder / f"{name}.txt", ["xin", "clk", "vdd"])
        t = data["scale"]
        rises = clock(t, data["clk"], vdd, start=MEAN_FROM)["rises"]
        _, amplitudes = envelope(t, data["xin"], start=MEAN_FROM)
        values[f"idd_k{k}_na"] = -1e9 * mean_between(t, data["vdd"], rises[0], rises[-1])
        values[f"a_k{k}_mv"] = 1e3 * float(amplitudes.mean())
    return values


def main():
    return report.emit("regidd", measure)


if __name__ == "__main__":
    sys.exit(main())
