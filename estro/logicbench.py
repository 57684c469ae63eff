# ------------------------------------------------------------------------------
# logicbench.py  Release logic bench and reset test in Icarus
# ------------------------------------------------------------------------------
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELL_VERILOG = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"

RTL = [ROOT / "rtl/estro_release.sv"]
MODEL = ROOT / "models/estro_behav.sv"
BENCH = ROOT / "benches/estro_logic_tb.sv"
RESET_TEST = ROOT / "benches/estro_reset_tb.sv"

# power-on sequences of the reset test: plain, VDDA at once, in PD, in TEST,
# clock started late
SEQUENCES = 5


class LogicBenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Reading the benches' output
# ------------------------------------------------------------------------------
def read_count(text, name):
    """The one count printed as 'name = N' by a bench that ran to its $finish."""
    if not re.search(r"\$finish called", text):
        raise LogicBenchError(f"the bench did not reach its end before printing {name}")
    found = re.findall(rf"^{re.escape(name)} = (.*)$", text, re.M)
    if len(found) != 1:
        raise LogicBenchError(f"expected one line '{name} = N', found {len(found)}")
    value = found[0].strip()
    if not re.fullmatch(r"\d+", value):
        raise LogicBenchError(f"unparsed count '{name} = {value}'")
    return int(value)


# ------------------------------------------------------------------------------
# Icarus
# ------------------------------------------------------------------------------
def run_tool(arguments, folder, log):
    try:
        done = subprocess.run([str(part) for part in arguments], cwd=folder, capture_output=True, text=True)
    except OSError as problem:
        raise LogicBenchError(f"{arguments[0]} failed: {problem}") from None
    text = done.stdout + done.stderr
    (folder / log).write_text(text)
    if done.returncode != 0:
        raise LogicBenchError(f"{arguments[0]} exited with {done.returncode} (see {folder / log})")
    return text


def compile_bench(design, bench, output, folder, netlist=False):
    options = ["-g2012", "-I", ROOT]
    if netlist:
        options += ["-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-Wno-timescale",
                    CELL_VERILOG / "primitives.v", CELL_VERILOG / "sky130_fd_sc_hd.v"]
    run_tool(["iverilog", *options, "-o", output, *design, MODEL, bench], folder, f"{Path(output).stem}.compile.log")
    return output


def run_benches(design, folder, netlist=False):
    """Failed checks and unknown RESETN samples over the bench and every power-on sequence."""
    folder.mkdir(parents=True, exist_ok=True)
    bench = compile_bench(design, BENCH, folder / "logic.vvp", folder, netlist)
    failures = read_count(run_tool(["vvp", "-n", bench], folder, "logic.log"), "failures")

    reset = compile_bench(design, RESET_TEST, folder / "reset.vvp", folder, netlist)
    unknown = 0
    for number in range(SEQUENCES):
        text = run_tool(["vvp", "-n", reset, f"+sequence={number}"], folder, f"reset{number}.log")
        unknown += read_count(text, "x_outputs")
        failures += read_count(text, "wrong_outputs")
    return failures, unknown


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Release logic bench and reset test")
    parser.add_argument("--netlist", type=Path, help="gate netlist of estro_release in place of the RTL")
    parser.add_argument("--folder", type=Path, help="work folder (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    folder = arguments.folder or (Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else None)
    if folder is None:
        print("error: no work folder; give --folder or run through signoff", file=sys.stderr)
        return 2
    try:
        if arguments.netlist:
            if not arguments.netlist.is_file():
                raise LogicBenchError(f"{arguments.netlist} is missing")
            failures, unknown = run_benches([arguments.netlist.resolve()], folder.resolve(), netlist=True)
            print(f"netlist_failures = {failures + unknown}")
        else:
            failures, unknown = run_benches(RTL, folder.resolve())
            print(f"failures = {failures}")
            print(f"x_outputs = {unknown}")
    except LogicBenchError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
