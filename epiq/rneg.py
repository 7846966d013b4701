# ------------------------------------------------------------------------------
# rneg.py: |Rneg| from the rneg bench's AC data
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

from .measure import MeasureError, rneg_ohm
from .waves import WaveError, read_wrdata

F_XTAL = 32768.0
OFFSET_MAX = 10e-3
VDS_MIN = 0.1


def operating_point_faults(v_xin, v_xout):
    """Reasons to refuse the bias point that the AC run linearises about."""
    faults = []
    if abs(v_xin - v_xout) > OFFSET_MAX:
        faults.append(f"V(XIN) - V(XOUT) = {1e3 * (v_xin - v_xout):.1f} mV, beyond +-{1e3 * OFFSET_MAX:.0f} mV: Rf does not hold the bias")
    if v_xout < VDS_MIN:
        faults.append(f"V_DS(Mn) = {v_xout:.3f} V, below {VDS_MIN} V: Mn is in triode")
    return faults


def figures(folder):
    op = read_wrdata(folder / "rneg_op.txt", ["xin", "xout"])
    v_xin, v_xout = float(op["xin"][-1]), float(op["xout"][-1])
    faults = operating_point_faults(v_xin, v_xout)
    if faults:
        raise MeasureError("refused operating point: " + "; ".join(faults))
    ac = read_wrdata(folder / "rneg_ac.txt", ["xin", "xout"], complex_values=True)
    # 1 A is injected into XIN and drawn from XOUT, so the voltage is Z_c.
    rneg = rneg_ohm(ac["scale"], ac["xin"] - ac["xout"], F_XTAL)
    return {"rneg_kohm": rneg / 1e3, "op_xin_v": v_xin, "op_xout_v": v_xout}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        values = figures(folder)
    except (MeasureError, WaveError) as error:
        print(f"rneg: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
