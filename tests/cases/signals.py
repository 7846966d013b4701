# ------------------------------------------------------------------------------
# signals.py: known waveforms for the measurement tests
# ------------------------------------------------------------------------------
import numpy as np

F_XTAL = 32768.0


def uneven_time(stop, points_per_cycle=100, frequency=F_XTAL, seed=7):
    """A time axis with uneven steps, as a simulator's is."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, int(stop * frequency * points_per_cycle)) / (frequency * points_per_cycle)
    return np.concatenate(([0.0], np.cumsum(steps)))


def sine(t, amplitude, rate=0.0, mean=0.4, frequency=F_XTAL, phase=0.3):
    """A sine whose amplitude grows (rate > 0) or decays (rate < 0) exponentially."""
    return mean + amplitude * np.exp(rate * t) * np.sin(2 * np.pi * frequency * t + phase)


def square(t, vdd, duty, frequency=F_XTAL, edge=2e-9, delay=1e-6):
    """A trapezoidal clock with linear edges, rising at delay and high for duty of each period."""
    period = 1 / frequency
    inside = np.mod(t - delay, period)
    level = np.minimum(np.clip(inside / edge, 0, 1), np.clip((duty * period - inside) / edge, 0, 1))
    return vdd * np.where(t < delay, 0.0, level)


def clock_time(stop, duty, frequency=F_XTAL, edge=2e-9, delay=1e-6):
    """An uneven time axis with points on every corner of the clock's edges, as a simulator puts them."""
    period = 1 / frequency
    starts = delay + period * np.arange(int(stop / period) + 1)
    corners = np.concatenate([starts, starts + edge, starts + duty * period - edge, starts + duty * period])
    t = np.union1d(uneven_time(stop, frequency=frequency), corners)
    return t[t <= stop]


def wrdata_text(columns, single_scale=True, names=None):
    """Text as ngspice's wrdata writes it: a scale column, once or before each vector."""
    scale, vectors = columns[0], columns[1:]
    parts = [] if not single_scale else [scale]
    for vector in vectors:
        if not single_scale:
            parts.append(scale)
        parts += [vector.real, vector.imag] if np.iscomplexobj(vector) else [vector]
    lines = [" ".join(f"{value: .8e}" for value in row) for row in np.column_stack(parts)]
    return "\n".join(([" ".join(names)] if names else []) + lines) + "\n"
