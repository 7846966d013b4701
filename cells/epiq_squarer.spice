* ------------------------------------------------------------------------------
* epiq_squarer.spice: low-current squarer, crystal node to clock
* ------------------------------------------------------------------------------

.subckt epiq_squarer VDD VSS EN XIN ISQ CLK

* enable inverter; L = 0.5 um against leakage at ff, 70 C
XMEP  ENB   EN    VDD   VDD   sky130_fd_pr__pfet_01v8  w=0.84 l=0.5  nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMEN  ENB   EN    VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ISQ diode, 4 units of 12.5 nA
XMD1  ISQ   ISQ   VSS   VSS   sky130_fd_pr__nfet_01v8  w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD2  ISQ   ISQ   VSS   VSS   sky130_fd_pr__nfet_01v8  w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD3  ISQ   ISQ   VSS   VSS   sky130_fd_pr__nfet_01v8  w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD4  ISQ   ISQ   VSS   VSS   sky130_fd_pr__nfet_01v8  w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* power-down clamps
XMDOFF ISQ  ENB   VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPOFF PB   EN    VDD   VDD   sky130_fd_pr__pfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* turn-round leg, one NMOS unit into 3 PMOS units (4.2 nA each)
XMT   PB    ISQ   VSS   VSS   sky130_fd_pr__nfet_01v8  w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB1  PB    PB    VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2  PB    PB    VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB3  PB    PB    VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* replica of the first stage, input tied to output
* ------------------------------------------------------------------------------
* load 2.33 units, trimmed from the geometric mean of 2 and 3 (which left
* both thresholds 2.7 mV low at tt) so that they straddle REP evenly
XMR1  REP   PB    VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR2  REP   PB    VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* third of a unit: three units in series
XMR4  RH1   PB    VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR5  RH2   PB    RH1   VDD   sky130_fd_pr__pfet_01v8  w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR6  REP   PB    RH2   VDD   sky130_fd_pr__pfet_01v8  w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* input device copy
XMRN  REP   REP   VSS   VSS   sky130_fd_pr__nfet_01v8  w=2    l=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* input coupling and bias
* ------------------------------------------------------------------------------
* 0.51 pF; in series with the input node it adds about 40 fF to XIN
XCC   XIN   IN    sky130_fd_pr__cap_mim_m3_1  w=16 l=16
* pseudo-resistor: diode-connected pair, each well on its own terminal, so the
* I-V is odd and a symmetric sine leaves the mean of IN on REP. Its resistance
* at zero bias is set by leakage: about 6 GOhm at tt, 55 MOhm at ff 70 C and
* 0.6 TOhm at ss 0 C, where IN takes about 0.3 s to follow a step of REP.
XMRA  REP   REP   IN    IN    sky130_fd_pr__pfet_01v8  w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRB  IN    IN    REP   REP   sky130_fd_pr__pfet_01v8  w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* first stage: NMOS common source, starved PMOS load
* ------------------------------------------------------------------------------
* weak inversion at 8 to 12.5 nA; 4 um2, sigma(VT) 1.7 mV, gate well below Cc
XMI   OUT1  IN    VSS   VSS   sky130_fd_pr__nfet_01v8  w=2    l=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* load 2 units
XML1  OUT1  PB    VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML2  OUT1  PB    VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* hysteresis: a third unit while OUT1 is high, nUT*ln(3/2) ~ 17 mV
XML4  LH    PB    VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLS  OUT1  OUT2  LH    VDD   sky130_fd_pr__pfet_01v8  w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* clamp: OUT1 tops out near 0.8 V, so it swings about as far above REP as
* below it and both edges reach the second stage after similar delays
XMCL  VSS   VSS   OUT1  OUT1  sky130_fd_pr__pfet_01v8  w=0.42 l=1    nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* held low in power-down
XMLOFF OUT1 ENB   VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* second stage: replica's W/L and current, so it switches near OUT1 = REP
* ------------------------------------------------------------------------------
* small gate on OUT1; its short-channel offset is divided by the first stage's gain
XM2I  OUT2  OUT1  VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=0.5  nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XM2L1 OUT2  PB    VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2L2 OUT2  PB    VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2L4 L2H   PB    VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2L5 OUT2  PB    L2H   VDD   sky130_fd_pr__pfet_01v8  w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* held high in power-down
XM2OFF OUT2 EN    VDD   VDD   sky130_fd_pr__pfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* third stage: starved inverter, 50 to 70 nA
* ------------------------------------------------------------------------------
* about 55 nA
XM3PS P3    PB    VDD   VDD   sky130_fd_pr__pfet_01v8  w=12   l=1    nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM3P  OUT3  OUT2  P3    VDD   sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM3N  OUT3  OUT2  N3    VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 4 units, about 65 nA
XM3NS N3    ISQ   VSS   VSS   sky130_fd_pr__nfet_01v8  w=4    l=4    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* regenerative stage: starved Schmitt, 2 to 3 uA while switching
* ------------------------------------------------------------------------------
* short L for current; about 2.3 uA at tt
XM4PS P4    PB    VDD   VDD   sky130_fd_pr__pfet_01v8  w=8    l=0.25 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4P1 PM    OUT3  P4    VDD   sky130_fd_pr__pfet_01v8  w=0.84 l=0.3  nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM4P2 OUT4  OUT3  PM    VDD   sky130_fd_pr__pfet_01v8  w=0.84 l=0.3  nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* feedback weaker than the starving devices
XM4PF VSS   OUT4  PM    VDD   sky130_fd_pr__pfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM4N2 OUT4  OUT3  NM    VSS   sky130_fd_pr__nfet_01v8  w=0.84 l=0.3  nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM4N1 NM    OUT3  N4    VSS   sky130_fd_pr__nfet_01v8  w=0.84 l=0.3  nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM4NF VDD   OUT4  NM    VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* about 3 uA at tt; folded in 4 fingers to halve the drain junction
XM4NS N4    ISQ   VSS   VSS   sky130_fd_pr__nfet_01v8  w=48   l=0.15 nf=4 ad=6.96 as=6.96 pd=49.16 ps=49.16

* ------------------------------------------------------------------------------
* output NOR, CLK low in power-down
* ------------------------------------------------------------------------------
* sized for inv_2 plus 20 fF in about 1 ns
XMO1  PO    ENB   VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO2  CLK   OUT4  PO    VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO3  CLK   OUT4  VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMO4  CLK   ENB   VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends epiq_squarer
