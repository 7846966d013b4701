# Porting the Oguey reference to SKY130

## 1. Design

The reference (cells/epiq_ref.spice) is Oguey's resistorless current source, as
described in the lecture notes on current mirrors and self-biased current sources,
section "Oguey's current source". NMOS M1 and M2 (K times M1) work in weak inversion
under a PMOS mirror and put V_S2 = U_T ln K across M7, which works in triode. M7's
gate is driven by the diode M6, which carries a mirrored copy of the loop current, so
the current is a fixed multiple of the specific current of M6 and M7: a constant
inversion level, with no resistor and no threshold voltage in the result. An output
leg sources IREF into the bias block's NMOS diode (W = 4 um, L = 4 um).

Every device is a standard 1.8 V SKY130 transistor (sky130_fd_pr__nfet_01v8,
sky130_fd_pr__pfet_01v8), plus one MIM capacitor in the start-up circuit.

The figures below come from two sources, named in each table. Bench figures come
from `signoff sim signoff/epiq.toml BENCH --corner CORNER` on the schematic. The
sweeps that chose the sizes are operating points of the loop alone, loaded by the
bias block's diode, in plain ngspice with the kit's corner libraries; they were not
kept as benches. Corners are those of the sign-off: tt (1.8 V, 27 C), ss_cold (ss,
1.62 V, 0 C), ss_hot (ss, 1.62 V, 70 C) and ff_hot (ff, 1.98 V, 70 C).

## 2. Changes from the textbook circuit

The following table lists each change and the figure that forced it.

| # | change | textbook | SKY130 | reason (source, corner, figure) |
|---|---|---|---|---|
| 1 | M2 drain cascode (M9), gate on the M6 diode | none | W/L = 2/4 um | without it IREF moves 18 %/V with VDD (sweep, tt, 1.62 to 1.98 V), from DIBL of the L = 4 um pair |
| 2 | self-cascoded PMOS mirror units | simple mirror | 16/16 um under 32/4 um, same gate | without it IREF moves 49 %/V with VDD (sweep, tt); with changes 1 and 2, 0.5 %/V |
| 3 | K | 8 | 16 | at K = 8 the mismatch run gave sigma(IREF) = 10.9 % (refstart, tt, 30 samples, 20.0 to 33.0 nA) and the loop margin 1.7 dB (refloop, tt) |
| 4 | M6 and M7 | single devices | series stacks of one unit, W = 1.03 um, L = 20 um; M7 14 units, M6 16 units | 25 nA in deep enough inversion needs W/L near 1/270, beyond the kit's 20 um channel bin. The active-width corner shift sets the unit width: IREF at ff_hot against tt was +25 % at W = 0.56 um, +21 % at 1 um and +12.5 % at 2 um (sweep, K = 8); the final design, deeper in inversion, gives +12.9 % at 1.03 um (refstart) |
| 5 | inversion level of M6 and M7 | strong inversion assumed | S6/(2 S7) = 0.44 | at S6/S7 = 0.6 (K = 8) the loop gain was 0.82 (refloop, tt); at 0.44 with K = 16 it is 0.70 |
| 6 | current in M6 | IREF | 2 IREF (M5 is two mirror units) | halves the M6 stack for the same ratio and doubles its transconductance, which speeds the slow pole at N6: start-up after the ramp 342 us with IREF in M6, 173 us with 2 IREF (refstart, tt, same ratio) |
| 7 | mirror and pair areas | | PMOS lower device 256 um2, M1 unit 32 um2 | sigma(IREF) 4.3 % with 128 um2 and 16 um2 (refloop, tt, 30 samples); 3.1 % with the final sizes |
| 8 | start-up | "also needs start-up" | kick fed from EN into NG and N6, released by a sensor | section 3 |
| 9 | power-down | none | EN gates every branch | section 4 |
| 10 | loop port | none | the loop is a subcircuit with the mirror gate as a port | section 5 |

Threshold-voltage flavours were not mixed. An LVT device for M7 against a standard
M6 would lower the temperature coefficient through the threshold difference, but that
difference does not track between the two flavours across process, so the standard
device is used throughout and the temperature coefficient of the mobility remains.

## 3. Start-up

Two PMOS kick devices, with their sources on EN, inject current into the M1 diode
(NG) and the M6 diode (N6) while SENSE is low. Both are needed because M2 conducts
only with its gate (NG) and its cascode's gate (N6) up. SENSE is charged by a small
mirror copy once the loop runs, and then sits at VDD, so the kick devices are left
with V_GS = 0. Because the kick is fed from EN, it is disarmed with EN low, and its
current is measured at the EN pin.

The following table gives the failures met while the start-up was designed.

| case | cause | fix |
|---|---|---|
| kick into NG alone: IREF stayed near 0, 0.5 uA flowed from EN (refstart, tt) | the M2 cascode had its gate at N6, which nothing charged | a second kick device into N6 |
| supply ramp at ss_cold: 540 us to settle (refstart) | the kick gates couple SENSE to 0.6 V through their n-well, and the kick gave about 60 nA | 100 fF MIM capacitor on SENSE (a MOS gate there is depleted at 0 V); 236 us |
| the off-state SENSE node had no DC path | the zero-current state was a valid operating point | a leak device on SENSE at V_GS = 0, so the zero state is no solution |

The weaker N6 leg (L = 16 um against 4 um for NG) limits the overshoot of N6 after
the loop starts.

## 4. Power-down

With EN low, minimum-size switches pull both PMOS gate nodes to VDD and NG, N6 and
SENSE to VSS, and the kick has no supply. SENSE held low re-arms the start-up for the
next EN rise. The DC supply current in power-down is below 0.1 nA at tt, ss_cold and
ff_hot (operating point, EN = 0).

## 5. Loop stability

The loop subcircuit epiq_ref_loop brings the diode node and the mirror gate out as
two ports, and epiq_ref joins them. The refloop bench opens the loop there with an
inductor (closed at DC) and drives the mirror gate through a capacitor. The loop is
positive feedback with its largest gain at DC, and the margin is taken from the peak
of |T| over frequency.

## 6. Results

The following table gives the final figures on the schematic.

| figure | tt | ss_cold | ss_hot | ff_hot | source |
|---|---|---|---|---|---|
| IREF (nA) | 25.18 | 22.64 | 25.29 | 28.43 | refstart |
| IREF against tt (%) | 0 | -10.1 | +0.4 | +12.9 | refstart |
| start-up after the supply ramp (us) | 283 | 234 | 228 | 278 | refstart |
| start-up after the EN edge (us) | 288 | 298 | 278 | 275 | refstart |
| current left in the kick (% of IREF) | 8e-9 | 6e-9 | 5e-7 | 7e-7 | refstart |
| loop margin (dB) | 3.09 | 3.01 | 3.22 | 3.22 | refloop |
| reference supply current (nA) | 126 | 113 | 126 | 142 | refstart |

The line sensitivity at tt is 0.15 %/V (IREF 25.170 nA at 1.62 V and 25.184 nA at
1.98 V, refstart with `--at vdd=1.62,1.98`). In the 30-sample mismatch run at tt,
IREF lies between 23.74 and 26.57 nA, with sigma 0.77 nA (3.1 %), start-up between
267 and 302 us, and the loop margin at least 3.03 dB (refstart and refloop,
`--samples 30`).

The reference draws about 5 IREF: M1, M2 and the output leg IREF each, and M6
2 IREF. The start-up target of 200 us at ss_cold is not met, although the limit of
1 ms is. The settling is set by the slow pole at N6, about 5 pF of M6 and M7 gate
against the M6 transconductance, slowed further by one over one minus the loop gain.
