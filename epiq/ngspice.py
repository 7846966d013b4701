# ------------------------------------------------------------------------------
# ngspice.py: running decks for the command benches
# ------------------------------------------------------------------------------
import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOCK = ROOT / "signoff" / "epiq.limits.toml"
KIT_LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open input file|^Too (few|many) parameters for subcircuit|"
                   r"could not find a valid modelname|Transient op finished", re.M)


class SimulationError(RuntimeError):
    """ngspice failed, or left a sign that its results are not to be trusted."""


def environment():
    """The command's variables, as the sign-off command sets them."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run as a sign-off command bench: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names} | {"SIGNOFF_SEED": os.environ.get("SIGNOFF_SEED", "")}


def typical_corner():
    """Supply and temperature of the locked typical corner."""
    with LOCK.open("rb") as file:
        corners = tomllib.load(file)["corner"]
    typical = [corner for corner in corners if corner["name"] == "tt"]
    if len(typical) != 1 or typical[0].get("process") != "tt":
        raise SimulationError(f"{LOCK} has no single typical corner named tt")
    return float(typical[0]["vdd"]), float(typical[0]["temp"])


def kit_section(name):
    """The kit's model section, without mismatch, as lines with whole paths."""
    text = KIT_LIBRARY.read_text()
    found = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not found:
        raise SimulationError(f"{KIT_LIBRARY} has no section {name}")
    lines = []
    for line in found[1].splitlines():
        words = line.split()
        if line.startswith(".include "):
            lines.append(f".include {KIT_LIBRARY.parent / words[1].strip(chr(34))}")
        elif line.startswith(".param "):
            lines.append(line)
        elif line.startswith(".lib "):
            raise SimulationError(f"section {name} calls another section; not expected here")
    return lines


def nominal_header():
    """Models, temperature and supply of the nominal typical point: tt, no mismatch."""
    vdd, temp = typical_corner()
    return "\n".join(kit_section("tt") + [f".temp {temp:g}", f".param vdd={vdd:g}"]) + "\n", vdd


def run(deck, folder, name, minutes=30):
    """Run one deck in folder with ngspice in batch mode; return its log."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{path}: ngspice ran past {minutes} minutes") from None
    log.write_text(done.stdout + done.stderr)
    found = ERROR.search(done.stdout + "\n" + done.stderr)
    if done.returncode != 0 or found:
        reason = found[0].strip() if found else f"exit code {done.returncode}"
        raise SimulationError(f"{path}: ngspice failed ({reason}); see {log}")
    return log.read_text()
