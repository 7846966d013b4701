* ------------------------------------------------------------------------------
* epiq_pierce.spice: NMOS Pierce stage with biased PMOS pseudo-resistor
* ------------------------------------------------------------------------------

.subckt epiq_pierce VDD VSS XIN XOUT IRF

* ---- gain device -------------------------------------------------------------
* four units of W/L = 2.5; IC ~0.1 at 200 nA, gm/ID ~24 /V
XMN1   XOUT  XIN   VSS   VSS   sky130_fd_pr__nfet_01v8      w=2.5  l=1  nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
XMN2   XOUT  XIN   VSS   VSS   sky130_fd_pr__nfet_01v8      w=2.5  l=1  nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
XMN3   XOUT  XIN   VSS   VSS   sky130_fd_pr__nfet_01v8      w=2.5  l=1  nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
XMN4   XOUT  XIN   VSS   VSS   sky130_fd_pr__nfet_01v8      w=2.5  l=1  nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58

* ---- feedback pseudo-resistor ------------------------------------------------
* Six lvt units in series in one n-well tied to the middle node, so the chain is
* the same seen from either pin and does not rectify the swing.
* Rf = 6 x 7 x U_T / I(MR), 0.18 to 0.21 GOhm over the corners
XRF1   XOUT  RG    RF1   RFM   sky130_fd_pr__pfet_01v8_lvt  w=2    l=4  nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRF2   RF1   RG    RF2   RFM   sky130_fd_pr__pfet_01v8_lvt  w=2    l=4  nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRF3   RF2   RG    RFM   RFM   sky130_fd_pr__pfet_01v8_lvt  w=2    l=4  nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRF4   RFM   RG    RF4   RFM   sky130_fd_pr__pfet_01v8_lvt  w=2    l=4  nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRF5   RF4   RG    RF5   RFM   sky130_fd_pr__pfet_01v8_lvt  w=2    l=4  nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRF6   RF5   RG    XIN   RFM   sky130_fd_pr__pfet_01v8_lvt  w=2    l=4  nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- Rf gate replica ---------------------------------------------------------
* IRF splits between MD and MR, and MS copies MD, so each takes IRF/2.
* MD is eight gain units in series (W/L = 2.5/8, Mn/32) at IRF/2 = IXO/32, so
* V(IRF) sits at the gain device's V_GS, the DC level of XIN and XOUT.
XMD1   IRF   IRF   MD1   VSS   sky130_fd_pr__nfet_01v8      w=2.5  l=1  nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
XMD2   MD1   IRF   MD2   VSS   sky130_fd_pr__nfet_01v8      w=2.5  l=1  nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
XMD3   MD2   IRF   MD3   VSS   sky130_fd_pr__nfet_01v8      w=2.5  l=1  nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
XMD4   MD3   IRF   MD4   VSS   sky130_fd_pr__nfet_01v8      w=2.5  l=1  nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
XMD5   MD4   IRF   MD5   VSS   sky130_fd_pr__nfet_01v8      w=2.5  l=1  nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
XMD6   MD5   IRF   MD6   VSS   sky130_fd_pr__nfet_01v8      w=2.5  l=1  nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
XMD7   MD6   IRF   MD7   VSS   sky130_fd_pr__nfet_01v8      w=2.5  l=1  nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
XMD8   MD7   IRF   VSS   VSS   sky130_fd_pr__nfet_01v8      w=2.5  l=1  nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
* MS: copy of MD, sinks the PMOS replica's current
XMS1   RG    IRF   MS1   VSS   sky130_fd_pr__nfet_01v8      w=2.5  l=1  nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
XMS2   MS1   IRF   MS2   VSS   sky130_fd_pr__nfet_01v8      w=2.5  l=1  nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
XMS3   MS2   IRF   MS3   VSS   sky130_fd_pr__nfet_01v8      w=2.5  l=1  nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
XMS4   MS3   IRF   MS4   VSS   sky130_fd_pr__nfet_01v8      w=2.5  l=1  nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
XMS5   MS4   IRF   MS5   VSS   sky130_fd_pr__nfet_01v8      w=2.5  l=1  nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
XMS6   MS5   IRF   MS6   VSS   sky130_fd_pr__nfet_01v8      w=2.5  l=1  nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
XMS7   MS6   IRF   MS7   VSS   sky130_fd_pr__nfet_01v8      w=2.5  l=1  nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
XMS8   MS7   IRF   VSS   VSS   sky130_fd_pr__nfet_01v8      w=2.5  l=1  nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
* MR: seven Rf units in parallel, own well at the source
XMR1   RG    RG    IRF   IRF   sky130_fd_pr__pfet_01v8_lvt  w=2    l=4  nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR2   RG    RG    IRF   IRF   sky130_fd_pr__pfet_01v8_lvt  w=2    l=4  nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR3   RG    RG    IRF   IRF   sky130_fd_pr__pfet_01v8_lvt  w=2    l=4  nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR4   RG    RG    IRF   IRF   sky130_fd_pr__pfet_01v8_lvt  w=2    l=4  nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR5   RG    RG    IRF   IRF   sky130_fd_pr__pfet_01v8_lvt  w=2    l=4  nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR6   RG    RG    IRF   IRF   sky130_fd_pr__pfet_01v8_lvt  w=2    l=4  nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR7   RG    RG    IRF   IRF   sky130_fd_pr__pfet_01v8_lvt  w=2    l=4  nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends epiq_pierce
