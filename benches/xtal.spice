* ------------------------------------------------------------------------------
* xtal.spice: bench crystal, load capacitors and pad parasitics
* ------------------------------------------------------------------------------
* The one definition of the bench crystal: the Python benches read the default
* parameters of these two subcircuits (epiq/crystal.py), so another crystal is
* a change here alone.

* Board and package side of the two crystal pins
.subckt xtal_board XIN XOUT VDD VSS c0=1.5p cl=14p cpad=1.0p cpins=0.3p
* load capacitors
CL1      XIN   VSS   {cl}
CL2      XOUT  VSS   {cl}
* pad, package and board
CPAD1    XIN   VSS   {cpad}
CPAD2    XOUT  VSS   {cpad}
CPINS    XIN   XOUT  {cpins}
* pad ESD, 100 um2 of junction on each side
* The kit's pd2nw_05v5 diode stalls ngspice's operating point even alone, so
* the supply-side diode is a gate-off PMOS clamp whose drain is that junction.
XESDN1   VSS   XIN   sky130_fd_pr__diode_pw2nd_05v5  area=100  perim=40
XESDP1   XIN   VDD   VDD   VDD   sky130_fd_pr__pfet_01v8  w=10 l=0.5 nf=1 ad=100 as=2.9 pd=40 ps=20.58
XESDN2   VSS   XOUT  sky130_fd_pr__diode_pw2nd_05v5  area=100  perim=40
XESDP2   XOUT  VDD   VDD   VDD   sky130_fd_pr__pfet_01v8  w=10 l=0.5 nf=1 ad=100 as=2.9 pd=40 ps=20.58
* crystal shunt capacitance
C0       XIN   XOUT  {c0}
.ends xtal_board

* Motional branch, series resonance at f: Lm = 1/((2 pi f)^2 Cm)
* PRESET is a step source in series with Cm: Cm charges to VPRESET at the
* operating point, and the source drops to zero at t = 0, so the crystal starts
* ringing with a motional current amplitude of VPRESET*2*pi*f*Cm and no kick
* at either pin. The drop takes 1 us, 3 % of a period: a 1 ns drop of the
* kilovolt step stopped one mismatch sample on a time step too small.
.subckt xtal_motional A B vpreset=0 f=32768 rm=70k cm=3f
RM       A     m1    {rm}
LM       m1    m2    {1/(39.47841760435743*f*f*cm)}
CM       m2    m3    {cm}
VPRESET  m3    B     pwl(0 {vpreset} 1u 0)
.ends xtal_motional
