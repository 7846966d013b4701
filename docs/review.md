# Epiq design review: findings and their tests

The plan went through one design review before any circuit was drawn, and each serious
finding changed the plan. This table names, for each finding, the test or run that
shows the fix and what it gave on the first transistor cut. Figures are schematic
figures from `signoff sim signoff/epiq.toml BENCH --corner CORNER` unless the row
names another run.

## 1. Findings and their tests

The following table gives each finding with its fix, its test or run, and the result.

| finding | severity | fix | test or run | result |
|---|---|---|---|---|
| R1: a squarer self-biased from its own output puts its threshold on VDD's mean, not the sine's (duty near 33 %) | serious | first stage biased through a symmetric pseudo-resistor from a replica with its input tied to its output | duty row of the osc bench at every corner; sqduty bench, duty at 80, 120 and 250 mV at every corner; crossings at 1.62 and 1.98 V, sf and fs | osc bench duty 49.3 % (tt), 54.0 % (ss_cold), 48.9 % (ss_hot), 51.3 % (ff_hot), within the 40 to 60 % limit but outside the 50 +- 3 % target at ss_cold; sqduty duty 48.5 to 52.1 % at 80, 120 and 250 mV over the four corners (`make bench NAME=sqduty`); the crossings are not run yet (signoff/pending) |
| R2: the Pierce amplitude is set by drain clipping, not by the starved current | serious | amplitude budget of 100 to 200 mV, the model's describing function to include Mn's triode region, the osc preset taken from a transistor run | `make preset`: large-signal \|Rneg\| under a forced motional current at each corner, and the steady amplitude where it equals Rm; the model's amplitude against it | steady XIN amplitude 292.9 mV (tt), 284.7 (ss_cold), 286.0 (ss_hot), 291.6 (ff_hot) from `make preset`, above the 100 to 200 mV budget; at tt the large-signal \|Rneg\| is 98.3, 68.6, 50.0 and 36.4 kOhm at 233, 296, 358 and 421 mV; the model is not built yet, so its amplitude is not compared |
| R3: Rf had no bound and no bias, so leakage and wake-up break the bias | serious | Rf gate-biased from a replica fed by IRF, 0.1 GOhm <= Rf <= 2 GOhm; rneg and osc refuse a bad operating point; wake bench | pytest cases on the rneg post script (an offset of +-20 mV and a V_DS of 50 mV are refused); the operating point that the rneg bench prints at every corner; Rf from a +-5 mV step at each corner; wake bench at tt, ss_cold and ff_hot | pytest cases pass; the rneg bench's operating point: V(XIN) - V(XOUT) = +0.13 mV (tt), +0.13 mV (ss_cold), -2.6 mV (ss_hot), -1.9 mV (ff_hot), V(XOUT) 0.43 to 0.52 V; Rf 0.196 GOhm (tt), 0.201 (ss_cold), 0.210 (ss_hot), 0.179 (ff_hot) from a scratch bench that was not kept; wake: t_wake_en_ms 0.28 (tt), 0.28 (ss_cold), 0.31 (ff_hot), t_wake_supply_ms 0.27, 0.30, 0.29, against a 20 ms target; the model's start-up time is not built yet |
| R4: the osc bench could not tell a running oscillator from a crystal ringing down | serious | preset below the steady amplitude; f_clk, duty and idd printed only after the XIN envelope is shown to grow | pytest case test_osc_gives_no_clock_figure_for_a_crystal_ringing_down; `make dead-pierce` (osc bench, tt, Mn's gate on XOUT); growth rate printed by the osc bench at every corner | the pytest case passes; `make dead-pierce` at tt: growth -9.35 /s from 253.7 mV and no f_clk, duty or idd printed; growth with the live stage 0.85 /s (tt), 1.57 (ss_cold), 1.69 (ss_hot), 1.86 (ff_hot) |
| R5: starved edges into full-drive inverters break the supply budget | serious | a current-limited regenerative stage with edges of 10 ns or less before any full-drive gate | idd row of the osc bench at tt; sqduty bench: squarer supply current and the regenerative stage's edges at every corner | idd 516 nA at tt (osc bench); squarer supply 108 nA (tt), 98 (ss_cold), 102 (ss_hot), 149 (ff_hot) including its 50 nA ISQ leg, regenerative stage edges 5.7/8.0 ns (tt), 7.0/12.5 ns (ss_cold), 6.3/8.3 ns (ss_hot), 4.4/5.9 ns (ff_hot) rise/fall (sqduty); the fall at ss_cold misses the 10 ns target; the crowbar share of each stage is not printed yet (signoff/pending) |
| R6: CLK chatters while the crystal grows from 1 uV | serious | symmetric hysteresis of 10 to 20 mV in the first stage | quiet bench (10 uV sine plus seeded noise of about 1.5 times the first stage's own) at every corner and 30 mismatch samples at tt | clk_edges = 0 at tt, ss_cold, ss_hot and ff_hot (`make bench NAME=quiet`), and in each of 30 mismatch samples at tt (a run while the squarer was designed); first-stage hysteresis 17.0 mV (tt), 15.8 (ss 0 C), 19.1 (ss 70 C), 12.8 (ff 70 C) from a ramp in plain ngspice that was not kept as a bench |
