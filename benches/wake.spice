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
XEPIQE   vdde   0      ene    gm1e  gm0e  xine  xoute clke  epiq
XBOARDE  xine   xoute  vdde   0     xtal_board
XXTALE   xine   xoute  xtal_motional  vpreset=0
XLOADE   clke   0      0      vdde  vdde  clkbe sky130_fd_sc_hd__inv_2
CLOADE   clke   0      20f

* ---- power-up: EN tied high, 10 us supply ramp ----------------------------------
VDDS     vdds   0      pwl(0 0 10u {vdd})
RENS     vdds   ens    1k
RGM1S    vdds   gm1s   1k
RGM0S    0      gm0s   1k
XEPIQS   vdds   0      ens    gm1s  gm0s  xins   xouts clks  epiq
XBOARDS  xins   xouts  vdds   0     xtal_board
XXTALS   xins   xouts  xtal_motional  vpreset=0
XLOADS   clks   0      0      vdds  vdds  clkbs sky130_fd_sc_hd__inv_2
CLOADS   clks   0      20f

.control
save xine xoute xins xouts
* every node starts at 0 V with the supplies
tran 1u 10m 0 4u uic

* final point: mean over the last millisecond
meas tran vfin_en  avg v(xine) from=9m to=10m
meas tran vfin_sup avg v(xins) from=9m to=10m

* last exit from the 5 mV band; a band never crossed from above leaves 0
let thi_en  = 0
let thi_sup = 0
let hi_en  = vfin_en + 5m
let lo_en  = vfin_en - 5m
let hi_sup = vfin_sup + 5m
let lo_sup = vfin_sup - 5m
meas tran thi_en  when v(xine)=hi_en  cross=last
meas tran tlo_en  when v(xine)=lo_en  cross=last
meas tran thi_sup when v(xins)=hi_sup cross=last
meas tran tlo_sup when v(xins)=lo_sup cross=last

let t_wake_en_ms     = (max(thi_en, tlo_en) - 100u)*1000
let t_wake_supply_ms = max(thi_sup, tlo_sup)*1000
print t_wake_en_ms t_wake_supply_ms
.endc
.end
