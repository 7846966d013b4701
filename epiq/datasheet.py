# ------------------------------------------------------------------------------
# datasheet.py: docs/datasheet.md and its plots from the runs
# ------------------------------------------------------------------------------
# Usage: python -m epiq.datasheet SIGNOFF_RUN DATASHEET_RUNS
#   SIGNOFF_RUN     the last `signoff run signoff/epiq.toml` (build/signoff/epiq)
#   DATASHEET_RUNS  the growth and curves runs that make datasheet adds (build/datasheet)
# Every figure is read from those runs' files; nothing here simulates.
import csv
import datetime
import json
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import crystal, model, plots
from .measure import MeasureError
from .ngspice import LOCK, ROOT
from .results import ResultsError, limits, values
from .waves import WaveError, read_wrdata

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
PLOTS = ROOT / "docs" / "plots"
OUT = ROOT / "docs" / "datasheet.md"
PRESETS = ROOT / "benches" / "osc_preset.csv"


class DatasheetError(ValueError):
    """A run that the datasheet needs is missing or incomplete."""


# ---- reading the runs ---------------------------------------------------------------

def printed(log):
    """The 'name = value' figures of a command bench's log."""
    if not log.is_file():
        raise DatasheetError(f"{log}: no such file")
    found = {}
    for line in log.read_text().splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            try:
                found[name.strip()] = float(value)
            except ValueError:
                pass
    return found


def model_run(spec, corner):
    """The model bench's figures, its parameters at each gm code and the transistor |Rneg| sweep."""
    folder = spec / "model" / corner
    figures = printed(folder / "command.log")
    if "t_start_s" not in figures:
        raise DatasheetError(f"{folder}: the model printed no start-up time")
    codes = {code: model.load(folder / f"code{code}" / "params.json") for code in model.CODES}
    sweep = read_wrdata(folder / f"code{model.DEFAULT}" / "free_sweep.txt", ["xin", "xout"], complex_values=True)
    return figures, codes, (sweep["scale"], -(sweep["xin"] - sweep["xout"]).real)


def csv_columns(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    data = np.genfromtxt(path, delimiter=",", names=True)
    return [data[name] for name in data.dtype.names]


def presets():
    with PRESETS.open() as file:
        rows = csv.DictReader(line for line in file if not line.startswith("#"))
        return {row["corner"]: float(row["a_steady_mv"]) for row in rows}


# ---- text helpers -------------------------------------------------------------------

def number(value, digits=4):
    return f"{value:.{digits}g}"


def limit_text(row):
    if row.get("min") is not None and row.get("max") is not None:
        return f"{row['min']:g} to {row['max']:g}"
    if row.get("min") is not None:
        return f">= {row['min']:g}"
    return f"<= {row['max']:g}"


def met(value, row):
    return (row.get("min") is None or value >= row["min"]) and (row.get("max") is None or value <= row["max"])


def view(row, netlists):
    """How the figure was made: model, extracted, or the sign-off's word 'schematic' (see the note)."""
    if row["figure"].startswith("model."):
        return "model"
    words = sorted(set(netlists))
    return ", ".join("extracted" if word == "configured" else word for word in words)


def table(header, lines):
    out = ["| " + " | ".join(cell.replace("|", "\\|") for cell in header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(str(cell).replace("|", "\\|") for cell in line) + " |" for line in lines]
    return "\n".join(out)


# ---- the datasheet ------------------------------------------------------------------

def characteristics(locked, found):
    """Every locked row: limit, figure at each corner, view, and whether it is met."""
    lines = []
    for row in locked:
        name = row["name"]
        figures = found.get(name, [])
        cells = []
        samples = [(where, value) for where, value, _ in figures if "sample" in where]
        digits = 7 if row.get("unit") == "kHz" else 4
        for corner in CORNERS:
            at = [value for where, value, _ in figures if where == corner]
            cells.append(number(at[0], digits) if at else "")
        if samples:
            low, high = min(v for _, v in samples), max(v for _, v in samples)
            cells = [f"{number(low)} to {number(high)} ({len(samples)} samples)", "", "", ""]
        if not figures:
            status = "not measured"
        elif all(met(value, row) for _, value, _ in figures):
            status = "met"
        else:
            status = "missed"
        if row.get("stretch"):
            status += " (stretch)"
        lines.append([f"{name}: {row.get('about', '')}", limit_text(row), row.get("unit", ""), *cells,
                      view(row, [netlist for _, _, netlist in figures]) if figures else "", status])
    return table(["row", "limit", "unit", *CORNERS, "view", "status"], lines)


def write(signoff_run, datasheet_runs):
    signoff_run, datasheet_runs = Path(signoff_run), Path(datasheet_runs)
    spec = signoff_run / "spec"
    report = json.loads((signoff_run / "report.json").read_text())
    stamp = datetime.datetime.fromtimestamp((spec / "values.csv").stat().st_mtime, datetime.UTC)
    run = f"`signoff run signoff/epiq.toml` of {stamp:%Y-%m-%d %H:%M} UTC (verdict {report.get('verdict')})"
    with LOCK.open("rb") as file:
        locked = tomllib.load(file)["spec"]
    found = values(spec / "values.csv")
    runs = {corner: model_run(spec, corner) for corner in CORNERS}
    xtal = crystal.read()
    steady = presets()
    growth_log = printed(datasheet_runs / "growth" / "spec" / "growth" / "tt" / "command.log")
    growth_t, growth_a = csv_columns(datasheet_runs / "growth" / "spec" / "growth" / "tt" / "growth_envelope.csv")
    curves = {}
    for corner in CORNERS:
        folder = datasheet_runs / "curves" / "spec" / "curves" / corner
        curves[corner] = (csv_columns(folder / "curves_temp.csv"), csv_columns(folder / "curves_vdd.csv"),
                          printed(folder / "command.log"))

    # ---- plots
    PLOTS.mkdir(parents=True, exist_ok=True)
    rneg_limit = next(row["min"] for row in locked if row["name"] == "rneg")
    duty_row = next(row for row in locked if row["name"] == "duty")
    plots.rneg_frequency({c: runs[c][2] for c in CORNERS}, {c: runs[c][1][model.DEFAULT] for c in CORNERS},
                         xtal.rm, rneg_limit * 1e3, PLOTS / "rneg_frequency.png")
    plots.rneg_code({c: [(n, 1e3 * runs[c][0][f"rneg_code{n}_transistor_kohm"],
                          1e3 * runs[c][0][f"rneg_code{n}_model_kohm"]) for n in model.CODES] for c in CORNERS},
                    rneg_limit * 1e3, xtal.rm, PLOTS / "rneg_code.png")
    plots.iref({c: tuple(curves[c][0]) for c in CORNERS}, {c: tuple(curves[c][1]) for c in CORNERS},
               PLOTS / "iref.png")
    envelopes = {}
    for corner in CORNERS:
        p = runs[corner][1][model.DEFAULT]
        _, t, a = model.envelope(p, model.steady_amplitude(p))
        envelopes[corner] = (t, a, p.t_wake)
    plots.start_up(envelopes, (growth_t / 1e3, growth_a / 1e3), runs["tt"][0]["growth_per_s"],
                   PLOTS / "start_up.png")
    duty = {where: value for where, value, _ in found.get("duty", [])}
    plots.duty({c: duty[c] for c in CORNERS if c in duty}, duty_row["min"], duty_row["max"], PLOTS / "duty.png")

    text = TEMPLATE.format(
        run=run,
        characteristics=characteristics(locked, found),
        comparison=comparison(runs, steady, found, growth_log, xtal),
        codes=codes_table(runs),
        crystal=crystal_table(xtal, runs),
        iref=iref_table(curves),
        timing=timing(runs, found),
        growth=number(growth_log["growth_per_s"]),
        growth_model=number(runs["tt"][0]["growth_per_s"]),
        tt_start=number(runs["tt"][0]["t_start_s"], 3),
        worst_start=number(max(runs[c][0]["t_start_s"] for c in CORNERS), 3),
        idd=number(next(v for w, v, _ in found.get("idd", [("", float("nan"), "")]))),
        f=number(xtal.f, 6),
    )
    OUT.write_text(text)
    return OUT


def comparison(runs, steady, found, growth_log, xtal):
    osc = {where: value for where, value, _ in found.get("osc", [])}
    lines = []
    for corner in CORNERS:
        figures = runs[corner][0]
        f_model = figures["f_model_khz"]
        lines.append([corner, number(figures["rneg_model_kohm"]), number(figures["rneg_transistor_kohm"]),
                      number(figures["rneg_err_pct"], 2), number(figures["a_steady_mv"]),
                      number(steady.get(corner, float("nan"))),
                      f"{f_model:.5f}", f"{osc[corner]:.5f}" if corner in osc else "",
                      number(1e6 * (f_model / osc[corner] - 1), 2) if corner in osc else ""])
    return table(["corner", "model |Rneg| (kohm)", "transistor |Rneg| (kohm)", "error (%)",
                  "model steady A (mV)", "transistor steady A (mV)", "model f (kHz)", "osc f_clk (kHz)",
                  "difference (ppm)"], lines)


def codes_table(runs):
    lines = []
    for n in model.CODES:
        gm1, gm0 = model.CODES[n]
        cells = [f"N = {n}", f"{gm1} {gm0}", number(runs["tt"][0][f"i0_code{n}_na"])]
        for corner in CORNERS:
            p = runs[corner][1][n]
            try:
                start = number(model.figures(p)["t_start_s"], 3)
            except model.ModelError as fault:
                start = f"none ({fault})"
            cells.append(f"{number(runs[corner][0][f'rneg_code{n}_transistor_kohm'])} / {start}")
        lines.append(cells)
    return table(["code", "GM1 GM0", "IXO at tt (nA)", *[f"{c}: |Rneg| kohm / start-up s" for c in CORNERS]],
                 lines)


def crystal_table(xtal, runs):
    p = runs["tt"][1][model.DEFAULT]
    a = runs["tt"][0]["a_steady_mv"] * 1e-3
    im = a * 2 * np.pi * xtal.f * xtal.xin_cap
    lines = [["series resonance f", number(xtal.f, 6), "Hz"], ["Rm", number(xtal.rm / 1e3), "kohm"],
             ["Cm", number(xtal.cm * 1e15), "fF"], ["Lm", number(xtal.lm), "H"],
             ["Q = 1 / (w Rm Cm)", number(1 / (2 * np.pi * xtal.f * xtal.rm * xtal.cm)), ""],
             ["C0 (crystal shunt)", number(xtal.c0 * 1e12), "pF"],
             ["load capacitors, XIN and XOUT to VSS", number(xtal.cl * 1e12), "pF each"],
             ["pad, package and board, each pin", number(xtal.cpad * 1e12), "pF"],
             ["between the pins", number(xtal.cpins * 1e12), "pF"],
             ["pad ESD", "kit diodes, 100 um2 each way", ""],
             ["C1, C2 with the IP's pins (model, tt)", f"{number(p.c1 * 1e12)}, {number(p.c2 * 1e12)}", "pF"],
             ["C0' = C3 with the IP's pins (model, tt)", number(p.c3 * 1e12), "pF"],
             ["C_L = C1 C2 / (C1 + C2) (model, tt)", number(p.c1 * p.c2 / (p.c1 + p.c2) * 1e12), "pF"],
             ["drive level Rm Im^2 / 2 at the model's steady amplitude (tt)", number(xtal.rm * im * im / 2 * 1e9),
              "nW"]]
    return table(["parameter", "value", "unit"], lines)


def iref_table(curves):
    lines = []
    for corner in CORNERS:
        figures = curves[corner][2]
        lines.append([corner, number(figures["iref_na"]), number(figures["iref_tc_pct_per_c"], 3),
                      number(figures["iref_line_pct_per_v"], 3)])
    return table(["corner", "IREF (nA)", "temperature slope, 0 to 70 C (%/C)", "supply slope, 1.62 to 1.98 V (%/V)"],
                 lines)


def timing(runs, found):
    lines = []
    ref = {where: value for where, value, _ in found.get("ref_startup_enable", [])}
    for corner in CORNERS:
        figures = runs[corner][0]
        lines.append([corner, number(ref.get(corner, float("nan"))), number(figures["t_wake_ms"] * 1e3),
                      number(figures["t_start_s"], 3)])
    return table(["corner", "reference within 5 % after EN (us, refstart)", "Pierce bias within 5 mV (us, model)",
                  "crystal at 90 % of its amplitude (s, model)"], lines)


TEMPLATE = """# Epiq: 32.768 kHz crystal oscillator, SKY130 (datasheet)

Generated by `make datasheet` (epiq/datasheet.py); not edited by hand. Every figure
comes from the {run} and from the model bench that it ran at each corner, except where
a table names another run. Plots are in docs/plots/.

## 1. Description

Epiq is a Pierce crystal oscillator for the always-on domain of a microcontroller, in
SKY130 1.8 V devices, written as hand-written SPICE subcircuits. An NMOS common-source
stage Mn, starved by a current source, drives the crystal between XIN and XOUT; a
PMOS pseudo-resistor Rf, gate-biased from a replica, holds XIN at XOUT's DC level. Its
bias current IXO = N IREF (N = 4, 6, 8 or 10 from two static pins) comes through a
cascoded PMOS mirror from a resistorless Oguey reference, whose current follows the
inversion level of its own devices, so Mn's transconductance barely moves with
temperature and process. A low-current squarer, AC-coupled to XIN and biased from a
replica of its own first stage, gives a rail-to-rail clock; its first stage's loads
sit on a filtered copy of their bias, so that the bias's noise does not reach the
clock's edges. The mirror makes ENI = EN or CLK, on which the reference, the mirror
and the squarer run, so that a clock phase under way when EN falls ends whole.

The stage's negative resistance seen by the crystal's motional branch is about four
times the crystal's 70 kohm at every corner, and its amplitude is limited by Mn's
drain reaching triode at XOUT's trough, about 0.27 to 0.30 V at XIN. The supply
current at tt is {idd} nA. The crystal starts from 1 uV in {tt_start} s at tt and
{worst_start} s at the slowest corner (model).

The reference and the Pierce stage are drawn (one Magic script each) and every
figure below simulates them extracted (capacitance only); the mirror and the squarer
are schematics with estimated wire loads. The sign-off command calls a run
"schematic" while any block of its bench is not drawn, so the whole-IP rows below say
"schematic" although their core is extracted; "extracted" marks rows of a drawn block
alone; "model" marks the oscillator model's figures, whose parameters were simulated
on the same netlists.

## 2. Block diagram

```
 EN, CLK -----------------------------+
                                      |  ENI = EN or CLK
   +-------------+    IREF    +-------v--------+   IXO = N*IREF   +-------------+
   |  epiq_ref   |----------->|   epiq_bias    |----------------->| epiq_pierce |-- XOUT --+
   | Oguey core  |   25 nA    | cascoded mirror|   IRF            | Mn, Rf      |          |
   | + start-up  |<-- ENI ----| N = 4/6/8/10   |----------------->|             |-- XIN --+|
   +-------------+            +--^---------+---+                  +-------------+         ||
 GM1, GM0 -----------------------+         | ISQ, ENI                             crystal ||
                                    +------v--------+                           C0, pads, ||
                                    | epiq_squarer  |<------ XIN through Cc ---- 2x14 pF --+|
                                    |               |-----> CLK (rail to rail)             |
                                    +---------------+                          XOUT pin ---+
```

## 3. Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| EN | input | 1 runs the oscillator; 0 lets CLK end its phase low, then powers every branch down and holds CLK at 0; it drives gates only |
| GM1, GM0 | input, static | Pierce current N IREF, N = 4 + 4 GM1 + 2 GM0; default GM1 = 1, GM0 = 0 (N = 8), at which every row is judged |
| AREG | input, static | 0: fixed Pierce current N IREF, the mode in which every row is judged; 1: amplitude regulation once RDY is high; it must be driven or tied, never left open |
| XIN | analog | crystal input: Pierce gate and squarer input |
| XOUT | analog | crystal output: Pierce drain |
| CLK | output | rail-to-rail {f} Hz clock (pulled by the load), for one standard-cell input plus 20 fF |
| RDY | output | 1 while CLK is released; 0 in power-down, until the first whole phase after EN or after a supply dip that stops the bias, and after the clock stops, once the ready count has drained |

## 4. Electrical characteristics

Every row of the specification's locked sign-off limits, at the four locked corners
(section 5), default gm code. Mismatch: 30 fixed-seed samples at tt. A stretch row is
printed and gates nothing.

{characteristics}

The model against the transistors at each corner: |Rneg| at 32.768 kHz against the AC
run of the transistors made in the same model bench (row model_rneg); the model's
steady XIN amplitude against the transistors' (the amplitude of zero envelope growth
between two free-running transients, benches/osc_preset.csv from the last `make
preset`, whose design the project's README names in its section Results); and
the model's frequency, the crystal's pulled by Cm / (2 (C0' + C_L)), against the osc
bench's clock fitted over every edge (rows osc and osc_tt).

{comparison}

The small-signal growth rate at tt: the model gives {growth_model} /s; a transistor
transient of the whole IP started at 3 mV of XIN (the growth bench, `signoff sim
signoff/epiq.toml growth --corner tt` run by `make datasheet`) gives {growth} /s.

Period jitter (stretch row jitter) is an estimate, sqrt(2) v_n / (2 pi f A), where v_n
is the noise of the Pierce stage and the squarer's first stage, from ngspice's `.noise`
at the squarer's first output and referred to XIN by one gain, at f, each frequency
weighted by the period's (1 - cos 2 pi f / f0). `.noise` is taken at the DC operating
point, where the squarer's hysteretic first stage rests on one side of its loop; the
noise at the switching point is not simulated. No transient jitter was measured.

## 5. Operating conditions

| corner | process | supply (V) | temperature (C) | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 | 27 | typical |
| ss_cold | ss | 1.62 | 0 | high |
| ss_hot | ss | 1.62 | 70 | high |
| ff_hot | ff | 1.98 | 70 | low |

Supply 1.62 to 1.98 V, temperature 0 to 70 C. The reference current against
temperature and supply, at each corner's process (curves bench, run by
`make datasheet`; the slopes are straight-line fits):

{iref}

![IREF against temperature and supply](plots/iref.png)

## 6. gm codes

IXO is the Pierce bias that the model's block simulation reads at XOUT with Mn off.
|Rneg| is the transistors' at 32.768 kHz (model bench); the start-up time is the
model's from 1 uV, with the default code's bias wake time. Every locked row is
judged at N = 8 only.

{codes}

![|Rneg| against the gm code](plots/rneg_code.png)

## 7. Crystal and load

The figures hold for the bench crystal and board (benches/xtal.spice):

{crystal}

![|Rneg| against frequency](plots/rneg_frequency.png)

## 8. Integration

- Pins to pads: XIN and XOUT go to two pads with the crystal between them and one load
  capacitor from each to VSS. The pads' ESD diodes, 1 pF of pad and board on each pin
  and 0.3 pF between the pins are part of the characterised load. Keep XIN's route
  short and shielded by VSS; another signal coupling into XIN reaches the squarer.
- Supply: VDD and VSS of the always-on domain. EN and GM1, GM0 are logic levels of
  the same supply; GM1 and GM0 are static and may be tied.
- EN timing. After EN rises the reference settles first, then the Pierce bias, then
  the crystal grows from its noise:

{timing}

  CLK stays low after EN rises until the squarer's ready count has seen 5 to 10
  cycles of the crystal's swing, so its first edge starts a whole phase; with the
  crystal still it gives no edge. When EN falls, a high phase under way ends whole:
  ENI = EN or CLK keeps the IP running until CLK falls, at most one half period
  (about 15 us) later, and then every branch powers down and CLK stays at 0 (the
  entoggle bench, which no locked row reads; figures in the review table of the
  design reviews, finding R8).
- CLK load: characterised with one sky130_fd_sc_hd__inv_2 input plus 20 fF; a larger
  load slows CLK's edges and raises the supply current by f C VDD.
- Duty at each corner (osc bench):

![duty](plots/duty.png)

## 9. Start-up and layout

![start-up](plots/start_up.png)

Left: the model's XIN envelope from 1 uV after the bias wake time, at each corner.
Right: the transistors' envelope from 3 mV at tt (growth bench) with the model's
small-signal rate over it.

![epiq_ref layout](plots/epiq_ref.png)

![epiq_pierce layout](plots/epiq_pierce.png)

The reference (top) and the Pierce stage (bottom), from `make layout`.

## 10. Open items

The sign-off's open items, each with its reason, are kept in one list, signoff/pending,
which `make pending` and every CI run print; this page does not copy that list, which
changes as items close.
"""


def main(argv):
    if len(argv) != 3:
        print("usage: python -m epiq.datasheet SIGNOFF_RUN DATASHEET_RUNS", file=sys.stderr)
        return 2
    try:
        print(f"datasheet: {write(argv[1], argv[2])}")
    except (DatasheetError, ResultsError, MeasureError, WaveError, OSError, KeyError) as fault:
        print(f"datasheet: {fault}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
