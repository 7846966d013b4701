* ------------------------------------------------------------------------------
* epiq_squarer.spice: low-current squarer, crystal node to clock
* ------------------------------------------------------------------------------

.subckt epiq_squarer VDD VSS EN XIN ISQ CLK RDY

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
XMGOFF PASSGATE EN VDD VDD   sky130_fd_pr__pfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* turn-round leg, one NMOS unit into 3 PMOS units (4.2 nA each)
XMT   PB    ISQ   VSS   VSS   sky130_fd_pr__nfet_01v8  w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB1  PB    PB    VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2  PB    PB    VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB3  PB    PB    VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* quiet copy of PB for the first stage's loads
* ------------------------------------------------------------------------------
* Mirrored at 24 units, the turn-round leg's noise on PB would set the jitter.
* PBQUIET follows PB through XMPASS1 and XMPASS2 at V_DS = 0, whose gates sit
* one NMOS V_GS above PB at the current of XMSRC, so that their channel is
* about 20 U_T / I(XMSRC) = 0.4 GOhm at every corner: with XCQ and the load
* gates the corner is near 1 kHz, where the period weighting drops the noise.
* 1.2 nA at tt; narrow for a small current
XMSRC PASSGATE PB   VDD   VDD   sky130_fd_pr__pfet_01v8  w=0.42 l=16   nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* gate bias, diode on PB
XMPG  PASSGATE PASSGATE PB VSS  sky130_fd_pr__nfet_01v8  w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pass devices, each a tenth of XMPG's W/L
XMPASS1 PASSMID PASSGATE PB VSS sky130_fd_pr__nfet_01v8  w=0.42 l=16   nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPASS2 PBQUIET PASSGATE PASSMID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 0.3 pF to VDD, so that supply steps reach gate and source alike
XCQ   PBQUIET VDD   sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* Settling timer. The pass devices alone would slew PBQUIET by 0.85 V at
* 0.1 nA after EN, and IN needs the follower's full swing to come back onto
* REP after EN or after a supply dip. Until TIMER, charged from PB, passes
* its inverter's threshold (about 70 us after PB comes up at tt), START is
* high: a switch joins PBQUIET to PB, the follower runs on ten times its
* tail, and the ready count and CR are held empty, so CLK stays low. TIMER is
* emptied by EN low and by DIP. At a DC operating point TIMER sits at VDD and
* START is low, as in steady oscillation.
* four units in series, about 1.4 nA
XMTM1 TM1   PB    VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTM2 TM2   PB    TM1   VDD   sky130_fd_pr__pfet_01v8  w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTM3 TM3   PB    TM2   VDD   sky130_fd_pr__pfet_01v8  w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTM4 TIMER PB    TM3   VDD   sky130_fd_pr__pfet_01v8  w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.1 pF
XCT   TIMER VSS   sky130_fd_pr__cap_mim_m3_1 w=7  l=7
* emptied in power-down
XMTR  TIMER ENB   VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* emptied by DIP; low threshold, so DIP's few hundred mV empty it in ns
XMTD  TIMER DIP   VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* START high until TIMER is up; L = 2 um limits the crowbar of the slow ramp
XMSP  START TIMER VDD   VDD   sky130_fd_pr__pfet_01v8  w=0.42 l=2    nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSN  START TIMER VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=2    nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* switch, both kinds for every corner's PB
XMWN  PBQUIET START PB  VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMWP  PBQUIET TIMER PB  VDD   sky130_fd_pr__pfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* STB, START's complement, low while settling
XMQP  STB   START VDD   VDD   sky130_fd_pr__pfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMQN  STB   START VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Dip detector. A supply dip that stops the bias leaves ISQ at zero when the
* supply comes back; the return, coupled through XCX, then lifts DIP, which
* empties TIMER. While the bias runs, the ISQ unit holds DIP at VSS against
* the coupled current of a 10 us return (30 fF x 0.1 V/us = 3 nA) with no
* static current, so a shallow dip that the bias rides through clears nothing.
* 32 fF
XCX   VDD   DIP   sky130_fd_pr__cap_mim_m3_1 w=4  l=4
* one ISQ unit, 12.5 nA while the bias runs
XMXS  DIP   ISQ   VSS   VSS   sky130_fd_pr__nfet_01v8  w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* held low in power-down
XMXOFF DIP  ENB   VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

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
* 1.0 pF, top plate on IN so that the bottom plate's substrate load sits on XIN;
* against the follower's noise current into IN and the eight input gates
XCC   IN    XIN   sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6
* IN is biased by a unity-gain follower of REP whose tail current bounds its
* time constant at every corner. Its output current saturates at +-ITAIL, an
* odd function of IN - REP, so a symmetric swing leaves the mean of IN on REP.
* With a swing A it settles as pi*A*C_IN/(2*ITAIL), about 0.35 ms at 0.27 V.
* tail: four PB units in series, ITAIL = 1.4 nA at tt
XMF1  TF1   PB    VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF2  TF2   PB    TF1   VDD   sky130_fd_pr__pfet_01v8  w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF3  TF3   PB    TF2   VDD   sky130_fd_pr__pfet_01v8  w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMF4  TAIL  PB    TF3   VDD   sky130_fd_pr__pfet_01v8  w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* boost while settling: three PB units, ITAIL x 10, switched onto TAIL by STB
XMFX1 BST   PB    VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFX2 BST   PB    VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFX3 BST   PB    VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFXS TAIL  STB   BST   VDD   sky130_fd_pr__pfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* pair, wells on the tail; 4 um2 each for sigma(VT) 3 mV
XMFA  FD    REP   TAIL  TAIL  sky130_fd_pr__pfet_01v8  w=2    l=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFB  IN    IN    TAIL  TAIL  sky130_fd_pr__pfet_01v8  w=2    l=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mirror; L = 8 um keeps its ratio while IN swings 0.1 to 0.8 V
XMFD  FD    FD    VSS   VSS   sky130_fd_pr__nfet_01v8  w=2    l=8    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFO  IN    FD    VSS   VSS   sky130_fd_pr__nfet_01v8  w=2    l=8    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* first stage: NMOS common source, starved PMOS load
* ------------------------------------------------------------------------------
* Eight times the first cut's stage and current. OUT1's noise over the gain is
* about kT/C of OUT1, so OUT1 carries about ten times the first cut's 9 fF,
* and its rising edge, which the loads alone drive, slews a fifth slower.
* weak inversion at 67 to 100 nA; eight units of 4 um2, sigma(VT) 1.7 mV each
XMI1  OUT1  IN    VSS   VSS   sky130_fd_pr__nfet_01v8  w=2    l=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI2  OUT1  IN    VSS   VSS   sky130_fd_pr__nfet_01v8  w=2    l=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI3  OUT1  IN    VSS   VSS   sky130_fd_pr__nfet_01v8  w=2    l=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI4  OUT1  IN    VSS   VSS   sky130_fd_pr__nfet_01v8  w=2    l=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI5  OUT1  IN    VSS   VSS   sky130_fd_pr__nfet_01v8  w=2    l=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI6  OUT1  IN    VSS   VSS   sky130_fd_pr__nfet_01v8  w=2    l=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI7  OUT1  IN    VSS   VSS   sky130_fd_pr__nfet_01v8  w=2    l=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI8  OUT1  IN    VSS   VSS   sky130_fd_pr__nfet_01v8  w=2    l=2    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* load 16 units, on the quiet bias
XML1  OUT1  PBQUIET VDD VDD   sky130_fd_pr__pfet_01v8  w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML2  OUT1  PBQUIET VDD VDD   sky130_fd_pr__pfet_01v8  w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML3  OUT1  PBQUIET VDD VDD   sky130_fd_pr__pfet_01v8  w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML4  OUT1  PBQUIET VDD VDD   sky130_fd_pr__pfet_01v8  w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML5  OUT1  PBQUIET VDD VDD   sky130_fd_pr__pfet_01v8  w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML6  OUT1  PBQUIET VDD VDD   sky130_fd_pr__pfet_01v8  w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML7  OUT1  PBQUIET VDD VDD   sky130_fd_pr__pfet_01v8  w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML8  OUT1  PBQUIET VDD VDD   sky130_fd_pr__pfet_01v8  w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML9  OUT1  PBQUIET VDD VDD   sky130_fd_pr__pfet_01v8  w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML10 OUT1  PBQUIET VDD VDD   sky130_fd_pr__pfet_01v8  w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML11 OUT1  PBQUIET VDD VDD   sky130_fd_pr__pfet_01v8  w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML12 OUT1  PBQUIET VDD VDD   sky130_fd_pr__pfet_01v8  w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML13 OUT1  PBQUIET VDD VDD   sky130_fd_pr__pfet_01v8  w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML14 OUT1  PBQUIET VDD VDD   sky130_fd_pr__pfet_01v8  w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML15 OUT1  PBQUIET VDD VDD   sky130_fd_pr__pfet_01v8  w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML16 OUT1  PBQUIET VDD VDD   sky130_fd_pr__pfet_01v8  w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* hysteresis: eight more units while OUT1 is high, nUT*ln(3/2) ~ 17 mV
XMH1  LH    PBQUIET VDD VDD   sky130_fd_pr__pfet_01v8  w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH2  LH    PBQUIET VDD VDD   sky130_fd_pr__pfet_01v8  w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH3  LH    PBQUIET VDD VDD   sky130_fd_pr__pfet_01v8  w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH4  LH    PBQUIET VDD VDD   sky130_fd_pr__pfet_01v8  w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH5  LH    PBQUIET VDD VDD   sky130_fd_pr__pfet_01v8  w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH6  LH    PBQUIET VDD VDD   sky130_fd_pr__pfet_01v8  w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH7  LH    PBQUIET VDD VDD   sky130_fd_pr__pfet_01v8  w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH8  LH    PBQUIET VDD VDD   sky130_fd_pr__pfet_01v8  w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLS  OUT1  OUT2  LH    VDD   sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* clamp: OUT1 tops out near 0.8 V, so it swings about as far above REP as
* below it and both edges reach the second stage after similar delays;
* eight times the first cut's width for eight times its current
XMCL  VSS   VSS   OUT1  OUT1  sky130_fd_pr__pfet_01v8  w=3.36 l=1    nf=1 ad=0.97 as=0.97 pd=7.3  ps=7.3
* 58 fF: OUT1's noise, kT/C over the stage's gain, is the jitter's largest part
XCO   OUT1  VSS   sky130_fd_pr__cap_mim_m3_1 w=5  l=5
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
* held low in power-down, as OUT2 high gives it
XM3OFF OUT3 ENB   VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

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
* held high in power-down, the state that holds CLK low
XM4OFF OUT4 EN    VDD   VDD   sky130_fd_pr__pfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* ready count: CLK stays low for the first cycles after EN
* ------------------------------------------------------------------------------
* Every cycle of the regenerative stage moves CS's charge into CB, and a
* bleed of ITAIL/8 drains it. CB holds 6 times CS, so the Schmitt on CB turns
* after 5 to 10 cycles, once the bias and IN have settled; CB then rests near
* VDD - 0.15 V. A clock that stops lets CB drain, and the count starts again.
* The Schmitt's output reaches CR only while OUT4 is high and CLK is held low,
* so CLK first rises on a whole phase, and a Schmitt that turns late or slowly
* near its threshold cannot cut a phase short. CK switches near 1 V and the
* NOR near 0.6 V, so on a slow OUT4 edge the sampling gate opens after the NOR
* holds CLK low and shuts before it lets go.
* CK, the complement of OUT4, and OUT4D
XMKP  CK    OUT4  VDD   VDD   sky130_fd_pr__pfet_01v8  w=0.84 l=0.5  nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMKN  CK    OUT4  VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=1    nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDP  OUT4D CK    VDD   VDD   sky130_fd_pr__pfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDN  OUT4D CK    VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* CS charged to VDD while OUT4D is low, once the transfer gate is off
XMPC  CS    OUT4D VDD   VDD   sky130_fd_pr__pfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* shared with CB while OUT4 is high
XMTN  CS    OUT4D CB    VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMTP  CS    CK    CB    VDD   sky130_fd_pr__pfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 34 fF and 206 fF
XCS   CS    VSS   sky130_fd_pr__cap_mim_m3_1 w=4  l=4
XCB   CB    VSS   sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* bleed: four of the follower's diode units in series, ITAIL/8 = 175 pA
XMBL1 BL1   FD    VSS   VSS   sky130_fd_pr__nfet_01v8  w=2    l=8    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBL2 BL2   FD    BL1   VSS   sky130_fd_pr__nfet_01v8  w=2    l=8    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBL3 BL3   FD    BL2   VSS   sky130_fd_pr__nfet_01v8  w=2    l=8    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBL4 CB    FD    BL3   VSS   sky130_fd_pr__nfet_01v8  w=2    l=8    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* emptied in power-down and while settling
XMCR  CB    ENB   VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMCS  CB    START VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Schmitt on CB, RDB low once CB is full; L = 1 um limits its current while CB
* passes mid-rail during the count
XMSP1 SP    CB    VDD   VDD   sky130_fd_pr__pfet_01v8  w=0.42 l=1    nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSP2 RDB   CB    SP    VDD   sky130_fd_pr__pfet_01v8  w=0.42 l=1    nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSN2 RDB   CB    SN    VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=1    nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSN1 SN    CB    VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=1    nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSPF VSS   RDB   SP    VDD   sky130_fd_pr__pfet_01v8  w=0.42 l=1    nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSNF VDD   RDB   SN    VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=1    nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* sampled while OUT4 is high
XMYP  RDYC  RDB   VDD   VDD   sky130_fd_pr__pfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMYN  RDYC  RDB   VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSTN CR    OUT4D RDYC  VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSTP CR    CK    RDYC  VDD   sky130_fd_pr__pfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 20 fF: the bleed moves it about 50 mV in a half period
XCR   CR    VSS   sky130_fd_pr__cap_mim_m3_1 w=3  l=3
* bleed, about 140 pA from the follower's diode, so that with OUT4 at rest
* leakage cannot lift CR to ready, and a clock stopped in a high phase lets
* CR fall past the Schmitt's threshold within a few hundred us
XMCB  CR    FD    VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=8    nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* emptied while settling
XMCC  CR    START VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Hold: a starved Schmitt on CR, then two inverters to NR. CR falls on its
* bleed at a few mV/us when the clock stops in a high phase; an inverter
* there made a 0.24 us CLK edge and 1.5 uA for 30 us. Here a starved
* inverter (four PB units up, a quarter ISQ unit down) turns near 0.8 V on a
* falling CR, drawing no more than its starving current while CR passes.
* As NRS rises, NRB falls and XMJP feeds PH from VDD, so XMHP, still on,
* lifts NRS at once: the edge regenerates whatever CR does, and the two
* inverters square it for the NOR. A rising CR turns XMHP off, keeper and
* all, and the quarter unit pulls NRS down; CR is driven by the sampling
* gate then, in ns.
XMHPS PH    PB    VDD   VDD   sky130_fd_pr__pfet_01v8  w=4    l=4    nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMHP  NRS   CR    PH    VDD   sky130_fd_pr__pfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMHN  NRS   CR    NS    VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMHN4 NS    ISQ   NS3   VSS   sky130_fd_pr__nfet_01v8  w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHN3 NS3   ISQ   NS2   VSS   sky130_fd_pr__nfet_01v8  w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHN2 NS2   ISQ   NS1   VSS   sky130_fd_pr__nfet_01v8  w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHN1 NS1   ISQ   VSS   VSS   sky130_fd_pr__nfet_01v8  w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* feedback into the starved node, in series with XMHP
XMJP  PH    NRB   VDD   VDD   sky130_fd_pr__pfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* NRS high in power-down and while settling, when the bias may be away
XMHOFF NRS  EN    VDD   VDD   sky130_fd_pr__pfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMHST NRS   STB   VDD   VDD   sky130_fd_pr__pfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* two inverters; L = 0.5 um bounds the first one's current on the slow edge
XMGP  NRB   NRS   VDD   VDD   sky130_fd_pr__pfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMGN  NRB   NRS   VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* CLK held low while NR is high
XMNP  NR    NRB   VDD   VDD   sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNN  NR    NRB   VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* RDY, NR's complement: high while CLK is released
XMYRP RDY   NR    VDD   VDD   sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMYRN RDY   NR    VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* output NOR, CLK low in power-down and until ready
* ------------------------------------------------------------------------------
* sized for inv_2 plus 20 fF in about 1 ns
XMO1  PO    NR    VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO2  CLK   OUT4  PO    VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO3  CLK   OUT4  VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMO4  CLK   NR    VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58

* ------------------------------------------------------------------------------
* estimated wire loads
* ------------------------------------------------------------------------------
* Route length on a floorplan of about 50 x 40 um times 0.1 fF/um: metal1 at
* its 0.14 um minimum width has 0.085 fF/um to substrate in the kit's
* extraction rules (25.8 aF/um2 area, 40.6 aF/um each edge), plus a share of
* its neighbours. XIN also carries Cc's bottom plate, 6.3 fF of metal3 to
* substrate (12.4 aF/um2). Series stacks share diffusion and get no wire.
CWXIN   XIN   VSS   7.3f
CWIN    IN    VSS   2f
CWREP   REP   VSS   2f
CWPB    PB    VSS   8f
CWISQ   ISQ   VSS   3f
CWEN    EN    VSS   4f
CWENB   ENB   VSS   5f
CWTAIL  TAIL  VSS   1f
CWFD    FD    VSS   1f
CWOUT1  OUT1  VSS   3f
CWPBQ   PBQUIET VSS 3f
CWPASS  PASSGATE VSS 1f
CWTIMER TIMER VSS   1f
CWSTART START VSS   1f
CWOUT2  OUT2  VSS   1.5f
CWOUT3  OUT3  VSS   1.5f
CWOUT4  OUT4  VSS   4f
CWCK    CK    VSS   2f
CWOUT4D OUT4D VSS   2f
CWCS    CS    VSS   0.5f
CWCB    CB    VSS   1.5f
CWRDB   RDB   VSS   1f
CWRDYC  RDYC  VSS   1f
CWCR    CR    VSS   1f
CWNR    NR    VSS   1.5f
CWNRS   NRS   VSS   1f
CWPH    PH    VSS   0.5f
CWNRB   NRB   VSS   1f
CWRDY   RDY   VSS   1f
CWSTB   STB   VSS   1f
CWDIP   DIP   VSS   1f
CWBST   BST   VSS   0.5f
CWCLK   CLK   VSS   1f
.ends epiq_squarer
