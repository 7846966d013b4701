* ------------------------------------------------------------------------------
* wake.spice: Pierce bias settling after an enable edge and power-up
* ------------------------------------------------------------------------------
.include ../cells/epiq.spice
.include xtal.spice

.param ten=100u

* ---- enable edge: supply up at 10 us, EN rises at ten ---------------------------
VDDE     vdde   0      pwl(0 0 10u {vdd})
VENE     ense   0      pwl(0 0 {ten} 0 {ten+1n} {vdd})
RENE     ense   ene    1k
RGM1E    vdde   gm1e   1k
RGM0E    0      gm0e   1k
XEPIQE   vdde   0      ene    gm1e  gm0e  xine  xoute clke  rdye  epiq
XBOARDE  xine   xoute  vdde   0     xtal_board
XXTALE   xine   xoute  xtal_motional  vpreset=0
XLOADE   clke   0      0      vdde  vdde  clkbe sky130_fd_sc_hd__inv_2
CLOADE   clke   0      20f

* ---- power-up: EN tied high, 10 us supply ramp ----------------------------------
VDDS     vdds   0      pwl(0 0 10u {vdd})
RENS     vdds   ens    1k
RGM1S    vdds   gm1s   1k
RGM0S    0      gm0s   1k
XEPIQS   vdds   0      ens    gm1s  gm0s  xins   xouts clks  rdys  epiq
XBOARDS  xins   xouts  vdds   0     xtal_board
XXTALS   xins   xouts  xtal_motional  vpreset=0
XLOADS   clks   0      0      vdds  vdds  clkbs sky130_fd_sc_hd__inv_2
CLOADS   clks   0      20f

.control
save xine xoute xins xouts
* every node starts at 0 V with the supplies
tran 1u 10m 0 4u uic

* the post script takes the settling times from these
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(xine) v(xins)
.endc
.end
