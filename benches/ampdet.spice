* ------------------------------------------------------------------------------
* ampdet.spice: amplitude detector alone, thresholds, settling, XIN loading
* ------------------------------------------------------------------------------
* Figures: a_lo_mv, a_hi_mv (peak amplitude at XIN where DLO, DHI are high
* 48 cycles after DET rises; bisection), ratio, settle (cycles from DET rising
* until both outputs hold their final full levels, at 80 and 350 mV and 15 %
* either side of each threshold), cxin_on_ff, cxin_off_ff, c_step_ff (XIN's
* load at 150 mV, fundamental), q_edge_fc (largest charge into XIN in 20 us
* after a DET edge), i_on_na, i_off_na (supply and IDET, mean over whole cycles).

* amplitude at the source (V), DET level, stand-in Pierce current
.param amp=0.15
.param d0=0
.param d1=1
.param d2=1
.param t1=61.035u
.param t2=1
.param ixo=112.5n
.param nslope=1.4

* supplies; VDDD carries the detector alone
VDD      vdd    0      {vdd}
VDDD     vdd    vddd   0

* DET and its complement for the stand-in's switch: level d0, d1 from t1,
* d2 from t2 (1 = high)
VDET     det    0      pwl(0 {vdd*d0} {t1} {vdd*d0} {t1+10n} {vdd*d1} {t2} {vdd*d1} {t2+10n} {vdd*d2})
VDETB    detb   0      pwl(0 {vdd*(1-d0)} {t1} {vdd*(1-d0)} {t1+10n} {vdd*(1-d1)} {t2} {vdd*(1-d1)} {t2+10n} {vdd*(1-d2)})

* IDET = 2 IREF from a PMOS mirror, stand-in for the bias block's switched leg
IBIAS    pbias  0      50n
XMPB     pbias  pbias  vdd    vdd   sky130_fd_pr__pfet_01v8  w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO     pm     pbias  vdd    vdd   sky130_fd_pr__pfet_01v8  w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPS     idets  detb   pm     vdd   sky130_fd_pr__pfet_01v8  w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
VIDET    idets  idet   0

* XIN's DC level: the Pierce gate's mean falls by nU_T ln I0(A/nU_T) under the
* swing, so its level is that of the gain device (four W/L = 2.5/1 units) at
* IXO/I0(A/nU_T), here IXO = 4.5 IREF (regulated code k = 9); I0 after
* Abramowitz and Stegun, Handbook of Mathematical Functions, 9.8.1 and 9.8.2
.func bi0(x) = x < 3.75 ? 1 + 3.5156229*(x/3.75)**2 + 3.0899424*(x/3.75)**4 + 1.2067492*(x/3.75)**6 + 0.2659732*(x/3.75)**8 + 0.0360768*(x/3.75)**10 + 0.0045813*(x/3.75)**12 : exp(x)/sqrt(x)*(0.39894228 + 0.01328592*(3.75/x) + 0.00225319*(3.75/x)**2 - 0.00157565*(3.75/x)**3 + 0.00916281*(3.75/x)**4 - 0.02057706*(3.75/x)**5 + 0.02635537*(3.75/x)**6 - 0.01647633*(3.75/x)**7 + 0.00392377*(3.75/x)**8)
BMN      vdd    vm     i = {ixo}/bi0({amp}/({nslope}*8.617333e-5*(temper+273.15)))
XMN1     vm     vm     0      0     sky130_fd_pr__nfet_01v8  w=2.5 l=1 nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
XMN2     vm     vm     0      0     sky130_fd_pr__nfet_01v8  w=2.5 l=1 nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
XMN3     vm     vm     0      0     sky130_fd_pr__nfet_01v8  w=2.5 l=1 nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
XMN4     vm     vm     0      0     sky130_fd_pr__nfet_01v8  w=2.5 l=1 nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58

* crystal node: sine on that level through 10 kOhm into 15 pF (the crystal
* node's load capacitor and pad); XIN lags the source by 1.7 degrees and is
* 0.05 % smaller, which the figures take into account
EVM      xm     0      vm     0     1
VSIN     xs     xm     sin(0 {amp} 32768)
RS       xs     xin    10k
CXIN     xin    0      15p
* ammeter in the detector's XIN pin
VXM      xin    xind   0

XDUT     vddd   0      det    xind  idet  dhi   dlo   epiq_ampdet

* register inputs: one flop's D pin each
CDHI     dhi    0      2f
CDLO     dlo    0      2f

.control
set num_threads=1
* period, and XIN's amplitude over the source's (10 kOhm into 15 pF)
set tper = 30.5176e-6
set att  = 0.999544
set tdet = 61.035e-6
set tend = 1.5259e-3
set tlast = 1.4954e-3

* ---- thresholds: bisection on the level 48 cycles after DET rises ----------------
foreach which 1 2
  set bot = 0.08
  set top = 0.35
  set it = 0
  while $it lt 9
    let mid = ($bot + $top)/2
    set mid = "$&mid"
    alterparam amp = $mid
    reset
    save v(dlo) v(dhi) v(vdd)
    tran 0.25u $tend $tlast
    let vh = v(vdd)[0]*0.9
    if $which = 1
      let above = vecmin(v(dlo)) gt vh
    else
      let above = vecmin(v(dhi)) gt vh
    end
    if above
      set top = $mid
    else
      set bot = $mid
    end
    destroy all
    let itn = $it + 1
    set it = "$&itn"
  end
  let thr = ($bot + $top)/2*1000*$att
  if $which = 1
    set a_lo = "$&thr"
  else
    set a_hi = "$&thr"
  end
end
let a_lo_mv = $a_lo
let a_hi_mv = $a_hi
let ratio   = a_hi_mv/a_lo_mv
echo "a_lo_mv = $&a_lo_mv"
echo "a_hi_mv = $&a_hi_mv"
echo "ratio = $&ratio"

* ---- settling: last time an output is off its final full level ------------------
* at 80 and 350 mV and 15 % either side of each threshold
set worst = 0
set heldmax = 0
set al0 = 80
let t = $a_lo*0.85
set al1 = "$&t"
let t = $a_lo*1.15
set al2 = "$&t"
let t = $a_hi*0.85
set al3 = "$&t"
let t = $a_hi*1.15
set al4 = "$&t"
set al5 = 350
foreach a $al0 $al1 $al2 $al3 $al4 $al5
  let asrc = $a/1000/$att
  set asrc = "$&asrc"
  alterparam amp = $asrc
  reset
  save v(dlo) v(dhi) v(vdd)
  tran 0.25u $tend 0
  let vh = v(vdd)[0]*0.9
  let vl = v(vdd)[0]*0.1
  if $a gt $a_lo
    let oklo = v(dlo) gt vh
  else
    let oklo = v(dlo) lt vl
  end
  if $a gt $a_hi
    let okhi = v(dhi) gt vh
  else
    let okhi = v(dhi) lt vl
  end
  let after = time gt $tdet
  let bad   = after*(1 - oklo*okhi)
  let tbad  = vecmax(bad*time)
  let cyc   = (tbad - $tdet)/$tper
  if tbad lt $tdet
    let cyc = 0
  end
  * a wrong level at the end is no settling at all
  let n = length(time)
  if bad[n-1] gt 0
    let cyc = 1000
  end
  echo "settle at $a mV: $&cyc cycles"
  if cyc gt $worst
    set worst = "$&cyc"
  end
  * held low while DET is low
  let before = time lt $tdet
  let held = vecmax(before*(v(dlo) + v(dhi)))*1000
  if held gt $heldmax
    set heldmax = "$&held"
  end
  destroy all
end
let settle = $worst
let held_low_mv = $heldmax
echo "settle = $&settle"
echo "held_low_mv = $&held_low_mv"

* ---- XIN's load at 150 mV, DET high and low: fundamental of the pin current -------
foreach lev 1 0
  alterparam amp = 0.15
  alterparam d0 = $lev
  alterparam d1 = $lev
  alterparam d2 = $lev
  reset
  save v(xin) i(vxm) i(vddd) i(videt) v(vdd)
  * 20 cycles; the last four
  tran 0.1u 610.35u 488.28u
  linearize v(xin) i(vxm) i(vddd) i(videt)
  let dv   = deriv(v(xin))
  let c    = mean(i(vxm)*dv)/mean(dv*dv)*1e15
  let isup = (mean(i(vddd)) + mean(i(videt)))*1e9
  if $lev = 1
    set con = "$&c"
    set ion = "$&isup"
  else
    set coff = "$&c"
    set ioff = "$&isup"
  end
  destroy all
end
let cxin_on_ff  = $con
let cxin_off_ff = $coff
let c_step_ff   = abs(cxin_on_ff - cxin_off_ff)
let i_on_na     = $ion
let i_off_na    = $ioff
echo "cxin_on_ff = $&cxin_on_ff"
echo "cxin_off_ff = $&cxin_off_ff"
echo "c_step_ff = $&c_step_ff"
echo "i_on_na = $&i_on_na"
echo "i_off_na = $&i_off_na"

* ---- charge per DET edge, XIN still: DET up at 61 us, down at 200 us -------------
alterparam amp = 1e-6
alterparam d0 = 0
alterparam d1 = 1
alterparam d2 = 0
alterparam t2 = 200u
reset
save i(vxm)
tran 0.02u 221u 0
linearize i(vxm)
let qr = mean(i(vxm)*(time gt 61u)*(time lt 81u))*length(time)*0.02u*1e15
let qf = mean(i(vxm)*(time gt 200u)*(time lt 220u))*length(time)*0.02u*1e15
let q_edge_fc = abs(qr)
if abs(qf) gt abs(qr)
  let q_edge_fc = abs(qf)
end
echo "q_rise_fc = $&qr"
echo "q_fall_fc = $&qf"
echo "q_edge_fc = $&q_edge_fc"
.endc
.end
