* ------------------------------------------------------------------------------
* dac.spice: the thermometer DAC of the bias block, IXO at every code
* ------------------------------------------------------------------------------
* The reference and the bias block as in the IP, the code k set by the
* controller's thermometer KT0..KT12 (KTj = 1 for k >= j + 8), IXO into a
* source at XOUT's mean level in oscillation. One operating point a code.

.param code = 7
VDD    vdd   0     {vdd}
VEN    ens   0     {vdd}
REN    ens   en    1k
VDET   det   0     0
VKT0   kt0   0     {vdd*(code>=8)}
VKT1   kt1   0     {vdd*(code>=9)}
VKT2   kt2   0     {vdd*(code>=10)}
VKT3   kt3   0     {vdd*(code>=11)}
VKT4   kt4   0     {vdd*(code>=12)}
VKT5   kt5   0     {vdd*(code>=13)}
VKT6   kt6   0     {vdd*(code>=14)}
VKT7   kt7   0     {vdd*(code>=15)}
VKT8   kt8   0     {vdd*(code>=16)}
VKT9   kt9   0     {vdd*(code>=17)}
VKT10  kt10  0     {vdd*(code>=18)}
VKT11  kt11  0     {vdd*(code>=19)}
VKT12  kt12  0     {vdd*(code>=20)}

XREF   vdd   0     eni   iref  pgref pgref  epiq_ref
XBIAS  vdd   0     en    0     det   kt0 kt1 kt2 kt3 kt4 kt5 kt6 kt7 kt8 kt9 kt10 kt11 kt12
+      iref  ixo   isq   irf   idet  eni    epiq_bias
* XOUT's mean level in fixed-mode oscillation, about 0.45 V
VXO    ixo   0     0.45
* the other legs into NMOS diodes, as their blocks load them
XLSQ   isq   isq   0     0     sky130_fd_pr__nfet_01v8  w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLRF   irf   irf   0     0     sky130_fd_pr__nfet_01v8  w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLDT   idet  idet  0     0     sky130_fd_pr__nfet_01v8  w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
* every op makes a plot of its own, so the figures are carried in variables
set smin = 1e9
set smax = -1e9
let k = 7
while k <= 20
  alterparam code = $&k
  reset
  op
  let v = i(vxo)*1e9
  echo "ixo_k$&k = $&v"
  if k = 7
    set first = "$&v"
  else
    let s = v - $prev
    if s < $smin
      set smin = "$&s"
    end
    if s > $smax
      set smax = "$&s"
    end
  end
  set prev = "$&v"
  let k = k + 1
end
let step_min_na = $smin
let step_max_na = $smax
let step_mean_na = ($prev - $first)/13
let step_spread_pct = 100*(step_max_na - step_min_na)/step_mean_na
echo "step_min_na = $&step_min_na"
echo "step_max_na = $&step_max_na"
echo "step_mean_na = $&step_mean_na"
echo "step_spread_pct = $&step_spread_pct"
.endc
.end
