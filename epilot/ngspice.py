# ----------------------------------------------------------------------------
# ngspice.py    Batch ngspice runs for scripts and benches
# ----------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open input file|^Undefined parameter|"
                   r"could not find a valid modelname|Too (few|many) parameters for subcircuit", re.M)


class SimulationError(Exception):
    pass


def kit_library(process="tt"):
    """The kit's combined model library at one process corner."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    path = Path(root, "sky130A/libs.tech/combined/sky130.lib.spice")
    if not path.is_file():
        raise SimulationError(f"no model library at {path}")
    return f".lib {path} {process}"


def run(deck, folder, name, minutes=30):
    """Run one deck in batch mode in folder. Returns the log; raises on any error line."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.rstrip().endswith(".end") else deck.rstrip() + "\n.end\n")
    log = folder / f"{name}.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60, env=environment)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{path} ran longer than {minutes} minutes") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    found = [line.strip() for line in text.split("\n") if ERROR.search(line)]
    if done.returncode != 0 or found:
        raise SimulationError(f"{path}: " + (found[0] if found else f"exit code {done.returncode}"))
    return text
