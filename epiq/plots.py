# ------------------------------------------------------------------------------
# plots.py: the datasheet's curves
# ------------------------------------------------------------------------------
# Each function takes figures that the datasheet has read from its runs and
# writes one small PNG.
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import model  # noqa: E402

SIZE = (6.4, 3.6)
DPI = 100
BAND = (16e3, 100e3)    # Hz shown for |Rneg|: half to three times the crystal's
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:cyan", "ss_hot": "tab:red", "ff_hot": "tab:orange"}


def _save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def rneg_frequency(sweeps, parameters, rm, limit, path):
    """|Rneg| against frequency: transistor AC runs at each corner, the model at each corner dashed.

    sweeps: {corner: (f, |Rneg| ohm)}; parameters: {corner: model.Parameters}.
    """
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, (f, r) in sweeps.items():
        inside = (f >= BAND[0]) & (f <= BAND[1])
        f, r = f[inside], r[inside]
        axes.plot(f / 1e3, r / 1e3, color=COLOURS.get(corner), label=f"{corner} transistors")
        p = parameters[corner]
        axes.plot(f / 1e3, [model.rneg(p, p.gm, x) / 1e3 for x in f], color=COLOURS.get(corner), linestyle="--",
                  linewidth=1, label=f"{corner} model")
    axes.axhline(limit / 1e3, color="k", linestyle=":", linewidth=1, label=f"limit {limit / 1e3:.0f} kohm")
    axes.axhline(rm / 1e3, color="grey", linestyle="-.", linewidth=1, label=f"Rm {rm / 1e3:.0f} kohm")
    axes.axvline(32.768, color="grey", linewidth=0.5)
    axes.set_xscale("log")
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("|Rneg| (kohm)")
    axes.set_title("|Rneg| seen by the motional branch, default gm code")
    axes.legend(fontsize=6, ncol=2)
    axes.grid(True, which="both", linewidth=0.3)
    _save(figure, path)


def rneg_code(codes, limit, rm, path):
    """|Rneg| at 32.768 kHz against the gm code N: {corner: [(N, transistor ohm, model ohm)]}."""
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, points in codes.items():
        n, transistor, modelled = (np.array(column) for column in zip(*sorted(points)))
        axes.plot(n, transistor / 1e3, "o-", color=COLOURS.get(corner), label=f"{corner} transistors")
        axes.plot(n, modelled / 1e3, "x--", color=COLOURS.get(corner), linewidth=1, label=f"{corner} model")
    axes.axhline(limit / 1e3, color="k", linestyle=":", linewidth=1, label=f"limit {limit / 1e3:.0f} kohm")
    axes.axhline(rm / 1e3, color="grey", linestyle="-.", linewidth=1, label=f"Rm {rm / 1e3:.0f} kohm")
    axes.set_xticks([4, 6, 8, 10])
    axes.set_xlabel("gm code N (IXO = N IREF)")
    axes.set_ylabel("|Rneg| at 32.768 kHz (kohm)")
    axes.set_title("|Rneg| against the gm code")
    axes.legend(fontsize=6, ncol=2)
    axes.grid(True, linewidth=0.3)
    _save(figure, path)


def iref(temperature, supply, path):
    """IREF against temperature and supply: {corner: (x, nA)} for each."""
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    for corner, (x, y) in temperature.items():
        left.plot(x, y, "o-", markersize=3, color=COLOURS.get(corner), label=corner)
    for corner, (x, y) in supply.items():
        right.plot(x, y, "o-", markersize=3, color=COLOURS.get(corner), label=corner)
    left.set_xlabel("temperature (C), corner's supply")
    right.set_xlabel("supply (V), corner's temperature")
    left.set_ylabel("IREF (nA)")
    for axes in (left, right):
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=7)
    figure.suptitle("reference current, corner's process", fontsize=10)
    _save(figure, path)


def start_up(envelopes, transistor, model_rate, path):
    """Model envelopes from 1 uV at each corner, and at tt the transistor transient over the model's.

    envelopes: {corner: (t s, A V, t_wake s)}; transistor: (t s, A V) from a
    few mV; model_rate: the model's small-signal rate at tt (1/s).
    """
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    for corner, (t, a, t_wake) in envelopes.items():
        left.semilogy(t + t_wake, 1e3 * a, color=COLOURS.get(corner), label=corner)
    left.axhline(1e-3, color="grey", linewidth=0.5)
    left.set_xlabel("time after EN (s)")
    left.set_ylabel("XIN amplitude (mV)")
    left.set_title("model, from 1 uV", fontsize=9)
    left.legend(fontsize=7)
    left.grid(True, which="both", linewidth=0.3)
    t, a = transistor
    right.plot(1e3 * t, 1e3 * a, ".", markersize=2, color="k", label="transistors, tt")
    right.plot(1e3 * t, 1e3 * a[0] * np.exp(model_rate * (t - t[0])), color=COLOURS["tt"],
               label=f"model, tt ({model_rate:.2f} /s)")
    right.set_xlabel("time (ms)")
    right.set_ylabel("XIN amplitude (mV)")
    right.set_title("small signal, from 3 mV", fontsize=9)
    right.legend(fontsize=7)
    right.grid(True, linewidth=0.3)
    _save(figure, path)


def duty(values, low, high, path):
    """Clock duty at each corner: {corner: %}."""
    figure, axes = plt.subplots(figsize=(SIZE[0], 2.8))
    corners = list(values)
    axes.bar(corners, [values[c] for c in corners], color=[COLOURS.get(c, "grey") for c in corners])
    for limit in (low, high):
        axes.axhline(limit, color="k", linestyle=":", linewidth=1)
    axes.axhline(50, color="grey", linewidth=0.5)
    for i, c in enumerate(corners):
        axes.text(i, values[c] + 0.5, f"{values[c]:.1f} %", ha="center", fontsize=8)
    axes.set_ylim(low - 5, high + 5)
    axes.set_ylabel("CLK duty (%)")
    axes.set_title(f"duty at each corner; limits {low:g} and {high:g} %")
    _save(figure, path)


def ampdet(corners, samples, lowest, highest, path):
    """Detector thresholds A_lo and A_hi at each corner, with the mismatch samples at tt.

    corners: {corner: (a_lo mV, a_hi mV)}; samples: [(a_lo mV, a_hi mV)] at tt;
    lowest, highest: the bounds on A_lo and A_hi in mV.
    """
    figure, axes = plt.subplots(figsize=SIZE)
    names = list(corners)
    for i, corner in enumerate(names):
        lo, hi = corners[corner]
        axes.plot([i, i], [lo, hi], color=COLOURS.get(corner), linewidth=2)
        axes.plot([i], [lo], "v", color=COLOURS.get(corner))
        axes.plot([i], [hi], "^", color=COLOURS.get(corner))
        axes.annotate(f"{hi / lo:.3f}", (i, hi), textcoords="offset points", xytext=(8, -4), fontsize=8)
    if samples:
        spread = np.linspace(-0.25, 0.25, len(samples))
        at = names.index("tt")
        for offset, (lo, hi) in zip(spread, samples):
            axes.plot([at + 0.5 + offset] * 2, [lo, hi], color="grey", linewidth=0.8)
    axes.axhline(lowest, color="k", linestyle=":", linewidth=1, label=f"A_lo >= {lowest:.0f} mV")
    axes.axhline(highest, color="k", linestyle="--", linewidth=1, label=f"A_hi <= {highest:.0f} mV")
    axes.set_xticks(list(range(len(names))) + ([names.index("tt") + 0.5] if samples else []))
    axes.set_xticklabels(names + (["tt, mismatch"] if samples else []))
    axes.set_ylabel("peak amplitude at XIN (mV)")
    axes.set_title("epiq_ampdet: A_lo (down) and A_hi (up), ratio beside")
    axes.legend(fontsize=8, loc="upper left")
    _save(figure, path)
