# ------------------------------------------------------------------------------
# crystal.py: the bench crystal, read from benches/xtal.spice
# ------------------------------------------------------------------------------
import math
import re
from dataclasses import dataclass
from pathlib import Path

from .ngspice import ROOT

XTAL = ROOT / "benches" / "xtal.spice"
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
# two pad junctions at the Pierce bias, about 100 um2 each; not a parameter of
# the board, so an estimate that only the preset's volts-per-current uses
ESD_F = 0.1e-12


class CrystalError(ValueError):
    """The crystal file does not define a parameter, or defines it in a form not read here."""


def spice_number(text):
    """A SPICE number with its scale suffix: 14p, 70k, 1.5meg, 3f."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not found:
        raise CrystalError(f"{text!r} is not a SPICE number")
    return float(found[1]) * SUFFIX.get(found[2], 1.0)


def defaults(text, name):
    """The default parameters (name=value) on the .subckt line of name."""
    found = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s+(.*)$", text)
    if not found:
        raise CrystalError(f"no subcircuit {name}")
    return {key.lower(): spice_number(value) for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", found[1])}


@dataclass(frozen=True)
class Crystal:
    f: float
    rm: float
    cm: float
    c0: float
    cl: float
    cpad: float
    cpins: float

    @property
    def lm(self):
        return 1 / ((2 * math.pi * self.f) ** 2 * self.cm)

    @property
    def c1(self):
        """Each pin to ground: load capacitor, pad and the ESD junctions."""
        return self.cl + self.cpad + ESD_F

    @property
    def c0_total(self):
        """Between the pins: the crystal's shunt and the pins' own."""
        return self.c0 + self.cpins

    @property
    def xin_cap(self):
        """XIN swing per motional current is 1/(w C), C = (C1 C2 + C0'(C1 + C2)) / C2."""
        c1 = c2 = self.c1
        return (c1 * c2 + self.c0_total * (c1 + c2)) / c2

    @property
    def decay_per_s(self):
        """The crystal's own envelope rate with no negative resistance: -Rm / (2 Lm)."""
        return -self.rm / (2 * self.lm)


def read(path=XTAL):
    """The bench crystal as benches/xtal.spice defines it."""
    try:
        text = Path(path).read_text()
    except OSError as fault:
        raise CrystalError(f"{path}: {fault.strerror}") from None
    board, motional = defaults(text, "xtal_board"), defaults(text, "xtal_motional")
    try:
        return Crystal(f=motional["f"], rm=motional["rm"], cm=motional["cm"], c0=board["c0"], cl=board["cl"],
                       cpad=board["cpad"], cpins=board["cpins"])
    except KeyError as missing:
        raise CrystalError(f"{path}: no default for {missing.args[0]}") from None
