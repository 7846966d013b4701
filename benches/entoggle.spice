* ------------------------------------------------------------------------------
* entoggle.spice: clock across enable toggles, crystal running and still
* ------------------------------------------------------------------------------
.include ../cells/epiq.spice
.include xtal.spice

* EN falls at 100 us for 20 us, at 900 us for 300 us and at 2 ms for 5 us;
* each enabled window lasts at least 0.78 ms, room for the reference start at
* ss_cold (up to 0.3 ms) and the squarer's ready count (up to 10 cycles)

* supply
VDD      vdd    0      {vdd}

* enable and default gm code through 1 kOhm; EN edges of 10 ns (see below)
VEN      ens    0      pwl(0 {vdd} 100u {vdd} 100.01u 0 120u 0 120.01u {vdd}
+                          900u {vdd} 900.01u 0 1200u 0 1200.01u {vdd}
+                          2000u {vdd} 2000.01u 0 2005u 0 2005.01u {vdd})
REN      ens    en     1k
VGM1     gm1s   0      {vdd}
RGM1     gm1s   gm1    1k
VGM0     gm0s   0      0
RGM0     gm0s   gm0    1k

* ---- crystal running: preset to 250 mV at XIN, 83 to 92 % of the steady one --
* step on Cm = A * C_XIN / Cm, C_XIN = 18.7 pF as the osc bench converts it
XRUN     vdd    0      en    gm1   gm0   xinr  xoutr clkr  rdyr  epiq
XBOARDR  xinr   xoutr  vdd   0     xtal_board
XXTALR   xinr   xoutr  xtal_motional  vpreset={0.25*18.7p/3f}
XLOADR   clkr   0      0     vdd   vdd   clkbr sky130_fd_sc_hd__inv_2
CLOADR   clkr   0      20f

* ---- crystal still -----------------------------------------------------------
XSTILL   vdd    0      en    gm1   gm0   xins  xouts clks  rdys  epiq
XBOARDS  xins   xouts  vdd   0     xtal_board
XXTALS   xins   xouts  xtal_motional  vpreset=0
XLOADS   clks   0      0     vdd   vdd   clkbs sky130_fd_sc_hd__inv_2
CLOADS   clks   0      20f

* With the drawn reference and Pierce stage extracted, EN edges stopped the run
* on a time step too small at XOUT: at sf_cold and ff_hot_rc_high (1 ns edges,
* trapezoidal), ff_hot (1 ns, Gear) and fs_cold (10 ns, Gear); the schematic
* runs them all. The trapezoidal rule also left a one-point ringing spike on
* CLK at ff_hot_rc_high. 10 ns edges, Gear integration and 10 TOhm from every
* node to ground (0.1 pA a volt, far below any bias here) run every corner.
.option method=gear rshunt=1e13

.control
set num_threads=1
save en clkr clks
* from the operating point with EN high, as the osc bench starts
op
tran 0.1u 2.8m 0 0.25u

* the post script counts edges and phases from these
set wr_singlescale
set wr_vecnames
wrdata entoggle.txt v(en) v(clkr) v(clks)
.endc
.end
