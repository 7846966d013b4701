# Epiq design review: findings and their tests

The plan went through one design review before any circuit was drawn, and each serious
finding changed the plan. The first transistor cut went through a second review, by
reading its netlists and waveforms and by runs it was not built on, and its findings
were mended before the reference and the Pierce stage were drawn. The tables below
name, for each finding, the test or run that shows the fix and what it gave.

Figures in section 1 are the first cut's, on the schematic, from `signoff sim
signoff/epiq.toml BENCH --corner CORNER`, unless the row names another run. Figures in
section 2 come from the repaired design: "core extracted" means a run with epiq_ref
and epiq_pierce drawn and extracted (capacitance only) and epiq_bias and epiq_squarer
as schematics with estimated wire loads, as `signoff run signoff/epiq.toml` simulates
it.

## 1. Findings and their tests

The following table gives each finding with its fix, its test or run, and the result.

| finding | severity | fix | test or run | result |
|---|---|---|---|---|
| R1: a squarer self-biased from its own output puts its threshold on VDD's mean, not the sine's (duty near 33 %) | serious | first stage biased through a symmetric pseudo-resistor from a replica with its input tied to its output | duty row of the osc bench at every corner; sqduty bench, duty at 80, 120 and 250 mV at every corner; crossings at 1.62 and 1.98 V, sf and fs | after the squarer's first stage was scaled for the jitter row (design notes, section 6): osc duty 48.57 (tt), 47.28 (ss_cold), 47.88 (ss_hot) and 50.68 % (ff_hot) (`signoff run signoff/epiq.toml`, 2026-12-25, core extracted), each within the 50 +- 3 % target, and sqduty 47.68 to 52.91 % at 80, 120 and 250 mV over the four corners; sqduty at the nine crossings ran on the earlier squarer (section 3 below); the earlier figures are in the design notes, section 3 |
| R2: the Pierce amplitude is set by drain clipping, not by the starved current | serious | amplitude budget of 100 to 200 mV, the model's describing function to include Mn's triode region, the osc preset taken from a transistor run | `make preset`: large-signal \|Rneg\| under a forced motional current at each corner, and the steady amplitude where it equals Rm; the model's amplitude against it | R2 holds: in steady oscillation XOUT's trough is at 5.3 mV (tt), 14.7 (ss_cold), 3.4 (ss_hot) and -0.4 mV (ff_hot), and XOUT stays below 50 mV for 17.1, 11.3, 18.7 and 24.1 % of each period (osc bench, core extracted, in `signoff run signoff/epiq.toml`), so Mn is in triode at the trough and the amplitude is drain-limited, larger than the plan's 100 to 200 mV: 280.5 (tt), 270.6 (ss_cold), 291.7 (ss_hot) and 299.8 mV (ff_hot) from the transient bracket of `make preset` (R11), which ran on the first squarer. The model (epiq/model.py), whose describing function keeps Mn's triode region at XOUT's trough, gives 293.5 (tt), 291.3 (ss_cold), 288.0 (ss_hot) and 284.4 mV (ff_hot) on the final design (model bench in `signoff run signoff/epiq.toml`, 2026-12-25), from -5.1 to +7.6 % of that bracket; the earlier figures are in the design notes, section 7 |
| R3: Rf had no bound and no bias, so leakage and wake-up break the bias | serious | Rf gate-biased from a replica fed by IRF, 0.1 GOhm <= Rf <= 2 GOhm; rneg and osc refuse a bad operating point; wake bench | pytest cases on the rneg post script (an offset of +-20 mV and a V_DS of 50 mV are refused); the operating point that the rneg bench prints at every corner; Rf from a +-5 mV step at each corner; wake bench at tt, ss_cold and ff_hot | pytest cases pass; the rneg bench's operating point: V(XIN) - V(XOUT) = +0.13 mV (tt), +0.13 mV (ss_cold), -2.6 mV (ss_hot), -1.9 mV (ff_hot), V(XOUT) 0.43 to 0.52 V; Rf 0.196 GOhm (tt), 0.201 (ss_cold), 0.210 (ss_hot), 0.179 (ff_hot) from a scratch bench that was not kept; wake: t_wake_en_ms 0.28 (tt), 0.28 (ss_cold), 0.31 (ff_hot), t_wake_supply_ms 0.27, 0.30, 0.29, against a 20 ms target; the model's start-up time includes the Pierce bias's wake time from its own EN-edge transient (XOUT within 5 mV of its operating point), 0.37 (tt), 0.32 (ss_cold), 0.37 (ss_hot) and 0.78 ms (ff_hot), and is 1.054, 1.186, 1.166 and 0.964 s (model bench in `signoff run signoff/epiq.toml`, 2026-12-25, core extracted) |
| R4: the osc bench could not tell a running oscillator from a crystal ringing down | serious | preset below the steady amplitude; f_clk, duty and idd printed only after the XIN envelope is shown to grow | pytest case test_osc_gives_no_clock_figure_for_a_crystal_ringing_down; `make dead-pierce` (osc bench, tt, Mn's gate on XOUT); growth rate printed by the osc bench at every corner | the pytest case passes; `make dead-pierce` at tt on the repaired design: growth -9.09 /s from 242.4 mV with no clock figure (the patch changes the schematic, so this run simulates the schematic); growth with the live stage 0.85 /s (tt), 1.57 (ss_cold), 1.69 (ss_hot), 1.86 (ff_hot); the first cut's figure is in the design notes, section 4 |
| R5: starved edges into full-drive inverters break the supply budget | serious | a current-limited regenerative stage with edges of 10 ns or less before any full-drive gate | idd row of the osc bench at tt; sqduty bench: squarer supply current and the regenerative stage's edges at every corner | after the squarer's first stage was scaled for the jitter row (design notes, section 6): idd 582.3 nA at tt (`signoff run signoff/epiq.toml`, 2026-12-25, core extracted), the squarer 190.5 (tt) to 244.4 nA (ff_hot) (sqduty). After the R8 and R9 repairs the crowbar is 2.2 % of the squarer's supply at tt, 0.7 % (ss_cold), 1.6 % (ss_hot) and 17.2 % at ff_hot, and the regenerative edges take 8.8 to 24.4 ns over the corners and crossings, missing the 10 ns target (sqduty; design notes, section 5); the earlier figures are in the design notes, section 3 |
| R6: CLK chatters while the crystal grows from 1 uV | serious | symmetric hysteresis of 10 to 20 mV in the first stage | quiet bench (10 uV sine plus seeded noise of about 1.5 times the first stage's own) at every corner and 30 mismatch samples at tt | after the squarer's change of design notes section 6, clk_edges = 0 at the four corners (`signoff sim signoff/epiq.toml quiet`, core extracted); the 30 mismatch samples were not rerun on it; the earlier figures are in the design notes, section 3 |

## 2. Findings on the first transistor cut

The following table gives each finding of the second review with its fix, its test or
run, and the result.

| finding | severity | fix | test or run | result |
|---|---|---|---|---|
| R7: after a supply dip that does not reach 0 V, SENSE stays charged and the start-up stays disarmed, so IREF took 1.0 to 1.8 ms at ss_cold to return within 5 % | serious | an arm stage fires the kick whenever SENSE sits low against a small loop current: an LVT PMOS driven by VDD - V(SENSE) against a copy of M1 of about IREF/20, then an inverter to the kick gate | refdip bench: sixteen 100 us dips with 10 us edges, to 1.5 V down to 0 V in 0.1 V steps, recovery to within 5 % after each; at the four corners, in 30 mismatch samples at tt and at the crossings | worst recovery 331 us (tt), 456 (ss_cold), 366 (ss_hot), 272 us (ff_hot) on the schematic, against 767, 1651, 690 and 537 us with the first cut's start-up (`signoff sim signoff/epiq.toml refdip --corner CORNER`, before and after the change); 316 to 355 us over 30 samples at tt; 278 to 470 us at the nine crossings (`make crossings NAME=refdip`, core extracted); kick left at most 2.3e-6 % of IREF. Dips to about 0.85 to 0.95 V at ss_cold leave SENSE high and do not fire the kick, but the loop keeps a quarter of IREF and recovers alone within 470 us |
| R8: from the second EN rise on, CLK goes high about 1 ns after EN and a short low pulse follows, with the crystal running or still | serious | power-down holds OUT3 low and OUT4 high, the state that means CLK low, and the output NOR is gated by a ready count instead of ENB: each squarer cycle moves a 34 fF charge into a 206 fF capacitor against a bleed, a Schmitt turns after 5 to 10 cycles, and its output is sampled only while OUT4 is high, so CLK first rises on a whole phase | entoggle bench: EN low for 20 us, 300 us and 5 us, with the crystal running (preset near 250 mV) and still; it counts CLK edges with the crystal still, phases shorter than 40 % of a period, CLK high at enable and glitches; four corners and nine crossings | on the squarer of 2026-12-25, before the settling timer of R22 (entoggle at the four corners, 2026-12-25, core extracted): 0 cut phases, clk_edges_still = 0, short_phases = 0, clk_high_at_enable = 0 and clk_glitches = 0, and no CLK rise while EN is low (clk_rises_disabled = 0 at the four corners, a figure added to entoggle's post script after that run and computed by it from the same run's waveform files); phases across the disables 47.4 to 52.3 % of a period, CLK falling 9.4 to 10.4 us after EN; shortest phase 45.65 (ss_hot) to 47.03 % (ff_hot); first CLK rise at most 214 (tt), 255 (ss_cold), 224 (ss_hot) and 183 us (ff_hot) after EN; with the timer, 256 to 317 us after EN (clkdip, 2 ms off, section 4). The crossings were not rerun; the earlier figures are in the design notes, section 3 |
| R9: the squarer's input pseudo-resistor spans 55 MOhm to 0.6 TOhm, so the osc bench read duty at ss_cold while IN still moved (54.0 %, settling to 48.8 % after 20 ms) | serious | IN is driven by a unity-gain follower of REP with a 1.4 nA tail: its saturated output current bounds the time constant at every corner and is odd in IN - REP, so a symmetric swing leaves IN's mean on REP | sqduty: a -100 mV step of XIN's mean at 300 mV swing, the time until IN stays within 2 mV and IN's mean offset from REP; osc bench: IN's mean offset from REP over the window in which duty is read; four corners and nine crossings | after the squarer's change of design notes section 6, with Cc = 1.0 pF, IN settles in 1068 to 1434 us over the four corners (sqduty); the crossings were not rerun on it. Before that change IN's mean sat +3.4 to +4.5 mV above REP at the corners and +2.9 to +4.9 mV at the crossings (sqduty), and over the osc bench's duty window +1.6 mV (tt), +1.9 (ss_cold), +2.5 (ss_hot) and +0.8 mV (ff_hot); the earlier settling and duty figures are in the design notes, section 3 |
| R10: f_clk came from the first and last edges, so two decks of one circuit gave 32.7705 and 32.7644 kHz | moderate | the period is fitted through every edge, rising and falling apart, and XIN's frequency through its interpolated rising and falling crossings; the osc bench's maximum step is 0.05 us, since the trapezoidal rule at 0.25 us ran the resonator 214 ppm slow | pytest cases: a period through jittered edges to 10 ppm, a clock pulled by 160 ppm read within 2 ppm, a missed edge refused, XIN's frequency under a drifting mean; osc bench at the four corners | f_clk 32.77322 (tt), 32.77297 (ss_cold), 32.77315 (ss_hot), 32.77330 kHz (ff_hot), and f_xin 32.77317, 32.77311, 32.77314 and 32.77320 kHz, so the two agree within 5 ppm (core extracted, `signoff run`); the same deck at tt gave 32.76623 kHz at a 0.25 us step and 32.77323 kHz at 0.05 us; the earlier fit's figures are in the design notes, section 4 |
| R11: the forced-current preset lay 7 to 10 % above the amplitude of zero growth | moderate | `make preset` records the steady amplitude from a pair of free-running transients of the whole IP, one started below and one above, and the osc bench starts at 85 % of it | `make preset` at the four corners; the osc bench's growth rate | steady XIN amplitude 280.5 (tt), 270.6 (ss_cold), 291.7 (ss_hot), 299.8 mV (ff_hot), against 286.4, 281.1, 281.9 and 288.8 mV from the forced current; growth from 85 % of it 1.57, 4.79, 1.72 and 1.99 /s against the crystal's own -4.45 /s (osc bench, core extracted) |
| R12: IXO = 8.45 IREF and IRF = 0.63 IREF instead of 8 and 0.5 | moderate | the NMOS input diode and the two sinks that turn the current round are self-cascoded units, so all three work at the same V_DS; IRF is stated, not mended | plain ngspice, the whole IP with ammeters in the bias block's outputs, tt and ss/ff at 0 and 70 C | IXO = 8.04 IREF (tt), 8.02 (ss, 0 C, 1.62 V), 8.03 (ss, 70 C, 1.62 V), 8.06 (ff, 70 C, 1.98 V); ISQ 2.00 to 2.01 IREF; IRF 0.59 to 0.60 IREF, which moves Rf only through its replica (V(XIN) - V(IRF) = -6.8 mV at tt in the rneg bench) |
| R13: the crystal's values were typed twice, in the bench crystal and in the Python benches, so another crystal would give a wrong preset silently | moderate | the bench crystal's subcircuits carry its values as default parameters, and the Python benches read them from there | pytest cases: the specified crystal read back, another crystal's preset, a crystal file with a value missing or garbled fails | the cases pass (`make pytest`); the entoggle deck, a plain deck that cannot read Python, still types its preset step from 18.7 pF, which only sets how the running crystal starts and moves none of its figures |
| R14: the schematics carried no wire loads | moderate | epiq_bias and epiq_squarer carry estimated wire loads with their basis in a comment; epiq_ref and epiq_pierce are drawn and simulated extracted | every row, core extracted | wiring 1650 fF in the drawn reference and 108 fF in the drawn Pierce stage (`signoff run` on their own configurations); every locked transistor row met (Epiq, section Results) |
| R15: the loop margin was measured on a child subcircuit that a flat extraction does not keep | moderate | the loop is the drawn leaf: epiq_ref has the two loop ports PDIODE and PMIRROR, which the level above joins, and refloop opens the loop between them | refloop on the extracted reference, four corners and the crossings | 3.092 (tt), 3.008 (ss_cold), 3.222 (ss_hot), 3.217 dB (ff_hot) extracted, the same as the schematic to 1 mdB; 3.001 to 3.227 dB at the nine crossings |

## 3. Mismatch and crossings

The corners count as closed only with a mismatch run and each block's shortest bench
at the crossings that the specification's ranges allow. The mismatch run is `make
mc`: 30 fixed-seed samples at tt, core extracted. It ran as one `signoff sim
signoff/epiq.toml iref refstart refloop refdip rneg osc --corner tt --samples 30` on
2026-12-25, on the final design (the squarer after its jitter change and the
internal enable ENI of R8). The following table gives its figures.

| bench | figure | least | greatest | sigma |
|---|---|---|---|---|
| iref | IREF against nominal (row iref_mismatch, -30 to +30 %) | -7.06 % | +5.33 % | 2.87 % |
| refstart | start-up after the supply ramp | 307.1 us | 325.8 us | 4.5 us |
| refstart | start-up after the EN edge | 302.3 us | 320.9 us | 4.5 us |
| refstart | current left in the start-up branch | 6.7e-9 % | 2.0e-8 % | |
| refloop | loop margin | 3.056 dB | 3.135 dB | 0.019 dB |
| refdip | worst recovery over sixteen dip depths | 311.9 us | 344.7 us | 8.6 us |
| rneg | \|Rneg\| | 294.1 kOhm | 338.2 kOhm | 11.4 kOhm |
| rneg | V(XIN) - V(XOUT) at the operating point | 0.12 mV | 0.16 mV | 0.01 mV |
| rneg | V(XIN) - V(IRF), Rf's replica against XIN | -9.5 mV | -3.8 mV | 1.5 mV |
| osc | growth of the XIN envelope from the preset | 0.188 /s (sample 11) | 1.66 /s | 0.27 /s |
| osc | duty | 46.33 % | 50.04 % | 0.98 % |
| osc | supply current | 512.9 nA | 639.6 nA | 24.5 nA |
| osc | f_clk | 32.77302 kHz | 32.77343 kHz | 0.08 Hz |
| osc | XOUT's trough | 3.4 mV | 10.6 mV | 1.4 mV |
| osc | IN's mean against REP over the duty window | -8.5 mV | +7.6 mV | 4.6 mV |

Every sample of every bench gave its figures, and every locked row was met in every
sample. Sample 11, which has the lowest IREF (-7.06 %), grows slowest from the osc
bench's preset (0.188 /s from 230 mV), since its own steady amplitude lies just above
the preset, 85 % of the nominal steady amplitude; it still prints its clock (duty 47.80
%, idd 512.9 nA). On the design before the squarer's jitter change and R8, the same
sample's envelope neither grew nor decayed (-0.002 /s from 233.3 mV) and the bench gave
no clock figure for it, a listed miss of that run (duty over the other 29 samples 47.75
to 51.87 %); that run, split in two commands, is superseded by this one. The follower
that biases IN, with Cc now 1.0 pF, moves IN's mean by up to 8.5 mV against REP, which
the duty's spread of 0.98 % includes. The 30 samples were not run through the quiet,
entoggle or model benches.

The crossings were run with `make
crossings NAME=BENCH` on the corners of runs/crossings.toml: ss at 0 C and 1.98 V
(ss_cold_hv), ff at 70 C and 1.62 V (ff_hot_lv), ff at 0 C and 1.98 V (ff_cold), sf
and fs at 0 and 70 C and 1.8 V, and the passives' corners against the transistors'
(ss_cold with low resistors and capacitors, ff_hot with high ones). The following
table gives the range of each bench's figures over those nine corners, core extracted.

| block | bench | figure | range over the nine crossings | worst at |
|---|---|---|---|---|
| epiq_ref | refstart | start-up after the supply ramp / after EN | 294.2 to 337.1 us / 292.1 to 333.6 us | ss_cold_rc_low |
| epiq_ref | refstart | IREF | 22.64 to 28.43 nA | ss_cold_rc_low, ff_hot_rc_high |
| epiq_ref | refloop | loop margin | 3.001 to 3.227 dB | sf_cold |
| epiq_ref | refdip | worst recovery over sixteen dip depths | 278.6 to 470.4 us | ss_cold_rc_low |
| epiq_bias, epiq_pierce | rneg | \|Rneg\| | 299.2 to 347.3 kOhm | fs_hot |
| epiq_bias, epiq_pierce | rneg | V(XIN) - V(XOUT) | -2.6 to +0.25 mV | sf_hot |
| epiq_bias, epiq_pierce | rneg | V(XIN) - V(IRF) | -12.3 to -6.0 mV | sf_cold |
| epiq_squarer | sqduty | duty at 80, 120 and 250 mV of XIN amplitude | 48.8 to 52.7 % | |
| epiq_squarer | sqduty | squarer supply | 103 to 161 nA | ff_hot_rc_high |
| epiq_squarer | sqduty | IN settling after a step of XIN's mean / IN's mean against REP | 519 to 702 us / +2.9 to +4.9 mV | |
| epiq_squarer | sqduty | regenerative edges | 8.8 to 24.4 ns, against the 10 ns target | |
| epiq_squarer | entoggle | CLK edges with the crystal still, phases under 40 % of a period | 0 and 0 at every crossing | |

No block stopped working and no row or target was missed at a crossing, except where
the squarer's rows say so. The crossings ran before the squarer's jitter change and
the internal enable ENI of R8, and were not rerun on the final design: the squarer's
and entoggle's figures above are of the earlier squarer.

## 4. Findings on the clock's recovery

A third review drove the whole IP as a user would: supply dips, long power-downs and a
crystal that stops. Figures come from `signoff sim signoff/epiq.toml BENCH --corner
CORNER --out DIR`, core extracted, on 2026-12-26 (runs fin_clkdip_CORNER and
fin5_clkstop_CORNER). Those runs held the top level before the DAC, the detector and
the controller entered it, with the final squarer; on the final top level, clkstop
was rerun at ss_cold (below), while clkdip at ss_cold did not finish within the
bench's 30 minutes (the controller's transistors make each time point about seven
times dearer) and was not rerun.

| finding | severity | fix | test or run | result |
|---|---|---|---|---|
| R22: after whole-IP dips of 100 us to 0.6, 0.5 and 0 V at ss_cold and ss_hot, CLK gave a 24 ns glitch and phases of 0.25 to 2.5 us, and its high phases grew over 300 us; the first phase after an EN rise from a long power-down was 31 % of a period. CB and CR kept the ready state, so CLK was released while the input bias re-centred | serious | a dip detector (32 fF from VDD onto a node held by an ISQ unit) empties the squarer's settling timer when a dip stops the bias, as EN low does; while the timer runs, the ready count and CR are held empty, the follower runs on ten times its tail and CLK is held low; RDY, a new output, is the hold's complement | clkdip bench: dips to 1.2, 1.0, 0.8, 0.6, 0.5 and 0 V with 10 us edges, and an EN rise after 2 ms off, at the four corners; every phase from the supply's return to 1.62 V or from EN's rise, glitches past 10 % of VDD, RDY at each CLK rise | no short phase, glitch or RDY fault at any corner; shortest phase 45.4 (tt), 42.5 (ss_cold), 43.7 (ss_hot) and 43.2 % (ff_hot); first good edge 3 to 6 us after shallow dips that the bias rides through, 216 to 310 us after the deep ones, 256 to 317 us after EN; osc idd 582.6 nA and duty 48.55 % at tt, 503.7 nA and 47.25 % at ss_cold; entoggle at tt clean, but its shortest phase fell from 46.4 to 41.7 % (design notes, section 3) |
| R23: a crystal stopped in a high phase, with EN then low, left CLK high for 486 to 693 us on CR's 70 pA bleed, then falling in 233 to 249 ns with 1.5 uA through the NR inverter for 30 us | serious | CR drives a starved Schmitt (four PB units up, a quarter ISQ unit down, feedback from NRB into the starved node) and two inverters to NR; CR's bleed doubled | clkstop bench: XIN clamped to VSS through 1 kOhm, motional branch shorted or open, in a high phase, then EN low, at the four corners; CLK's last fall (10 to 90 %) and the time until the supply's 5 us means stay under 20 nA | CLK falls with its normal edge in every case: 1.43 (tt), 3.35 (ss_cold), 9.49 (ss_hot, 2.38 ns at trtol = 1) and 1.96 ns (ff_hot) in the clamp case, 1.3 to 3.7 ns in the others; the IP powers down 345, 580, 375 and 185 us after EN falls (clamp), 5 to 15 us (short, open); no CLK rise after the stop, RDY low at the end |

On the final top level (the DAC, the detector and the gate-level controller in it,
AREG = 0), clkstop at ss_cold (`signoff sim signoff/epiq.toml clkstop --corner
ss_cold`, 2026-12-26): CLK's last fall 3.51 ns in the clamp case and 3.82 ns with the
motional branch shorted, power-down 580 and 15 us after EN, no CLK rise after the
stop and RDY low at the end; the other corners were not rerun on it.

## 5. Findings on the regulation plan

The review of the amplitude-regulation plan (R16 to R19) found four faults before
its circuits were drawn; R17 comes with the regulated state and stands in
signoff/pending.

| finding | severity | fix | test or run | result |
|---|---|---|---|---|
| R16: the loop could limit-cycle between two codes when A_hi / A_lo is near the levels' spacing | serious | A_lo about 110 mV and A_hi about 155 mV from unit counts of the detector (I0(x) = 3.5 and 8.5), their ratio at least 1.30 at every corner and in every mismatch sample; the loop checked for reversals after it holds | ampdet bench at the four corners (rows reg_threshold_ratio, reg_threshold_low, reg_threshold_high); ten mismatch samples at tt; logic bench, whose plant takes the detector's tt thresholds | A_lo 113.96 (tt), 102.89 (ss_cold), 129.25 (ss_hot), 127.67 mV (ff_hot), A_hi 160.87, 145.06, 182.49, 180.38 mV, ratio 1.410 to 1.413 (`signoff sim signoff/epiq.toml ampdet --corner CORNER`, 2026-12-26); ratio 1.345 to 1.505 in ten samples at tt; logic bench: k held at 9 (149.1 mV) 3.00 s after RDY, no reversal (`make -s logic`). The 30-sample run and the model's loop at each corner are not run yet |
| R18: the controller's clocking ran in fixed mode and was four times its budget | serious | a clock gate enabled by AREG, RDY and EN clocks the loop, a second one enabled by DET clocks the synchronisers and the code, and the interval count is a ripple counter of which only the first stage runs at CLK | the gate-level netlist alone in ngspice at tt (ctrl_gates deck); the supply at tt without the controller in fixed mode (osc) and with the code forced (regidd) | controller: 1.62 nA in fixed mode, 4.73 nA regulating outside a window, 8.24 nA inside one (ctrl_gates, tt, 2026-12-26), against the 8 nA budget; analog blocks: osc idd 580.47 nA at tt (osc bench, controller left out, 2026-12-26), regidd 580.1 nA at k = 16, 491.4 nA at k = 9 and 479.4 nA at k = 8; the whole IP's supply in regulation on transistors waits on regstep (signoff/pending) |
| R19: the gate-level controller multiplies the CPU time of every whole-IP bench | serious | the first window 16 cycles after the reset's release; about 1000 transistors; the fixed-mode benches (osc, growth, preset, the model) and the forced-code benches (iref, regidd) hold the top level without the controller, which its whole-IP transients also needed (design notes, section 10) | osc bench at tt before and after the controller entered the top (design notes, section 10) | osc at tt over 4 ms at a 0.1 us maximum step: 168.6 s before, 1189.4 s after (about 52 000 time points both); in CI only rneg and regstep hold the controller's netlist; `.ci/run` on a clean clone took 1808 s with regstep 3.2 ms long and 1866 s with it 3.0 ms long (2026-12-26), so CI runs 0.1 to 1.1 minutes past its 30 minutes: missed, with regstep (about 17 minutes, started after the locked rows' benches) and the two planted faults (4 to 5 minutes) its longest parts |

