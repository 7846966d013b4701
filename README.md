# Epiq

Epiq is a 32.768 kHz crystal oscillator for the always-on domain of a microcontroller,
built in SKY130 1.8 V devices as hand-written SPICE. A current-starved NMOS Pierce
stage drives the crystal, with a weak-inversion PMOS pseudo-resistor as its feedback
bias. Its current comes from a resistorless Oguey reference through a cascoded mirror
and a thermometer DAC, whose start code is set by two static gm-select pins, and a
low-current squarer turns the crystal node into a rail-to-rail clock. With the pin
AREG high, an amplitude detector and a small controller in standard-cell logic lower
the Pierce current once the clock runs (amplitude regulation).

## 1. Block diagram

```
 EN, CLK -----------------------------+
                                      |  ENI = EN or CLK
   +-------------+    IREF    +-------v--------+  IXO = k*IREF/2  +-------------+
   |  epiq_ref   |----------->|   epiq_bias    |----------------->| epiq_pierce |-- XOUT --+
   | Oguey core  |   25 nA    | cascoded mirror|   IRF            | Mn, Rf      |          |
   | + start-up  |<-- ENI ----| thermometer DAC|----------------->|             |-- XIN --+|
   +-------------+            +--^-----+---+---+                  +-------------+         ||
          KT0..KT12 (code k) ----+     |   | IDET while DET                        crystal ||
   +-------------+               ISQ   |   +-------> +-------------+            C0, pads, ||
   |  epiq_ctrl  |--- DET -------------|------------>| epiq_ampdet |<--- XIN -- 2x14 pF --+|
   | logic on CLK|<-- DHI, DLO --------|-------------+-------------+                       |
   |             |<-- GM1, GM0, AREG   |                                                   |
   |             |<-- RDY ---- +-------v--------+                                          |
   +-------------+             | epiq_squarer   |<------ XIN through Cc                    |
                               |                |-----> CLK (rail to rail), RDY            |
                               +----------------+                            XOUT pin -----+
```

## 2. Pins

The top subcircuit `epiq` (cells/epiq.spice) has the following pins.

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, 0 to 70 C |
| EN | input | 1 runs the oscillator; 0 lets CLK end its phase low, then powers every branch down and holds CLK at 0; it drives gates only |
| GM1, GM0 | input, static | start code: Pierce current N x IREF with N = 4 + 4 GM1 + 2 GM0, code S = 2N half units; every row holds at the default GM1 = 1, GM0 = 0 (N = 8); a change while the loop regulates returns the code to the new S at once |
| AREG | input, static | 0: fixed current N x IREF, the mode every locked row judges; 1: amplitude regulation once RDY is high |
| XIN | analog | crystal input node, Pierce gate, squarer and detector input |
| XOUT | analog | crystal output node, Pierce drain |
| CLK | output | rail-to-rail 32.768 kHz clock for one standard-cell input plus 20 fF |
| RDY | output | 1 while CLK is released; 0 in power-down, until the first whole phase after EN or after a supply dip that stops the bias, and after the clock stops, once the ready count has drained |

The five analog blocks are one subcircuit a file in cells/: epiq_ref (the
reference), epiq_bias (the mirror and the DAC), epiq_pierce (the Pierce stage and its
pseudo-resistor), epiq_squarer and epiq_ampdet (the amplitude detector). The
controller epiq_ctrl is synthesisable SystemVerilog in rtl/; `make ctrl` maps it with
yosys to the kit's sky130_fd_sc_hd cells and writes its gate-level netlist as a SPICE
subcircuit of the kit's cells (build/ctrl/epiq_ctrl.spice, never committed), which the
top level instantiates, so every whole-IP bench simulates it on transistors. The reference's loop is brought out as two ports (PDIODE, PMIRROR),
which the top level joins, so that its loop margin is measured on the drawn cell.

After EN rises, CLK stays low until the squarer's ready count has seen 5 to 10 cycles
of the crystal's swing, so the first CLK edge starts a whole phase. With the crystal
running, it comes 256 to 317 us after EN over the four corners (clkdip bench, EN after
2 ms off, core extracted, 2026-12-26, on the present squarer in the top level before
the DAC, the detector and the controller entered it). With the crystal still, CLK
gives no edge. The mirror makes an internal enable ENI = EN or CLK, on which the
reference, the mirror and the squarer run, so that when EN falls during a high phase
the IP runs on until CLK falls at that phase's natural end, 9.4 to 10.4 us after EN in
the entoggle bench (core extracted, 2026-12-25; phases of 47.4 to 52.3 % of a period),
and only then powers down, with CLK held at 0. The EN pin drives gates only.

The reference and the Pierce stage are drawn, each by one Magic script in layout/,
and every sign-off run simulates them extracted (capacitance only). The mirror and
the squarer are still schematics with estimated wire loads. Benches are plain ngspice
decks in benches/, except iref, osc, preset, model, growth and curves, whose commands
are in the Python package epiq/ with the post scripts of rneg, wake and entoggle. The
bench crystal is defined once, in benches/xtal.spice, and the Python benches read it
from there. The oscillator model (epiq/model.py) takes its parameters from block
simulations that its bench runs at the same corner on the same netlists.

## 3. Results

The following table gives every row of the locked sign-off limits with its worst
figure over the corners it is judged at, and its margin to the limit, for the design
before the regulation entered it (the DAC, the detector and the controller). On the
present tree, `.ci/run` on a clean clone (2026-12-26, 1866 s, verdict SIGNOFF OPEN:
every locked row met but the three flow rows, which stand in signoff/pending) gave: rneg 283.73 kohm at
worst (ss_hot); iref -10.08 to +12.91 % over the corners and -7.06 to +5.33 % over
30 samples; reference start-up at most 340.6 us (supply) and 335.7 us (enable); loop
margin at least 3.008 dB; idd 580.47 nA at tt; duty 47.25 to 50.68 %; f_clk 32.77307
to 32.77327 kHz; start-up at most 1.186 s; the model's |Rneg| within 0.67 %; jitter at
most 4.536 ns; line sensitivity at most 0.310 %/V. The first pair
of columns comes from `signoff run signoff/epiq.toml` on 2026-12-25 (verdict SIGNOFF
PASS; epiq_ref and epiq_pierce extracted), the second from `signoff sim
signoff/epiq.toml iref refstart refloop rneg osc model --schematic` on the same tree.
Both ran at the four locked corners (tt 1.8 V 27 C; ss_cold ss 1.62 V 0 C; ss_hot ss
1.62 V 70 C; ff_hot ff 1.98 V 70 C), with 30 fixed-seed mismatch samples at tt for
iref_mismatch. The table is printed by `make results` (epiq/results.py) from the two
runs' values.

| row | limit | unit | core extracted (worst, where) | margin | all schematic (worst, where) | margin |
|---|---|---|---|---|---|---|
| rneg | >= 200 | kohm | 283.771 (ss_hot) | 83.7708 | 284.153 (ss_hot) | 84.1531 |
| iref_corners | -30 to 30 | % | 12.9108 (ff_hot) | 17.0892 | 12.9091 (ff_hot) | 17.0909 |
| iref_mismatch | -30 to 30 | % | -7.0618 (tt sample 11) | 22.9382 | -6.06705 (tt sample 5) | 23.9329 |
| ref_startup_supply | <= 1000 | us | 340.586 (ss_cold) | 659.414 | 331.393 (ss_cold) | 668.607 |
| ref_startup_enable | <= 1000 | us | 335.744 (ss_cold) | 664.256 | 324.553 (ss_cold) | 675.447 |
| ref_startup_off | <= 1 | % | 7.17802e-07 (ff_hot) | 0.999999 | 7.20193e-07 (ff_hot) | 0.999999 |
| ref_loop | >= 1 | dB | 3.00817 (ss_cold) | 2.00817 | 3.00822 (ss_cold) | 2.00822 |
| idd | <= 750 | nA | 582.259 (tt) | 167.741 | 582.3 (tt) | 167.7 |
| duty | 40 to 60 | % | 47.2785 (ss_cold) | 7.27847 | 47.2931 (ss_cold) | 7.29311 |
| osc_tt | 32.735 to 32.801 | kHz | 32.7732 (tt) | 0.0278 | 32.7731 (tt) | 0.0279 |
| osc | 32.735 to 32.801 | kHz | 32.7732 (ss_hot) | 0.02777 | 32.7732 (ss_hot) | 0.02785 |
| startup | <= 2.5 | s | 1.18629 (ss_cold) | 1.31371 | 1.18432 (ss_cold) | 1.31568 |
| model_rneg | <= 15 | % | 0.458072 (tt) | 14.5419 | 0.4354 (tt) | 14.5646 |
| jitter (stretch) | <= 5 | ns | 4.53479 (ff_hot) | 0.465212 | 4.53446 (ff_hot) | 0.46554 |
| line_sens (stretch) | <= 5 | %/V | 0.309994 (ss_cold) | 4.69001 | 0.250276 (ss_cold) | 4.74972 |

The fixed-mode benches that run transients (osc, growth, preset) and the model hold
the top level without the controller, its outputs tied to k = S and DET = 0 as its
combinational logic gives them with AREG low: in a whole-IP transient the
controller's gate-level netlist drew a false supply current and lost its flops'
state (design notes, section 10). Its own fixed-mode draw is 1.62 nA at tt on its
netlist alone. The sign-off command labels a row "on the schematic" while any block of its bench has
no layout. Every whole-IP bench holds epiq_bias and epiq_squarer, which are not drawn,
so the rows print that label although epiq_ref and epiq_pierce are extracted in them;
`make rneg` names the view of each block. The rows startup and model_rneg and the
stretch row jitter are figures of the oscillator model, run by the model bench at each
corner on the same netlists: the crystal starts from 1 uV in 1.054 (tt), 1.186
(ss_cold), 1.166 (ss_hot) and 0.964 s (ff_hot), bias wake time included, and the
model's |Rneg| lies 0.42 to 0.46 % from the transistors' AC figure made in the same
bench. The period jitter, 2.82 to 4.53 ns, is an estimate from `.noise` at the DC
operating point, where the squarer's hysteretic first stage rests on one side of its
loop (datasheet, section 4).

The model is also held against the transistors on three figures that no row reads
(same run): its steady XIN amplitude, 293.5, 291.3, 288.0 and 284.4 mV at tt, ss_cold,
ss_hot and ff_hot, against the amplitude of zero growth between free-running
transients given below (+4.6, +7.6, -1.3 and -5.1 %; that bracket was made on the
first squarer, and on the final design the forced-current estimate lies 2.1 mV lower
at every corner, design notes, section 4); its frequency, 32.7732 kHz at every corner (158.6 to 159.0 ppm
of pulling), against the osc bench's 32.77302 to 32.77323 kHz; and its small-signal
growth rate at tt, 15.78 /s, against 15.62 /s from a transient of the whole IP started
at 3 mV of XIN (growth bench, `make datasheet`).

The osc bench starts the crystal at 85 % of the steady XIN amplitude that `make preset`
found from free-running transients on the first squarer (280.5, 270.6, 291.7 and 299.8 mV at tt, ss_cold,
ss_hot and ff_hot) and prints the clock only after the XIN envelope has grown: by 1.50,
4.78, 1.66 and 1.95 /s, against the crystal's own decay of -4.45 /s. The clock's
frequency, 32.77302 to 32.77323 kHz, is the crystal's series resonance pulled about
160 ppm up by its load, fitted through every edge at a 0.05 us maximum step.

### 3.1 Regulated mode (AREG = 1), first cut

The regulation's figures are the project's own rows in signoff/epiq.toml (the
specification sets none). They come from `signoff sim signoff/epiq.toml BENCH
--corner CORNER` on 2026-12-26 (the drawn core extracted; `.ci/run` on a clean clone
gave the same figures the same day), from `make -s logic`
(Icarus, the controller's RTL around a plant of the model's envelope with the
detector's tt thresholds) and from the controller's gate-level netlist alone in
ngspice (the ctrl_gates deck in benches/, tt).

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| DAC step, least and greatest over k = 7 to 20 (dac) | 12.664 / 12.665 nA | 11.355 / 11.356 nA | 12.702 / 12.703 nA | 14.330 / 14.331 nA |
| A_lo / A_hi (ampdet) | 113.96 / 160.87 mV | 102.89 / 145.06 mV | 129.25 / 182.49 mV | 127.67 / 180.38 mV |
| A_hi / A_lo (ampdet; at least 1.30) | 1.412 | 1.410 | 1.412 | 1.413 |
| detector: settling, XIN's capacitance step, charge per DET edge | 24.4 cycles, 1.05 fF, 0.41 fC | 33.5, 0.92, 0.63 | 22.4, 0.92, 0.44 | 17.0, 1.19, 0.43 |
| supply with k forced to 16 / 9 / 8, controller left out (regidd) | 580.1 / 491.4 / 479.4 nA | | | |

The logic bench gives failures = 0 and unknown_outputs = 0 over 3.5 million checks;
from RDY the code steps down from S = 16 and holds k = 9 at 149.1 mV after 3.00 s,
with no reversal in the next ten windows, and DET's duty is 0.391 %. The
gate-level netlist alone (tt, ideal 2 ns clock edges) draws 1.62 nA in fixed mode,
4.73 nA regulating and 8.24 nA inside a window, opens the first window on the 18th
edge after RDY, holds it 64 cycles, steps k from 16 to 15, and after a GM change
shows k = 20 at once and its first window 18 edges later. The regulation's supply
target is 510 nA at tt: k = 9 gives 491.4 nA with the controller left out.

Not met yet: in the whole IP the controller's reset synchroniser jumps to its reset
state about once a cycle while its inputs hold still (design notes, section 10), so
regstep does not yet show the first window and the step from S to S - 1 on
transistors; its rows stand in signoff/pending. The regulated state (regss, the
model's loop), the corners of regstep and the detector's 30-sample mismatch run are
not built yet.

## 4. Commands

Two commands set up a fresh machine; the second is what CI runs.

| command | what it does |
|---|---|
| `make rneg` | prints \|Rneg\| at 32.768 kHz at each corner, with the view (extracted or schematic) of each block in its netlist |
| `make test` | runs the pytest cases, builds the layouts and the controller's gate-level netlist, runs `signoff run` on every configuration in signoff/, then prints signoff/pending |

Each target installs the Python packages that it needs (requirements.txt: numpy,
scipy, pytest, matplotlib) into .venv. The further targets are listed below.

| target | what it does |
|---|---|
| `make sim CORNER=ss TEMP=70` | the osc bench at a process corner and temperature |
| `make ctrl` | the controller's gate-level netlist: yosys maps rtl/ to the kit's sky130_fd_sc_hd cells (rtl/synth.tcl), and epiq/gates.py writes it as a SPICE subcircuit of the kit's cells, build/ctrl/epiq_ctrl.spice |
| `make logic` | the controller's self-checking bench in Icarus (tb/), around a plant of the model's envelope; prints failures and unknown_outputs |
| `make layout` | builds build/layout/epiq_ref.gds and epiq_pierce.gds from their scripts, and their plots in docs/plots/ |
| `make mc` | 30 fixed-seed mismatch samples at tt of iref, refstart, refloop, refdip, rneg and osc |
| `make crossings NAME=BENCH` | one bench at the nine crossings of runs/crossings.toml, outside CI |
| `make results` | the results table above, from the last `make signoff` and a schematic run |
| `make bench NAME=BENCH` | any bench at the four corners; refdip, entoggle, clkdip, clkstop, wake, quiet and sqduty are benches that no locked row reads |
| `make preset` | the steady XIN amplitudes that the osc bench starts below, from free-running transients (benches/osc_preset.csv) |
| `make dead-pierce` | the osc bench on a copy whose Pierce stage has no gain; it must give no clock figure |
| `make model` | the model bench at each corner: block simulations, then the model's start-up time, \|Rneg\| against the transistors', steady amplitude, growth rate, pulling and jitter |
| `make datasheet` | docs/datasheet.md and its plots in docs/plots/ from the last `make signoff` (run first if there is none), with the growth and curves benches |

The project needs the sign-off command `signoff`, which is installed on the machine,
together with ngspice 45, Magic, KLayout, yosys (with read_slang), Icarus Verilog and
the SKY130 kit under `$PDK_ROOT`. Its
last line is the verdict, and only SIGNOFF PASS is signed off. The last run that
ended SIGNOFF PASS (2026-12-25) was of the design before the regulation; the two drawn
blocks' own configurations (signoff/epiq_ref.toml, signoff/epiq_pierce.toml) check DRC,
LVS and one row on the block alone. Items that are not met or not built yet are listed
in signoff/pending, which `make test` prints: the three flow rows of the lock, the
three regstep rows, and the parts of the specification not built yet. While any of
them is open, the verdict is SIGNOFF OPEN at best, which is not a sign-off.

## 5. Documents

- docs/design-notes.md: each design failure met, with its cause and fix.
- docs/porting.md: the changes from the textbook Oguey source for SKY130, and the reference's layout.
- docs/review.md: the design reviews' findings and the test or run that covers each, the mismatch run and the crossings.
- docs/datasheet.md: the datasheet, made by `make datasheet`.
- docs/plots/: the datasheet's curves, made by `make datasheet`, and the two layouts, made by `make layout`.
