* ------------------------------------------------------------------------------
* sqduty.spice: squarer duty, supply current and input bias
* ------------------------------------------------------------------------------

.param amp=80
.param step=0

* supplies; VMEAS carries the squarer and its ISQ leg
VDD      vdd    0      {vdd}
VMEAS    vdd    vdds   0

* enable through 1 kOhm
VEN      ens    0      {vdd}
REN      ens    en     1k

* ISQ from a PMOS mirror, stand-in for the bias block's output leg
IBIAS    pbias  0      50n
XMPB     pbias  pbias  vdd    vdd   sky130_fd_pr__pfet_01v8  w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO     isq    pbias  vdds   vdds  sky130_fd_pr__pfet_01v8  w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* crystal node: sine through 1 kOhm into 15 pF; its mean steps by step at 100 us
VSIN     xs     xm     sin(0.4 {amp*1m} 32768)
VSTEP    xm     0      pwl(0 0 100u 0 101u {step})
RS       xs     xin    1k
CXIN     xin    0      15p

XSQ      vdds   0      en     xin   isq   clk   rdy   epiq_squarer

* clock load
XLOAD    clk    0      0      vdd   vdd   clkb  sky130_fd_sc_hd__inv_2
CLOAD    clk    0      20f

* ready count full, as it is a few cycles after EN, so that CLK follows the
* input from the first cycle
.ic v(xsq.cb)={vdd} v(xsq.cr)={vdd}

.control
set num_threads=1
foreach a 80 120 250
  alterparam amp = $a
  reset
  * drain currents of the switching stages' supply-side devices, for the
  * crowbar figures (device names hold while the squarer is a schematic); reset
  * drops the list, so it is given again for each run
  save all @m.xsq.xm3ps.msky130_fd_pr__pfet_01v8[id] @m.xsq.xm3ns.msky130_fd_pr__nfet_01v8[id]
  save @m.xsq.xm4ps.msky130_fd_pr__pfet_01v8[id] @m.xsq.xm4ns.msky130_fd_pr__nfet_01v8[id]
  save @m.xsq.xmkp.msky130_fd_pr__pfet_01v8[id] @m.xsq.xmkn.msky130_fd_pr__nfet_01v8[id]
  save @m.xsq.xmdp.msky130_fd_pr__pfet_01v8[id] @m.xsq.xmdn.msky130_fd_pr__nfet_01v8[id]
  save @m.xsq.xmo1.msky130_fd_pr__pfet_01v8[id] @m.xsq.xmo3.msky130_fd_pr__nfet_01v8[id]
  save @m.xsq.xmo4.msky130_fd_pr__nfet_01v8[id]
  tran 2n 185u 0 2n
  let vh  = v(vdd)[0]/2
  let vlo = v(vdd)[0]*0.1
  let vhi = v(vdd)[0]*0.9
  * two whole cycles, after two more while the input bias settles
  meas tran tr1 when v(clk)=$&vh rise=1 td=62u
  meas tran tr2 when v(clk)=$&vh rise=2 td=62u
  meas tran tr3 when v(clk)=$&vh rise=3 td=62u
  meas tran tf1 when v(clk)=$&vh fall=1 td=$&tr1
  meas tran tf2 when v(clk)=$&vh fall=1 td=$&tr2
  let dutym = 50*((tf1-tr1)/(tr2-tr1) + (tf2-tr2)/(tr3-tr2))
  echo "duty_a{$a}_pct = $&dutym"
  if $a = 120
    meas tran isq avg i(vmeas) from=$&tr1 to=$&tr3
    let idd_sq_na = isq*1e9
    echo "idd_sq_na = $&idd_sq_na"
    meas tran t10r when v(clk)=$&vlo rise=1 td=$&tf1
    meas tran t90r when v(clk)=$&vhi rise=1 td=$&tf1
    meas tran t90f when v(clk)=$&vhi fall=1 td=$&tr1
    meas tran t10f when v(clk)=$&vlo fall=1 td=$&tr1
    let clk_rise_ns = (t90r-t10r)*1e9
    let clk_fall_ns = (t10f-t90f)*1e9
    echo "clk_rise_ns = $&clk_rise_ns"
    echo "clk_fall_ns = $&clk_fall_ns"
    * regenerative stage, into the output NOR
    meas tran s10r when v(xsq.out4)=$&vlo rise=1 td=$&tr1
    meas tran s90r when v(xsq.out4)=$&vhi rise=1 td=$&tr1
    meas tran s90f when v(xsq.out4)=$&vhi fall=1 td=$&tf1
    meas tran s10f when v(xsq.out4)=$&vlo fall=1 td=$&tf1
    let regen_rise_ns = (s90r-s10r)*1e9
    let regen_fall_ns = (s10f-s90f)*1e9
    echo "regen_rise_ns = $&regen_rise_ns"
    echo "regen_fall_ns = $&regen_fall_ns"
    * crowbar: current through both halves of a switching stage at once,
    * min(I_P, I_N), and its share of the stage's supply current I_P
    let crowbar_sum = 0
    let p = abs(@m.xsq.xm3ps.msky130_fd_pr__pfet_01v8[id])
    let n = abs(@m.xsq.xm3ns.msky130_fd_pr__nfet_01v8[id])
    let both = (p + n - abs(p - n))/2
    meas tran cross avg both from=$&tr1 to=$&tr3
    meas tran supply avg p from=$&tr1 to=$&tr3
    let crowbar_stage3_na = cross*1e9
    let crowbar_stage3_pct = 100*cross/supply
    let crowbar_sum = crowbar_sum + cross
    echo "crowbar_stage3_na = $&crowbar_stage3_na"
    echo "crowbar_stage3_pct = $&crowbar_stage3_pct"
    let p = abs(@m.xsq.xm4ps.msky130_fd_pr__pfet_01v8[id])
    let n = abs(@m.xsq.xm4ns.msky130_fd_pr__nfet_01v8[id])
    let both = (p + n - abs(p - n))/2
    meas tran cross avg both from=$&tr1 to=$&tr3
    meas tran supply avg p from=$&tr1 to=$&tr3
    let crowbar_regen_na = cross*1e9
    let crowbar_regen_pct = 100*cross/supply
    let crowbar_sum = crowbar_sum + cross
    echo "crowbar_regen_na = $&crowbar_regen_na"
    echo "crowbar_regen_pct = $&crowbar_regen_pct"
    * CK and OUT4D inverters of the ready count, together
    let p = abs(@m.xsq.xmkp.msky130_fd_pr__pfet_01v8[id])
    let n = abs(@m.xsq.xmkn.msky130_fd_pr__nfet_01v8[id])
    let pd = abs(@m.xsq.xmdp.msky130_fd_pr__pfet_01v8[id])
    let nd = abs(@m.xsq.xmdn.msky130_fd_pr__nfet_01v8[id])
    let both = (p + n - abs(p - n))/2 + (pd + nd - abs(pd - nd))/2
    let p = p + pd
    meas tran cross avg both from=$&tr1 to=$&tr3
    meas tran supply avg p from=$&tr1 to=$&tr3
    let crowbar_count_na = cross*1e9
    let crowbar_count_pct = 100*cross/supply
    let crowbar_sum = crowbar_sum + cross
    echo "crowbar_count_na = $&crowbar_count_na"
    echo "crowbar_count_pct = $&crowbar_count_pct"
    let p = abs(@m.xsq.xmo1.msky130_fd_pr__pfet_01v8[id])
    let n = abs(@m.xsq.xmo3.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xsq.xmo4.msky130_fd_pr__nfet_01v8[id])
    let both = (p + n - abs(p - n))/2
    meas tran cross avg both from=$&tr1 to=$&tr3
    meas tran supply avg p from=$&tr1 to=$&tr3
    let crowbar_nor_na = cross*1e9
    let crowbar_nor_pct = 100*cross/supply
    let crowbar_sum = crowbar_sum + cross
    echo "crowbar_nor_na = $&crowbar_nor_na"
    echo "crowbar_nor_pct = $&crowbar_nor_pct"
    * all four, as a share of the squarer's supply current
    let crowbar_total_pct = 100*crowbar_sum/isq
    echo "crowbar_total_pct = $&crowbar_total_pct"
  end
end

* ---- input bias: XIN swings 300 mV and its mean falls 100 mV at 100 us -------
* about as the Pierce gate's mean falls while the amplitude grows; IN must come
* back onto REP and hold its mean there
alterparam amp = 300
alterparam step = -0.1
reset
tran 0.05u 2.1m 0 0.05u
let period = 1/32768
let from = 100u + 50*period
let upto = 100u + 60*period
meas tran in_final avg v(xsq.in) from=$&from to=$&upto
meas tran rep_final avg v(xsq.rep) from=$&from to=$&upto
let in_offset_mv = (in_final - rep_final)*1e3
echo "in_offset_mv = $&in_offset_mv"
* last whole cycle whose mean is more than 2 mV from the final one
let cycle = 0
let last = 0
while cycle < 50
  let from = 100u + cycle*period
  let upto = from + period
  meas tran in_cycle avg v(xsq.in) from=$&from to=$&upto
  meas tran rep_cycle avg v(xsq.rep) from=$&from to=$&upto
  if abs(in_cycle - rep_cycle - in_final + rep_final) > 2m
    let last = cycle + 1
  end
  let cycle = cycle + 1
end
* a cycle still outside the band just before the final window is no figure
if last < 50
  let in_settle_us = last*period*1e6
  echo "in_settle_us = $&in_settle_us"
else
  echo "IN still more than 2 mV from its final mean 50 cycles after the step"
end
.endc
.end
