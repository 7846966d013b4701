# ------------------------------------------------------------------------------
# model.py: Pierce oscillator model from block simulations
# ------------------------------------------------------------------------------
# Vittoz's three-capacitor Pierce (E. Vittoz, M. Degrauwe, S. Bitz, "High-
# performance crystal oscillator circuits: theory and application", IEEE JSSC
# 23(3), 1988, sections II and III):
#
#   C1 = XIN to VSS, C2 = XOUT to VSS, C3 = XIN to XOUT (C0' with the pins)
#   Y = | Ga + Gf + jw(C1 + C3)    -Gf - jwC3              |
#       | gm - Gf - jwC3           go + Gf + jw(C2 + C3)   |
#   Z_c = [1 -1] Y^-1 [1 -1]^T, the impedance between the motional terminals
#   |Rneg| = -Re Z_c = gm C1 C2 / ((gm C3)^2 + w^2 (C1 C2 + C1 C3 + C2 C3)^2)
#            when Ga, Gf and go are zero
#
# Large signal: Mn is starved, so its mean current is held at I0 while its gate
# swings A cos(wt). In weak inversion, i = Is exp(V_GS / n U_T) (1 - exp(-V_DS / U_T)):
#   saturated, the gate's mean falls by n U_T ln I0(x) and the fundamental is
#   Gm(A) = gm 2 I1(x) / (x I0(x)), x = A / (n U_T) (Bessel functions I0, I1)
#   at XOUT's trough Mn leaves saturation (V_DS of a few U_T), which the
#   transistors reach in steady oscillation; the triode factor is kept and the
#   Fourier integrals are taken over one cycle.
# Steady amplitude: |Rneg(A)| = Rm.  Start-up: the bias wakes, then
#   dA/dt = A (|Rneg(A)| - Rm) / (2 Lm), from 1 uV at XIN to 90 % of the steady A.
# Pulling: df/f = Cm / (2 (C0' + C_L)), C_L = C1 C2 / (C1 + C2), C0' = C3.
# Period jitter: sqrt(2) v_n / (2 pi f A), v_n the noise at XIN (Pierce stage
#   and the squarer's first stage referred there) that a period does not repeat.
#
# Parameters come from simulations of the blocks at the corner, through the
# sign-off's header and netlist (the drawn core extracted), taken at the
# block's ports: DC sweeps give gm, go, Gf, I0; AC gives the capacitances;
# a transient gives the bias's wake time; .noise gives v_n.
import json
import math
import sys
from dataclasses import asdict, dataclass, fields
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq
from scipy.special import i0e, i1e

from . import crystal, deck, ngspice, report
from .measure import MeasureError, operating_point_faults, settling_time
from .waves import read_wrdata

BOLTZMANN_Q = 8.617333262e-5    # k/q, V/K
START = 1e-6                    # XIN amplitude the start-up counts from, V
SHARE = 0.9                     # start-up ends at 90 % of the steady amplitude
PHASES = 512                    # points over one cycle for the Fourier integrals
CODES = {8: (1, 0), 4: (0, 0), 6: (0, 1), 10: (1, 1)}   # N: (GM1, GM0), default first
DEFAULT = 8


class ModelError(MeasureError):
    """A parameter file that is missing or garbled, or a model with no solution."""


# ---- parameters ----------------------------------------------------------------

@dataclass(frozen=True)
class Parameters:
    corner: str
    temp_c: float
    f: float            # crystal series resonance, Hz
    rm: float           # motional resistance, ohm
    cm: float           # motional capacitance, F
    gm: float           # Mn's transconductance at I0, S
    go: float           # XOUT to VSS: Mn's and the bias source's output conductance, S
    gf: float           # Rf, S
    ga: float           # XIN to VSS, S
    i0: float           # Mn's bias current, A
    vgs0: float         # Mn's gate (and drain) bias, V
    c1: float           # XIN to VSS, F
    c2: float           # XOUT to VSS, F
    c3: float           # XIN to XOUT, F
    t_wake: float       # bias wake time after EN, s
    noise: tuple        # ((frequency Hz, noise at XIN V^2/Hz), ...)

    @property
    def lm(self):
        return 1 / ((2 * math.pi * self.f) ** 2 * self.cm)

    @property
    def n_ut(self):
        """n U_T = I0 / gm: the weak-inversion slope of Mn."""
        return self.i0 / self.gm

    @property
    def ut(self):
        return BOLTZMANN_Q * (self.temp_c + 273.15)


def save(parameters, path):
    Path(path).write_text(json.dumps(asdict(parameters), indent=1) + "\n")


def load(path):
    """Parameters from a file that save() wrote; anything missing, extra or not a finite number fails."""
    path = Path(path)
    try:
        raw = json.loads(path.read_text())
    except OSError as fault:
        raise ModelError(f"{path}: {fault.strerror}") from None
    except json.JSONDecodeError as fault:
        raise ModelError(f"{path}: not a parameter file ({fault.msg}, line {fault.lineno})") from None
    if not isinstance(raw, dict):
        raise ModelError(f"{path}: not a parameter file")
    names = {field.name for field in fields(Parameters)}
    if set(raw) != names:
        missing, extra = sorted(names - set(raw)), sorted(set(raw) - names)
        raise ModelError(f"{path}: missing {missing or 'nothing'}, unknown {extra or 'nothing'}")
    values = {}
    for name in names - {"corner", "noise"}:
        value = raw[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{path}: {name} = {value!r} is not a finite number")
        values[name] = float(value)
    for name in ("f", "rm", "cm", "gm", "i0", "vgs0", "c1", "c2", "c3"):
        if values[name] <= 0:
            raise ModelError(f"{path}: {name} = {values[name]:g} must be positive")
    try:
        noise = tuple((float(f), float(s)) for f, s in raw["noise"])
    except (TypeError, ValueError):
        raise ModelError(f"{path}: noise is not a list of (frequency, density) pairs") from None
    if len(noise) < 2 or not all(math.isfinite(f) and math.isfinite(s) and f > 0 and s >= 0 for f, s in noise):
        raise ModelError(f"{path}: noise needs two or more points of positive frequency and density")
    return Parameters(corner=str(raw["corner"]), noise=noise, **values)


# ---- small signal: Vittoz's three-capacitor Pierce -------------------------------

def admittance(p, f, gm):
    """Y of the Pierce stage with its loads, XIN and XOUT, at frequency f."""
    jw = 2j * math.pi * f
    return np.array([[p.ga + p.gf + jw * (p.c1 + p.c3), -p.gf - jw * p.c3],
                     [gm - p.gf - jw * p.c3, p.go + p.gf + jw * (p.c2 + p.c3)]])


def pin_voltages(p, f, gm):
    """XIN and XOUT for 1 A of motional current into XIN and out of XOUT."""
    return np.linalg.solve(admittance(p, f, gm), np.array([1.0, -1.0]))


def z_c(p, f, gm):
    v_xin, v_xout = pin_voltages(p, f, gm)
    return v_xin - v_xout


def rneg(p, gm, f=None):
    """|Rneg| = -Re Z_c (ohm) at f, the crystal's frequency by default."""
    return -z_c(p, p.f if f is None else f, gm).real


def vittoz_rneg(gm, c1, c2, c3, f):
    """Closed form of |Rneg| for a lossless stage (Ga = Gf = go = 0)."""
    w = 2 * math.pi * f
    return gm * c1 * c2 / ((gm * c3) ** 2 + w * w * (c1 * c2 + c1 * c3 + c2 * c3) ** 2)


# ---- large signal: the starved stage's describing function ----------------------

def bessel_ratio(x):
    """2 I1(x) / (x I0(x)): Gm(A) / gm of a saturated exponential stage held at its mean current."""
    x = np.asarray(x, float)
    small = np.abs(x) < 1e-6
    safe = np.where(small, 1.0, x)
    return np.where(small, 1.0 - x * x / 8, 2 * i1e(safe) / (safe * i0e(safe)))


def large_signal_gm(p, a, ratio, triode=True):
    """Fundamental drain current per volt of XIN swing a, with XOUT swinging ratio * a in anti-phase.

    The gate's mean v settles so that the mean current is I0; Mn's current is
    i = I0 exp((v - V_GS0) / n U_T) exp(x cos th) T(th) / T0, with the triode
    factor T = 1 - exp(-V_DS / U_T) and V_DS = v - ratio a cos th.
    """
    if a <= 0:
        return p.gm
    x = a / p.n_ut
    theta = 2 * math.pi * np.arange(PHASES) / PHASES
    shape = np.exp(x * (np.cos(theta) - 1))          # exp(x cos th), scaled by exp(-x)
    at_rest = 1 - math.exp(-p.vgs0 / p.ut) if triode else 1.0

    def factor(v):
        return 1 - np.exp(-(v - ratio * a * np.cos(theta)) / p.ut) if triode else np.ones_like(theta)

    def excess(v):
        mean = np.mean(shape * factor(v))
        if mean <= 0:
            return -1e3
        return (v - p.vgs0) / p.n_ut + x + math.log(mean) - math.log(at_rest)

    low, high = p.vgs0 - a - 40 * p.n_ut, p.vgs0 + ratio * a + 1.0
    if excess(low) >= 0 or excess(high) <= 0:
        raise ModelError(f"no gate bias holds the mean current at A = {a:.4g} V")
    v = brentq(excess, low, high, xtol=1e-9)
    current = shape * factor(v) / np.mean(shape * factor(v))     # i / I0 over the cycle
    return 2 * p.i0 * float(np.mean(current * np.cos(theta))) / a


def output_ratio(p, gm, f=None):
    """|V(XOUT) / V(XIN)| of the linear stage."""
    v_xin, v_xout = pin_voltages(p, p.f if f is None else f, gm)
    return abs(v_xout / v_xin)


def effective_gm(p, a, triode=True):
    """Gm(A), with XOUT's swing the one that Gm(A) itself makes.

    The ratio k = |V(XOUT) / V(XIN)| rises with Gm, and Gm(A, k) falls as k
    takes XOUT's trough into triode; the first k, counted up from the ratio
    of a stage with no gain, at which k = ratio(Gm(A, k)) is the stage's own.
    Where Gm reaches zero first, the trough has gone below VSS, Mn conducts
    backwards, and the stage gives no gain at this amplitude.
    """
    if a <= 0:
        return p.gm
    ks = np.linspace(output_ratio(p, 0.0), output_ratio(p, p.gm), 41)

    def excess(k):
        return k - output_ratio(p, large_signal_gm(p, a, k, triode))

    for low, high in zip(ks[:-1], ks[1:]):
        gm = large_signal_gm(p, a, low, triode)
        if gm <= 0 or low - output_ratio(p, gm) >= 0:
            return gm
        if excess(high) >= 0:
            return large_signal_gm(p, a, brentq(excess, low, high, xtol=1e-6), triode)
    raise ModelError(f"no swing at XOUT is consistent with an XIN amplitude of {a:.4g} V")


def rneg_at(p, a, triode=True):
    """|Rneg| (ohm) for an XIN amplitude a."""
    return rneg(p, effective_gm(p, a, triode))


def steady_amplitude(p, triode=True):
    """XIN amplitude where |Rneg(A)| = Rm."""
    if rneg(p, p.gm) <= p.rm:
        raise ModelError(f"|Rneg| = {rneg(p, p.gm) / 1e3:.1f} kohm at small signal, not above Rm: no start-up")
    grid = np.geomspace(1e-3, 2.0, 60)
    for i, a in enumerate(grid):
        if rneg_at(p, a, triode) < p.rm:
            low = grid[i - 1] if i else 1e-6
            return brentq(lambda amplitude: rneg_at(p, amplitude, triode) - p.rm, low, a, xtol=1e-7)
    raise ModelError("|Rneg(A)| stays above Rm up to 2 V: no steady amplitude")


# ---- start-up, pulling, jitter ----------------------------------------------------

def growth_rate(p, resistance):
    """Envelope rate (1/s) for a negative resistance: (|Rneg| - Rm) / (2 Lm)."""
    return (resistance - p.rm) / (2 * p.lm)


def envelope(p, a_steady, start=START, share=SHARE, resistance=None):
    """Time (s) for the XIN amplitude to go from start to share * a_steady, and the curve (t, A).

    resistance(A) is |Rneg| at XIN amplitude A, the model's own by default.
    """
    resistance = resistance or (lambda a: rneg_at(p, a))
    # |Rneg(A)| on a grid in ln A, constant at its value at 0.1 mV below it
    top = min(1.0, 1.2 * a_steady)
    grid = np.geomspace(1e-4, top, 48)
    curve = PchipInterpolator(np.log(grid), [resistance(a) for a in grid])
    small = resistance(grid[0])

    def rate(_, u):
        a = math.exp(u[0])
        return [growth_rate(p, small if a <= grid[0] else float(curve(math.log(a))))]

    def reached(_, u):
        return u[0] - math.log(share * a_steady)
    reached.terminal, reached.direction = True, 1

    if growth_rate(p, small) <= 0:
        raise ModelError("the envelope does not grow at small signal")
    horizon = 50 * math.log(share * a_steady / start) / growth_rate(p, small)
    done = solve_ivp(rate, (0, horizon), [math.log(start)], events=reached, max_step=horizon / 400,
                     rtol=1e-8, atol=1e-10)
    if not done.t_events[0].size:
        raise ModelError(f"the envelope does not reach {share:.0%} of the steady amplitude")
    return float(done.t_events[0][0]), done.t, np.exp(done.y[0])


def pulling(p):
    """df/f = Cm / (2 (C0' + C_L))."""
    c_load = p.c1 * p.c2 / (p.c1 + p.c2)
    return p.cm / (2 * (p.c3 + c_load))


def noise_vn(p):
    """V_n (V rms): the noise at XIN that a period does not repeat.

    v_n^2 = integral of S(f) (1 - cos(2 pi f / f0)) df, so that the period's
    rms jitter is sqrt(2) v_n / slope; for noise white over the band it is the
    plain rms.
    """
    f, s = np.array(p.noise).T
    return math.sqrt(float(np.trapezoid(s * (1 - np.cos(2 * math.pi * f / p.f)), f)))


def jitter(p, a):
    """rms period jitter (s): sqrt(2) v_n / (2 pi f A)."""
    return math.sqrt(2) * noise_vn(p) / (2 * math.pi * p.f * a)


def figures(p):
    """The model's figures from its parameters."""
    small = rneg(p, p.gm)
    a = steady_amplitude(p)
    t_env, _, _ = envelope(p, a)
    return {"t_start_s": p.t_wake + t_env, "t_envelope_s": t_env, "t_wake_ms": 1e3 * p.t_wake,
            "a_steady_mv": 1e3 * a, "rneg_model_kohm": small / 1e3, "growth_per_s": growth_rate(p, small),
            "pulling_ppm": 1e6 * pulling(p), "f_model_khz": p.f * (1 + pulling(p)) / 1e3,
            "v_n_uv": 1e6 * noise_vn(p), "jitter_ns": 1e9 * jitter(p, a),
            "gm_us": 1e6 * p.gm, "n_ut_mv": 1e3 * p.n_ut, "i0_na": 1e9 * p.i0, "go_ns": 1e9 * p.go,
            "gf_ns": 1e9 * p.gf, "c1_pf": 1e12 * p.c1, "c2_pf": 1e12 * p.c2, "c3_pf": 1e12 * p.c3}


# ---- block simulations ------------------------------------------------------------

WAKE_EDGE = 100e-6              # EN rises 90 us after the supply ramp
WAKE_STOP = 2.1e-3
WAKE_BAND = 5e-3                # XIN within 5 mV of its bias, as the wake bench
NOISE_BAND = (100.0, 10e6)      # Hz; the period weighting removes the low end
SWEEP = 5e-3                    # DC slopes over +-5 mV of the bias point


def on_board(env, gm1, gm0):
    """The IP on the crystal board with its motional branch removed, and the start of .control."""
    return f"""{deck.includes(env['SIGNOFF_HEADER'], env['SIGNOFF_NETLIST'])}
{deck.pins(float(env["SIGNOFF_VDD"]), gm1=gm1, gm0=gm0)}
XDUT     vdd 0 en gm1 gm0 xin xout clk rdy epiq
XBOARD   xin xout vpad 0 xtal_board
* 1 A into XIN out of XOUT, in place of the motional branch
IAC      xout xin dc 0 ac 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames"""


def free_deck(env, gm1, gm0):
    """The IP on the crystal board, motional branch removed: its bias point and Z_c."""
    return f"""* model: operating point and Z_c at {env['SIGNOFF_CORNER']}, GM1={gm1} GM0={gm0}
{on_board(env, gm1, gm0)}
op
wrdata free_op.txt v(xin) v(xout)
ac lin 1 {crystal.read().f:.10g} {crystal.read().f:.10g}
wrdata free_ac.txt v(xin) v(xout)
ac dec 40 1k 1meg
wrdata free_sweep.txt v(xin) v(xout)
.endc
.end
"""


def held_deck(env, gm1, gm0, v_xin, v_xout):
    """Copies of the IP and of the board, their pins held at the bias point.

    P: XIN driven (AC 1 V) and swept; Q: XOUT driven and swept. The sources'
    currents are the port currents, so they give Y at DC and at the crystal's
    frequency.
    """
    vdd = float(env["SIGNOFF_VDD"])
    f = crystal.read().f
    return f"""* model: port admittances at {env['SIGNOFF_CORNER']}, GM1={gm1} GM0={gm0}
{deck.includes(env['SIGNOFF_HEADER'], env['SIGNOFF_NETLIST'])}
{deck.pins(vdd, gm1=gm1, gm0=gm0)}
* IP, XIN driven; its clock drives the load on clk
XIPP     vdd 0 en gm1 gm0 xpi xpo clk rdy epiq
VPI      xpi 0 dc {v_xin:.9g} ac 1
VPO      xpo 0 dc {v_xout:.9g}
* IP, XOUT driven
XIPQ     vdd 0 en gm1 gm0 xqi xqo clkq rdyq epiq
VQI      xqi 0 dc {v_xin:.9g}
VQO      xqo 0 dc {v_xout:.9g} ac 1
XLDQ     clkq 0 0 vhost vhost clkbq sky130_fd_sc_hd__inv_2
CCKQ     clkq 0 20f
* board, XIN driven
XBDB     xbi xbo vpad 0 xtal_board
VBI      xbi 0 dc {v_xin:.9g} ac 1
VBO      xbo 0 dc {v_xout:.9g}
* board, XOUT driven
XBDC     xci xco vpad 0 xtal_board
VCI      xci 0 dc {v_xin:.9g}
VCO      xco 0 dc {v_xout:.9g} ac 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac lin 1 {f:.10g} {f:.10g}
wrdata held_ac.txt i(vpi) i(vpo) i(vqi) i(vqo) i(vbi) i(vbo) i(vci) i(vco)
dc vpi 0 0 1
wrdata held_dc_off.txt i(vpi) i(vpo)
dc vpi {v_xin - SWEEP:.6f} {v_xin + SWEEP:.6f} 1m
wrdata held_dc_xin.txt i(vpi) i(vpo)
dc vqo {v_xout - SWEEP:.6f} {v_xout + SWEEP:.6f} 1m
wrdata held_dc_xout.txt i(vqi) i(vqo)
.endc
.end
"""


def wake_deck(env):
    """Supply ramp with EN low and every node at 0 V, then the EN edge: XIN to its bias."""
    vdd = float(env["SIGNOFF_VDD"])
    return f"""* model: bias wake after EN at {env['SIGNOFF_CORNER']}
{deck.includes(env['SIGNOFF_HEADER'], env['SIGNOFF_NETLIST'])}
VDD      vdd    0  pwl(0 0 10u {vdd:g})
VPAD     vpad   0  pwl(0 0 10u {vdd:g})
VHOST    vhost  0  pwl(0 0 10u {vdd:g})
VEN      en_s   0  pwl(0 0 {WAKE_EDGE:g} 0 {WAKE_EDGE + 1e-9:g} {vdd:g})
REN      en_s   en 1k
RGM1     vdd    gm1 1k
RGM0     0      gm0 1k
XLOAD    clk 0 0 vhost vhost clk_y sky130_fd_sc_hd__inv_2
CCLK     clk    0  20f
XDUT     vdd 0 en gm1 gm0 xin xout clk rdy epiq
XBOARD   xin xout vpad 0 xtal_board
XXTAL    xin xout xtal_motional vpreset=0
.save v(xin)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1u {WAKE_STOP:g} 0 2u uic
wrdata wake.txt v(xin)
.endc
.end
"""


def noise_deck(env):
    """Noise at the squarer's first-stage output, and its gain from XIN at the crystal's frequency.

    The motional branch is removed: away from the crystal's frequency it is open.
    """
    return f"""* model: noise at {env['SIGNOFF_CORNER']}
{on_board(env, *CODES[DEFAULT])}
noise v(xdut.xsq.out1) iac dec 20 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}
setplot noise1
wrdata noise_out.txt onoise_spectrum
ac lin 1 {crystal.read().f:.10g} {crystal.read().f:.10g}
wrdata noise_gain.txt v(xin) v(xdut.xsq.out1)
.endc
.end
"""


def slope(v, i):
    """d i / d v, a straight-line fit over the sweep."""
    if v.size < 5:
        raise MeasureError(f"{v.size} sweep points, too few for a slope")
    return float(np.polyfit(v, i, 1)[0])


def port_parameters(folder, v_xin):
    """gm, go, Gf, Ga, I0 from the DC sweeps; C1, C2, C3 from AC. Currents are those that the IP sinks."""
    dc_in = read_wrdata(folder / "held_dc_xin.txt", ["xin", "xout"])
    dc_out = read_wrdata(folder / "held_dc_xout.txt", ["xin", "xout"])
    y11, y21 = slope(dc_in["scale"], -dc_in["xin"]), slope(dc_in["scale"], -dc_in["xout"])
    y12, y22 = slope(dc_out["scale"], -dc_out["xin"]), slope(dc_out["scale"], -dc_out["xout"])
    # With XIN at 0 V Mn is off: the bias source's current is what XOUT
    # sources less what Rf carries out of the IP at XIN.
    off = read_wrdata(folder / "held_dc_off.txt", ["xin", "xout"])
    if off["scale"].size != 1 or off["scale"][0] != 0:
        raise MeasureError("the Mn-off point is not one point at XIN = 0 V")
    i0 = float(off["xout"][0] + off["xin"][0])
    if i0 <= 0:
        raise MeasureError(f"no bias current at XOUT ({1e9 * i0:.3g} nA with Mn off)")
    names = ["pi", "po", "qi", "qo", "bi", "bo", "ci", "co"]
    ac = read_wrdata(folder / "held_ac.txt", names, complex_values=True)
    w = 2 * math.pi * float(ac["scale"][0])
    current = {name: -complex(ac[name][0]) for name in names}
    caps = []
    for a11, _, a12, a22 in (("pi", "po", "qi", "qo"), ("bi", "bo", "ci", "co")):
        caps.append(((current[a11] + current[a12]).imag / w, (current[a22] + current[a12]).imag / w,
                     -current[a12].imag / w))
    c1, c2, c3 = (ip + board for ip, board in zip(*caps))
    return {"gm": y21 - y12, "go": y22 + y12, "gf": -y12, "ga": y11 + y12, "i0": i0, "vgs0": v_xin,
            "c1": c1, "c2": c2, "c3": c3}


def wake_time(folder, v_xin):
    """Time from the EN edge until XIN stays within 5 mV of its operating point v_xin."""
    data = read_wrdata(folder / "wake.txt", ["xin"])
    try:
        return settling_time(data["scale"], data["xin"], WAKE_BAND, start=WAKE_EDGE, final=v_xin)
    except MeasureError as fault:
        raise MeasureError(f"the Pierce bias does not wake to within 5 mV of {v_xin:.4f} V: {fault}") from None


def noise_at_xin(folder):
    """(f, S): the first stage's output noise referred to XIN by its gain at the crystal's frequency.

    A clock edge moves by the noise at the first stage's output over that
    node's slope, which is the gain at the oscillation times XIN's slope; so
    the whole output noise, over its own bandwidth, is referred by one gain.
    """
    out = read_wrdata(folder / "noise_out.txt", ["onoise"])
    gain = read_wrdata(folder / "noise_gain.txt", ["xin", "out1"], complex_values=True)
    h = abs(complex(gain["out1"][0] / gain["xin"][0]))
    if not h > 1:
        raise MeasureError(f"the squarer's first stage has a gain of {h:.3g} from XIN: it is not at its threshold")
    return tuple(zip(out["scale"].tolist(), (out["onoise"] ** 2 / h ** 2).tolist()))


def transistor_rneg(folder):
    op = read_wrdata(folder / "free_op.txt", ["xin", "xout"])
    v_xin, v_xout = float(op["xin"][-1]), float(op["xout"][-1])
    faults = operating_point_faults(v_xin, v_xout)
    if faults:
        raise MeasureError("refused operating point: " + "; ".join(faults))
    ac = read_wrdata(folder / "free_ac.txt", ["xin", "xout"], complex_values=True)
    return v_xin, v_xout, -float((ac["xin"][0] - ac["xout"][0]).real)


def simulate(env, folder, code):
    """Transistor |Rneg| and the model's block parameters for one gm code, in folder."""
    folder.mkdir(parents=True, exist_ok=True)
    gm1, gm0 = CODES[code]
    ngspice.run(free_deck(env, gm1, gm0), folder, "free")
    v_xin, v_xout, rneg_transistor = transistor_rneg(folder)
    ngspice.run(held_deck(env, gm1, gm0, v_xin, v_xout), folder, "held")
    xtal = crystal.read()
    found = port_parameters(folder, v_xin)
    return rneg_transistor, found | {"temp_c": float(env["SIGNOFF_TEMP"]), "f": xtal.f, "rm": xtal.rm, "cm": xtal.cm}


def measure():
    env = ngspice.environment()
    folder = Path(env["SIGNOFF_DIR"])
    print("model: every figure is the model's, from parameters taken at this corner's block ports, except "
          "those named transistor, which are AC runs of the transistors in the same command")
    ngspice.run(noise_deck(env), folder, "noise")
    ngspice.run(wake_deck(env), folder, "wake")
    values, shared = {}, None
    for code in CODES:
        rneg_transistor, found = simulate(env, folder / f"code{code}", code)
        if shared is None:
            # the default code comes first; its wake time and noise stand for every code
            shared = {"t_wake": wake_time(folder, found["vgs0"]), "noise": noise_at_xin(folder)}
        save(Parameters(corner=env["SIGNOFF_CORNER"], **found, **shared), folder / f"code{code}" / "params.json")
        p = load(folder / f"code{code}" / "params.json")
        if code == DEFAULT:
            values |= figures(p)
            values["rneg_transistor_kohm"] = rneg_transistor / 1e3
            values["rneg_err_pct"] = 100 * abs(values["rneg_model_kohm"] * 1e3 - rneg_transistor) / rneg_transistor
        values[f"rneg_code{code}_model_kohm"] = rneg(p, p.gm) / 1e3
        values[f"rneg_code{code}_transistor_kohm"] = rneg_transistor / 1e3
        values[f"i0_code{code}_na"] = 1e9 * p.i0
    return values


def main(argv):
    if len(argv) == 2:
        return report.emit("model", lambda: figures(load(argv[1])))
    if len(argv) != 1:
        print("usage: python -m epiq.model [PARAMETER FILE]", file=sys.stderr)
        return 2
    return report.emit("model", measure)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
