# ------------------------------------------------------------------------------
# report.py: printing a bench's figures for the sign-off command
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

from .crystal import CrystalError
from .measure import MeasureError
from .ngspice import SimulationError
from .waves import WaveError


def folder():
    """The run's folder, where the deck wrote its data."""
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def supply_volts():
    """The corner's supply (V) that the sign-off gives a post script, or a refusal."""
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        raise MeasureError("SIGNOFF_VDD is not set: the clock levels are unknown")
    return vdd


def emit(name, compute):
    """Print compute()'s figures as 'name = value', or the reason there are none, and return the exit code."""
    try:
        values = compute()
    except (MeasureError, WaveError, SimulationError, CrystalError) as fault:
        print(f"{name}: {fault}", file=sys.stderr)
        return 1
    for key, value in values.items():
        print(f"{key} = {value:.7g}")
    return 0
