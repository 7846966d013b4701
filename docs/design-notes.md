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

## 4. Benches

| case | cause | fix |
|---|---|---|
| the whole IP's operating point came out at XIN = 0 V, XOUT = 20 mV with 200 nA of KCL error, and a 0.3 ms transient did not finish in 5 minutes (iref and osc, tt) | the kit's diode sky130_fd_pr__diode_pd2nw_05v5 stalls ngspice: one such diode fed 200 nA through 2.5 MOhm does not converge in gmin or source stepping, nor in a transient operating point; the _lvt, _hvt and _11v0 variants behave alike, while pw2nd_05v5 is fine | the supply-side pad ESD of the bench crystal is a gate-off PMOS clamp (pfet_01v8, W = 10 um, L = 0.5 um) whose drain carries the 100 um2 junction: rneg at tt runs in 3 s and osc in 1 min 44 s |
| the osc bench started XIN at 102 mV when 127.5 mV was asked for (osc, tt) | the preset converted the motional current to an XIN swing with C1 alone | the swing is Im / (w C) with C = (C1 C2 + C0'(C1 + C2)) / C2 = 18.7 pF |
| f_clk 32.7705 and 32.7644 kHz from two decks of one circuit, against 32.7666 kHz at XIN (osc, tt) | the frequency came from the first and last clock edges, and the transient's trapezoidal rule at a 0.25 us maximum step runs a 32 kHz resonator slow by about (w h)^2/12, or 220 ppm | the period is fitted through every edge, rising and falling apart, and XIN's crossings are fitted the same way; the maximum step is 0.05 us. At tt the same deck gave 32.76623 kHz at 0.25 us and 32.77323 kHz at 0.05 us (214 ppm), with XIN at 32.77297 kHz; the growth rate read 0.83 and 1.11 /s (osc bench, tt, with the step changed in a copy) |
| the iref bench read 0.91 %/V of line sensitivity at tt where refstart, settled at 1.62 and 1.98 V, gives 0.15 %/V | its 1.62 V step began at the supply ramp, so it averaged the start-up's settling tail, which the re-arming start-up made longer | the corner's supply comes first and is held for 1 ms, then 1.62 V and 1.98 V |

## 5. Targets of the plan still missed

Every locked limit is met on the schematic (Epiq, section Results). The plan's own
targets, which leave margin for the drawn core, are missed in these places.

| target | figure | run | note |
|---|---|---|---|
| steady XIN amplitude 100 to 200 mV | 285 to 293 mV | `make preset`, four corners | the large-signal \|Rneg\| falls roughly as 1/A, which points to the starved current, not Mn's triode region, as what sets the amplitude; from the 0.48 V bias less the swing, XOUT's trough is estimated near 0.19 V at tt, not measured; an earlier run of the same bench over 79 to 197 mV gave 241, 188, 151 and 125 kOhm at tt |
| duty 50 +- 3 % | 54.0 % at ss_cold | osc bench | the squarer alone gives 48.5 to 49.2 % at ss_cold with a sine input (sqduty), so the difference comes from the Pierce waveform or the real ISQ; not yet traced |
| regenerative edges <= 10 ns | 12.5 ns fall at ss_cold | sqduty | the Schmitt's short-channel limiter loses current at low drain voltage and its drain junction adds capacitance, leaving a slow tail below 0.4 V |
| squarer static about 4 IREF | 149 nA at ff_hot | sqduty | mostly switching current of the stronger starved stages, plus the clamp |
| squarer input noise <= 70 uV rms | about 200 uV rms at tt | .noise of the first stage at its threshold, plain ngspice | by sqrt(2) v_n / (2 pi f A) this is a period jitter of about 11 ns at 120 mV and 4.7 ns at the measured 290 mV amplitude, against the stretch row's 5 ns; the model will give the row's figure |
| reference start-up <= 200 us at ss_cold | 234 us (supply), 298 us (EN) | refstart | the slow node is N6, about 5 pF of M6 and M7 gate, made slower by a loop gain of 0.7 |
| reference supply about 4 IREF | 126 nA (5 IREF) at tt | refstart | the price of the faster N6 pole and the 3 dB loop margin |

The squarer's input pseudo-resistor spreads from 55 MOhm (ff, 70 C) to 0.6 TOhm (ss,
0 C), so after an EN edge at ss_cold its input bias takes about 0.3 s to settle. No
bench covers that yet: sqduty and quiet start from the operating point. The
reference's start-up kick is fed from the EN pin, which therefore sources 1 to 1.7 uA
for a few tens of microseconds at each start.
