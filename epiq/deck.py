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


def pins(vdd, gm1=1, gm0=0, supply=None, areg=0):
    """Supplies of the IP, its pads and its host; EN, GM and AREG through 1 kOhm.

    supply is a source value that replaces the fixed vdd on every supply, and
    EN and a high GM or AREG pin then follow it. CLK carries an inv_2 and
    20 fF, RDY a host gate's input and its wire, 5 fF.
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
VAREG    areg_s   0   {level(areg)}
RAREG    areg_s   areg 1k
XLOAD    clk 0 0 vhost vhost clk_y sky130_fd_sc_hd__inv_2
CCLK     clk      0   20f
CRDY     rdy      0   5f
"""


def dut(name="XDUT", xin="xin", xout="xout", clk="clk", rdy="rdy", vdd="vdd", en="en", gm1="gm1", gm0="gm0",
        areg="areg", top="epiq"):
    """One instance of the top level (or of fixed_top's), pins in the order of its subcircuit."""
    return f"{name:<8} {vdd} 0 {en} {gm1} {gm0} {areg} {xin} {xout} {clk} {rdy} {top}"


# The controller's outputs: the thermometer KT0..KT12 (KTj = 1 for k >= j + 8,
# k in half units of IREF) and the detector's enable DET
CODE_NODES = " ".join(f"kt{j}" for j in range(13))
K_FLOOR = 7


def start_code(gm1=1, gm0=0):
    """S = 2N, the code that the controller gives whenever it does not regulate."""
    return 8 + 8 * gm1 + 4 * gm0


def code_sources(k, supply):
    """Sources that hold the code at k and DET low, in place of the controller.

    supply is the value of a high level (a number or a source expression).
    """
    if not K_FLOOR <= k <= 20:
        raise SimulationError(f"code {k} is outside {K_FLOOR} to 20")
    lines = [f"VKT{j:<4} kt{j:<4} 0   {supply if k >= j + 8 else 0}" for j in range(13)]
    return "\n".join(lines + ["VDET     det      0   0"])


def analog_blocks(k, supply, ref_out="iref"):
    """The top level's analog blocks, wired as in cells/epiq.spice, with the
    controller replaced by sources that hold the code at k and DET low.

    The reference's output node is ref_out, so that a bench can put an ammeter
    between it and the bias block's input (iref).
    """
    return f"""{code_sources(k, supply)}
XREF     vdd 0 eni {ref_out} pg pg epiq_ref
XBIAS    vdd 0 en clk det {CODE_NODES} iref xout isq irf idet eni epiq_bias
XCORE    vdd 0 xin xout irf epiq_pierce
XSQ      vdd 0 eni xin isq clk rdy epiq_squarer
XDET     vdd 0 det xin idet dhi dlo epiq_ampdet"""


def fixed_top(gm1=1, gm0=0):
    """The top level in fixed mode with the controller left out: subcircuit epiq_fixed.

    Its pins are the top level's. The controller's outputs are tied to what its
    combinational logic gives with AREG low: k = S for the pins GM1, GM0 given
    here, and DET = 0. The benches that read analog figures of fixed mode in
    a transient or over many decks (osc, growth, preset, model) use it: the
    controller's 1064 transistors make each time point about seven times
    dearer, and in a whole-IP transient its netlist drew a false supply
    current and lost its flops' state (design notes, section 10). CLK then
    misses the load of the controller's two clock-gate inputs, and the supply
    its fixed-mode draw, 1.6 nA at tt on the netlist alone.
    """
    k = start_code(gm1, gm0)
    code = " ".join("VDD" if k >= j + 8 else "VSS" for j in range(13))
    return f""".subckt epiq_fixed VDD VSS EN GM1 GM0 AREG XIN XOUT CLK RDY
* fixed mode, k = S = {k}, DET = 0
XREF   VDD VSS ENI IREF PGREF PGREF epiq_ref
XBIAS  VDD VSS EN CLK VSS {code}
+      IREF XOUT ISQ IRF IDET ENI epiq_bias
XCORE  VDD VSS XIN XOUT IRF epiq_pierce
XSQ    VDD VSS ENI XIN ISQ CLK RDY epiq_squarer
XDET   VDD VSS VSS XIN IDET DHI DLO epiq_ampdet
.ends epiq_fixed"""


def includes(header, netlist):
    return f""".include "{header}"
.include "{netlist}"
.include "{ROOT / 'cells' / 'epiq.spice'}"
.include "{ROOT / 'benches' / 'xtal.spice'}"
{kit_cell('sky130_fd_sc_hd__inv_2')}"""


def oscillator(env, vpreset):
    """The IP in fixed mode on the bench crystal, preset through Cm (preset_volts), at the command's corner.

    The controller is left out (fixed_top): in a whole-IP transient its
    gate-level netlist drew a false 35 uA for tens of microseconds at tt and
    lost its flops' state (design notes, section 10), and in fixed mode its
    outputs are the constants that fixed_top ties.
    """
    return f"""{includes(env['SIGNOFF_HEADER'], env['SIGNOFF_NETLIST'])}
{fixed_top()}
{pins(float(env['SIGNOFF_VDD']))}
{dut(top='epiq_fixed')}
XBOARD   xin xout vpad 0 xtal_board
XXTAL    xin xout xtal_motional vpreset={vpreset:.6g}"""
