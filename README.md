# Epiq

Epiq is a 32.768 kHz crystal oscillator for the always-on domain of a microcontroller,
built in SKY130 1.8 V devices as hand-written SPICE. A current-starved NMOS Pierce
stage drives the crystal, with a weak-inversion PMOS pseudo-resistor as its feedback
bias. Its current comes from a resistorless Oguey reference through a cascoded mirror
whose ratio is set by two static gm-select pins, and a low-current squarer turns the
crystal node into a rail-to-rail clock.

## 1. Block diagram

```
 EN ------+---------------------------+
          |                           |
   +------v------+    IREF    +-------v--------+   IXO = N*IREF   +-------------+
   |  epiq_ref   |----------->|   epiq_bias    |----------------->| epiq_pierce |-- XOUT --+
   | Oguey core  |   25 nA    | cascoded mirror|   IRF            | Mn, Rf      |          |
   | + start-up  |            | N = 4/6/8/10   |----------------->|             |-- XIN --+|
   +-------------+            +--^---------+---+                  +-------------+         ||
 GM1, GM0 -----------------------+         | ISQ                                  crystal ||
                                    +------v--------+                           C0, pads, ||
 EN ------------------------------->| epiq_squarer  |<------ XIN through Cc ---- 2x14 pF --+|
                                    |               |-----> CLK (rail to rail)             |
                                    +---------------+                          XOUT pin ---+
```

## 2. Pins

The top subcircuit `epiq` (cells/epiq.spice) has the following pins.

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, 0 to 70 C |
| EN | input | 1 runs the oscillator, 0 powers every branch down and holds CLK at 0 |
| GM1, GM0 | input, static | Pierce current N x IREF with N = 4 + 4 GM1 + 2 GM0; every row holds at the default code GM1 = 1, GM0 = 0 (N = 8) |
| XIN | analog | crystal input node, Pierce gate and squarer input |
| XOUT | analog | crystal output node, Pierce drain |
| CLK | output | rail-to-rail 32.768 kHz clock for one standard-cell input plus 20 fF |

The four blocks are one subcircuit a file in cells/: epiq_ref (the reference),
epiq_bias (the mirror), epiq_pierce (the Pierce stage and its pseudo-resistor) and
epiq_squarer. Benches are plain ngspice decks in benches/, except iref, osc and preset,
whose commands are in the Python package epiq/ with the post scripts of rneg and wake.

## 3. Results

The following table gives every row of the locked sign-off limits with its worst
figure over the corners it is judged at. Every figure is a schematic figure: no block
is drawn yet. All come from one run of `signoff run signoff/epiq.toml` on 2026-12-25
at the four locked corners (tt 1.8 V 27 C; ss_cold ss 1.62 V 0 C; ss_hot ss 1.62 V
70 C; ff_hot ff 1.98 V 70 C), with 30 fixed-seed mismatch samples at tt for
iref_mismatch.

| row | limit | figure (worst) | where | view | status |
|---|---|---|---|---|---|
| rneg | >= 200 kOhm | 296.5 kOhm (296.5 to 342.7) | ss_hot | schematic | met; the specification asks for it extracted |
| iref_corners | -30 to +30 % | +12.9 % (-10.1 to +12.9) | ff_hot | schematic | met |
| iref_mismatch | -30 to +30 % | -6.1 % (-6.1 to +5.4, 30 samples) | tt | schematic | met |
| ref_startup_supply | < 1000 us | 283 us (228 to 283) | tt | schematic | met |
| ref_startup_enable | < 1000 us | 298 us (275 to 298) | ss_cold | schematic | met |
| ref_startup_off | <= 1 % | 7.2e-7 % | ff_hot | schematic | met |
| ref_loop | >= 1 dB | 3.01 dB (3.01 to 3.22) | ss_cold | schematic | met |
| idd | <= 750 nA | 516 nA | tt | schematic | met; the specification asks for it with the core extracted |
| duty | 40 to 60 % | 54.0 % (48.9 to 54.0) | ss_cold | schematic | met |
| osc_tt | 32.735 to 32.801 kHz | 32.7705 kHz | tt | schematic | met |
| osc | 32.735 to 32.801 kHz | 32.7589 kHz (32.7589 to 32.7705) | ss_cold | schematic | met |
| startup | < 2.5 s | none | | model | pending: the model is not built yet |
| model_rneg | <= 15 % | none | | model | pending: the model is not built yet |
| jitter (stretch) | < 5 ns rms | none | | model | pending: the model is not built yet |
| line_sens (stretch) | < 5 %/V | 0.35 %/V (0.04 to 0.35) | ss_hot | schematic | met |

The osc bench starts the crystal at 85 % of the steady XIN amplitude that `make
preset` found on the transistors (285 to 293 mV over the corners) and prints the clock
only after the XIN envelope has grown: by 0.85 /s at tt and 1.57 to 1.86 /s at the
other corners, against the crystal's own decay of -4.45 /s.

## 4. Commands

Two commands set up a fresh machine; the second is what CI runs.

| command | what it does |
|---|---|
| `make rneg` | prints \|Rneg\| at 32.768 kHz at each corner, each figure marked schematic or extracted |
| `make test` | runs the pytest cases, then `signoff run` on every configuration in signoff/, then prints signoff/pending |

Each target installs the Python packages that it needs (requirements.txt: numpy,
scipy, pytest, matplotlib) into .venv. Further targets are `make sim CORNER=ss
TEMP=70` (the osc bench at a process corner and temperature), `make mc` (the 30-sample
mismatch run of the reference), `make bench NAME=wake` (any bench at the four corners;
wake, quiet and sqduty are the project's own benches that no locked row reads), `make
preset` (the steady amplitudes that the osc bench starts below) and `make dead-pierce`
(the osc bench on a copy whose Pierce stage has no gain). `make layout`, `make model`
and `make datasheet` are not built yet and fail with that message.

The project needs the sign-off command `signoff`, which is installed on the machine,
together with ngspice 45 and the SKY130 kit under `$PDK_ROOT`. Its last line is the
verdict, and only SIGNOFF PASS is signed off. Items that are not met or not built
yet are listed in signoff/pending, which `make test` prints.

## 5. Documents

- docs/design-notes.md: each design failure met, with its cause and fix.
- docs/porting.md: the changes from the textbook Oguey source for SKY130.
- docs/review.md: the design review's findings and the test or run that covers each.
