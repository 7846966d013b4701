* ------------------------------------------------------------------------------
* clkstop.spice: CLK's last edge and the power-down when the crystal stops high
* ------------------------------------------------------------------------------
.include ../cells/epiq.spice
.include xtal.spice

* The whole IP on the bench crystal, preset to 250 mV at XIN, starts from the
* operating point with EN high. At the first CLK rise after TARM the crystal
* stops, a few us into the high phase, in one of three ways (param kind):
*   1  XIN clamped to VSS through 1 kOhm
*   2  motional branch shorted: XIN to XOUT through 1 kOhm
*   3  motional branch open
* and EN falls about 10 us later. CLK may stay high until the ready state
* times out, but must then fall with its normal edge, and the IP must power
* down within 1 ms of EN's fall. The post script reads CLK's last fall and
* the supply current. The run ends 1.9 ms in, about 1.2 ms after EN falls:
* an IP still drawing current then fails.
.param kind=1 tarm=0.7m

* supply of the IP and its pads, and the host's
VDD      vdd    0      {vdd}
VHOST    vhost  0      {vdd}

* stop latch: 1 uA into 1 pF from the first CLK rise after TARM, tapering
* off smoothly towards 1 V (a source that switched off at 1 V chattered there
* and forced tiny time steps for the rest of the run)
BLAT     0      lat    i = (time > {tarm} && v(clk) > {vdd/2}) ? 1u*min(max(10*(1 - v(lat)), 0), 1) : 0
CLAT     lat    0      1p
* a DC path for the latch; 1 pA at 1 V, 2 mV over a run
RLAT     lat    0      1e12
* EN falls as the latch, delayed by 10 us, passes 0.5 V
RDEL     lat    latd   10meg
CDEL     latd   0      1p
BEN      ens    0      v = {vdd}*(1 - min(max(10*(v(latd) - 0.45), 0), 1))
REN      ens    en     1k
RGM1     vdd    gm1    1k
RGM0     0      gm0    1k
* fixed mode: AREG low through 1 kOhm
RAREG    0      areg   1k

XDUT     vdd    0      en    gm1   gm0   areg  xin   xout  clk   rdy   epiq
XBOARD   xin    xout   vdd   0     xtal_board
* motional branch behind a switch that opens in case 3
XXTAL    xm     xout   xtal_motional  vpreset={0.25*18.7p/3f}
SOPEN    xin    xm     open   0     stop_switch
BOPEN    open   0      v = {kind == 3} ? 1 - v(lat) : 1
* clamp, case 1, and short, case 2: conductances of 1 mS that rise with the
* latch in 1 us (switches in their place stopped the clamp case on a time
* step too small at tt and ff_hot); a case's gate is a source of its own, as
* ngspice dropped a B current whose expression began with {kind == 1}
BCLAMPG  clamp  0      v = {kind == 1} ? v(lat) : 0
BCLAMP   xin    0      i = v(clamp)*v(xin)/1k
BSHORTG  short  0      v = {kind == 2} ? v(lat) : 0
BSHORT   xin    xout   i = v(short)*(v(xin) - v(xout))/1k
.model stop_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

XLOAD    clk    0      0     vhost vhost clkb  sky130_fd_sc_hd__inv_2
CLOAD    clk    0      20f

* CLK's last fall comes from a slow creep of CR, so the simulator meets it
* with a long step: at a 1 us maximum step and the default trtol the fall was
* taken in one 72 ns step and read as 58 ns; trtol = 3 and 0.2 us resolve it
* (1.96 ns at ff_hot; trtol = 1 and 2 stopped the clamp case at ff_hot on a
* time step too small near the power-down).
.option klu method=gear trtol=3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach way 1 2 3
  alterparam kind = $way
  reset
  save en clk rdy lat i(vdd)
  op
  tran 0.2u 1.9m 0 0.2u
  wrdata clkstop_{$way}.txt v(en) v(clk) v(rdy) v(lat) i(vdd)
  destroy all
end
.endc
.end
