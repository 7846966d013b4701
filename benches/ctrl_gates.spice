* ------------------------------------------------------------------------------
* ctrl_gates.spice: the controller's gate-level netlist on the kit's cells, tt
* ------------------------------------------------------------------------------
* Run from benches/ after `make ctrl`:  ngspice -b ctrl_gates.spice
* CLK 32.768 kHz with 2 ns edges, rising at n*T. Fixed mode (AREG = 0, RDY = 1)
* to 8.25 T; then RDY falls and AREG rises; RDY rises at 10.25 T. S = 16
* (GM1 = 1, GM0 = 0). DHI = DLO = DET, so the first window steps k 16 -> 15.
* Expected: DET rises after edge 28 (18 edges after RDY: 2 to the release, 16 to
* the window), falls after edge 92, k = 15 from then on. GM0 rises at 132.4 T
* (S = 20): k = 20 at once, and the loop starts again, its first window 18
* edges later.
.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/ctrl/epiq_ctrl.spice
.option klu
.temp 27

.param vdd=1.8 t=30.517578125u
VDD   vdd  0    {vdd}
VCLK  clk  0    pulse(0 {vdd} 0 2n 2n {t/2-2n} {t})
VRDY  rdy  0    pwl(0 {vdd} {8.25*t} {vdd} {8.25*t+2n} 0 {10.25*t} 0 {10.25*t+2n} {vdd})
VAREG areg 0    pwl(0 0 {8.25*t} 0 {8.25*t+2n} {vdd})
VEN   en   0    {vdd}
VGM1  gm1  0    {vdd}
VGM0  gm0  0    pwl(0 0 4040.5u 0 4040.502u {vdd})

XCTRL vdd 0 clk rdy areg en gm1 gm0 det det det
+     kt0 kt1 kt2 kt3 kt4 kt5 kt6 kt7 kt8 kt9 kt10 kt11 kt12 epiq_ctrl

.control
set num_threads=1
tran 0.1u 4700u 0 0.5u
let tp = 30.517578125u
let k = 7 + (v(kt0) gt 0.9) + (v(kt1) gt 0.9) + (v(kt2) gt 0.9) + (v(kt3) gt 0.9) + (v(kt4) gt 0.9)
+   + (v(kt5) gt 0.9) + (v(kt6) gt 0.9) + (v(kt7) gt 0.9) + (v(kt8) gt 0.9) + (v(kt9) gt 0.9)
+   + (v(kt10) gt 0.9) + (v(kt11) gt 0.9) + (v(kt12) gt 0.9)
meas tran k_fixed     find k at=241.0889u
meas tran k_sync      find k at=381.4697u
meas tran k_window    find k at=1846.3135u
meas tran k_after     find k at=3067.0166u
meas tran t_det_rise  when v(det)=0.9 rise=1
meas tran t_det_fall  when v(det)=0.9 fall=1
meas tran k_gm        find k at=4041u
meas tran t_det_gm    when v(det)=0.9 rise=2
meas tran i_fixed     avg i(vdd) from=61.0352u to=244.1406u
meas tran i_window    avg i(vdd) from=1220.7031u to=2685.5469u
meas tran i_regulate  avg i(vdd) from=3051.7578u to=4028.3203u
let det_edge = floor(t_det_rise / tp) - 10
let det_cycles = (t_det_fall - t_det_rise) / tp
echo "k_fixed = $&k_fixed (S = 16)"
echo "k_sync = $&k_sync"
echo "k_window = $&k_window"
echo "k_after = $&k_after"
echo "det_edges_after_rdy = $&det_edge"
echo "det_cycles = $&det_cycles"
let det_gm_edges = floor((t_det_gm - 4040.5u) / tp) + 1
echo "k_after_gm_change = $&k_gm (S = 20)"
echo "det_edges_after_gm_change = $&det_gm_edges"
let na_fixed = -1e9 * i_fixed
let na_window = -1e9 * i_window
let na_regulate = -1e9 * i_regulate
echo "supply_fixed_na = $&na_fixed"
echo "supply_window_na = $&na_window"
echo "supply_regulated_na = $&na_regulate"
rusage totaltime
.endc
.end
