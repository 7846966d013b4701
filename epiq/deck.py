# ------------------------------------------------------------------------------
# deck.py: shared pieces of the command benches' decks
# ------------------------------------------------------------------------------
import math
import os
import re
from pathlib import Path

from . import crystal
from .ngspice import ROOT, SimulationError

CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"


def kit_cell(name):
    """One standard cell's subcircuit, read from the kit at run time."""
    found = re.search(rf"(?ms)^\.subckt {re.escape(name)} .*?^\.ends", CELLS.read_text())
    if not found:
        raise SimulationError(f"{CELLS} has no cell {name}")
    return found[0] + "\n"


def motional_current(amplitude, xtal=None):
    """Motional current amplitude (A) that swings XIN by amplitude (V)."""
    xtal = xtal or crystal.read()
    return amplitude * 2 * math.pi * xtal.f * xtal.xin_cap


def preset_volts(amplitude, xtal=None):
    """Step on Cm that starts the motional current of an XIN amplitude (V): Im / (w * Cm)."""
    xtal = xtal or crystal.read()
    return amplitude * xtal.xin_cap / xtal.cm


def pins(vdd, gm1=1, gm0=0, supply=None):
    """Supplies of the IP, its pads and its host, and EN and GM through 1 kOhm.

    supply is a source value that replaces the fixed vdd on every supply, and
    EN and a high GM pin then follow it.
    """
    supply = supply or f"{vdd:g}"
    level = lambda on: supply if on else "0"
    return f"""VDD      vdd      0   {supply}
VPAD     vpad     0   {supply}
VHOST    vhost    0   {supply}
VEN      en_s     0   {supply}
REN      en_s     en  1k
VGM1     gm1_s    0   {level(gm1)}
RGM1     gm1_s    gm1 1k
VGM0     gm0_s    0   {level(gm0)}
RGM0     gm0_s    gm0 1k
XLOAD    clk 0 0 vhost vhost clk_y sky130_fd_sc_hd__inv_2
CCLK     clk      0   20f
"""


def includes(header, netlist):
    return f""".include "{header}"
.include "{netlist}"
.include "{ROOT / 'cells' / 'epiq.spice'}"
.include "{ROOT / 'benches' / 'xtal.spice'}"
{kit_cell('sky130_fd_sc_hd__inv_2')}"""


def oscillator(env, vpreset):
    """The whole IP on the bench crystal, preset through Cm (preset_volts), at the command's corner."""
    return f"""{includes(env['SIGNOFF_HEADER'], env['SIGNOFF_NETLIST'])}
{pins(float(env['SIGNOFF_VDD']))}
XDUT     vdd 0 en gm1 gm0 xin xout clk rdy epiq
XBOARD   xin xout vpad 0 xtal_board
XXTAL    xin xout xtal_motional vpreset={vpreset:.6g}"""
