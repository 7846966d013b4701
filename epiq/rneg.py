# ------------------------------------------------------------------------------
# rneg.py: |Rneg| from the rneg bench's AC data
# ------------------------------------------------------------------------------
import sys

from . import crystal, report
from .measure import MeasureError, operating_point_faults, rneg_ohm
from .waves import read_wrdata


def figures(folder):
    op = read_wrdata(folder / "rneg_op.txt", ["xin", "xout", "irf"])
    v_xin, v_xout, v_irf = (float(op[name][-1]) for name in ("xin", "xout", "irf"))
    faults = operating_point_faults(v_xin, v_xout)
    if faults:
        raise MeasureError("refused operating point: " + "; ".join(faults))
    ac = read_wrdata(folder / "rneg_ac.txt", ["xin", "xout"], complex_values=True)
    # 1 A is injected into XIN and drawn from XOUT, so the voltage is Z_c.
    rneg = rneg_ohm(ac["scale"], ac["xin"] - ac["xout"], crystal.read().f)
    return {"rneg_kohm": rneg / 1e3, "op_xin_v": v_xin, "op_xout_v": v_xout, "offset_mv": 1e3 * (v_xin - v_xout),
            "rf_track_mv": 1e3 * (v_xin - v_irf)}


def main():
    return report.emit("rneg", lambda: figures(report.folder()))


if __name__ == "__main__":
    sys.exit(main())
