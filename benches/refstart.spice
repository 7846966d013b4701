* ------------------------------------------------------------------------------
* refstart.spice: reference start-up after a supply ramp and an EN edge
* ------------------------------------------------------------------------------

.param tramp = 10u
.param toff  = 1.5m
.param ton   = 1.7m
.param tend  = 3m

* supply, 10 us ramp from zero
VDD    vdd   0     pwl(0 0 {tramp} {vdd})

* EN follows the supply, then a low pulse; 1 kOhm source, 1 ns edges
VEN    enx   0     pwl(0 0 {tramp} {vdd} {toff} {vdd} {toff+1n} 0 {ton} 0 {ton+1n} {vdd})
REN    enx   en    1k

XREF   vdd   0     en    iref  pg    pg    epiq_ref

* IREF ammeter into the bias block's input diode
VMI    iref  load  0
XLOAD  load  load  0     0     sky130_fd_pr__nfet_01v8  w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Gear integration: trapezoidal rings on the ammeter current at long steps.
* gmin 1e-15: at 70 C the junction leakage is near the default gmin current
* below 0.6 V of ramp, which otherwise costs thousands of rejected steps.
.option method=gear gmin=1e-15
.tran 0.1u {tend} 0 1u

.control
run

* final values of both phases, from the last 100 us of each
let iout = i(vmi)
meas tran ifin1 avg iout from=1.4m to=1.5m
meas tran ifin2 avg iout from=2.9m to=3m

* settling: last time the error leaves the 5% band
let err1 = abs(iout/ifin1 - 1)
let err2 = abs(iout/ifin2 - 1)
meas tran tset1 when err1=0.05 cross=last from=0 to=1.5m
meas tran tset2 when err2=0.05 cross=last from=1.7m to=3m

* start-up branch current: the kick is fed from EN, so it is the EN pin current
let ien = abs(i(ven))
meas tran ikick avg ien from=1.4m to=1.5m

* supply current running, and 150 us into power-down (still settling)
let isup = -i(vdd)
meas tran irun avg isup from=1.4m to=1.5m
meas tran ioff avg isup from=1.65m to=1.7m

* a reference that never ran settles trivially, so print only a running one
if (ifin1 gt 5e-9) * (ifin2 gt 5e-9)
  let iref_na     = ifin2*1e9
  let t_supply_us = tset1*1e6
  let t_enable_us = (tset2 - 1.7e-3)*1e6
  let i_su_pct    = 100*ikick/ifin1
  let idd_na      = irun*1e9
  let idd_off_na  = ioff*1e9
  print iref_na
  print t_supply_us
  print t_enable_us
  print i_su_pct
  print idd_na
  print idd_off_na
else
  echo "reference not running at the end of a phase"
end
.endc

.end
