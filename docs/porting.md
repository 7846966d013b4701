# Porting Epiq to SKY130

Sections 1 to 7 port the reference, the block that moved furthest from its textbook
form; section 8 lists the changes that SKY130 forced in the other blocks, and
section 9 those in the benches and the model.

## 1. Design

The reference (cells/epiq_ref.spice) is Oguey's resistorless current source, as
described in the lecture notes on current mirrors and self-biased current sources,
section "Oguey's current source". NMOS M1 and M2 (K times M1) work in weak inversion
under a PMOS mirror and put V_S2 = U_T ln K across M7, which works in triode. M7's
gate is driven by the diode M6, which carries a mirrored copy of the loop current, so
the current is a fixed multiple of the specific current of M6 and M7. That is a
constant inversion level, with no resistor and no threshold voltage in the result. An
output leg sources IREF into the bias block's NMOS diode (W = 4 um, L = 4 um).

Every device of the loop is a standard 1.8 V SKY130 transistor
(sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8). The start-up adds one MIM
capacitor and one low-threshold PMOS (sky130_fd_pr__pfet_01v8_lvt) in its arm stage.

The figures below come from two sources, named in each table. Bench figures come
from `signoff sim signoff/epiq.toml BENCH --corner CORNER`. The sign-off
configuration now lists the drawn reference, so that command simulates the extracted
cell, and `--schematic` selects the schematic; each table says which netlist it
used. The sweeps that chose the sizes are operating points of the loop alone, loaded
by the bias block's diode, in plain ngspice with the kit's corner libraries; they
were not kept as benches. Corners are those of the sign-off: tt (1.8 V, 27 C),
ss_cold (ss, 1.62 V, 0 C), ss_hot (ss, 1.62 V, 70 C) and ff_hot (ff, 1.98 V, 70 C).

## 2. Changes from the textbook circuit

The following table lists each change and the figure that forced it.

| # | change | textbook | SKY130 | reason (source, corner, figure) |
|---|---|---|---|---|
| 1 | M2 drain cascode (M9), gate on the M6 diode | none | W/L = 2/4 um | without it IREF moves 18 %/V with VDD (sweep, tt, 1.62 to 1.98 V), from DIBL of the L = 4 um pair |
| 2 | self-cascoded PMOS mirror units | simple mirror | 16/16 um under 32/4 um, same gate | without it IREF moves 49 %/V with VDD (sweep, tt); with changes 1 and 2, 0.5 %/V |
| 3 | K | 8 | 16 | at K = 8 the mismatch run gave sigma(IREF) = 10.9 % (refstart, tt, 30 samples, 20.0 to 33.0 nA) and the loop margin 1.7 dB (refloop, tt) |
| 4 | M6 and M7 | single devices | series stacks of one unit, W = 1.03 um, L = 20 um; M7 14 units, M6 16 units | 25 nA in deep enough inversion needs W/L near 1/270, beyond the kit's 20 um channel bin. The active-width corner shift sets the unit width. IREF at ff_hot against tt was +25 % at W = 0.56 um, +21 % at 1 um and +12.5 % at 2 um (sweep, K = 8); the final design, deeper in inversion, gives +12.9 % at 1.03 um (iref) |
| 5 | inversion level of M6 and M7 | strong inversion assumed | S6/(2 S7) = 0.44 | at S6/S7 = 0.6 (K = 8) the loop gain was 0.82 (refloop, tt); at 0.44 with K = 16 it is 0.70 |
| 6 | current in M6 | IREF | 2 IREF (M5 is two mirror units) | halves the M6 stack for the same ratio and doubles its transconductance, which speeds the slow pole at N6. Start-up after the ramp took 342 us with IREF in M6 and 173 us with 2 IREF (refstart, tt, same ratio) |
| 7 | mirror and pair areas | | PMOS lower device 256 um2, M1 unit 32 um2 | sigma(IREF) 4.3 % with 128 um2 and 16 um2 (refloop, tt, 30 samples); 3.1 % with the final sizes |
| 8 | start-up | "also needs start-up" | kick fed from EN into NG and N6, released by a sensor, fired again after a supply dip by an arm stage | section 3 |
| 9 | power-down | none | EN gates every branch | section 4 |
| 10 | loop port | none | the loop is the drawn cell itself; its diode node and mirror gate are two ports, joined one level up | section 5 |

Threshold-voltage flavours were not mixed in the loop. An LVT device for M7 against a
standard M6 would lower the temperature coefficient through the threshold
difference, but that difference does not track between the two flavours across
process, so the standard device is used throughout the loop and the temperature
coefficient of the mobility remains. The one LVT device is the arm stage's sensor
(section 3). Its threshold decides only when the kick fires and does not enter IREF.

## 3. Start-up

Two PMOS kick devices, with their sources on EN, inject current into the M1 diode
(NG) and the M6 diode (N6) while their common gate KICKG is low. Both are needed
because M2 conducts only with its gate (NG) and its cascode's gate (N6) up. The kick
gives about 2.4 uA into NG and a quarter of that into N6; the weaker N6 leg
(L = 16 um against 4 um for NG) limits the overshoot of N6 after the loop starts.
Because the kick is fed from EN, it is disarmed with EN low, and its current is drawn
from that port. At the top level the port is the internal enable ENI, which the bias
block drives from VDD, so the host's EN pin drives gates alone; ENI sources the 1 to
about 3 uA of each start within 22 mV.

SENSE is the start-up's memory. A small mirror copy of about 0.6 IREF charges it
once the loop runs, and it then sits at VDD. A 100 fF MIM capacitor holds it low
through a supply ramp and keeps the level that a supply dip leaves, since a dip pulls
SENSE down with VDD.

The arm stage sets KICKG from SENSE and the loop current. A low-threshold PMOS
(W/L = 0.84/4 um), driven by VDD - V(SENSE), works against an NMOS copy of M1 of
about IREF/20 on the node ARM, and an inverter of L = 4 um devices turns ARM into
KICKG. While the reference runs, SENSE is at VDD and the M1 copy can sink about
seven times the PMOS leak (0.25 nA at ff_hot), so ARM is low (3 mV), KICKG is at VDD
and the kick is off. After a dip that has taken the loop current down, SENSE comes
back below VDD while the M1 copy carries little; ARM rises, KICKG falls to 0 V, and
the kick runs until the loop has charged SENSE again. At ss_cold the PMOS wins once
SENSE is 0.5 V below VDD with the loop at a quarter of IREF. Because the stage
compares against the loop current instead of a fixed switching level, it fires after
dips that leave SENSE nearer VDD than a plain inverter on SENSE could detect (table
below). A dip to about 0.85 to 0.95 V at ss_cold still leaves SENSE too high to fire
the kick, but it also leaves the loop at a quarter of IREF or more, from which the
loop recovers alone in under 0.5 ms.

The refdip bench measures the recovery. After a 10 us supply ramp it applies sixteen
dips of 100 us with 10 us edges, 1.5 ms apart, to 1.5 V, 1.4 V and so on down to
0 V, with EN on the same supply through 1 kOhm and IREF loaded by the bias block's
input diode. For each dip it prints the time from the end of the rising edge until
IREF stays within 5 % of its running value (t_dip_1v5_us to t_dip_0v0_us), then the
worst of them (t_dip_worst_us) and the current left in the kick (i_su_pct). It prints
no figure for a dip after which IREF does not settle within 1 % of its running value.

The following table gives the refdip figures on the schematic, from
`signoff sim signoff/epiq.toml refstart refloop refdip --corner CORNER -j 1`. The
last column is the worst recovery of the first, eight-dip version of refdip on the
cell before the arm stage, from the same command.

| corner | worst recovery (us) | at the dip to (V) | kick left (% of IREF) | before the arm stage (us) |
|---|---|---|---|---|
| tt | 331 | 0.9 | 1.1e-8 | 767 |
| ss_cold | 456 | 0.9 | 3.8e-9 | 1651 |
| ss_hot | 366 | 0.8 | 4.5e-7 | 690 |
| ff_hot | 272 | 0 | 7.2e-7 | 537 |

Dips to 1.2 V or above move IREF out of the 5 % band for less than 0.1 us at every
corner. In the 30-sample mismatch run at tt
(`signoff sim signoff/epiq.toml refdip --corner tt --samples 30 -j 2`) the worst
recovery lies between 316 and 355 us, and the kick leaves at most 1.7e-8 % of IREF.

The following table gives the failures met while the start-up was designed.

| case | cause | fix |
|---|---|---|
| kick into NG alone: IREF stayed near 0, 0.5 uA flowed from EN (refstart, tt) | the M2 cascode had its gate at N6, which nothing charged | a second kick device into N6 |
| supply ramp at ss_cold: 540 us to settle (refstart) | the kick gates couple SENSE to 0.6 V through their n-well, and the kick gave about 60 nA | 100 fF MIM capacitor on SENSE (a MOS gate there is depleted at 0 V); 236 us |
| the off-state SENSE node had no DC path | the zero-current state was a valid operating point | a leak device on SENSE at V_GS = 0, so the zero state is no solution |
| LVT kick devices left 0.47 % of IREF in the kick at ff_hot | the LVT leak at V_GS = 0 | the kick stays a standard PMOS, driven from a buffered gate |
| a dip to 0.8 V at ss_cold was not re-armed and took 689 us (refdip) | a plain inverter on SENSE switches only 0.75 V below VDD at ss_cold | the arm stage compares against a copy of the loop current |
| ARM sat at 0.56 V at ff_hot and the kick-gate inverter drew 245 nA | the first arm stage's LVT device (W/L = 0.42/1 um) leaked as much as the M1 copy carries | LVT device and inverter at L = 4 um; ARM at 3 mV |

## 4. Power-down

With EN low, minimum-size switches pull both PMOS gate nodes to VDD and NG, N6 and
SENSE to VSS, and the kick has no supply. SENSE held low leaves ARM high and KICKG
at 0 V, so the start-up is armed for the next EN rise and the kick starts with it.
The DC supply current in power-down was below 0.1 nA at tt, ss_cold and ff_hot in an
operating point with EN = 0 on the cell before the arm stage; that operating point
was not repeated. The arm stage adds no path in power-down, since the M1 copy has
its gate on NG at VSS. The refstart bench reads the supply current 150 to 200 us
after EN falls as 0.19 nA (tt), 0.33 nA (ss_cold), 0.03 nA (ss_hot) and 0.10 nA
(ff_hot), on the schematic in the runs of the results (section 7); the cell before
the arm stage gave the same 0.19 nA at tt.

## 5. Loop stability

The loop is opened in the drawn cell itself. The reference brings the PMOS diode
node (PDIODE) and the gates it drives (PMIRROR) out as two ports; the top cell and
every bench but refloop join them. The refloop bench joins them through an inductor
(closed at DC) and drives PMIRROR through a capacitor, so on the extracted cell its
margin includes the drawn wiring of the loop. The loop is positive feedback with its
largest gain at DC, and the margin is taken from the peak of |T| over frequency.

## 6. Layout

The reference is drawn by one Magic script with the kit's device generators;
`make layout` writes the GDS, which is not kept in the tree. The NMOS part lies in a
p-tap ring at the bottom, and the PMOS part in an n-well with an n-tap ring at the
top, with a channel of one m2 track a net between them.

![The drawn reference](plots/epiq_ref.png)

The following table gives the matching of each group.

| group | arrangement |
|---|---|
| M1 and M2 | M1 in the middle of a one-dimensional row of 16 M2 units, a dummy at each end, so the two share one centroid |
| PMOS mirror | units in the order D M5 M4 M3 M8 M5 D, the diode M3 in the middle, each unit in one column with its cascode |
| M6 and M7 | 30 units interleaved in one column in the palindromic order ABAB...A AB...ABA (A for M6, B for M7), so both chains share one centroid, with a dummy at each end |
| taps | p-tap ring round the NMOS part, n-tap ring on the well, and li tap stripes between the mirror columns, so every PMOS lies within 15 um of a tap (LU.3) |

The cell covers 28,719 um2, about 226 um by 127 um, with 1,650 fF of extracted
wiring capacitance. `signoff run signoff/epiq_ref.toml` gives SIGNOFF PASS. KLayout
and Magic DRC find no error, LVS matches 74 devices and 6 ports, and the loop margin
on the extracted cell (capacitance only) is 3.092 dB (tt), 3.008 dB (ss_cold),
3.222 dB (ss_hot) and 3.217 dB (ff_hot). That run checks no density or antenna rule.
Its planted fault, ref_pair_slip, wires the right-hand dummy of the M1/M2 row in as a
seventeenth M2 unit, and LVS catches it (M2 W = 128 um in the schematic against
136 um in the layout).

## 7. Results

The following table gives the figures on the schematic. The refstart, refloop and
refdip rows come from
`signoff sim signoff/epiq.toml refstart refloop refdip --corner CORNER -j 1`, and the
iref row from `signoff sim signoff/epiq.toml iref --corner CORNER --samples 0 -j 2`.
To repeat them now that the configuration lists the drawn cell, add `--schematic`.

| figure | tt | ss_cold | ss_hot | ff_hot | source |
|---|---|---|---|---|---|
| IREF (nA) | 25.18 | 22.64 | 25.29 | 28.43 | refstart |
| IREF against tt (%) | 0 | -10.08 | +0.44 | +12.91 | iref |
| start-up after the supply ramp (us) | 308.4 | 331.4 | 318.9 | 290.0 | refstart |
| start-up after the EN edge (us) | 302.0 | 324.6 | 314.7 | 284.5 | refstart |
| current left in the kick (% of IREF) | 1.1e-8 | 3.4e-9 | 4.5e-7 | 7.2e-7 | refstart |
| worst recovery after a supply dip (us) | 331 | 456 | 366 | 272 | refdip |
| loop margin (dB) | 3.09 | 3.01 | 3.22 | 3.22 | refloop |
| reference supply current (nA) | 125.9 | 113.2 | 126.4 | 142.3 | refstart |

The following table compares the extracted cell with the schematic at tt. The
extracted figures come from `signoff sim signoff/epiq.toml BENCH --corner tt` with
the drawn reference in the configuration (capacitance only); in the iref run the
drawn Pierce stage was extracted as well.

| figure | schematic | extracted | bench |
|---|---|---|---|
| start-up after the supply ramp (us) | 308.4 | 315.8 | refstart |
| start-up after the EN edge (us) | 302.0 | 310.9 | refstart |
| IREF (nA) | 25.177 | 25.177 | refstart |
| loop margin (dB) | 3.0922 | 3.0922 | refloop |
| worst recovery after a supply dip (us) | 331.4 | 326.9 | refdip |
| IREF in the whole IP (nA) | 25.199 | 25.201 | iref |

The line sensitivity at tt is 0.15 %/V (IREF 25.170 nA at 1.62 V and 25.184 nA at
1.98 V, `signoff sim signoff/epiq.toml refstart --corner tt --at vdd=1.62,1.98`), the
same as before the arm stage. In the 30-sample mismatch run at tt
(`signoff sim signoff/epiq.toml iref --corner tt --samples 30 -j 2`) IREF lies
between -6.07 % and +5.37 % of its typical value, the same as before the arm stage.
The refstart and refloop mismatch runs were not repeated on this cell. On the cell
before the arm stage, whose loop is the same, they gave IREF between 23.74 and
26.57 nA (sigma 3.1 %), start-up between 267 and 302 us, and a loop margin of at
least 3.03 dB (refstart and refloop, `--samples 30`). With the loop subcircuit merged
into the reference and before the arm stage was added, refstart (283.35 and
288.45 us, 25.177 nA), refloop (3.0922 dB) and iref (25.199 nA) at tt gave figures
identical to those of the earlier cell.

The reference draws about 5 IREF. M1, M2 and the output leg carry IREF each, and M6
carries 2 IREF. While ARM is low, the arm stage carries only the leak of its LVT
device.

Two targets of the plan are still missed. The start-up target of 200 us at ss_cold
is missed by more than before (331 us after the supply ramp and 325 us after the EN
edge, against 234 and 298 us for the cell before the arm stage), although the limit
of 1 ms is met. The settling is set by the slow pole at N6, about 5 pF of M6 and M7
gate against the M6 transconductance, slowed further by one over one minus the loop
gain. The kick gate now goes fully to 0 V, so the kick gives about 3 uA and leaves a
longer settling tail. On trial variants of the cell at ss_cold, not kept, a kick
three times weaker gave 345 us and one twice as strong gave 325 us.

Dips to about 0.85 to 0.95 V at ss_cold do not fire the kick (section 3). The
reference still recovers from them within the start-up limit. The refdip worst at
ss_cold is 456 us at 0.9 V, and a copy of the bench with sixteen finer depths from
1.05 to 0.71 V, not kept, peaks at 468 us (0.89 V) at ss_cold and at 333 us at tt.
Two ways to make the kick fire there failed. In one the kick fired for only about
2 us, and in the other a weaker sensor left SENSE higher after the dip.

In the kit, nfet_01v8 at W = 0.42 um and L = 20 um fails the model check at ss, and
pfet_01v8 at W = 0.42 um and L = 32 um has no model, so neither size is used.

## 8. Bias mirror, Pierce stage and squarer

Each change from the plan (Epiq architecture, section Blocks) that SKY130 forced,
with the figure that forced it. Figures come from the runs that the design notes
name for each case, unless the line names another.

| # | block | plan | SKY130 | reason (run, corner, figure) |
|---|---|---|---|---|
| 1 | epiq_pierce, Rf | PMOS pseudo-resistor | six pfet_01v8_lvt units in one well tied to the middle node, gate-biased from a replica fed by IRF | a pfet_01v8 needs V_SG of 0.75 to 1.0 V at nA currents while XIN sits at 0.42 to 0.52 V, so its gate would lie below VSS; the lvt device needs about 0.25 V. Rf is 0.196, 0.201, 0.210 and 0.179 GOhm at tt, ss_cold, ss_hot and ff_hot (a +-5 mV step, scratch bench) and 0.205 GOhm at tt from the model bench's DC sweep (Gf = 4.88 nS) |
| 2 | epiq_pierce, replica | not planned | MD and MS are eight of Mn's own W = 2.5 um, L = 1 um units in series | Rf depends exponentially on V(XIN) - V(IRF), and a narrow device carries another threshold than Mn: V(IRF) tracks V(XIN) within 7 mV at every corner (rneg bench, rf_track_mv) |
| 3 | epiq_pierce, Mn | gm/ID about 22 to 24 /V at IC about 0.1 | four units of W = 2.5 um, L = 1 um | gm = 5.00 uS at I0 = 202.6 nA, so I0/gm = n U_T = 40.5 mV (24.7 /V) at tt; 45.4 mV at ss_hot (model bench, core extracted) |
| 4 | epiq_bias, NMOS legs | simple NMOS mirror | self-cascoded units (W = 4 um, L = 4 um under W = 16 um, L = 1 um) | IXO was 8.45 IREF at tt from DIBL of the L = 4 um devices at V_DS of 0.45 and 0.9 V; now 8.02 to 8.06 IREF over the corners (whole IP with ammeters, plain ngspice) |
| 5 | epiq_bias, IRF | "a fraction of IREF" | 0.60 IREF from half a unit of two stacked mirror devices | stated, not mended: only the replica's 7 U_T per unit moves with it |
| 6 | epiq_squarer, second stage | starved inverter | NMOS common-source stage with the replica's W/L and current | the inverter switched near VDD/2 while the first stage's output sits at the replica level: thresholds +4.2 and -15 mV (sqduty, tt); now a hysteresis of 12.8 to 19.1 mV over the corners, centred within 0.5 mV at tt and ss (sqduty) |
| 7 | epiq_squarer, first stage | | input device W = 2 um, L = 2 um; PMOS clamp on OUT1 | W = L = 4 um made IN's mean move with amplitude (+202 / -225 mV half-waves); without the clamp the duty was 53.3 % at ff_hot (sqduty) |
| 8 | epiq_squarer, IN bias | pseudo-resistor | unity-gain follower of REP with a 1.4 nA tail | the pseudo-resistor spanned 55 MOhm to 0.6 TOhm over the corners, so duty was read while IN moved (54.0 % at ss_cold; 48.8 % settled) |
| 9 | enable and clamp devices | minimum length | L = 0.5 um | 20 nA of leakage at ff_hot with minimum-length devices (sqduty) |
| 10 | epiq_squarer, Cc | | 1.0 pF MIM (sky130_fd_pr__cap_mim_m3_1, 22.6 x 22.6 um), top plate on IN | its bottom plate's substrate load sits on XIN, not on the squarer's input; 1.0 pF rather than the first cut's 0.51 pF, since the follower's noise current into IN gave 130 uV of XIN-referred noise at tt with the scaled first stage (scratch copy of the model's noise deck; design notes, section 6) |
| 11 | epiq_squarer, first-stage loads | on the squarer's bias PB | on PBQUIET, a copy of PB through two NMOS pass devices whose gates sit one V_GS above PB, with 0.3 pF of MIM | PB's noise reached the loads with the mirror's gain and left 4.8 ns of jitter at tt (scratch); a pass gate with its gates on the rails left PBQUIET floating at ss_cold, where PB is 0.72 V, and a PMOS pass device would need a gate below VSS there |
| 12 | epiq_squarer, first stage | | eight input units and 16 load units with a 58 fF MIM capacitor on OUT1 | OUT1's noise is about kT/C over the stage's gain: the first cut's stage gave 9.85 ns of jitter at tt and 12.34 ns at ff_hot (model bench); now 3.42 and 4.53 ns; 80 fF gave 47.9 % duty at 80 mV and tt (sqduty) |

The steady XIN amplitude is 270.6 to 299.8 mV (`make preset`), not the plan's 100 to
200 mV: Mn's V_GS0 in SKY130 is 0.42 to 0.52 V, and the amplitude is limited where
XOUT's trough reaches Mn's triode region (R2).

## 9. Benches and the model

| # | item | plan | SKY130 and ngspice | reason (run, corner, figure) |
|---|---|---|---|---|
| 1 | pad ESD of the bench crystal | two kit diodes | pw2nd_05v5 to VSS, and a gate-off pfet_01v8 clamp (W = 10 um, L = 0.5 um) whose drain carries the 100 um2 junction to VDD | the kit's pd2nw_05v5 stalls ngspice's operating point even alone (iref and osc, tt: XIN = 0 V with 200 nA of KCL error) |
| 2 | osc bench step | | 0.05 us maximum step | at 0.25 us the trapezoidal rule ran the crystal 214 ppm slow (osc, tt: 32.76623 against 32.77323 kHz) |
| 3 | model parameters | g_m, g_o, I0, pin capacitances | taken at the ports of the whole IP with XIN and XOUT held by sources: DC slopes over +-5 mV, Mn's bias current with XIN at 0 V, capacitances from the imaginary part of Y at 32.768 kHz | extraction renumbers devices, so no device probe is read; the model's \|Rneg\| lies 0.42 to 0.46 % from the transistors' (model bench in `signoff run signoff/epiq.toml`, 2026-12-25, every corner) |
| 4 | model, large signal | Bessel ratio with Mn's triode region | the weak-inversion drain law i = Is exp(V_GS / n U_T) (1 - exp(-V_DS / U_T)) over one cycle, with XOUT's swing found from the stage itself | on the first cut's squarer, the Bessel ratio alone gave 341 mV at tt and the triode factor 295 mV, against 280.5 mV from the transistors (`make preset`); with the final squarer the model gives 293.5 mV (model bench in `signoff run signoff/epiq.toml`, 2026-12-25); XOUT's mean sits about 50 mV below XIN's in the transistors (osc bench, tt), which the model, holding the two equal, does not see |
| 5 | model, noise | squarer input noise | the first stage's output noise over its gain at 32.768 kHz | referring each frequency by its own gain raised the noise below 1 kHz, where the AC coupling cuts the gain, to 1 mV rms (tt); an edge moves by the output noise over the output's slope |

