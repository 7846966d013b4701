# ------------------------------------------------------------------------------
# preset.py: steady crystal amplitude for the osc bench's preset
# ------------------------------------------------------------------------------
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import crystal, deck, ngspice, osc
from .measure import MeasureError, crossings, envelope, growth_rate, mean_between
from .waves import WaveError, read_wrdata

AMPLITUDES_MV = (240, 300, 360, 420)
STOP = 10e-3
WINDOW = 2e-3
MAX_STEP = 0.25e-6
# The free-running pair starts below and above the forced-current figure,
# which lies within about 5 % of the transients' steady amplitude; a start
# that still grows (or decays) is moved on by STRETCH, at most TRIES times.
BRACKET = (0.85, 1.05)
STRETCH = 0.08
TRIES = 3


def write_deck(env, current, frequency):
    """The whole IP with the motional branch replaced by a sine current into XIN out of XOUT."""
    vdd = float(env["SIGNOFF_VDD"])
    return f"""* preset at {env['SIGNOFF_CORNER']}, {current:.4g} A
{deck.includes(env['SIGNOFF_HEADER'], env['SIGNOFF_NETLIST'])}
{deck.fixed_top()}
{deck.pins(vdd)}
{deck.dut(top='epiq_fixed')}
XBOARD   xin xout vpad 0 xtal_board
IM       xout xin sin(0 {current:.6g} {frequency:g})
.save v(xin) v(xout)
.control
set wr_singlescale
set wr_vecnames
tran 0.1u {STOP:g} 0 {MAX_STEP:g}
wrdata preset.txt v(xin) v(xout)
.endc
.end
"""


def large_signal_rneg(data, current, frequency):
    """-2 P / Im^2 over whole cycles of the last window: the resistance that the motional current sees."""
    t = data["scale"]
    drive = current * np.sin(2 * np.pi * frequency * t)
    cuts = crossings(t, drive, 0.0, "rise")
    cuts = cuts[cuts >= t[-1] - WINDOW]
    if cuts.size < 3:
        raise MeasureError("too few whole cycles in the last window")
    # power delivered by the current source into the circuit; a negative resistance returns it
    power = mean_between(t, (data["xin"] - data["xout"]) * drive, cuts[0], cuts[-1])
    times, amplitudes = envelope(t, data["xin"], start=cuts[0])
    return 2 * power / current ** 2, float(np.mean(amplitudes))


def steady(points, rm):
    """XIN amplitude at which the large-signal |Rneg| falls to Rm, by linear interpolation."""
    points = sorted(points)
    for (a0, r0), (a1, r1) in zip(points[:-1], points[1:]):
        if r0 >= rm >= r1:
            return a0 + (r0 - rm) / (r0 - r1) * (a1 - a0)
    raise MeasureError(f"|Rneg| does not cross Rm over XIN amplitudes {[round(1e3 * a) for a, _ in points]} mV")


def zero_growth(below, above):
    """XIN amplitude of zero envelope growth between a transient that grows and one that decays.

    Each is (mean amplitude, growth per second); the growth is taken as linear
    in amplitude between them.
    """
    (a0, g0), (a1, g1) = below, above
    if not (g0 > 0 > g1 and a1 > a0):
        raise MeasureError(f"not a bracket: growth {g0:.3g} /s at {1e3 * a0:.1f} mV and {g1:.3g} /s at "
                           f"{1e3 * a1:.1f} mV")
    return a0 + g0 * (a1 - a0) / (g0 - g1)


def free_running(env, folder, amplitude):
    """Mean XIN amplitude and envelope growth of the whole IP started at amplitude."""
    folder.mkdir(exist_ok=True)
    ngspice.run(osc.write_deck(env, deck.preset_volts(amplitude)), folder, "osc")
    data = read_wrdata(folder / "osc.txt", osc.WAVES)
    times, amplitudes = envelope(data["scale"], data["xin"], start=osc.SETTLE)
    return float(np.mean(amplitudes)), growth_rate(times, amplitudes)


def bracket(env, folder, forced):
    """A free-running start that grows and one that decays, moving each start outwards until it does."""
    found = []
    for side, (share, sign) in enumerate(zip(BRACKET, (1, -1))):
        for attempt in range(TRIES):
            run = free_running(env, folder / f"free{side}_{attempt}", share * forced)
            if sign * run[1] > 0:
                found.append(run)
                break
            share -= sign * STRETCH
        else:
            raise MeasureError(f"no start {'below' if sign > 0 else 'above'} the steady amplitude in {TRIES} tries, "
                               f"the last at {1e3 * run[0]:.1f} mV with growth {run[1]:.3g} /s")
    return found


def main():
    try:
        env = ngspice.environment()
        folder = Path(env["SIGNOFF_DIR"])
        xtal = crystal.read()
        points = []
        for amplitude in AMPLITUDES_MV:
            current = deck.motional_current(1e-3 * amplitude, xtal)
            run = folder / f"a{amplitude}"
            run.mkdir(exist_ok=True)
            ngspice.run(write_deck(env, current, xtal.f), run, "preset")
            rneg, measured = large_signal_rneg(read_wrdata(run / "preset.txt", ["xin", "xout"]), current, xtal.f)
            print(f"rneg_a{amplitude}_kohm = {-rneg / 1e3:.5g}")
            print(f"xin_a{amplitude}_mv = {1e3 * measured:.5g}")
            points.append((measured, -rneg))
        forced = steady(points, xtal.rm)
        print(f"a_forced_mv = {1e3 * forced:.5g}")

        # the free-running pair, one started below and one above
        pair = bracket(env, folder, forced)
        for name, (amplitude, growth) in zip(("below", "above"), pair):
            print(f"a_{name}_mv = {1e3 * amplitude:.5g}")
            print(f"growth_{name}_per_s = {growth:.5g}")
        print(f"a_steady_mv = {1e3 * zero_growth(*pair):.5g}")
    except (MeasureError, WaveError, ngspice.SimulationError, crystal.CrystalError) as fault:
        print(f"preset: {fault}", file=sys.stderr)
        return 1
    return 0


def table(corners=("tt", "ss_cold", "ss_hot", "ff_hot")):
    """Run the preset bench at each corner through the sign-off command and write the osc bench's table."""
    logs = {corner: ngspice.ROOT / "build" / f"preset.{corner}.log" for corner in corners}
    logs[corners[0]].parent.mkdir(exist_ok=True)
    runs = {corner: subprocess.Popen(["signoff", "sim", "signoff/epiq.toml", "preset", "--corner", corner,
                                      "--out", f"build/signoff/preset_{corner}"], cwd=ngspice.ROOT,
                                     stdout=log.open("w"), stderr=subprocess.STDOUT) for corner, log in logs.items()}
    for run in runs.values():
        run.wait()
    columns = ("a_steady_mv", "a_below_mv", "growth_below_per_s", "a_above_mv", "growth_above_per_s", "a_forced_mv")
    rows = []
    for corner, run in runs.items():
        text = logs[corner].read_text()
        found = [re.search(rf"\b{name}=([-+0-9.eE]+)", text) for name in columns]
        if run.returncode != 0 or not all(found):
            print(f"preset: no steady amplitude at {corner}; see {logs[corner]}", file=sys.stderr)
            return 1
        rows.append(",".join([corner] + [f"{float(match[1]):.4g}" for match in found]))
    path = ngspice.ROOT / "benches" / "osc_preset.csv"
    path.write_text("# osc_preset.csv: generated by make preset (epiq/preset.py). a_steady_mv is the XIN amplitude\n"
                    "# of zero envelope growth between two free-running transients of the whole IP, one started\n"
                    "# below it and one above; a_forced_mv is where the large-signal |Rneg| under a forced\n"
                    "# motional current equals Rm\n"
                    "corner," + ",".join(columns) + "\n" + "\n".join(rows) + "\n")
    print(path.read_text(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(table() if sys.argv[1:] == ["table"] else main())
