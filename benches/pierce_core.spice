* ------------------------------------------------------------------------------
* pierce_core.spice: |Rneg| of the Pierce stage alone
* ------------------------------------------------------------------------------
* The Pierce stage with bench bias currents and the bench crystal board, the
* motional branch removed. Z_c between the motional terminals comes from a 1 A
* AC current injected there at the DC operating point; |Rneg| = -Re Z_c at
* 32.768 kHz. The figure is printed only for a sound bias point: Rf holds
* V(XIN) within 10 mV of V(XOUT), and Mn keeps V_DS >= 0.1 V.
.include ../cells/epiq_pierce.spice
.include xtal.spice

* supply
VDD      vdd    0      {vdd}

* ---- bias currents: default gm code ------------------------------------------
* IXO = 8 x 25 nA and IRF = 12.5 nA, each an ideal reference mirrored 1:1 by a
* PMOS pair, so the pins see a transistor's output as from epiq_bias
IIXO     pixo   0      200n
XPIXOD   pixo   pixo   vdd   vdd   sky130_fd_pr__pfet_01v8  w=4  l=4  nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPIXO    xout   pixo   vdd   vdd   sky130_fd_pr__pfet_01v8  w=4  l=4  nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
IIRF     pirf   0      12.5n
XPIRFD   pirf   pirf   vdd   vdd   sky130_fd_pr__pfet_01v8  w=1  l=4  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPIRF    irf    pirf   vdd   vdd   sky130_fd_pr__pfet_01v8  w=1  l=4  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- block and crystal board -------------------------------------------------
XPIERCE  vdd    0      xin   xout  irf   epiq_pierce
XBOARD   xin    xout   vdd   0     xtal_board
* next stage: the squarer's input through Cc, at the plan's bound
CSQ      xin    0      0.1p

* 1 A into XIN out of XOUT, in place of the motional branch
IAC      xout   xin    dc 0 ac 1

.control
set num_threads=1
op
let op_xin_v  = v(xin)
let op_xout_v = v(xout)
let op_irf_v  = v(irf)
print op_xin_v op_xout_v op_irf_v
if abs(op_xin_v - op_xout_v) <= 0.01 & op_xout_v >= 0.1
  ac lin 1 32768 32768
  let rneg_kohm = -real(v(xin) - v(xout)) / 1000
  print rneg_kohm
else
  echo refused operating point: V(XIN) - V(XOUT) beyond 10 mV or V(XOUT) below 0.1 V
end
.endc
.end
