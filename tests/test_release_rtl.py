# ------------------------------------------------------------------------------
# test_release_rtl.py  Directed Icarus run of the release counter
# ------------------------------------------------------------------------------
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("start", ["plain", "pd_start"])
def test_release_rtl(tmp_path, start):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    binary = tmp_path / "estro_release_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", binary, ROOT / "rtl/estro_release.sv", ROOT / "rtl/estro_release_tb.sv"],
                   check=True)
    arguments = ["vvp", "-n", binary] + (["+pd_start"] if start == "pd_start" else [])
    done = subprocess.run(arguments, capture_output=True, text=True, cwd=tmp_path, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    lines = [line for line in done.stdout.splitlines() if line.startswith("logic_failures = ")]
    assert lines, "the bench printed no failure count"
    assert lines[-1] == "logic_failures = 0", done.stdout
