* ------------------------------------------------------------------------------
* clkdip.spice: CLK and RDY across whole-IP supply dips and a long power-down
* ------------------------------------------------------------------------------
.include ../cells/epiq.spice
.include xtal.spice

* Each case is one run of the whole IP on the bench crystal, preset to 250 mV
* at XIN (83 to 92 % of the steady amplitude, as the entoggle bench):
* - dips: from the operating point with EN high the IP starts its clock; at
*   TD the supply of the IP and its pads, EN and GM1 (all one source) fall in
*   10 us to the depth, stay there 100 us and come back in 10 us;
* - enable: EN low from the operating point for 2 ms while the crystal rings
*   down from its preset, then EN rises.
* The post script judges every CLK phase from the supply's return to 1.62 V,
* or from EN's rise, to the end of the run.
.param dep=0.6 dip=1 td=0.9m ton=2m

* supply of the IP and its pads; EN and GM1 follow it
VDD      vdd    0      pwl(0 {vdd} {td} {vdd} {td+10u} {dip*dep+(1-dip)*vdd}
+                          {td+110u} {dip*dep+(1-dip)*vdd} {td+120u} {vdd})
* EN gate: 1 in the dip cases, 0 until ton in the enable case
VGATE    gate   0      pwl(0 {dip} {ton} {dip} {ton+10n} 1)
BEN      ens    0      v = v(vdd)*v(gate)
REN      ens    en     1k
RGM1     vdd    gm1    1k
RGM0     0      gm0    1k
* fixed mode: AREG low through 1 kOhm
RAREG    0      areg   1k
* the clock's load stays on the host's steady supply
VHOST    vhost  0      {vdd}

XDUT     vdd    0      en    gm1   gm0   areg  xin   xout  clk   rdy   epiq
XBOARD   xin    xout   vdd   0     xtal_board
XXTAL    xin    xout   xtal_motional  vpreset={0.25*18.7p/3f}
XLOAD    clk    0      0     vhost vhost clkb  sky130_fd_sc_hd__inv_2
CLOAD    clk    0      20f

.option klu method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd en clk rdy
* dips, deepest last
foreach depth 1.2 1.0 0.8 0.6 0.5 0
  alterparam dep = $depth
  alterparam dip = 1
  reset
  save vdd en clk rdy
  op
  tran 0.5u 2.3m 0 1u
  wrdata clkdip_dip{$depth}.txt v(vdd) v(en) v(clk) v(rdy)
  destroy all
end
* enable after 2 ms off
alterparam dip = 0
reset
save vdd en clk rdy
op
tran 0.5u 3.4m 0 1u
wrdata clkdip_enable.txt v(vdd) v(en) v(clk) v(rdy)
.endc
.end
