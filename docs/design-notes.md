# Epiq design notes

Each design failure met while building Epiq is kept here with its cause and its fix.
Unless a line says otherwise, figures come from `signoff sim signoff/epiq.toml BENCH
--corner CORNER` on the schematic, or from plain ngspice sweeps of the block named,
during the first transistor cut.

## 1. Reference (epiq_ref)

The porting note (Porting the Oguey reference to SKY130) lists every change from the
textbook source with its measured reason. The failures met on the way were these.

| case | cause | fix |
|---|---|---|
| line sensitivity 60 %/V in the first cut (sweep, tt) | DIBL of the M2 pair and the PMOS output conductance; longer PMOS devices did not help | cascode M9 on M2's drain with its gate on N6, and self-cascoded PMOS units: 0.15 %/V (refstart, tt, 1.62 and 1.98 V) |
| loop gain 0.82 and sigma(IREF) 10.9 % at K = 8 (refloop and refstart, tt) | M6 and M7 only moderately inverted (S6/S7 = 0.6) | K = 16, S6/(2 S7) = 0.44 with M6 at 2 IREF, larger mirror and pair devices: margin 3.1 dB, sigma 3.1 % |
| IREF +25 % at ff_hot (sweep) | narrow M6 and M7 units (W = 0.56 um) follow the corner's active-width shift | units about 1 um wide: +12.9 % |
| a kick into the M1 diode alone never started the loop (refstart, tt) | the gate of the M2 cascode (N6) was never charged | a second kick device into N6 |
| 540 us start-up after the supply ramp at ss_cold | the kick gates coupled SENSE up to 0.6 V, so the kick gave only about 60 nA | 100 fF MIM capacitor on SENSE: 236 us |
| ringing of 256 nA on the bench's ammeter | trapezoidal integration at long steps | refstart integrates with gear |
| refstart took 40 s at ff_hot | junction leakage near the default gmin current during the ramp | gmin = 1e-15 in refstart: 4 s |
| refstart could pass a reference that never started | a band crossing found in the noise of a dead reference | the figures are printed only when both final currents exceed 5 nA |
| refloop's own check failed in mismatch samples | it compared the opened loop with a second instance, which draws its own mismatch | the opened loop's own current is checked |

The start-up's re-arm after supply dips and the drawn cell, both added after the
first transistor cut, met the following failures. Their figures are on the schematic
unless the line says otherwise, and the layout rows come from
`signoff run signoff/epiq_ref.toml`.

| case | cause | fix |
|---|---|---|
| LVT kick devices left 0.47 % of IREF in the kick at ff_hot | the LVT leak at V_GS = 0 | the kick stays a standard PMOS, driven from a buffered gate (KICKG) |
| a dip to 0.8 V at ss_cold was not re-armed and took 689 us to recover (refdip) | a plain inverter on SENSE switches only 0.75 V below VDD at ss_cold | an arm stage that compares an LVT PMOS driven by VDD - V(SENSE) with a copy of M1 of about IREF/20: worst recovery 456 us at ss_cold (refdip) |
| ARM sat at 0.56 V at ff_hot and the kick-gate inverter drew 245 nA | in the first arm stage the LVT device (W/L = 0.42/1 um) leaked as much as the M1 copy carries | the LVT device and the inverter at L = 4 um: ARM at 3 mV |
| refdip gave no figure at ff_hot | its band search found no crossing when the error was just above 5 % at the dip's end | the search starts at the dip's start, and the recovery counts zero when the last exit from the band comes before the dip's end |
| LVS refused the sources tied to local taps | a source that reaches its net only through the well or the substrate is no connection for LVS | metal from each source to its rail |
| latch-up spacing LU.3 failed | the mirror rows lay more than 15 um from a tap | li tap stripes between the mirror columns |
| smaller slips in the drawing: contact rows overlapping at the corners of the tap rings, the wrong free end chosen for the bottom unit of each M6/M7 chain, and an IREF label off metal | errors in the layout script; the label sat on a zero-length IREF track | the ring contacts end short of the corners, the bottom unit leaves on the side its last series link leaves free, and the port tracks run to the cell's right edge: DRC without error and LVS match |
| nfet_01v8 at W = 0.42 um, L = 20 um and pfet_01v8 at W = 0.42 um, L = 32 um would not simulate | the first fails the kit's model check at ss, the second has no model | neither size is used |

## 2. Bias mirror and Pierce stage (epiq_bias, epiq_pierce)

| case | cause | fix |
|---|---|---|
| no room for Rf's gate with standard PMOS | pfet_01v8 needs a V_SG of 0.75 to 1.0 V at nA currents, and XIN sits at 0.42 to 0.52 V, so the gate would have to go below VSS | Rf and its replica are pfet_01v8_lvt (V_SG about 0.25 V), each well tied to its own middle node or source |
| a narrow replica would not track Mn | Rf depends exponentially on V(XIN) - V(IRF), and a 0.42 um device carries another threshold than Mn | MD and MS are built of Mn's own W = 2.5 um, L = 1 um units, eight in series: V(IRF) tracks V(XIN) within 7 mV at every corner |
| IXO = 8.45 IREF and ISQ = 2.11 IREF at tt, not 8 and 2 (plain ngspice, whole IP with ammeters in the bias outputs) | the input diode MNI works at V_DS = 0.45 V and the sinks MN2 and MN3 at about 0.9 V, and the L = 4 um devices still show DIBL | each of the three NMOS legs is a self-cascoded unit (W = 4 um, L = 4 um under W = 16 um, L = 1 um): IXO = 8.04 IREF (tt), 8.02 (ss, 0 C, 1.62 V), 8.03 (ss, 70 C, 1.62 V), 8.06 (ff, 70 C, 1.98 V) in the same run; IRF stays at 0.60 IREF, which the stacked pair of short devices sets and which only moves Rf through its replica |

A disable cut a running high phase of CLK short (R8; entoggle, 2 of 2 disables at
every corner), since EN powered every block down at once. The bias block now makes
the internal enable ENI = EN or CLK (a NOR and a driver, L = 0.5 um), which the
reference, the mirror and the squarer take in place of EN: a high phase that runs as
EN falls ends at its own falling edge, and then the IP powers down and the squarer
holds CLK low, so ENI stays low. entoggle (`signoff sim signoff/epiq.toml entoggle
--corner CORNER`, core extracted, on the squarer before its section 6 change) gives
no phase under 40 % at the four corners; the phases across the two disables last
46.9 to 51.5 % of a period, and CLK falls 9.0 to 9.8 us after EN. ENI sags at most
16.5 mV (tt) and 22.0 mV (ff_hot) while it sources the reference's kick, and the
power-down current is 170 pA at tt and 798 pA at ff_hot, against 166 and 789 pA
before (scratch decks). At ss_hot the phase across the first disable read 46.9 %
at the bench's 0.25 us step, where ngspice took the two-state enable to its low
state in one step 0.6 us early; at 0.1 us it reads 48.99 % (scratch copy of the
deck). On the final squarer, entoggle at the four corners (2026-12-25, core
extracted) again gives no phase under 40 % and no cut phase; the phases across the two
disables last 47.4 to 52.3 % of a period and CLK falls 9.4 to 10.4 us after EN (read
from the bench's waveform file), and the shortest phase in any window is 45.65 %
(ss_hot).

The Pierce stage was drawn after the first cut (layout/epiq_pierce.tcl). Its failures
come from `signoff extract` and `signoff run signoff/epiq_pierce.toml`.

| case | cause | fix |
|---|---|---|
| LVS: XIN and XOUT each missed one Rf source or drain | the two vertical wires at the cell's edge had a via at one end only | a via at both ends |
| Magic's DRC LU.3: Rf's p-diffusion 15.1 um from an n-tap | the only tap of the RFM well sat at RF3 and RF4, at one end of the well | a second RFM tap between RF2 and RF1, joined on metal 2 |
| the source and drain strips could not run past a gate contact (seen in the generator's output before drawing) | the generator's default gate contact covers the whole gate, leaving 0.05 um | gate contacts 40 % wide, on one side only |

## 3. Squarer (epiq_squarer)

| case | cause | fix |
|---|---|---|
| thresholds +4.2 and -15 mV instead of a symmetric 17 mV | a starved-inverter second stage switched near VDD/2 while stage 1's output sits at the replica level (0.42 V) | the second stage is an NMOS common-source stage with the replica's W/L and current |
| duty 53.9 % (sqduty, tt) | a W = 4 um, L = 4 um second-stage gate (140 fF) slowed stage 1 to 5 us delays | W = 0.5 um, L = 0.5 um, same W/L |
| duty 53.3 % at ff_hot | stage 1's output fell 1.4 V but rose 0.42 V, so the two delays differed by 0.8 us | a PMOS clamp caps the output near 0.8 V |
| IN's mean moved with amplitude (+202 and -225 mV half-waves) | the gate capacitance of a W = 4 um, L = 4 um input device against Cc is non-linear | W = 2 um, L = 2 um |
| 20 nA of leakage at ff_hot | minimum-length enable and clamp devices | L = 0.5 um for enable logic and clamps, 0.3 um in the Schmitt stacks |
| hysteresis 8.4 mV at ff_hot | a 3:4 unit ratio | 2:3 units: 12.8 to 19.1 mV over the corners |
| hysteresis centred at -2.7 mV | a replica at the geometric mean (2.5 units) | 2.33 units (2 units plus 3 in series): within 0.5 mV at tt and ss |
| a 5 ns edge read as 19 ns | a 20 ns maximum step in sqduty | 2 ns maximum step (about 70 s a corner) |

The repairs of the second review (R8, R9) met the following failures. Their figures
come from `signoff sim signoff/epiq.toml BENCH --corner CORNER` with the reference
and the Pierce stage extracted.

| case | cause | fix |
|---|---|---|
| CLK rose about 1 ns after EN and a short low pulse followed (R8) | OUT3 and OUT4 floated in power-down, the output NOR was gated by ENB alone, and the XIN bias step after EN reached IN through Cc | power-down holds OUT3 low and OUT4 high, and a ready count gates the NOR: each cycle moves the charge of CS (34 fF) into CB (206 fF) against a bleed, a Schmitt on CB turns after 5 to 10 cycles, and its output is sampled onto CR (20 fF) only while OUT4 is high |
| a ready latch flipped in simulation at a 0.25 us step, giving 0.1 to 0.6 us runts (tt), gone at 20 ns | bistable nodes of 1 to 2 fF, whose flip moves less charge than the simulator's error check sees | no latch: the ready level is sampled onto the 20 fF CR with a bleed |
| the middle nodes of a stacked keeper solved at 3.4 V | nodes floating between two off devices | removed with the latch |
| a 0.6 us runt: the sampling gate opened on a slow OUT4 edge before the NOR held CLK low | the sampling gate and the NOR switched at the same OUT4 level | the CK inverter switches near 1 V and the NOR near 0.6 V |
| a 0.47 us runt: the Schmitt turned while OUT4 was low | CB was left just under the threshold, with the Schmitt near its fold | the Schmitt's output is sampled only while OUT4 is high |
| extra charge pushed into CB as OUT4 fell | the precharge switch and the transfer gate were briefly on together | the precharge is gated from the delayed OUT4D |
| the osc bench read duty at ss_cold while IN still moved (R9) | the diode-connected pseudo-resistor on IN spans 55 MOhm to 0.6 TOhm over the corners | a unity-gain follower of REP with a 1.4 nA tail drives IN: its saturated output current bounds the time constant and is odd in IN - REP, so IN settles within 519 to 732 us after a 100 mV step of XIN's mean (sqduty) and the duty at ss_cold reads 48.8 %, not 54.0 % |
| IN's mean sat 3.5 mV above REP (tt) | first, the follower's mirror ratio drifted as IN swung 0.1 to 0.8 V (L = 4 um); then PB is kicked by -17 and +8 mV at each CLK edge by the starving devices, which moves the tail current near the crossings | mirror L = 8 um; the second cause is not mended and is worth about 0.4 % of duty (+2.9 to +4.9 mV over the corners and crossings, sqduty) |
| entoggle stopped on a time step too small at XOUT at EN edges (sf_cold, ff_hot, ff_hot_rc_high, fs_cold) | only with the drawn reference and Pierce stage extracted; the all-schematic run passes | entoggle only: 10 ns EN edges, Gear integration and rshunt = 1e13 |

### The clock after supply dips, long power-downs and a stopped crystal (R22, R23)

A later review drove the whole IP as a user would. Its failures, their causes and the
repairs:

| case | cause | fix |
|---|---|---|
| after whole-IP dips to 0.6, 0.5 and 0 V at ss_cold and ss_hot, a 24 ns glitch to 1.0 V with the supply steady, phases of 0.25 to 2.5 us on the return, and high phases that grew from 1.25 us to half a period over 300 us (R22) | CB and CR kept the ready state through the dip, while the dip moved XIN's and REP's levels and the bias; CLK was released while the follower, at 1.4 nA, was still re-centring IN | a dip detector: XCX (32 fF) from VDD to DIP, held at VSS by one ISQ unit while the bias runs. A dip that stops the bias leaves ISQ near zero on the return, whose edge lifts DIP (0.47 V at 1.12 V and 0.9 V at 1.62 V, ss_cold, 0.6 V dip), and DIP empties TIMER. While TIMER is low, START clears CB and CR, holds NRS high, joins PBQUIET to PB and switches three PB units onto the follower's tail (ten times its current), so IN re-centres in some tens of us; TIMER then takes about 50 us at ss_cold to pass its inverter, and the ready count runs as after EN |
| the first high phase after an EN rise from a long power-down was 9.57 us (31 %) at tt with the crystal ringing, 11.35 us at ss_hot with EN at 1 kHz (R22) | the same: the ready count, 5 to 10 cycles, ended before IN was back on REP | the settling timer above, which EN low empties as before |
| CLK fell 486 to 693 us after EN when the crystal stopped in a high phase, in 233 to 249 ns, with 1.5 uA through the NR inverter for 30 us (R23) | the CR bleed (70 pA) took CR slowly through the threshold of a plain inverter | CR drives a starved inverter (four PB units up, a quarter ISQ unit down) with a PB keeper switched by its own inverted output, then two inverters to NR, so NR switches in ns whatever CR does, and RDY is NR's complement; the bleed is doubled (L = 8 um) |
| the hold's first cut never let CLK fall: NRS sat at 71 mV with CR at 0 V (clkstop, ss_cold, clamp) | its NMOS keeper, a quarter ISQ unit, sank more than the two PB units of the pull-up at ss_cold, where a PB unit carries 1.5 nA, not 4 (device currents from the same run) | no NMOS keeper: a rising CR is driven by the sampling gate in ns. The pull-up is four PB units and the pull-down a quarter ISQ unit, so the inverter turns at CR = 0.8 V, not 0.5 V |
| quiet read one CLK edge at tt, where it read none before | its .ic starts the ready state full with CLK high and no input to turn the first stage, so CR bled down, now twice as fast, and the hold ended the high phase within its 200 us: the time-out R23 asks for, not chatter | quiet counts CLK rises, which every turn of the first stage that reaches CLK gives, and prints falls and RDY beside them: 0 rises, 1 fall, RDY 0 at tt |
| clkstop's first deck stalled in its operating point, then ran 10 minutes a case | its stop latch, a current source into a capacitor, had no DC path; then it switched off at 1 V and chattered there | 1 TOhm to ground, and a source that tapers off smoothly towards 1 V: about a minute a case |

Two benches keep these cases (section 4 of the review names their runs): clkdip runs
whole-IP dips to 1.2, 1.0, 0.8, 0.6, 0.5 and 0 V and an EN rise after 2 ms off, and
counts CLK's short phases and glitches from the supply's return to 1.62 V or from EN's
rise; clkstop stops the crystal in a high phase (XIN clamped, motional branch shorted
or open), takes EN low, and prints CLK's last fall time and the time to power-down.
The figures of the repaired squarer, core extracted (runs fin_clkdip_CORNER and
fin5_clkstop_CORNER of 2026-12-26), are in the following table.

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| short phases, glitches, RDY faults (clkdip, all seven cases) | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| shortest phase from the return or EN's rise | 45.4 % | 42.5 % | 43.7 % | 43.2 % |
| first good edge after the 0.6 / 0.5 / 0 V dips | 280 / 249 / 218 us | 279 / 249 / 310 us | 216 / 217 / 278 us | 219 / 219 / 218 us |
| first good edge after the 0.8 V dip (3 to 6 us: the bias rode through) | 250 us | 248 us | 3.5 us | 5.2 us |
| first good edge after EN, 2 ms off | 256 us | 286 us | 317 us | 286 us |
| clamp case: CLK's last fall (10 to 90 %), and power-down after EN's fall | 1.43 ns, 345 us | 3.35 ns, 580 us | 9.49 ns, 375 us | 1.96 ns, 185 us |
| short and open cases: last fall, power-down | 2.32 ns, 10 us | 3.67 ns, 15 us | 2.66 ns, 10 us | 1.92 ns, 10 us |

The clamp case's fall at ss_hot read 2.38 ns with trtol = 1 (run fin3_clkstop_ss_hot)
and 9.49 ns with the bench's trtol = 3: the figure is bounded by the simulator's step on
that edge, not by the circuit. Power-down leaves 18 to 22 nA of leakage at ff_hot and
under 1 nA elsewhere.

Open: the settling timer ends 60 to 80 us after EN, before the reference has settled,
so REP still rises afterwards and IN, back on its 1.4 nA follower, lags it. After the
300 us power-down of entoggle at tt IN sat 119 mV under REP as the boost ended and 55 mV
under it at the release, and the shortest phase fell from 46.4 to 41.7 % (entoggle,
tt, within the 40 % bound). Holding the boost through the ready count (switch gate on
NRB, a trial copy) brought IN within 0.2 mV of REP by the release, but the count then
never ended: CB's bleed is mirrored from FD, so the boosted follower bled ten times
more than CS delivers. The repair is a bleed that does not follow the follower's tail.

### Earlier figures of the review's squarer findings (R1, R5, R6, R8, R9)

The result cells of the design review (Epiq design review, sections 1 and 2) keep the
final figures; the earlier ones of its squarer findings are these.

R1. On the first cut, the osc bench gave duty 49.3 % (tt), 54.0 % (ss_cold), 48.9 %
(ss_hot), 51.3 % (ff_hot), within the 40 to 60 % limit but outside the 50 +- 3 %
target at ss_cold, and sqduty gave duty 48.5 to 52.1 % at 80, 120 and 250 mV over the
four corners (`make bench NAME=sqduty`).

R5. On the first cut: idd 516 nA at tt (osc bench); squarer supply 108 nA (tt), 98
(ss_cold), 102 (ss_hot), 149 (ff_hot) including its 50 nA ISQ leg, regenerative stage
edges 5.7/8.0 ns (tt), 7.0/12.5 ns (ss_cold), 6.3/8.3 ns (ss_hot), 4.4/5.9 ns (ff_hot)
rise/fall (sqduty); the fall at ss_cold missed the 10 ns target. After the R8 and R9
repairs, sqduty prints the crowbar share of each stage: at tt the third stage 1.16 nA,
the regenerative stage 0.17 nA, the ready-count inverters 0.07 nA and the NOR 1.18 nA,
and at ff_hot mostly the minimum-length NOR (17.2 nA) and the third stage (9.8 nA);
the squarer then drew 117 nA (tt) to 161 nA (ff_hot), and idd was 510 nA at tt with
the core extracted.

R6. Before the change of section 6: clk_edges = 0 at tt, ss_cold, ss_hot and ff_hot
(`make bench NAME=quiet`), and in each of 30 mismatch samples at tt (a run while the
squarer was designed); first-stage hysteresis 17.0 mV (tt), 15.8 (ss 0 C), 19.1 (ss 70
C), 12.8 (ff 70 C) from a ramp in plain ngspice that was not kept as a bench.

R8. The first repair gave clk_edges_still = 0, short_phases = 0, clk_high_at_enable =
0 and clk_glitches = 0 at the four corners and the nine crossings (`make bench
NAME=entoggle`, `make crossings NAME=entoggle`, core extracted); shortest phase 47.5
to 49.0 % of a period; first CLK rise 194 to 305 us after EN. A disable cut a running
high phase (2 of 2 disables at every corner); the internal enable ENI = EN or CLK now
keeps the IP running to the end of that phase, and entoggle judges the phase across
each disable whole: 0 cut phases at the four corners, those phases 46.9 to 51.5 % of a
period, CLK falling 9.0 to 9.8 us after EN (entoggle, core extracted, on the squarer
before its jitter change; section 2).

R9. Before the change of section 6: IN settled in 610 us (tt), 732 (ss_cold), 702
(ss_hot), 519 us (ff_hot), and in 519 to 702 us at the crossings (sqduty); osc duty
49.5 % (tt), 48.8 (ss_cold), 48.8 (ss_hot), 50.9 % (ff_hot), core extracted, against
49.3, 54.0, 48.9 and 51.3 % on the first cut.

## 4. Benches

| case | cause | fix |
|---|---|---|
| the whole IP's operating point came out at XIN = 0 V, XOUT = 20 mV with 200 nA of KCL error, and a 0.3 ms transient did not finish in 5 minutes (iref and osc, tt) | the kit's diode sky130_fd_pr__diode_pd2nw_05v5 stalls ngspice: one such diode fed 200 nA through 2.5 MOhm does not converge in gmin or source stepping, nor in a transient operating point; the _lvt, _hvt and _11v0 variants behave alike, while pw2nd_05v5 is fine | the supply-side pad ESD of the bench crystal is a gate-off PMOS clamp (pfet_01v8, W = 10 um, L = 0.5 um) whose drain carries the 100 um2 junction: rneg at tt runs in 3 s and osc in 1 min 44 s |
| the osc bench started XIN at 102 mV when 127.5 mV was asked for (osc, tt) | the preset converted the motional current to an XIN swing with C1 alone | the swing is Im / (w C) with C = (C1 C2 + C0'(C1 + C2)) / C2 = 18.7 pF |
| f_clk 32.7705 and 32.7644 kHz from two decks of one circuit, against 32.7666 kHz at XIN (osc, tt) | the frequency came from the first and last clock edges, and the transient's trapezoidal rule at a 0.25 us maximum step runs a 32 kHz resonator slow by about (w h)^2/12, or 220 ppm | the period is fitted through every edge, rising and falling apart, and XIN's crossings are fitted the same way; the maximum step is 0.05 us. At tt the same deck gave 32.76623 kHz at 0.25 us and 32.77323 kHz at 0.05 us (214 ppm), with XIN at 32.77297 kHz; the growth rate read 0.83 and 1.11 /s (osc bench, tt, with the step changed in a copy) |
| sqduty could print a settling time of 50 cycles (1526 us) for an input that had not settled at all (found by reading the deck) | the search for the last cycle outside the 2 mV band stopped at the final window and printed its bound | no figure, and a message, when the last cycle before the final window is still outside the band; tt still gives 610 us |
| the iref bench read 0.91 %/V of line sensitivity at tt where refstart, settled at 1.62 and 1.98 V, gives 0.15 %/V | its 1.62 V step began at the supply ramp, so it averaged the start-up's settling tail, which the re-arming start-up made longer | the corner's supply comes first and is held for 1 ms, then 1.62 V and 1.98 V |
| entoggle counted no CLK edge while EN was low, so an IP that did not power down could pass whenever CLK happened to be low at the next EN rise (found by reading the post script) | the post script judged only the enabled windows and CLK's level at each EN rise | it prints clk_rises_disabled, the CLK rises between each EN fall and the next EN rise, which a clean stop leaves at 0 (pytest cases: a clock running on through the 300 us gap, and a clean stop); 0 at the four corners on the final design's entoggle waveforms |
| the preset bench at the four corners on the final design stopped at the sign-off's 60-minute command time-out, its forced-current sweep done (284.3, 279.0, 279.8 and 286.7 mV at tt, ss_cold, ss_hot and ff_hot, each 2.1 mV below the first squarer's) and its free-running pair not (`signoff sim signoff/epiq.toml preset --corner CORNER -j 1`, 2026-12-25) | the four corners ran at once beside a 30-sample `make mc` on the eight cores, and the forced sweep alone took 52 minutes a corner | not mended: `make preset` is to run alone on the machine; benches/osc_preset.csv still holds the bracket of the first squarer, on which every osc figure of the last sign-off run rests |

The result cells of the design review (Epiq design review, sections 1 and 2) keep the
final figures; the earlier ones of its bench findings are these.

R4. On the first cut, `make dead-pierce` at tt gave growth -9.35 /s from 253.7 mV and
no f_clk, duty or idd printed.

R10. Fitting XIN's rising crossings alone had read 32.7706 and 32.7743 kHz at ss_cold
and ss_hot, where XIN's mean drifts.

## 5. Targets of the plan still missed

Every locked transistor limit is met with the reference and the Pierce stage extracted
(Epiq, section Results). The plan's own targets, which leave margin, are missed in
these places. Unless the line says otherwise, the figures come from `signoff sim
signoff/epiq.toml BENCH --corner CORNER` on the repaired design with the core
extracted.

| target | figure | run | note |
|---|---|---|---|
| steady XIN amplitude 100 to 200 mV | 270.6 (ss_cold) to 299.8 mV (ff_hot) | `make preset`, four corners | drain-limited as R2 says: XOUT's trough reaches 5.3 mV at tt and -0.4 mV at ff_hot, below 50 mV for 11 to 24 % of each period (osc bench). The amplitude is larger than planned because Mn's bias V_GS0 sits at 0.42 to 0.52 V; a lower one waits for the amplitude-regulation loop |
| regenerative edges <= 10 ns | 8.8 to 24.4 ns over the corners and crossings | sqduty | OUT4 now also drives the ready count's CK inverter, a power-down hold and its wire load; the crowbar that this target was to limit is 0.7 to 2.2 % of the squarer's supply at tt, ss_cold and ss_hot and 17.2 % at ff_hot |
| squarer static about 4 IREF | 190.5 nA at tt, 244.4 nA at ff_hot | sqduty | the first stage now runs at eight times its first current for the stretch jitter row (section 6); before that, 116.8 and 161.4 nA, mostly switching current of the minimum-length NOR (17.2 nA at ff_hot) and the third stage (9.8 nA), plus the follower's 1.4 nA tail |
| squarer input noise <= 70 uV rms | 119.5 to 187.7 uV rms at XIN over the corners, weighted by the part a period does not repeat | model bench (section 6) | the jitter row's limit of 5 ns is met (2.82 to 4.53 ns) at the model's steady amplitude of about 290 mV, larger than the budget's 120 mV |
| reference start-up <= 200 us at ss_cold | 340.6 us (supply), 335.7 us (EN), core extracted; 331 and 325 us on the schematic | `signoff run signoff/epiq.toml`; refstart | the slow node is N6, about 5 pF of M6 and M7 gate, made slower by a loop gain of 0.7. The arm stage's kick gate now goes fully to 0 V (about 3 uA), which leaves a longer tail (234 and 298 us before); a kick 3 times weaker gave 345 us, one 2 times stronger 325 us (trial variants, not kept) |
| start-up re-armed after every supply dip (R7) | dips to about 0.85 to 0.95 V at ss_cold do not fire the kick; recovery alone, worst 456 us at 0.9 V | refdip, ss_cold, schematic | SENSE stays high after such a dip, but the loop keeps at least a quarter of IREF and recovers within 1 ms; a kick that fired lasted only about 2 us, and a weaker sensor left SENSE higher |
| reference supply about 4 IREF | 126 nA (5 IREF) at tt | refstart | the price of the faster N6 pole and the 3 dB loop margin |
| IN's mean on REP | +2.9 to +4.9 mV above REP | sqduty, corners and crossings | about 0.4 % of duty; section 3 gives the cause |

The reference's start-up kick is fed from the internal enable ENI (section 2), which
the bias block drives from VDD; the EN pin drives gates alone. After EN rises, CLK stays
low for the squarer's settling timer and then its ready count, 5 to 10 clock cycles,
and first rises 256 to 317 us after EN with the crystal running at the four corners
(clkdip, EN after 2 ms off, runs fin_clkdip_CORNER of 2026-12-26; section 3), and 194
to 305 us over the corners and nine crossings before the section 6 change.

## 6. Squarer noise and period jitter

The model's jitter row reads the noise of the squarer's first-stage output OUT1 in a
`.noise` run of the whole IP on the crystal board with the motional branch removed,
refers it to XIN by the gain from XIN to OUT1 at 32.768 kHz, and weights it by the part
that a period does not repeat. In the first cut it gave 9.85 ns at tt and 12.34 ns at
ff_hot. Per device, from plain ngspice copies of the model's noise deck at tt with one
summary point per frequency, the input device XMI gave 53 % of the weighted noise
power, its loads 15 %, the turn-round leg and the bias block's ISQ leg feeding PB about
20 %, and the follower on IN about 10 %. Thermal noise dominates: 1/f noise is under
3 % of XMI's share. At the model's operating point the first stage rests on one
side of its hysteresis, with OUT1 on the clamp near 0.7 to 0.8 V, so the gain that the
row divides by (5 to 8) is set by the clamp, and the noise over it is about kT/C of
OUT1 (9 fF) over that gain.

The design now has a first stage of eight times the first cut's current on about ten
times its capacitance (a 58 fF MIM capacitor on OUT1), a 1.0 pF coupling capacitor,
and first-stage loads on PBQUIET, a copy of PB filtered near 1 kHz. The first stage's
gain from XIN to OUT1 at the operating point is 6.69, 7.88, 5.45 and 5.31 at tt,
ss_cold, ss_hot and ff_hot (scratch); it was 7.62, 8.51, 4.72 and 6.29, the ss_hot
figure with the stage resting in its low state. The table gives the figures of
`signoff sim signoff/epiq.toml BENCH --corner CORNER` on the schematic of the squarer
and the bias mirror with the reference and Pierce stage extracted. The first cut's
sqduty figures come from the same bench on a copy of the tree with the first-cut
squarer, and its osc figures from the datasheet.

| figure | bench | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| jitter_ns, first cut | model | 9.85 | 8.73 | 10.71 | 12.34 |
| v_n_uv, first cut | model | 423.0 | 372.3 | 451.4 | 513.5 |
| jitter_ns | model | 3.42 | 2.82 | 3.78 | 4.53 |
| v_n_uv | model | 146.3 | 119.5 | 158.5 | 187.7 |
| duty (%), first cut (datasheet) | osc | 49.54 | 48.8 | 48.84 | 50.93 |
| duty (%) | osc | 48.57 | 47.28 |  |  |
| idd (nA), first cut (datasheet) | osc | 510.4 |  |  |  |
| idd (nA) | osc | 582.3 | 503.8 |  |  |
| duty at 80, 120, 250 mV (%) | sqduty | 49.22, 49.57, 50.07 | 47.68, 48.20, 48.75 | 48.87, 49.13, 49.52 | 52.91, 52.64, 52.51 |
| duty at 80, 120, 250 mV (%), first cut | sqduty | 49.70, 50.21, 51.07 | 49.00, 49.52, 50.31 | 48.97, 49.57, 50.43 | 52.31, 52.28, 52.66 |
| squarer supply (nA) | sqduty | 190.5 | 163.2 | 184.0 | 244.4 |
| squarer supply (nA), first cut | sqduty | 116.8 | 103.5 | 108.0 | 161.4 |

The blank osc cells were not run then; the final `signoff run signoff/epiq.toml` (2026-12-25,
core extracted) gives osc duty 48.57, 47.28, 47.88 and 50.68 % at tt, ss_cold, ss_hot and
ff_hot, and idd 582.3 nA at tt.

Two attempts were made. The first used a stage of six times the first cut's current
and gave 3.46, 2.86, 3.83 and 4.58 ns at tt, ss_cold, ss_hot and ff_hot, idd 561.4 nA
at tt, but a duty of 46.79 % at ss_cold (osc), outside the plan's 50 +- 3 %, and
47.21 % at 80 mV (sqduty), just inside it. The second, kept, adds two units to the stage for a faster rising
edge on the same capacitance. The failures met on the way are these; the ones marked
scratch come from plain ngspice copies of the model's noise deck at the corner, the
others from the benches named.

| case | cause | fix |
|---|---|---|
| jitter 9.85 ns at tt and 12.34 ns at ff_hot (model) | OUT1's noise is about kT/C of 9 fF over the clamp-set gain; XMI at 10 nA is half of it | the first stage scaled in current with a MIM capacitor on OUT1: 4 times with 30 fF gave 6.5 ns at tt (scratch) |
| scaling the stage 8 times left 4.8 ns at tt and 205 uV (scratch) | PB's noise, chiefly the turn-round device XMT's, reaches the loads with the mirror's gain of 8/3 and grows as fast as the stage; more turn-round current does not help, since the mirrored noise is set by PB's capacitance alone | the first stage's loads on PBQUIET, a copy of PB through a channel of about 0.4 GOhm with 0.3 pF |
| a pass gate with its gates on the rails did not filter at ff_hot and left PBQUIET floating at ss_cold (scratch) | its resistance follows V(PB) against each device's threshold: a few MOhm at ff_hot, the PMOS off at ss_cold, where PB is 0.72 V | the pass device is biased from a diode on PB, so that it conducts its bias current over U_T at every corner |
| with a PMOS pass device biased one V_SG below PB, the first stage rested in its low state at ss_cold with a gain of 0.47 (scratch), which the model refuses | that gate would sit below VSS at ss_cold; clipped at 0 V it left the pass device at 43 GOhm and simulator leakage lifted PBQUIET 37 mV above PB | an NMOS pass device whose gate sits one V_GS above PB (XMPG fed by XMSRC) |
| the pass device's own noise, 113 uV of the total (scratch) | its kT/C on PBQUIET spreads up to a corner of about 30 kHz | pass devices at a tenth of XMPG's W/L, two in series, and a 0.3 pF MIM capacitor: corner near 1 kHz |
| the follower's noise, 130 uV at tt with the scaled stage (scratch) | its output noise current into IN, filtered only by IN's capacitance | Cc 0.51 to 1.0 pF; IN now settles in 1068 to 1434 us after a 100 mV step over the four corners (sqduty), 519 to 732 us before |
| no clock in entoggle's first enabled window (tt) | through the pass device PBQUIET slewed from VDD at 0.1 nA, 0.3 V/ms, after EN | a switch joins PBQUIET to PB until TIMER, charged from PB, turns its inverter, some 50 us after PB comes up; at a DC point TIMER is at VDD and the switch open |
| duty 47.9 % at 80 mV and tt with 80 fF on OUT1 (sqduty) | the load current charges OUT1 over about 0.45 V for the rising edge, and the delay grows with the capacitance | 58 fF |
| duty 46.79 % at ss_cold (osc) with the six-fold stage | the same rising delay, longest at ss_cold's low current | eight units in the first stage: 47.28 % |

With the kept design, quiet gives no clock edge at the four corners, and entoggle gives
no edge with the crystal still and no phase under 40 % of a period (shortest 46.43 % at
tt and 46.04 % at ss_cold, after releases of 214 and 255 us).

What is left: at 80 mV sqduty reads its duty 62 us after the start while IN still
settles, twice as slowly as before, so that its figures at ss_cold and ff_hot differ from
the settled ones. A 1.5 ms run of sqduty's deck at 80 mV with the six-fold stage gave
53.11 % at the start and 52.37 to 52.39 % from 300 us on at ff_hot, and 47.06 % then
46.06 % at ss_cold. The duty at ss_cold is 1.5 % below the first cut's on the osc bench.
The squarer takes 74 nA more at tt. A `.noise` run of single devices at 10 nA and tt
(W from 0.42 to 8 um, L from 0.5 to 8 um) gives the kit's nfet_01v8 a drain noise of
1.6 times 2qI and its pfet_01v8 0.43 times 2qI, below full shot noise, so the NMOS
devices lead the noise and a PMOS device's share is likely understated.

## 7. Model (epiq/model.py)

The model bench's failures, met while it was built. Figures come from `signoff sim
signoff/epiq.toml model --corner tt`, core extracted.

| case | cause | fix |
|---|---|---|
| every DC point of the held-pin deck fell back to a transient operating point, about 2 s a point | the deck's clock load hung on a net that no copy of the IP drove, so the matrix was singular at that node | the copy whose XIN is driven also drives the clock load: the deck runs in 8 s |
| the DC sweeps took 1.5 to 4 minutes a gm code, with gmin stepping at each of 575 points | XIN was swept from 0 V to above its bias in 1 mV steps, only to read Mn's bias current at 0 V and two slopes | one point at XIN = 0 V for the bias current, and +-5 mV about the bias for the slopes: about 1 minute a corner for the whole bench |
| the describing function found no gate bias at an XIN amplitude of 0.29 V | XOUT's swing was iterated from the small-signal stage (1.87 times XIN's), which took XOUT's trough far below VSS, where Mn conducts backwards and the iteration ran away | XOUT's swing is the first consistent one counted up from that of a stage with no gain, and an amplitude at which Gm reaches zero first lies beyond the steady one |
| jitter 23 ns at tt from 1.0 mV rms of noise | the first stage's output noise was referred to XIN by its gain at each frequency, and the AC coupling makes that gain small below 1 kHz | the output noise is referred by the gain at the crystal's frequency, as an edge moves by the output's noise over the output's slope: 9.8 ns |
| steady amplitude 295.1 mV against 280.5 mV from the transistors (tt) | the model holds XOUT's mean at XIN's, while in the transistors XOUT's mean sits about 50 mV lower (osc bench, tt: XIN 108.8 to 574.3 mV, XOUT 5.3 to 577.0 mV), so their trough reaches triode at a smaller amplitude | kept and stated; the start-up time moves by ln(295.1 / 280.5) / 15.9 s, 3 ms |

The result cells of the design review (Epiq design review, section 1) keep the final
figures; the earlier ones of its amplitude finding are these.

R2. `make preset` on the first cut put the steady XIN amplitude at 285 to 293 mV,
and its notes took the large-signal |Rneg| falling as 1/A for a sign that the
starved current sets the amplitude. That was wrong, and R2 holds. On the first
squarer the model's Bessel ratio alone gave 341 mV at tt, +22 % of the transient
bracket of `make preset` (Epiq datasheet, section 4). On the final design the
model's amplitudes lie -0.8 to +4.4 % of the forced-current figures of the preset
bench (284.3, 279.0, 279.8, 286.7 mV; its free-running pair stopped at the time-out,
section 4).

## 8. Controller (epiq_ctrl)

The controller is rtl/epiq_ctrl.sv with the clock-gate wrapper rtl/epiq_ctrl_icg.sv.
`make ctrl` maps it with yosys (rtl/synth.tcl) and writes the SPICE subcircuit with
epiq/gates.py. `make logic` runs the Icarus bench tb/epiq_ctrl_tb.sv around the
envelope plant tb/epiq_plant.sv. The netlist has 97 cells, 24 flops, 2 clock gates
and 1000 transistors: 20 dfrtp_1, 4 dfxtp_1 and 2 dlclkp_1 make 696 of them, and
the logic makes 304.

| case | cause | fix |
|---|---|---|
| a first mapping of 117 cells and 1281 transistors | a synchronous 14-bit count needs an adder, the thermometer was written as 13 compares, and the default abc script maps for delay | a ripple down-counter (one flop and one inverter a stage), the thermometer from P(n) = (g >= dh + n) on the code's halves, and abc with `dch -f; amap` using only _1 cells and inv_1: 1000 transistors |
| with one clock gate, 11 flops ran at CLK, about 9 nA by the kit's Liberty against a budget of 8 nA | the synchronisers and the code register only matter in a window, yet ran at every edge | a second gate from CLK itself, enabled by DET, clocks them for 64 edges in 2^14 |
| the logic bench found windows 128 to 8192 cycles apart | the window was decoded as the count's upper bits all ones; in a ripple borrow the lower bits rise before the borrowing bit falls, so a passing state had them all ones and DET glitched | the window is the upper bits all zeros (c from 63 down to 0), a state that no borrow passes; reset value 79, with bits 0 to 3 and 6 held inverted so that every stage is a reset flop |
| every output counted unknown in the bench's first run | Icarus's `$isunknown` on a concatenation of the outputs returned 1 with every bit known | the bench tests the reduction XOR against x |

Two slips a designer could make, tried on a copy: the floor compare off by one
(k > 8 instead of k > 7) fails the bench when the detector reads A over both
thresholds (k stays at 8); a reset released on the first edge fails the first
window's timing (17 edges, not 18).

Gate level in ngspice, tt, 27 C, 1.8 V, the kit's standard-cell SPICE, from
`make ctrl && cd benches && ngspice -b ctrl_gates.spice` (1000-transistor netlist,
4.09 ms of CLK, one thread):

| figure | value |
|---|---|
| k in fixed mode (AREG = 0), and during the two synchroniser edges | 16 (S), 16 |
| DET's rise after RDY's | at the 18th CLK edge (2 to release, 16 to the window) |
| window length | 64 cycles |
| k after the window with DHI = DLO = 1 | 15 |
| supply current, fixed mode (cycles 2 to 8) | 1.55 nA |
| supply current, regulation outside a window (cycles 100 to 132) | 4.66 nA |
| supply current, inside a window (cycles 40 to 88) | 8.16 nA |
| CPU time | 145 s wall (142 s user) |

In fixed mode no flop is clocked, but both gates' latches still see CLK: most of
the 1.55 nA. Averaged over 2^14 cycles regulation costs about 4.7 nA, within the
8 nA budget. What is left: the ripple counter's stages are clocked by the stage
before them, 13 generated clocks that the stock flow of step 6 must be told about
(or that step must replace them); a GM change during regulation keeps d = S - k, so
k moves with S at once and stays within 7 to S but does not return to S; where S
falls below d + 7, k rests on the floor 7 until windows have counted d down.

## 9. Amplitude detector (epiq_ampdet)

MI (nfet W/L = 0.5/2 um, gate on XIN, source on VSS through a DET switch) carries a
mean current I_U·I0(A/nU_T), I_U being its current at XIN's mean. XIN's mean reaches
XLP through two lvt PMOS back to back (gates and well on their middle node, an odd
I-V, so a symmetric swing leaves XLP on the mean) into 1 pF; this low-pass is biased
by nothing and runs whatever DET does. Banks of MI's unit on XLP, 7 and 17 units,
face two-unit PMOS copies of MI's current (diode filtered by 2 pF of NMOS gate), so
DLO rises where I0(x) = 3.5 and DHI where I0(x) = 8.5: unit counts and nU_T only.
NMOS cascodes on IDET's diode hold MI's and the banks' drains near 0.25 V. Each
comparison node drives two inverters starved from IDET (with an eighth of a unit of
hysteresis current), an inverter and a NOR with DET's complement, so DLO and DHI are
low while DET is low. Figures come from `signoff sim signoff/epiq.toml ampdet
--corner CORNER` on the schematic (the ampdet bench, with XIN's DC level that of the
gain device at 4.5·IREF/I0(A/nU_T)).

| case | cause | fix |
|---|---|---|
| XLP rose 8 mV when OLO swung to VDD and 18 mV with OHI too, and OLO hung at 0.74 V 48 cycles after DET at 130 mV (scratch deck, tt) | the banks' gate-drain overlap, 0.47 fF a unit, coupled the comparison nodes' swing into XLP, against the decision | cascodes on IDET's diode hold the banks' drains near 0.25 V, and XLP carries 1 pF: a DET edge moves XLP by about 2 mV and back |
| XIN's capacitance 13.9 fF with DET high and 8.2 fF low, a 5.8 fF step (tt) | MI's channel charge, which DET switches, grows with its gate area at XIN's level: W/L = 1/4 um, 4 um2 | MI and the bank units 0.5/2 um (1 um2): a 1.05 fF step; MI's sigma(VT) of 3.4 mV moves both thresholds alike |
| thresholds 130.8 and 177.7 mV with 5 and 13 bank units against one PMOS unit (tt) | the thresholds follow an effective nU_T of about 43 mV, not 37 mV: MI passes moderate inversion at the swing's peaks | 3.5 and 8.5 (7 and 17 units against two): 114.0 and 160.9 mV |
| the first bench run stopped on its control lines | `>` and `<` in ngspice control lines redirect output and input | gt and lt |

Runs of 2026-12-26, schematic, wire loads estimated in the cell:

| corner | A_lo mV | A_hi mV | ratio | settle (cycles) | C on / off fF | step fF | q per edge fC | I on nA | I off nA |
|---|---|---|---|---|---|---|---|---|---|
| tt | 113.96 | 160.87 | 1.412 | 24.4 | 7.03 / 5.99 | 1.05 | 0.41 | 88.4 | 0.047 |
| ss_cold | 102.89 | 145.06 | 1.410 | 33.5 | 6.88 / 5.97 | 0.92 | 0.63 | 82.7 | 0.032 |
| ss_hot | 129.25 | 182.49 | 1.412 | 22.4 | 7.08 / 6.16 | 0.92 | 0.44 | 89.5 | 0.076 |
| ff_hot | 127.67 | 180.38 | 1.413 | 17.0 | 7.81 / 6.62 | 1.19 | 0.43 | 116.8 | 0.99 |

The figure docs/plots/ampdet.png (thresholds at each corner and the ten mismatch
samples) is drawn from these runs by `plots.ampdet` in epiq/plots.py.

Mismatch, 10 fixed-seed samples at tt (`signoff sim signoff/epiq.toml ampdet --corner tt
--samples 10 -j 2`): A_lo 102.4 to 128.2 mV (sigma 7.4), A_hi 154.0 to 173.5 mV
(sigma 7.3), ratio 1.345 to 1.505 (sigma 0.050), settle 21.5 to 29.7 cycles, step 0.97
to 1.10 fF, charge at most 0.41 fC, 86.9 to 93.9 nA. The supply figure is the
detector's own current plus IDET (50 nA of it).

What is left: the ratio's sigma of 0.050 puts a 30-sample run within about 3 sigma of
1.30, and A_lo's sigma of 7.4 mV within reach of 95 mV; the banks and the PMOS
copies, which XIN does not see, can grow for it. At tt A_hi sits 6 mV above the
plan's 155 mV, still under the k = 10 level. Settling is counted at 80 and 350 mV
and 15 % either side of each threshold; nearer a threshold it is slower. The
low-pass is unbiased: its off current sets a time constant of milliseconds at tt and
more at ss_cold, and the n-well's junction to the substrate, which the schematic
lacks, leaks from its middle node; both want a check on the extracted cell.

## 10. The regulation in the whole IP (DAC, top level, benches)

The bias block's outputs are built of one half cell each (mirror W 2/L 2 under a
W 2/L 1 cascode); the DAC holds 7 of them on and switches 13 by their cascode
gates, each through an NMOS pass from PC and a PMOS pull-up to VDD, driven by
the controller's thermometer KT0..KT12.

| case | cause | fix |
|---|---|---|
| every DAC step 19.45 nA at tt, 0.77 IREF instead of IREF/2 (dac bench on a copy whose diode leg was one W 4/L 2 device under a W 4/L 1 cascode, 2026-12-26) | a W 2 cell does not carry half the current of a W 4 diode at these short L and low V_DS: the narrow devices' thresholds and the cascode's share differ | the diode leg is two half cells: steps 12.664 to 12.665 nA at tt (88.68 nA at k = 7, 253.31 at k = 20), 11.355 to 11.356 (ss_cold), 12.702 to 12.703 (ss_hot) and 14.330 to 14.331 nA (ff_hot) (`signoff sim signoff/epiq.toml dac --corner CORNER`) |
| regstep printed no figure at tt: every measure failed | the deck saved only its listed vectors, and v(vdd), from which the measures take their level, was not one of them | v(vdd) is saved |
| in regstep at tt, the reset synchroniser's two flops and the count's first stage jumped to their reset state about once a cycle, while every input of theirs held still (run, RDY, CLK and the gated clock at their rails), so the first window came 3.5 cycles after RDY instead of 18 and lasted half a cycle (0.45 ms of the bench with the flops' nodes saved, 2026-12-26) | not found. Each jump comes on the first accepted step after ngspice has cut its step, as the squarer starts an edge; the trapezoidal rule's sign-alternating ringing follows on the flops' outputs. The jumps stay with a 0.1 us or 0.02 us maximum step, Gear integration, ITL4 = 100, chgtol = 1e-16, trtol = 1, rshunt = 1e12, gmin = 1e-10, without KLU, and with the controller's CLK and RDY copied from the squarer's through ideal voltage-controlled sources. With the controller clocked instead by an ideal pulse source of the same period inside the same whole-IP deck, the synchroniser releases once and stays released, and the count's first stage toggles on every edge but one; the netlist alone on ideal 2 ns edges (ctrl_gates) counts 18 edges to DET, a 64-cycle window and k from 16 to 15. So the squarer's own edges, which ngspice meets with rejected steps where a source's edges are breakpoints, seem to set the jumps | open: the rows reg_first_window, reg_window and reg_first_step stand in signoff/pending |
| the osc bench at tt, the whole top level with the controller in it, read idd 998.16 nA against the locked 750 nA (`signoff sim signoff/epiq.toml osc --corner tt`, 2.5 ms, 2026-12-26) | from 1352.12 us, 0.2 us before a CLK rise, the supply drew a steady 35 uA more for some 20 us, while the 30 us means before it read 580 to 589 nA; a rerun of the same deck with more vectors saved did not repeat it at that instant, so the false draw comes and goes with the run's time steps, as the flops' jumps in regstep do | the benches that read fixed-mode figures from a transient or over many decks (osc, growth, preset and the model) hold the top level without the controller, its outputs tied to k = S and DET = 0 as its combinational logic gives them with AREG low (deck.fixed_top); the controller's own fixed-mode draw, 1.6 nA at tt on its netlist alone, and the load of its two clock-gate inputs on CLK are not in those figures. The osc bench is again the landed one (4 ms, 0.05 us steps) |

CPU time of the osc bench at tt (user seconds of `signoff sim signoff/epiq.toml
osc --corner tt`, 0.1 us maximum step, KLU, reltol = 1e-4, the drawn core
extracted, one ngspice thread, 2026-12-26):

| top level | run | CPU | time points |
|---|---|---|---|
| before the regulation (the landed design: GM-switched mirror, no detector, no controller) | 4 ms | 168.6 s | 51 800 |
| the same, 2.5 ms | 2.5 ms | 121.4 s | |
| with the DAC, the detector and the controller's gate-level netlist (1000 transistors) | 4 ms | 1189.4 s | 52 944 |

The controller adds about 1000 transistors to about 370 in the analog blocks,
and makes each time point seven times as dear; the number of time points hardly
changes. With reltol = 1e-3 the landed osc bench ran in 110.4 s, but its idd moved
by -4.9 nA and its duty by -0.55 %, so the tolerance stays. The fixed-mode benches
now leave the controller out (above), so only rneg (an operating point and an AC
run) and regstep hold its netlist in CI; regstep, 3.0 ms of the whole IP at 0.5 us
steps, is CI's longest bench.
