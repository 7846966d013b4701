* ------------------------------------------------------------------------------
* xtal.spice: bench crystal, load capacitors and pad parasitics
* ------------------------------------------------------------------------------

* Board and package side of the two crystal pins
.subckt xtal_board XIN XOUT VDD VSS
* load capacitors
CL1      XIN   VSS   14p
CL2      XOUT  VSS   14p
* pad, package and board
CPAD1    XIN   VSS   1.0p
CPAD2    XOUT  VSS   1.0p
CPINS    XIN   XOUT  0.3p
* pad ESD, 100 um2 of junction on each side
* The kit's pd2nw_05v5 diode stalls ngspice's operating point even alone, so
* the supply-side diode is a gate-off PMOS clamp whose drain is that junction.
XESDN1   VSS   XIN   sky130_fd_pr__diode_pw2nd_05v5  area=100  perim=40
XESDP1   XIN   VDD   VDD   VDD   sky130_fd_pr__pfet_01v8  w=10 l=0.5 nf=1 ad=100 as=2.9 pd=40 ps=20.58
XESDN2   VSS   XOUT  sky130_fd_pr__diode_pw2nd_05v5  area=100  perim=40
XESDP2   XOUT  VDD   VDD   VDD   sky130_fd_pr__pfet_01v8  w=10 l=0.5 nf=1 ad=100 as=2.9 pd=40 ps=20.58
* crystal shunt capacitance
C0       XIN   XOUT  1.5p
.ends xtal_board

* Motional branch, series resonance at 32.768 kHz
* PRESET is a step source in series with Cm: Cm charges to VPRESET at the
* operating point, and the source drops to zero at t = 0, so the crystal starts
* ringing with a motional current amplitude of VPRESET*2*pi*f*Cm and no kick
* at either pin.
.subckt xtal_motional A B vpreset=0
RM       A     m1    70k
LM       m1    m2    7863.5
CM       m2    m3    3f
VPRESET  m3    B     pwl(0 {vpreset} 1n 0)
.ends xtal_motional
