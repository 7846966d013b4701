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
whose commands are in the Python package epiq/ with the post script of rneg.

## 3. Results

RESULTS_TABLE

## 4. Commands

Two commands set up a fresh machine and run everything that CI runs.

| command | what it does |
|---|---|
| `make rneg` | prints \|Rneg\| at 32.768 kHz at each corner, each figure marked schematic or extracted |
| `make test` | runs the pytest cases, then `signoff run` on every configuration in signoff/, then prints signoff/pending |

Each target installs the Python packages that it needs (requirements.txt: numpy, scipy,
pytest, matplotlib) into .venv. Further targets are `make sim CORNER=ss TEMP=70` (the
osc bench at a process corner and temperature), `make mc` (the 30-sample mismatch run
of the reference), `make preset` (the steady amplitudes that the osc bench starts
below) and `make dead-pierce` (the osc bench on a copy whose Pierce stage has no
gain). `make layout`, `make model` and `make datasheet` are not built yet and fail
with that message.

The project needs the sign-off command `signoff`, which is installed on the machine,
together with ngspice 45 and the SKY130 kit under `$PDK_ROOT`. Its last line is the
verdict, and only SIGNOFF PASS is signed off. Items that are not met or not built
yet are listed in signoff/pending, which `make test` prints.

## 5. Documents

- docs/design-notes.md: each design failure met, with its cause and fix.
- docs/porting.md: the changes from the textbook Oguey source for SKY130.
- docs/review.md: the design review's findings and the test or run that covers each.
