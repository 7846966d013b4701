# ------------------------------------------------------------------------------
# wake.py: Pierce bias settling from the wake bench's waveforms
# ------------------------------------------------------------------------------
import sys

from . import report
from .measure import MeasureError, mean_between, settling_time
from .waves import read_wrdata

EN_EDGE = 100e-6
BAND = 5e-3
FINAL_WINDOW = 1e-3


def figures(folder):
    """Time from the EN edge, and from the start of the supply ramp, until XIN stays within 5 mV of its final level."""
    data = read_wrdata(folder / "wake.txt", ["en", "supply"])
    t = data["scale"]
    values = {}
    for name, start in (("en", EN_EDGE), ("supply", 0.0)):
        xin = data[name]
        final = mean_between(t, xin, t[-1] - FINAL_WINDOW, t[-1])
        if final < 0.1:
            raise MeasureError(f"XIN ends at {final:.3f} V after the {name} start: the Pierce stage is not biased")
        values[f"t_wake_{name}_ms"] = 1e3 * settling_time(t, xin, BAND, start=start, final=final)
        values[f"v_xin_{name}_v"] = final
    return values


def main():
    return report.emit("wake", lambda: figures(report.folder()))


if __name__ == "__main__":
    sys.exit(main())
