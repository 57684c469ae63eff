# ------------------------------------------------------------------------------
# spice.py  ngspice runs for the design scripts
# ------------------------------------------------------------------------------
import os
import re
import subprocess
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
COMBINED = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"


class SimulationError(RuntimeError):
    pass


def model_lines(process):
    return f".lib {COMBINED} {process}\n"


def run(deck_text, folder, name, timeout_points=None):
    """Run one deck in its own folder and return the log text; any ngspice error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|error:|Timestep too small|simulation\(s\) aborted", line)]
    if done.returncode != 0 or bad:
        raise SimulationError(f"{deck}: ngspice failed: {(bad or ['exit code %d' % done.returncode])[0]}")
    return log


def read_columns(path):
    """Rows of floats from a wrdata file."""
    rows = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words:
            rows.append([float(word) for word in words])
    if not rows:
        raise SimulationError(f"{path}: no data")
    return rows
