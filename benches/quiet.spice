* ------------------------------------------------------------------------------
* quiet.spice: no clock edge from a 10 uV input plus noise
* ------------------------------------------------------------------------------

* supplies
VDD      vdd    0      {vdd}

* enable through 1 kOhm
VEN      ens    0      {vdd}
REN      ens    en     1k

* ISQ from a PMOS mirror, stand-in for the bias block's output leg
IBIAS    pbias  0      50n
XMPB     pbias  pbias  vdd    vdd   sky130_fd_pr__pfet_01v8  w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPO     isq    pbias  vdd    vdd   sky130_fd_pr__pfet_01v8  w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* crystal node at start-up: 10 uV sine plus seeded white noise
* The first stage's .noise run at tt, held at its threshold, gives 480 nV/rtHz
* at 32 kHz and about 200 uV rms over its bandwidth, referred to XIN. Steps of
* 0.5 mV rms every 1 us give about 700 nV/rtHz, 1.5 times that.
VSIN     xs     xn     sin(0.4 10u 32768)
VNOISE   xn     0      trrandom(2 1u 0 0.5m 0)
RS       xs     xin    1k
CXIN     xin    0      15p

XSQ      vdd    0      en     xin   isq   clk   rdy   epiq_squarer

* clock load
XLOAD    clk    0      0      vdd   vdd   clkb  sky130_fd_sc_hd__inv_2
CLOAD    clk    0      20f

* ready count full, so that CLK shows every turn of the first stage; empty, it
* would hold CLK low for the first cycles and hide the chatter looked for here
.ic v(xsq.cb)={vdd} v(xsq.cr)={vdd}

.control
set num_threads=1
tran 5n 200u 0 20n
let vh    = v(vdd)[0]/2
let last  = length(time)-1
let prev  = last-1
let level = v(clk) gt vh
* rises after the first 10 us: a turn of the first stage that reaches CLK
* gives at least one. A fall alone is the ready state's time-out, which
* holds CLK low once no cycle refreshes CR (a high phase with no input ends
* on CR's bleed within 100 to 300 us); RDY then reads 0 at the end
let ups = (level[1,$&last] gt level[0,$&prev]) * (time[1,$&last] gt 10u)
let downs = (level[1,$&last] lt level[0,$&prev]) * (time[1,$&last] gt 10u)
let clk_rises = mean(ups)*length(ups)
let clk_falls = mean(downs)*length(downs)
echo "clk_rises = $&clk_rises"
echo "clk_falls = $&clk_falls"
let rdy_level = v(rdy)[$&last] gt vh
echo "rdy_level = $&rdy_level"
let clk_level = level[$&last]
echo "clk_level = $&clk_level"
.endc
.end
