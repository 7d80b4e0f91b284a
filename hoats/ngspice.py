import re
import subprocess
from pathlib import Path

import numpy as np

VOUT_WINDOW = (0.4, 1.2)  # alive core, volts
V_WINDOW = (1.2, 2.8)
FAILED = re.compile(r"^(Error|ERROR)\b|simulation\(s\) aborted|Timestep too small|not available or has zero length", re.M)


class SimulationError(RuntimeError):
    """An ngspice run that did not finish cleanly."""


def run(folder, deck, log_name, timeout=600):
    """Log of ngspice in batch mode on a deck in folder, also written to log_name there."""
    log_path = Path(folder) / log_name
    try:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice ran past {timeout} s on {Path(folder) / deck}") from None
    log = done.stdout + done.stderr
    log_path.write_text(log)
    if done.returncode != 0 or FAILED.search(log):
        raise SimulationError(f"ngspice failed, see {log_path}")
    return log


def alive(vout, v):
    """True where the core runs: vout and v inside their windows."""
    vout, v = np.asarray(vout), np.asarray(v)
    return (vout > VOUT_WINDOW[0]) & (vout < VOUT_WINDOW[1]) & (v > V_WINDOW[0]) & (v < V_WINDOW[1])
