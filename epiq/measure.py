# ------------------------------------------------------------------------------
# measure.py: figures from transient and AC waveforms
# ------------------------------------------------------------------------------
import numpy as np

OFFSET_MAX = 10e-3
VDS_MIN = 0.1


class MeasureError(ValueError):
    """A figure that the waveform does not give."""


def _checked(t, v):
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError("time and value arrays differ in shape")
    if t.size < 3:
        raise MeasureError("fewer than three points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("a point is not finite")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time runs backwards")
    return t, v


# ---- crossings ---------------------------------------------------------------

def crossings(t, v, level, edge):
    """Times at which v crosses level, rising or falling, by linear interpolation."""
    t, v = _checked(t, v)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge is rise or fall, not {edge!r}")
    above = v >= level
    index = np.nonzero(above[1:] & ~above[:-1] if edge == "rise" else ~above[1:] & above[:-1])[0]
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])


# ---- clock -------------------------------------------------------------------

def fitted_period(edges, spread=0.2):
    """Period from a least-squares line through every edge time against its cycle number.

    The edges must be one a cycle: a step that is not within spread of the
    fitted period means a missed or extra edge, and is refused.
    """
    edges = np.asarray(edges, float)
    if edges.size < 3:
        raise MeasureError(f"{edges.size} edges, fewer than three for a fitted period")
    count = np.arange(edges.size)
    period, _ = np.polyfit(count, edges, 1)
    if period <= 0:
        raise MeasureError("edge times do not advance")
    steps = np.diff(edges)
    if np.any(np.abs(steps / period - 1) > spread):
        raise MeasureError(f"an edge step of {steps[np.argmax(np.abs(steps - period))]:.4g} s is not one "
                           f"period of {period:.4g} s: a missed or extra edge")
    return float(period)


def clock(t, clk, vdd, start=0.0, least_cycles=4):
    """Frequency, duty cycle and edges of a rail-to-rail clock after start.

    Every whole cycle between rising edges at 50% of vdd must reach below 10%
    and above 90% of vdd, or there is no clock.
    """
    t, clk = _checked(t, clk)
    keep = t >= start
    t, clk = t[keep], clk[keep]
    rises = crossings(t, clk, 0.5 * vdd, "rise")
    falls = crossings(t, clk, 0.5 * vdd, "fall")
    if rises.size < least_cycles + 1:
        raise MeasureError(f"{rises.size} rising edges after {start:g} s, fewer than {least_cycles + 1}")
    for first, last in zip(rises[:-1], rises[1:]):
        window = clk[(t >= first) & (t <= last)]
        if window.min() > 0.1 * vdd or window.max() < 0.9 * vdd:
            raise MeasureError(f"the cycle from {first:.6g} s does not swing from 10% to 90% of vdd")
    periods = np.diff(rises)
    high = []
    for first, last in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < last)]
        if inside.size != 1:
            raise MeasureError(f"the cycle from {first:.6g} s has {inside.size} falling edges")
        high.append(inside[0] - first)
    # rising and falling edges fitted apart, since their delays differ
    inner = falls[(falls > rises[0]) & (falls < rises[-1])]
    period = (fitted_period(rises) * rises.size + fitted_period(inner) * inner.size) / (rises.size + inner.size)
    return {"f_hz": 1.0 / period, "duty": float(np.sum(high) / (rises[-1] - rises[0])), "rises": rises,
            "period_spread": float(np.ptp(periods) / period)}


# ---- envelope ----------------------------------------------------------------

def _peak(t, v, i, sign):
    """Vertex of the parabola through three samples around a sampled extreme."""
    if i == 0 or i == v.size - 1:
        return v[i]
    y0, y1, y2 = sign * v[i - 1], sign * v[i], sign * v[i + 1]
    t0, t1, t2 = t[i - 1], t[i], t[i + 1]
    denominator = (t0 - t1) * (t0 - t2) * (t1 - t2)
    if denominator == 0:
        return v[i]
    a = (t2 * (y1 - y0) + t1 * (y0 - y2) + t0 * (y2 - y1)) / denominator
    b = (t2 * t2 * (y0 - y1) + t1 * t1 * (y2 - y0) + t0 * t0 * (y1 - y2)) / denominator
    c = (t1 * t2 * (t1 - t2) * y0 + t2 * t0 * (t2 - t0) * y1 + t0 * t1 * (t0 - t1) * y2) / denominator
    if a >= 0:
        return v[i]
    return sign * (c - b * b / (4 * a))


def envelope(t, v, start=0.0, least_cycles=4):
    """Amplitude of each whole cycle after start: (peak - trough) / 2.

    Cycles are cut at rising crossings of the waveform's mean over the window,
    so a slow drift of the mean must stay well below the amplitude.
    """
    t, v = _checked(t, v)
    keep = t >= start
    t, v = t[keep], v[keep]
    if t.size < 3:
        raise MeasureError(f"no waveform after {start:g} s")
    mean = np.trapezoid(v, t) / (t[-1] - t[0])
    cuts = crossings(t, v, mean, "rise")
    if cuts.size < least_cycles + 1:
        raise MeasureError(f"{cuts.size} cycles after {start:g} s, fewer than {least_cycles + 1}")
    times, amplitudes = [], []
    for first, last in zip(cuts[:-1], cuts[1:]):
        inside = np.nonzero((t >= first) & (t <= last))[0]
        if inside.size < 8:
            raise MeasureError(f"the cycle from {first:.6g} s has {inside.size} points, too few for its peak")
        top = inside[np.argmax(v[inside])]
        bottom = inside[np.argmin(v[inside])]
        amplitudes.append((_peak(t, v, top, 1) - _peak(t, v, bottom, -1)) / 2)
        times.append((first + last) / 2)
    return np.array(times), np.array(amplitudes)


def growth_rate(times, amplitudes):
    """Slope of ln(amplitude) against time, per second, by least squares."""
    times, amplitudes = np.asarray(times, float), np.asarray(amplitudes, float)
    if times.size < 3 or times.shape != amplitudes.shape:
        raise MeasureError("a growth rate needs three or more amplitudes, one for each time")
    if np.any(amplitudes <= 0):
        raise MeasureError("an amplitude is not positive")
    slope, _ = np.polyfit(times - times[0], np.log(amplitudes), 1)
    return float(slope)


# ---- settling and means ------------------------------------------------------

def settling_time(t, v, tolerance, start=0.0, final=None):
    """Time from start until v stays within tolerance of its final value.

    final defaults to the last sample; a waveform still outside the band at its
    end, or one that never leaves it, is reported as such.
    """
    t, v = _checked(t, v)
    if tolerance <= 0:
        raise MeasureError("the tolerance must be positive")
    final = v[-1] if final is None else final
    outside = np.nonzero((np.abs(v - final) > tolerance) & (t >= start))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == t.size - 1:
        raise MeasureError("the waveform is still outside its band at the end")
    v0, v1 = v[last] - final, v[last + 1] - final
    edge = tolerance if v0 > 0 else -tolerance
    crossing = t[last] + (edge - v0) / (v1 - v0) * (t[last + 1] - t[last])
    return float(crossing - start)


def mean_between(t, y, first, last):
    """Time average of y from first to last, trapezoidal on the simulator's own points."""
    t, y = _checked(t, y)
    if not t[0] <= first < last <= t[-1]:
        raise MeasureError(f"the window {first:.6g} to {last:.6g} s is not inside the waveform")
    inside = (t > first) & (t < last)
    times = np.concatenate(([first], t[inside], [last]))
    values = np.concatenate(([np.interp(first, t, y)], y[inside], [np.interp(last, t, y)]))
    return float(np.trapezoid(values, times) / (last - first))


# ---- Pierce operating point --------------------------------------------------

def operating_point_faults(v_xin, v_xout):
    """Reasons to refuse a Pierce bias point: Rf must hold XIN at XOUT, and Mn must stay saturated."""
    faults = []
    if abs(v_xin - v_xout) > OFFSET_MAX:
        faults.append(f"V(XIN) - V(XOUT) = {1e3 * (v_xin - v_xout):.1f} mV, beyond +-{1e3 * OFFSET_MAX:.0f} mV: Rf does not hold the bias")
    if v_xout < VDS_MIN:
        faults.append(f"V_DS(Mn) = {v_xout:.3f} V, below {VDS_MIN} V: Mn is in triode")
    return faults


# ---- negative resistance -----------------------------------------------------

def rneg_ohm(frequencies, impedance, at):
    """|Rneg| = -Re Z_c at the frequency at, where Z_c is seen by the motional branch.

    A circuit whose Z_c has a positive real part damps the crystal and gives no
    negative resistance: that is an error, not a small figure.
    """
    frequencies = np.asarray(frequencies, float)
    impedance = np.asarray(impedance, complex)
    if frequencies.size == 0 or frequencies.shape != impedance.shape:
        raise MeasureError("no AC points, or frequencies and impedances differ in shape")
    closest = int(np.argmin(np.abs(frequencies - at)))
    if abs(frequencies[closest] - at) > 1e-6 * at:
        raise MeasureError(f"the AC data has no point at {at:g} Hz")
    resistance = -impedance[closest].real
    if resistance <= 0:
        raise MeasureError(f"Re Z_c = {-resistance:.4g} ohm at {at:g} Hz: the stage gives no negative resistance")
    return float(resistance)
