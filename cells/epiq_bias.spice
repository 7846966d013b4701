* ------------------------------------------------------------------------------
* epiq_bias.spice: cascoded PMOS bias mirror, thermometer DAC and switched legs
* ------------------------------------------------------------------------------

.subckt epiq_bias VDD VSS EN CLK DET KT0 KT1 KT2 KT3 KT4 KT5 KT6 KT7 KT8 KT9 KT10 KT11 KT12
+ IREF IXO ISQ IRF IDET ENI

* ---- input diode and turn-round legs -----------------------------------------
* Self-cascoded NMOS units: the upper device, 16 times the lower's W/L, holds
* the lower one's V_DS near 0.1 V in all three legs, so the 0.45 V difference
* between the diode's drain and the sinks' drains no longer reaches the ratio
* (IXO was 8.45 IREF)
* input diode, the load the reference is characterised with
XMNI   NI    IREF  VSS   VSS   sky130_fd_pr__nfet_01v8  w=4    l=4    nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XMNIC  IREF  IREF  NI    VSS   sky130_fd_pr__nfet_01v8  w=16   l=1    nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* diode leg sink, 1:1
XMN2   N2    IREF  VSS   VSS   sky130_fd_pr__nfet_01v8  w=4    l=4    nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XMN2C  PG    IREF  N2    VSS   sky130_fd_pr__nfet_01v8  w=16   l=1    nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* cascode bias leg sink, 1:1
XMN3   N3    IREF  VSS   VSS   sky130_fd_pr__nfet_01v8  w=4    l=4    nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XMN3C  PC    IREF  N3    VSS   sky130_fd_pr__nfet_01v8  w=16   l=1    nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* PMOS diode leg under a low-voltage cascode, gate from the cascode drain.
* Every PMOS output below is built of one half cell, mirror W 2/L 2 under
* cascode W 2/L 1, a whole instance each; the diode is two of them, so a half
* cell carries IREF/2 with the same geometry as the leg it copies (a W 2 cell
* against a W 4 diode had given 0.77 of the ratio, not 0.5)
XMPD1  ND    PG    VDD   VDD   sky130_fd_pr__pfet_01v8  w=2    l=2    nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMPC1  PG    PC    ND    VDD   sky130_fd_pr__pfet_01v8  w=2    l=1    nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMPD2  ND    PG    VDD   VDD   sky130_fd_pr__pfet_01v8  w=2    l=2    nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMPC2  PG    PC    ND    VDD   sky130_fd_pr__pfet_01v8  w=2    l=1    nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
* cascode gate: 1/32 of the cascode's W/L, mirror V_SD ~0.13 V (5 U_T)
XMPB   PC    PC    VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=8    nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58

* ---- enable logic ------------------------------------------------------------
* ENI = EN or CLK enables the whole IP. A high phase running when EN falls
* keeps the reference, this mirror and the squarer biased until CLK's own
* falling edge; the squarer then holds CLK low in power-down, so ENI stays low.
* NOR to ENB; L = 0.5 um against leakage at ff, 70 C
XIEP   EP    EN    VDD   VDD   sky130_fd_pr__pfet_01v8  w=0.84 l=0.5  nf=1 ad=0.24 as=0.24 pd=2.26  ps=2.26
XICP   ENB   CLK   EP    VDD   sky130_fd_pr__pfet_01v8  w=0.84 l=0.5  nf=1 ad=0.24 as=0.24 pd=2.26  ps=2.26
XIEN   ENB   EN    VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42  ps=1.42
XICN   ENB   CLK   VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42  ps=1.42
* ENI driver: sources the reference's start-up kick, up to 3 uA, within 30 mV
XIDP   ENI   ENB   VDD   VDD   sky130_fd_pr__pfet_01v8  w=2    l=0.5  nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XIDN   ENI   ENB   VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42  ps=1.42

* power down: mirror and cascode gates to VDD, input node to VSS
XOFG   PG    ENI   VDD   VDD   sky130_fd_pr__pfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42  ps=1.42
XOFC   PC    ENI   VDD   VDD   sky130_fd_pr__pfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42  ps=1.42
XOFI   IREF  ENB   VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=1    nf=1 ad=0.12 as=0.12 pd=1.42  ps=1.42

* ---- IXO: thermometer DAC of half cells, k*IREF/2 for k = 7 to 20 ----------
* Each step of k turns one whole half cell on by its cascode gate, so every
* step is one cell's IREF/2 and the DAC is monotonic by construction. A cell
* is off with its cascode gate at VDD; its mirror device stays on PG, so the
* mirror's bias does not move when a cell turns on or off.
* floor, k = 7: seven half cells always on PC
XMF1    F1    PG    VDD   VDD   sky130_fd_pr__pfet_01v8  w=2    l=2    nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XCF1    IXO   PC    F1    VDD   sky130_fd_pr__pfet_01v8  w=2    l=1    nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMF2    F2    PG    VDD   VDD   sky130_fd_pr__pfet_01v8  w=2    l=2    nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XCF2    IXO   PC    F2    VDD   sky130_fd_pr__pfet_01v8  w=2    l=1    nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMF3    F3    PG    VDD   VDD   sky130_fd_pr__pfet_01v8  w=2    l=2    nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XCF3    IXO   PC    F3    VDD   sky130_fd_pr__pfet_01v8  w=2    l=1    nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMF4    F4    PG    VDD   VDD   sky130_fd_pr__pfet_01v8  w=2    l=2    nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XCF4    IXO   PC    F4    VDD   sky130_fd_pr__pfet_01v8  w=2    l=1    nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMF5    F5    PG    VDD   VDD   sky130_fd_pr__pfet_01v8  w=2    l=2    nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XCF5    IXO   PC    F5    VDD   sky130_fd_pr__pfet_01v8  w=2    l=1    nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMF6    F6    PG    VDD   VDD   sky130_fd_pr__pfet_01v8  w=2    l=2    nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XCF6    IXO   PC    F6    VDD   sky130_fd_pr__pfet_01v8  w=2    l=1    nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMF7    F7    PG    VDD   VDD   sky130_fd_pr__pfet_01v8  w=2    l=2    nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XCF7    IXO   PC    F7    VDD   sky130_fd_pr__pfet_01v8  w=2    l=1    nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
* switched cells: KTj high puts half cell j+8 on. The cascode gate PKj is PC
* through an NMOS pass (gate at VDD, source at PC: V_GS = VDD - V(PC), about
* 0.7 V) or VDD through a PMOS pull-up; no DC current flows in either
* k >= 8
XMD8    D8    PG    VDD   VDD   sky130_fd_pr__pfet_01v8  w=2    l=2    nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XCD8    IXO   PK8   D8    VDD   sky130_fd_pr__pfet_01v8  w=2    l=1    nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XSPK8   PK8   KT0   PC    VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42  ps=1.42
XUPK8   PK8   KT0   VDD   VDD   sky130_fd_pr__pfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42  ps=1.42
* k >= 9
XMD9    D9    PG    VDD   VDD   sky130_fd_pr__pfet_01v8  w=2    l=2    nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XCD9    IXO   PK9   D9    VDD   sky130_fd_pr__pfet_01v8  w=2    l=1    nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XSPK9   PK9   KT1   PC    VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42  ps=1.42
XUPK9   PK9   KT1   VDD   VDD   sky130_fd_pr__pfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42  ps=1.42
* k >= 10
XMD10   D10   PG    VDD   VDD   sky130_fd_pr__pfet_01v8  w=2    l=2    nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XCD10   IXO   PK10  D10   VDD   sky130_fd_pr__pfet_01v8  w=2    l=1    nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XSPK10  PK10  KT2   PC    VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42  ps=1.42
XUPK10  PK10  KT2   VDD   VDD   sky130_fd_pr__pfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42  ps=1.42
* k >= 11
XMD11   D11   PG    VDD   VDD   sky130_fd_pr__pfet_01v8  w=2    l=2    nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XCD11   IXO   PK11  D11   VDD   sky130_fd_pr__pfet_01v8  w=2    l=1    nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XSPK11  PK11  KT3   PC    VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42  ps=1.42
XUPK11  PK11  KT3   VDD   VDD   sky130_fd_pr__pfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42  ps=1.42
* k >= 12
XMD12   D12   PG    VDD   VDD   sky130_fd_pr__pfet_01v8  w=2    l=2    nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XCD12   IXO   PK12  D12   VDD   sky130_fd_pr__pfet_01v8  w=2    l=1    nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XSPK12  PK12  KT4   PC    VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42  ps=1.42
XUPK12  PK12  KT4   VDD   VDD   sky130_fd_pr__pfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42  ps=1.42
* k >= 13
XMD13   D13   PG    VDD   VDD   sky130_fd_pr__pfet_01v8  w=2    l=2    nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XCD13   IXO   PK13  D13   VDD   sky130_fd_pr__pfet_01v8  w=2    l=1    nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XSPK13  PK13  KT5   PC    VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42  ps=1.42
XUPK13  PK13  KT5   VDD   VDD   sky130_fd_pr__pfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42  ps=1.42
* k >= 14
XMD14   D14   PG    VDD   VDD   sky130_fd_pr__pfet_01v8  w=2    l=2    nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XCD14   IXO   PK14  D14   VDD   sky130_fd_pr__pfet_01v8  w=2    l=1    nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XSPK14  PK14  KT6   PC    VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42  ps=1.42
XUPK14  PK14  KT6   VDD   VDD   sky130_fd_pr__pfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42  ps=1.42
* k >= 15
XMD15   D15   PG    VDD   VDD   sky130_fd_pr__pfet_01v8  w=2    l=2    nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XCD15   IXO   PK15  D15   VDD   sky130_fd_pr__pfet_01v8  w=2    l=1    nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XSPK15  PK15  KT7   PC    VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42  ps=1.42
XUPK15  PK15  KT7   VDD   VDD   sky130_fd_pr__pfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42  ps=1.42
* k >= 16
XMD16   D16   PG    VDD   VDD   sky130_fd_pr__pfet_01v8  w=2    l=2    nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XCD16   IXO   PK16  D16   VDD   sky130_fd_pr__pfet_01v8  w=2    l=1    nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XSPK16  PK16  KT8   PC    VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42  ps=1.42
XUPK16  PK16  KT8   VDD   VDD   sky130_fd_pr__pfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42  ps=1.42
* k >= 17
XMD17   D17   PG    VDD   VDD   sky130_fd_pr__pfet_01v8  w=2    l=2    nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XCD17   IXO   PK17  D17   VDD   sky130_fd_pr__pfet_01v8  w=2    l=1    nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XSPK17  PK17  KT9   PC    VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42  ps=1.42
XUPK17  PK17  KT9   VDD   VDD   sky130_fd_pr__pfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42  ps=1.42
* k >= 18
XMD18   D18   PG    VDD   VDD   sky130_fd_pr__pfet_01v8  w=2    l=2    nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XCD18   IXO   PK18  D18   VDD   sky130_fd_pr__pfet_01v8  w=2    l=1    nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XSPK18  PK18  KT10  PC    VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42  ps=1.42
XUPK18  PK18  KT10  VDD   VDD   sky130_fd_pr__pfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42  ps=1.42
* k >= 19
XMD19   D19   PG    VDD   VDD   sky130_fd_pr__pfet_01v8  w=2    l=2    nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XCD19   IXO   PK19  D19   VDD   sky130_fd_pr__pfet_01v8  w=2    l=1    nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XSPK19  PK19  KT11  PC    VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42  ps=1.42
XUPK19  PK19  KT11  VDD   VDD   sky130_fd_pr__pfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42  ps=1.42
* k >= 20
XMD20   D20   PG    VDD   VDD   sky130_fd_pr__pfet_01v8  w=2    l=2    nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XCD20   IXO   PK20  D20   VDD   sky130_fd_pr__pfet_01v8  w=2    l=1    nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XSPK20  PK20  KT12  PC    VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42  ps=1.42
XUPK20  PK20  KT12  VDD   VDD   sky130_fd_pr__pfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42  ps=1.42

* ---- ISQ: four half cells, 2 IREF --------------------------------------------
XMQ1    Q1    PG    VDD   VDD   sky130_fd_pr__pfet_01v8  w=2    l=2    nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XCQ1    ISQ   PC    Q1    VDD   sky130_fd_pr__pfet_01v8  w=2    l=1    nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMQ2    Q2    PG    VDD   VDD   sky130_fd_pr__pfet_01v8  w=2    l=2    nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XCQ2    ISQ   PC    Q2    VDD   sky130_fd_pr__pfet_01v8  w=2    l=1    nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMQ3    Q3    PG    VDD   VDD   sky130_fd_pr__pfet_01v8  w=2    l=2    nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XCQ3    ISQ   PC    Q3    VDD   sky130_fd_pr__pfet_01v8  w=2    l=1    nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMQ4    Q4    PG    VDD   VDD   sky130_fd_pr__pfet_01v8  w=2    l=2    nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XCQ4    ISQ   PC    Q4    VDD   sky130_fd_pr__pfet_01v8  w=2    l=1    nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58

* ---- IRF: one half cell, IREF/2 for Rf's replica -----------------------------
XMR1    R1    PG    VDD   VDD   sky130_fd_pr__pfet_01v8  w=2    l=2    nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XCR1    IRF   PC    R1    VDD   sky130_fd_pr__pfet_01v8  w=2    l=1    nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58

* ---- IDET: four half cells, 2 IREF, only while DET is high -------------------
* the detector's own bias; with DET low the cells are off and it draws nothing
XMT1    T1    PG    VDD   VDD   sky130_fd_pr__pfet_01v8  w=2    l=2    nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XCT1    IDET  PKD   T1    VDD   sky130_fd_pr__pfet_01v8  w=2    l=1    nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMT2    T2    PG    VDD   VDD   sky130_fd_pr__pfet_01v8  w=2    l=2    nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XCT2    IDET  PKD   T2    VDD   sky130_fd_pr__pfet_01v8  w=2    l=1    nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMT3    T3    PG    VDD   VDD   sky130_fd_pr__pfet_01v8  w=2    l=2    nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XCT3    IDET  PKD   T3    VDD   sky130_fd_pr__pfet_01v8  w=2    l=1    nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMT4    T4    PG    VDD   VDD   sky130_fd_pr__pfet_01v8  w=2    l=2    nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XCT4    IDET  PKD   T4    VDD   sky130_fd_pr__pfet_01v8  w=2    l=1    nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XSPKD   PKD   DET   PC    VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42  ps=1.42
XUPKD   PKD   DET   VDD   VDD   sky130_fd_pr__pfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42  ps=1.42

* ---- estimated wire loads ---------------------------------------------------
* Minimum-width met1 with its neighbours, about 0.1 fF/um, over the block's
* estimated routes: gate lines along the 38 half cells in one row about
* 150 um, each output to its block about 100 um, each switched cascode gate
* about 10 um, the inputs from the reference, the squarer and the controller
* 50 um.
CWPG   PG    VSS   15f
CWPC   PC    VSS   15f
CWIREF IREF  VSS   5f
CWIXO  IXO   VSS   10f
CWISQ  ISQ   VSS   10f
CWIRF  IRF   VSS   10f
CWIDET IDET  VSS   10f
CWENB  ENB   VSS   3f
CWENI  ENI   VSS   10f
CWCLK  CLK   VSS   5f
CWDET  DET   VSS   5f
CWPKD  PKD   VSS   1f
CWK0   PK8   VSS   1f
CWK1   PK9   VSS   1f
CWK2   PK10  VSS   1f
CWK3   PK11  VSS   1f
CWK4   PK12  VSS   1f
CWK5   PK13  VSS   1f
CWK6   PK14  VSS   1f
CWK7   PK15  VSS   1f
CWK8   PK16  VSS   1f
CWK9   PK17  VSS   1f
CWK10  PK18  VSS   1f
CWK11  PK19  VSS   1f
CWK12  PK20  VSS   1f

.ends epiq_bias
