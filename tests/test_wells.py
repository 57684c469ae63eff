# ------------------------------------------------------------------------------
# test_wells.py  Well junctions match the drawn reference
# ------------------------------------------------------------------------------
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_reference_wells_match_the_drawing(tmp_path):
    printed = subprocess.run([sys.executable, "layout/estro_core.py", "--out", str(tmp_path), "--wells", "estro_ref"],
                             cwd=ROOT, capture_output=True, text=True, check=True).stdout
    drawn = {kind: (float(area), float(perimeter)) for kind, area, perimeter in
             re.findall(r"^\s+(p-well|deep n-well)\s+\S+\s+.*area\s+([\d.]+) um2\s+perimeter\s+([\d.]+) um",
                        printed, re.M)}
    cell = (ROOT / "cells/estro_wells.spice").read_text()
    deep = re.search(r"^xps2dn .* area=([\d.]+) perim=([\d.]+)", cell, re.M)
    well = re.search(r"^dpw2dn .* area=([\d.]+) pj=([\d.]+)", cell, re.M)
    assert drawn["deep n-well"] == (float(deep[1]), float(deep[2]))
    assert drawn["p-well"] == (float(well[1]), float(well[2]))
