* ------------------------------------------------------------------------------
* epiq_bias.spice: cascoded PMOS bias mirror with gm select
* ------------------------------------------------------------------------------

.subckt epiq_bias VDD VSS EN CLK GM1 GM0 IREF IXO ISQ IRF ENI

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

* PMOS diode leg under a low-voltage cascode, gate from the cascode drain
XMPD   ND    PG    VDD   VDD   sky130_fd_pr__pfet_01v8  w=4    l=2    nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XMPDC  PG    PC    ND    VDD   sky130_fd_pr__pfet_01v8  w=4    l=1    nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
* cascode gate: 1/32 of the cascode's W/L, mirror V_SD ~0.13 V (5 U_T)
XMPB   PC    PC    VDD   VDD   sky130_fd_pr__pfet_01v8  w=1    l=8    nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58

* ---- enable and gm-select logic ----------------------------------------------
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
XI1P   GM1B  GM1   VDD   VDD   sky130_fd_pr__pfet_01v8  w=0.84 l=0.5  nf=1 ad=0.24 as=0.24 pd=2.26  ps=2.26
XI1N   GM1B  GM1   VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42  ps=1.42
XI0P   GM0B  GM0   VDD   VDD   sky130_fd_pr__pfet_01v8  w=0.84 l=0.5  nf=1 ad=0.24 as=0.24 pd=2.26  ps=2.26
XI0N   GM0B  GM0   VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42  ps=1.42

* power down: mirror and cascode gates to VDD, input node to VSS
XOFG   PG    ENI   VDD   VDD   sky130_fd_pr__pfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42  ps=1.42
XOFC   PC    ENI   VDD   VDD   sky130_fd_pr__pfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42  ps=1.42
XOFI   IREF  ENB   VSS   VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=1    nf=1 ad=0.12 as=0.12 pd=1.42  ps=1.42

* GM1 group cascode gate: PC or VDD
XS1N   PC    GM1   PC1   VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42  ps=1.42
XS1P   PC    GM1B  PC1   VDD   sky130_fd_pr__pfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42  ps=1.42
XS1U   PC1   GM1   VDD   VDD   sky130_fd_pr__pfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42  ps=1.42
* GM0 group cascode gate: PC or VDD
XS0N   PC    GM0   PC0   VSS   sky130_fd_pr__nfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42  ps=1.42
XS0P   PC    GM0B  PC0   VDD   sky130_fd_pr__pfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42  ps=1.42
XS0U   PC0   GM0   VDD   VDD   sky130_fd_pr__pfet_01v8  w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42  ps=1.42

* ---- IXO: ten unit cells, mirror W=4 L=2 under cascode W=4 L=1 ---------------
* every unit copies the diode leg, so each mirror drain sits at V(ND)
* base, four units
XMA1   A1    PG    VDD   VDD   sky130_fd_pr__pfet_01v8  w=4    l=2    nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XCA1   IXO   PC    A1    VDD   sky130_fd_pr__pfet_01v8  w=4    l=1    nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XMA2   A2    PG    VDD   VDD   sky130_fd_pr__pfet_01v8  w=4    l=2    nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XCA2   IXO   PC    A2    VDD   sky130_fd_pr__pfet_01v8  w=4    l=1    nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XMA3   A3    PG    VDD   VDD   sky130_fd_pr__pfet_01v8  w=4    l=2    nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XCA3   IXO   PC    A3    VDD   sky130_fd_pr__pfet_01v8  w=4    l=1    nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XMA4   A4    PG    VDD   VDD   sky130_fd_pr__pfet_01v8  w=4    l=2    nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XCA4   IXO   PC    A4    VDD   sky130_fd_pr__pfet_01v8  w=4    l=1    nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
* GM1, four units
XMB1   B1    PG    VDD   VDD   sky130_fd_pr__pfet_01v8  w=4    l=2    nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XCB1   IXO   PC1   B1    VDD   sky130_fd_pr__pfet_01v8  w=4    l=1    nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XMB2   B2    PG    VDD   VDD   sky130_fd_pr__pfet_01v8  w=4    l=2    nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XCB2   IXO   PC1   B2    VDD   sky130_fd_pr__pfet_01v8  w=4    l=1    nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XMB3   B3    PG    VDD   VDD   sky130_fd_pr__pfet_01v8  w=4    l=2    nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XCB3   IXO   PC1   B3    VDD   sky130_fd_pr__pfet_01v8  w=4    l=1    nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XMB4   B4    PG    VDD   VDD   sky130_fd_pr__pfet_01v8  w=4    l=2    nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XCB4   IXO   PC1   B4    VDD   sky130_fd_pr__pfet_01v8  w=4    l=1    nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
* GM0, two units
XMC1   C1    PG    VDD   VDD   sky130_fd_pr__pfet_01v8  w=4    l=2    nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XCC1   IXO   PC0   C1    VDD   sky130_fd_pr__pfet_01v8  w=4    l=1    nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XMC2   C2    PG    VDD   VDD   sky130_fd_pr__pfet_01v8  w=4    l=2    nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XCC2   IXO   PC0   C2    VDD   sky130_fd_pr__pfet_01v8  w=4    l=1    nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58

* ---- ISQ: two unit cells -----------------------------------------------------
XMQ1   Q1    PG    VDD   VDD   sky130_fd_pr__pfet_01v8  w=4    l=2    nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XCQ1   ISQ   PC    Q1    VDD   sky130_fd_pr__pfet_01v8  w=4    l=1    nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XMQ2   Q2    PG    VDD   VDD   sky130_fd_pr__pfet_01v8  w=4    l=2    nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XCQ2   ISQ   PC    Q2    VDD   sky130_fd_pr__pfet_01v8  w=4    l=1    nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58

* ---- IRF: half a unit, two mirror devices stacked ----------------------------
* gives 0.60 IREF, not 0.5, from the short stacked devices; Rf is set by its
* replica's current, so only the replica's 7 U_T per unit moves with it
XMR1   R1    PG    VDD   VDD   sky130_fd_pr__pfet_01v8  w=4    l=2    nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XMR2   R2    PG    R1    VDD   sky130_fd_pr__pfet_01v8  w=4    l=2    nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XCR    IRF   PC    R2    VDD   sky130_fd_pr__pfet_01v8  w=4    l=1    nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58

* ---- estimated wire loads ---------------------------------------------------
* Minimum-width met1 with its neighbours, about 0.1 fF/um, over the block's
* estimated routes: gate lines along the 17 mirror units about 80 um, each
* output to its block about 100 um, the inputs from the reference and the
* squarer 50 um.
CWPG   PG    VSS   8f
CWPC   PC    VSS   8f
CWPC1  PC1   VSS   4f
CWPC0  PC0   VSS   3f
CWIREF IREF  VSS   5f
CWIXO  IXO   VSS   10f
CWISQ  ISQ   VSS   10f
CWIRF  IRF   VSS   10f
CWENB  ENB   VSS   3f
CWENI  ENI   VSS   10f
CWCLK  CLK   VSS   5f
CWGM1B GM1B  VSS   2f
CWGM0B GM0B  VSS   2f

.ends epiq_bias
