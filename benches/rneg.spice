* ------------------------------------------------------------------------------
* rneg.spice: small-signal impedance at the crystal's motional terminals
* ------------------------------------------------------------------------------
.include ../cells/epiq.spice
.include xtal.spice

* supply
VDD      vdd    0      {vdd}

* enable and default gm code through 1 kOhm
VEN      ens    0      {vdd}
REN      ens    en     1k
VGM1     gm1s   0      {vdd}
RGM1     gm1s   gm1    1k
VGM0     gm0s   0      0
RGM0     gm0s   gm0    1k

XEPIQ    vdd    0      en     gm1   gm0   xin   xout  clk   rdy   epiq

* crystal board, motional branch removed
XBOARD   xin    xout   vdd    0     xtal_board

* 1 A into XIN out of XOUT, in place of the motional branch
IAC      xout   xin    dc 0 ac 1

* clock load
XLOAD    clk    0      0      vdd   vdd   clkb  sky130_fd_sc_hd__inv_2
CLOAD    clk    0      20f

.control
op
* IRF is the Rf replica's node, which should sit at XIN's level
wrdata rneg_op.txt v(xin) v(xout) v(xepiq.irf)
ac lin 1 32768 32768
wrdata rneg_ac.txt v(xin) v(xout)
.endc
.end
