* ------------------------------------------------------------------------------
* refdip.spice: reference recovery after supply dips of every depth
* ------------------------------------------------------------------------------

* ---- Supply: a ramp, then sixteen dips of 100 us with 10 us edges -------------
.param tramp  = 10u
.param tfirst = 1m
.param period = 1.5m
.param tedge  = 10u
.param tlow   = 100u
.param tend   = {tfirst + 16*period}
.csparam tfirst = {tfirst}
.csparam period = {period}
.csparam tdip   = {2*tedge + tlow}

* dip k starts at tfirst + (k - 1)*period and falls to 1.6 - 0.1*k V
.param t1  = {tfirst}
.param t2  = {tfirst + 1*period}
.param t3  = {tfirst + 2*period}
.param t4  = {tfirst + 3*period}
.param t5  = {tfirst + 4*period}
.param t6  = {tfirst + 5*period}
.param t7  = {tfirst + 6*period}
.param t8  = {tfirst + 7*period}
.param t9  = {tfirst + 8*period}
.param t10 = {tfirst + 9*period}
.param t11 = {tfirst + 10*period}
.param t12 = {tfirst + 11*period}
.param t13 = {tfirst + 12*period}
.param t14 = {tfirst + 13*period}
.param t15 = {tfirst + 14*period}
.param t16 = {tfirst + 15*period}

VDD    vdd   0     pwl(0 0 {tramp} {vdd}
+   {t1}   {vdd}  {t1+tedge}    1.5  {t1+tedge+tlow}    1.5  {t1+2*tedge+tlow}    {vdd}
+   {t2}   {vdd}  {t2+tedge}    1.4  {t2+tedge+tlow}    1.4  {t2+2*tedge+tlow}    {vdd}
+   {t3}   {vdd}  {t3+tedge}    1.3  {t3+tedge+tlow}    1.3  {t3+2*tedge+tlow}    {vdd}
+   {t4}   {vdd}  {t4+tedge}    1.2  {t4+tedge+tlow}    1.2  {t4+2*tedge+tlow}    {vdd}
+   {t5}   {vdd}  {t5+tedge}    1.1  {t5+tedge+tlow}    1.1  {t5+2*tedge+tlow}    {vdd}
+   {t6}   {vdd}  {t6+tedge}    1.0  {t6+tedge+tlow}    1.0  {t6+2*tedge+tlow}    {vdd}
+   {t7}   {vdd}  {t7+tedge}    0.9  {t7+tedge+tlow}    0.9  {t7+2*tedge+tlow}    {vdd}
+   {t8}   {vdd}  {t8+tedge}    0.8  {t8+tedge+tlow}    0.8  {t8+2*tedge+tlow}    {vdd}
+   {t9}   {vdd}  {t9+tedge}    0.7  {t9+tedge+tlow}    0.7  {t9+2*tedge+tlow}    {vdd}
+   {t10}  {vdd}  {t10+tedge}   0.6  {t10+tedge+tlow}   0.6  {t10+2*tedge+tlow}   {vdd}
+   {t11}  {vdd}  {t11+tedge}   0.5  {t11+tedge+tlow}   0.5  {t11+2*tedge+tlow}   {vdd}
+   {t12}  {vdd}  {t12+tedge}   0.4  {t12+tedge+tlow}   0.4  {t12+2*tedge+tlow}   {vdd}
+   {t13}  {vdd}  {t13+tedge}   0.3  {t13+tedge+tlow}   0.3  {t13+2*tedge+tlow}   {vdd}
+   {t14}  {vdd}  {t14+tedge}   0.2  {t14+tedge+tlow}   0.2  {t14+2*tedge+tlow}   {vdd}
+   {t15}  {vdd}  {t15+tedge}   0.1  {t15+tedge+tlow}   0.1  {t15+2*tedge+tlow}   {vdd}
+   {t16}  {vdd}  {t16+tedge}   0.0  {t16+tedge+tlow}   0.0  {t16+2*tedge+tlow}   {vdd})

* EN high from an always-on gate on the same supply, 1 kOhm
VEN    vdd   enx   0
REN    enx   en    1k

XREF   vdd   0     en    iref  pg    pg    epiq_ref

* IREF ammeter into the bias block's input diode
VMI    iref  load  0
XLOAD  load  load  0     0     sky130_fd_pr__nfet_01v8  w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gear and gmin as in refstart
.option method=gear gmin=1e-15
.tran 0.1u {tend} 0 1u

.control
run

let iout = i(vmi)
let ien  = abs(i(ven))

* running value before the first dip
meas tran irun avg iout from=0.9m to=1m

* For each dip the final value is the mean of the last 100 us before the next
* dip, and it must be the running value again. The recovery time runs from the
* end of the dip's rising edge to the last exit from the 5 % band, and is zero
* when that exit comes earlier.
let index    = 0
let worst    = 0
let kick     = 0
let complete = 1
if irun lt 5e-9
  echo "reference not running before the first dip"
  let complete = 0
end
foreach depth 1v5 1v4 1v3 1v2 1v1 1v0 0v9 0v8 0v7 0v6 0v5 0v4 0v3 0v2 0v1 0v0
  let tstart = tfirst + index*period
  let tbegin = tstart + tdip
  let tnext  = tstart + period
  let tfinal = tnext - 100u
  meas tran ifin avg iout from=$&tfinal to=$&tnext
  meas tran ikick avg ien from=$&tfinal to=$&tnext
  let err = abs(iout/ifin - 1)
  meas tran errmax max err from=$&tstart to=$&tnext
  let tset = -1
  if errmax lt 0.05
    let tset = tstart
  else
    meas tran tset when err=0.05 cross=last from=$&tstart to=$&tnext
  end
  if (abs(ifin/irun - 1) gt 0.01) | (tset lt tstart)
    echo "dip to $depth: IREF not settled at its running value before the next dip"
    let complete = 0
  else
    let trec = 0
    if tset gt tbegin
      let trec = (tset - tbegin)*1e6
    end
    let t_dip_{$depth}_us = trec
    print t_dip_{$depth}_us
    if trec gt worst
      let worst = trec
    end
    if ikick/ifin gt kick
      let kick = ikick/ifin
    end
  end
  let index = index + 1
end

* the worst only when every dip gave its figure
if complete
  let t_dip_worst_us = worst
  let i_su_pct       = 100*kick
  print t_dip_worst_us
  print i_su_pct
end
.endc

.end
