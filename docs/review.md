# Epiq design review: findings and their tests

The plan was reviewed before any circuit was drawn, and each serious finding changed
the plan. This table names, for each finding, the test or run that shows the fix and
what it gave on the first transistor cut. Figures are schematic figures from `signoff
sim signoff/epiq.toml BENCH --corner CORNER` unless the row names another run.

## 1. Findings and their tests

The following table gives each finding with its fix, its test or run, and the result.

| finding | severity | fix | test or run | result |
|---|---|---|---|---|
| R1: a squarer self-biased from its own output puts its threshold on VDD's mean, not the sine's (duty near 33 %) | serious | first stage biased through a symmetric pseudo-resistor from a replica with its input tied to its output | duty row of the osc bench at every corner; sqduty bench, duty at 80, 120 and 250 mV at every corner; crossings at 1.62 and 1.98 V, sf and fs | R1_RESULT |
| R2: the Pierce amplitude is set by drain clipping, not by the starved current | serious | amplitude budget of 100 to 200 mV, the model's describing function to include Mn's triode region, the osc preset taken from a transistor run | `make preset`: large-signal \|Rneg\| under a forced motional current at each corner, and the steady amplitude where it equals Rm; the model's amplitude against it | R2_RESULT |
| R3: Rf had no bound and no bias, so leakage and wake-up break the bias | serious | Rf gate-biased from a replica fed by IRF, 0.1 GOhm <= Rf <= 2 GOhm; rneg and osc refuse a bad operating point; wake bench | pytest cases on the rneg post script (an offset of +-20 mV and a V_DS of 50 mV are refused); the operating point that the rneg bench prints at every corner; Rf from a +-5 mV step at each corner; wake bench at tt, ss_cold and ff_hot | R3_RESULT |
| R4: the osc bench could not tell a running oscillator from a crystal ringing down | serious | preset below the steady amplitude; f_clk, duty and idd printed only after the XIN envelope is shown to grow | pytest case test_osc_gives_no_clock_figure_for_a_crystal_ringing_down; `make dead-pierce` (osc bench, tt, Mn's gate on XOUT); growth rate printed by the osc bench at every corner | R4_RESULT |
| R5: starved edges into full-drive inverters break the supply budget | serious | a current-limited regenerative stage with edges of 10 ns or less before any full-drive gate | idd row of the osc bench at tt; sqduty bench: squarer supply current and the regenerative stage's edges at every corner | R5_RESULT |
| R6: CLK chatters while the crystal grows from 1 uV | serious | symmetric hysteresis of 10 to 20 mV in the first stage | quiet bench (10 uV sine plus seeded noise of about 1.5 times the first stage's own) at every corner and 30 mismatch samples at tt | R6_RESULT |
