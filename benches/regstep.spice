* ------------------------------------------------------------------------------
* regstep.spice: the regulation's first step, the whole IP with AREG = 1
* ------------------------------------------------------------------------------
* The crystal is preset near its fixed-mode amplitude (280 mV at XIN, above
* A_hi), so the first detector window must find DHI = 1 and step k from
* S = 16 to 15. The controller is the gate-level netlist of the kit's standard
* cells. Printed: RDY's rise, the first window's start and length in CLK
* cycles from RDY, DHI's rise, k before and after the window, and the supply
* current before, during and after the window (time-weighted means over whole
* CLK cycles).
.include ../cells/epiq.spice
.include xtal.spice

* supply
VDD      vdd    0      {vdd}

* enable, default gm code and AREG high, each through 1 kOhm
VEN      ens    0      {vdd}
REN      ens    en     1k
VGM1     gm1s   0      {vdd}
RGM1     gm1s   gm1    1k
VGM0     gm0s   0      0
RGM0     gm0s   gm0    1k
VAREG    aregs  0      {vdd}
RAREG    aregs  areg   1k

XDUT     vdd    0      en     gm1   gm0   areg  xin   xout  clk   rdy   epiq

* crystal on its board, preset to 280 mV at XIN: step on Cm = A * C_XIN / Cm,
* C_XIN = 18.7 pF as the osc bench converts it
XBOARD   xin    xout   vdd    0     xtal_board
XXTAL    xin    xout   xtal_motional  vpreset={0.28*18.7p/3f}

* clock and ready loads
XLOAD    clk    0      0      vdd   vdd   clkb  sky130_fd_sc_hd__inv_2
CLOAD    clk    0      20f
CRDY     rdy    0      5f

.option klu
.save v(vdd) v(xin) v(clk) v(rdy) v(xdut.det) v(xdut.dhi) v(xdut.dlo) i(vdd) v(xdut.kt0) v(xdut.kt1) v(xdut.kt2) v(xdut.kt3) v(xdut.kt4) v(xdut.kt5) v(xdut.kt6) v(xdut.kt7) v(xdut.kt8) v(xdut.kt9) v(xdut.kt10) v(xdut.kt11) v(xdut.kt12)

.control
set num_threads=1
* RDY about 0.2 ms in, the window 18 cycles later and 64 long: 2.5 ms, then
* whole cycles after the step; 0.5 us steps between the logic's edges
tran 0.1u 3.0m 0 0.5u
let half = v(vdd)[0]/2
let period = 1/32768
meas tran t_rdy when v(rdy)=$&half rise=1
meas tran t_det when v(xdut.det)=$&half rise=1
meas tran t_det_end when v(xdut.det)=$&half fall=1
meas tran t_dhi when v(xdut.dhi)=$&half rise=1
meas tran t_step when v(xdut.kt8)=$&half fall=1
* whole cycles: the 4th to the 12th CLK rise after RDY, the window's first to
* its 60th, and the 2nd to the 8th after the step
meas tran t_a when v(clk)=$&half rise=4 td=$&t_rdy
meas tran t_b when v(clk)=$&half rise=12 td=$&t_rdy
meas tran t_c when v(clk)=$&half rise=1 td=$&t_det
meas tran t_d when v(clk)=$&half rise=60 td=$&t_det
meas tran t_e when v(clk)=$&half rise=2 td=$&t_step
meas tran t_f when v(clk)=$&half rise=8 td=$&t_step
meas tran i_before avg i(vdd) from=$&t_a to=$&t_b
meas tran i_window avg i(vdd) from=$&t_c to=$&t_d
meas tran i_after avg i(vdd) from=$&t_e to=$&t_f
let first = 0
let last = length(time) - 1
let k_before = 7
let k_after = 7
let k_after = k_after + (v(xdut.kt0)[last] gt half)
let k_before = k_before + (v(xdut.kt0)[first] gt half)
let k_after = k_after + (v(xdut.kt1)[last] gt half)
let k_before = k_before + (v(xdut.kt1)[first] gt half)
let k_after = k_after + (v(xdut.kt2)[last] gt half)
let k_before = k_before + (v(xdut.kt2)[first] gt half)
let k_after = k_after + (v(xdut.kt3)[last] gt half)
let k_before = k_before + (v(xdut.kt3)[first] gt half)
let k_after = k_after + (v(xdut.kt4)[last] gt half)
let k_before = k_before + (v(xdut.kt4)[first] gt half)
let k_after = k_after + (v(xdut.kt5)[last] gt half)
let k_before = k_before + (v(xdut.kt5)[first] gt half)
let k_after = k_after + (v(xdut.kt6)[last] gt half)
let k_before = k_before + (v(xdut.kt6)[first] gt half)
let k_after = k_after + (v(xdut.kt7)[last] gt half)
let k_before = k_before + (v(xdut.kt7)[first] gt half)
let k_after = k_after + (v(xdut.kt8)[last] gt half)
let k_before = k_before + (v(xdut.kt8)[first] gt half)
let k_after = k_after + (v(xdut.kt9)[last] gt half)
let k_before = k_before + (v(xdut.kt9)[first] gt half)
let k_after = k_after + (v(xdut.kt10)[last] gt half)
let k_before = k_before + (v(xdut.kt10)[first] gt half)
let k_after = k_after + (v(xdut.kt11)[last] gt half)
let k_before = k_before + (v(xdut.kt11)[first] gt half)
let k_after = k_after + (v(xdut.kt12)[last] gt half)
let k_before = k_before + (v(xdut.kt12)[first] gt half)
let det_after_rdy_cycles = (t_det - t_rdy)/period
let window_cycles = (t_det_end - t_det)/period
let step_after_rdy_cycles = (t_step - t_rdy)/period
let dhi_after_det_cycles = (t_dhi - t_det)/period
let t_rdy_us = t_rdy*1e6
let idd_before_na = -i_before*1e9
let idd_window_na = -i_window*1e9
let idd_after_na = -i_after*1e9
let idd_step_na = idd_after_na - idd_before_na
print t_rdy_us det_after_rdy_cycles window_cycles dhi_after_det_cycles step_after_rdy_cycles k_before k_after idd_before_na idd_window_na idd_after_na idd_step_na
.endc
.end
