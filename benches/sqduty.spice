* ------------------------------------------------------------------------------
* sqduty.spice: squarer duty and supply current against input amplitude
* ------------------------------------------------------------------------------

.param amp=80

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

* crystal node: sine through 1 kOhm into 15 pF
VSIN     xs     0      sin(0.4 {amp*1m} 32768)
RS       xs     xin    1k
CXIN     xin    0      15p

XSQ      vdds   0      en     xin   isq   clk   epiq_squarer

* clock load
XLOAD    clk    0      0      vdd   vdd   clkb  sky130_fd_sc_hd__inv_2
CLOAD    clk    0      20f

.control
foreach a 80 120 250
  alterparam amp = $a
  reset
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
  end
end
.endc
.end
