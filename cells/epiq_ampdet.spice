* ------------------------------------------------------------------------------
* epiq_ampdet.spice: amplitude detector at the crystal node, two thresholds
* ------------------------------------------------------------------------------
* MI, a weak-inversion NMOS with its gate on XIN and its source on VSS, carries
* a mean current I_U*I0(A/nU_T), I_U being its current at XIN's mean. Banks of
* NLO and NHI copies of it, gated by XLP (XIN's mean, from a symmetric low-pass
* that runs whatever DET does), carry NLO*I_U and NHI*I_U at DC. A PMOS mirror
* of MI's current, its gate filtered, faces each bank: the node rises when
* I0(A/nU_T) > NLO (or NHI). The thresholds follow from unit counts and nU_T
* only, like the Pierce stage's own levels. IDET biases the output stages.

.subckt epiq_ampdet VDD VSS DET XIN IDET DHI DLO

* ---- DET and its complement ---------------------------------------------------
XDP    DETB  DET   VDD   VDD   sky130_fd_pr__pfet_01v8      w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDN    DETB  DET   VSS   VSS   sky130_fd_pr__nfet_01v8      w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- XIN's mean: symmetric pseudo-resistor into CLP ----------------------------
* Two lvt PMOS back to back, gates and well on the middle node LM: the pair
* is the same seen from either end, so its current is an odd function of
* V(XIN) - V(XLP) and a symmetric swing leaves XLP on XIN's mean. It is
* biased by nothing and is the same with DET high or low, so XIN sees no
* step; its current saturates at the off current of one device.
XLA    LM    LM    XIN   LM    sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=1    nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLB    LM    LM    XLP   LM    sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=1    nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 1 pF: the banks' gate-drain charge at a DET edge moves XLP by about 2 mV,
* and the same back at the next edge
XCLP   XLP   VSS   sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* ---- swing-driven device and its mirror -----------------------------------------
* MI: one unit, W/L = 0.5/2, Mn/40; weak inversion at XIN's mean. Its channel
* charge, which DET switches, sets XIN's capacitance step, so the unit is
* only 1 um2 (sigma(VT) 3.4 mV, which moves both thresholds alike)
XMI    MD    XIN   MIS   VSS   sky130_fd_pr__nfet_01v8      w=0.5  l=2    nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
* cascodes on IDET's diode hold MI's and the banks' drains near 0.25 V, so the
* comparison nodes' swing reaches neither XLP nor the ratio (DIBL)
XCM    PD    IDET  MD    VSS   sky130_fd_pr__nfet_01v8      w=2    l=1    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCL    OLO   IDET  BLO   VSS   sky130_fd_pr__nfet_01v8      w=2    l=1    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCH    OHI   IDET  BHI   VSS   sky130_fd_pr__nfet_01v8      w=2    l=1    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* source switch: no current with DET low
XMIS   MIS   DET   VSS   VSS   sky130_fd_pr__nfet_01v8      w=0.5  l=0.5  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PMOS diode and its copies, units of W/L = 2/8 for 2 mV sigma(VT) a pair
XPD    PD    PD    VDD   VDD   sky130_fd_pr__pfet_01v8      w=2    l=8    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPLO1  OLO   PD    VDD   VDD   sky130_fd_pr__pfet_01v8      w=2    l=8    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPLO2  OLO   PD    VDD   VDD   sky130_fd_pr__pfet_01v8      w=2    l=8    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPHI1  OHI   PD    VDD   VDD   sky130_fd_pr__pfet_01v8      w=2    l=8    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPHI2  OHI   PD    VDD   VDD   sky130_fd_pr__pfet_01v8      w=2    l=8    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PD's filter: 2 pF of NMOS gate (inverted at PD ~ 1 V), so the copies carry
* MI's mean with a small ripple
XCF1   VSS   PD    VSS   VSS   sky130_fd_pr__nfet_01v8      w=10   l=12   nf=1 ad=2.9  as=2.9  pd=20.58 ps=20.58
XCF2   VSS   PD    VSS   VSS   sky130_fd_pr__nfet_01v8      w=10   l=12   nf=1 ad=2.9  as=2.9  pd=20.58 ps=20.58
* PD held at VDD with DET low: the mirror is off, and starts from the top
XPDR   PD    DET   VDD   VDD   sky130_fd_pr__pfet_01v8      w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- DC banks on XLP ---------------------------------------------------------------
* DLO: 7 units against two PMOS units, NLO = 3.5: I0(x) = 3.5 at x = 2.55
XBL1   BLO   XLP   VSS   VSS   sky130_fd_pr__nfet_01v8      w=0.5  l=2    nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XBL2   BLO   XLP   VSS   VSS   sky130_fd_pr__nfet_01v8      w=0.5  l=2    nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XBL3   BLO   XLP   VSS   VSS   sky130_fd_pr__nfet_01v8      w=0.5  l=2    nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XBL4   BLO   XLP   VSS   VSS   sky130_fd_pr__nfet_01v8      w=0.5  l=2    nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XBL5   BLO   XLP   VSS   VSS   sky130_fd_pr__nfet_01v8      w=0.5  l=2    nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XBL6   BLO   XLP   VSS   VSS   sky130_fd_pr__nfet_01v8      w=0.5  l=2    nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XBL7   BLO   XLP   VSS   VSS   sky130_fd_pr__nfet_01v8      w=0.5  l=2    nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
* DHI: 17 units against two PMOS units, NHI = 8.5: I0(x) = 8.5 at x = 3.6
XBH1   BHI   XLP   VSS   VSS   sky130_fd_pr__nfet_01v8      w=0.5  l=2    nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XBH2   BHI   XLP   VSS   VSS   sky130_fd_pr__nfet_01v8      w=0.5  l=2    nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XBH3   BHI   XLP   VSS   VSS   sky130_fd_pr__nfet_01v8      w=0.5  l=2    nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XBH4   BHI   XLP   VSS   VSS   sky130_fd_pr__nfet_01v8      w=0.5  l=2    nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XBH5   BHI   XLP   VSS   VSS   sky130_fd_pr__nfet_01v8      w=0.5  l=2    nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XBH6   BHI   XLP   VSS   VSS   sky130_fd_pr__nfet_01v8      w=0.5  l=2    nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XBH7   BHI   XLP   VSS   VSS   sky130_fd_pr__nfet_01v8      w=0.5  l=2    nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XBH8   BHI   XLP   VSS   VSS   sky130_fd_pr__nfet_01v8      w=0.5  l=2    nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XBH9   BHI   XLP   VSS   VSS   sky130_fd_pr__nfet_01v8      w=0.5  l=2    nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XBH10  BHI   XLP   VSS   VSS   sky130_fd_pr__nfet_01v8      w=0.5  l=2    nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XBH11  BHI   XLP   VSS   VSS   sky130_fd_pr__nfet_01v8      w=0.5  l=2    nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XBH12  BHI   XLP   VSS   VSS   sky130_fd_pr__nfet_01v8      w=0.5  l=2    nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XBH13  BHI   XLP   VSS   VSS   sky130_fd_pr__nfet_01v8      w=0.5  l=2    nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XBH14  BHI   XLP   VSS   VSS   sky130_fd_pr__nfet_01v8      w=0.5  l=2    nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XBH15  BHI   XLP   VSS   VSS   sky130_fd_pr__nfet_01v8      w=0.5  l=2    nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XBH16  BHI   XLP   VSS   VSS   sky130_fd_pr__nfet_01v8      w=0.5  l=2    nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XBH17  BHI   XLP   VSS   VSS   sky130_fd_pr__nfet_01v8      w=0.5  l=2    nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
* comparison nodes held at VSS with DET low: banks at V_DS = 0, below threshold
XOLR   OLO   DETB  VSS   VSS   sky130_fd_pr__nfet_01v8      w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XOHR   OHI   DETB  VSS   VSS   sky130_fd_pr__nfet_01v8      w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 50 fF each against the copies' ripple
XCOL   OLO   VSS   sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCOH   OHI   VSS   sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* ---- output bias from IDET -----------------------------------------------------------
* IDET diode, two units of 25 nA
XNB1   IDET  IDET  VSS   VSS   sky130_fd_pr__nfet_01v8      w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB2   IDET  IDET  VSS   VSS   sky130_fd_pr__nfet_01v8      w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* turn-round leg, one unit into a PMOS diode
XNT    PB    IDET  VSS   VSS   sky130_fd_pr__nfet_01v8      w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB    PB    PB    VDD   VDD   sky130_fd_pr__pfet_01v8      w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PB held at VDD with DET low
XPBR   PB    DET   VDD   VDD   sky130_fd_pr__pfet_01v8      w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- DLO output: two starved inverters, an inverter and the DET gate --------------
XL1PS  L1P   PB    VDD   VDD   sky130_fd_pr__pfet_01v8      w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL1P   YL1   OLO   L1P   VDD   sky130_fd_pr__pfet_01v8      w=0.42 l=1    nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XL1N   YL1   OLO   L1N   VSS   sky130_fd_pr__nfet_01v8      w=0.42 l=1    nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XL1NS  L1N   IDET  VSS   VSS   sky130_fd_pr__nfet_01v8      w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL1R   YL1   DET   VDD   VDD   sky130_fd_pr__pfet_01v8      w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* hysteresis: a quarter unit more into OLO once it is above (four in series),
* an eighth of its copy
XLH1   LH1   PD    VDD   VDD   sky130_fd_pr__pfet_01v8      w=2    l=8    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLH2   LH2   PD    LH1   VDD   sky130_fd_pr__pfet_01v8      w=2    l=8    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLH3   LH3   PD    LH2   VDD   sky130_fd_pr__pfet_01v8      w=2    l=8    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLH4   LH4   PD    LH3   VDD   sky130_fd_pr__pfet_01v8      w=2    l=8    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLHS   OLO   YL1   LH4   VDD   sky130_fd_pr__pfet_01v8      w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XL2PS  L2P   PB    VDD   VDD   sky130_fd_pr__pfet_01v8      w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL2P   YL2   YL1   L2P   VDD   sky130_fd_pr__pfet_01v8      w=0.42 l=1    nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XL2N   YL2   YL1   L2N   VSS   sky130_fd_pr__nfet_01v8      w=0.42 l=1    nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XL2NS  L2N   IDET  VSS   VSS   sky130_fd_pr__nfet_01v8      w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL2R   YL2   DETB  VSS   VSS   sky130_fd_pr__nfet_01v8      w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XL3P   YL3   YL2   VDD   VDD   sky130_fd_pr__pfet_01v8      w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XL3N   YL3   YL2   VSS   VSS   sky130_fd_pr__nfet_01v8      w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* DLO = NOR(YL3, DETB)
XL4P1  L4P   DETB  VDD   VDD   sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XL4P2  DLO   YL3   L4P   VDD   sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XL4N1  DLO   YL3   VSS   VSS   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XL4N2  DLO   DETB  VSS   VSS   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- DHI output, the same ---------------------------------------------------------
XH1PS  H1P   PB    VDD   VDD   sky130_fd_pr__pfet_01v8      w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XH1P   YH1   OHI   H1P   VDD   sky130_fd_pr__pfet_01v8      w=0.42 l=1    nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH1N   YH1   OHI   H1N   VSS   sky130_fd_pr__nfet_01v8      w=0.42 l=1    nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH1NS  H1N   IDET  VSS   VSS   sky130_fd_pr__nfet_01v8      w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XH1R   YH1   DET   VDD   VDD   sky130_fd_pr__pfet_01v8      w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHH1   HH1   PD    VDD   VDD   sky130_fd_pr__pfet_01v8      w=2    l=8    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHH2   HH2   PD    HH1   VDD   sky130_fd_pr__pfet_01v8      w=2    l=8    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHH3   HH3   PD    HH2   VDD   sky130_fd_pr__pfet_01v8      w=2    l=8    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHH4   HH4   PD    HH3   VDD   sky130_fd_pr__pfet_01v8      w=2    l=8    nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHHS   OHI   YH1   HH4   VDD   sky130_fd_pr__pfet_01v8      w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH2PS  H2P   PB    VDD   VDD   sky130_fd_pr__pfet_01v8      w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XH2P   YH2   YH1   H2P   VDD   sky130_fd_pr__pfet_01v8      w=0.42 l=1    nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH2N   YH2   YH1   H2N   VSS   sky130_fd_pr__nfet_01v8      w=0.42 l=1    nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH2NS  H2N   IDET  VSS   VSS   sky130_fd_pr__nfet_01v8      w=1    l=4    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XH2R   YH2   DETB  VSS   VSS   sky130_fd_pr__nfet_01v8      w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH3P   YH3   YH2   VDD   VDD   sky130_fd_pr__pfet_01v8      w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH3N   YH3   YH2   VSS   VSS   sky130_fd_pr__nfet_01v8      w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH4P1  H4P   DETB  VDD   VDD   sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XH4P2  DHI   YH3   H4P   VDD   sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XH4N1  DHI   YH3   VSS   VSS   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XH4N2  DHI   DETB  VSS   VSS   sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- estimated wire loads --------------------------------------------------------
* Route length on a floorplan of about 45 x 40 um times 0.1 fF/um (metal1 at
* its minimum width, with a share of its neighbours); both DET states see
* the same wires, so none of this reaches XIN's step.
CWXIN   XIN   VSS   3f
CWXLP   XLP   VSS   2f
CWLM    LM    VSS   0.5f
CWPD    PD    VSS   3f
CWMD    MD    VSS   0.5f
CWOLO   OLO   VSS   1.5f
CWOHI   OHI   VSS   1.5f
CWBLO   BLO   VSS   1f
CWBHI   BHI   VSS   1.5f
CWIDET  IDET  VSS   3f
CWPB    PB    VSS   2f
CWDET   DET   VSS   3f
CWDETB  DETB  VSS   4f
CWYL1   YL1   VSS   1f
CWYL2   YL2   VSS   1f
CWYL3   YL3   VSS   1f
CWYH1   YH1   VSS   1f
CWYH2   YH2   VSS   1f
CWYH3   YH3   VSS   1f
CWDLO   DLO   VSS   2f
CWDHI   DHI   VSS   2f
.ends epiq_ampdet
