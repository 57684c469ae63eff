# ------------------------------------------------------------------------------
# flowbench.py  Stock OpenROAD flow of the release logic
# ------------------------------------------------------------------------------
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from estro import logicbench

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
DESIGN = ROOT / "flow/estro_release"
LIBERTY = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNER_LIBS = {
    "slow": LIBERTY / "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": LIBERTY / "sky130_fd_sc_hd__ff_100C_1v95.lib",
}
CORES = 2


class FlowError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------
def worst_slacks(text):
    """Worst setup and hold slack (ns) over every corner that the STA run printed."""
    slacks = {"setup": {}, "hold": {}}
    for kind in slacks:
        for corner, value in re.findall(rf"^corner_{kind}_ns (\S+) (\S+)$", text, re.M):
            try:
                slack = float(value)
            except ValueError:
                slack = math.nan
            if not math.isfinite(slack):
                raise FlowError(f"unparsed {kind} slack '{value}' at {corner}")
            slacks[kind][corner] = slack
    for kind, found in slacks.items():
        missing = set(CORNER_LIBS) - set(found)
        if missing:
            raise FlowError(f"no {kind} slack for corner {', '.join(sorted(missing))}")
    return min(slacks["setup"].values()), min(slacks["hold"].values())


def antenna_count(text):
    found = re.findall(r"^antenna_nets (\S+)$", text, re.M)
    if len(found) != 1 or not found[0].isdigit():
        raise FlowError("the antenna check printed no count")
    return int(found[0])


def drc_count(report):
    """Violations listed in a detailed-route DRC report; an empty report is a clean route."""
    if not report.is_file():
        raise FlowError(f"{report} is missing")
    text = report.read_text()
    return len(re.findall(r"^\s*violation type:", text, re.M))


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def run_logged(arguments, folder, log, environment=None):
    try:
        done = subprocess.run([str(part) for part in arguments], cwd=folder, capture_output=True, text=True,
                              env=environment)
    except OSError as problem:
        raise FlowError(f"{arguments[0]} failed: {problem}") from None
    text = done.stdout + done.stderr
    (folder / log).write_text(text)
    if done.returncode != 0:
        raise FlowError(f"{Path(str(arguments[0])).name} exited with {done.returncode} (see {folder / log})")
    return text


def run_flow(folder):
    # the stock flow skips stages whose results exist, so every run starts empty
    work = folder / "flow"
    shutil.rmtree(work, ignore_errors=True)
    run_logged(["make", "-C", FLOW_HOME, f"DESIGN_CONFIG={DESIGN / 'config.mk'}", f"WORK_HOME={work}",
                f"ESTRO_ROOT={ROOT}", f"NUM_CORES={CORES}"], folder, "flow.log")
    return work / "results/sky130hd/estro_release/base", work / "reports/sky130hd/estro_release/base"


def run_sta(folder, results):
    for name in ("6_final.odb", "6_final.spef", "6_final.sdc"):
        if not (results / name).is_file():
            raise FlowError(f"{results / name} is missing")
    environment = dict(os.environ, FINAL_ODB=str(results / "6_final.odb"), FINAL_SPEF=str(results / "6_final.spef"),
                       SDC=str(DESIGN / "constraint.sdc"), SLOW_LIB=str(CORNER_LIBS["slow"]),
                       FAST_LIB=str(CORNER_LIBS["fast"]))
    return run_logged(["openroad", "-no_init", "-exit", DESIGN / "signoff_sta.tcl"], folder, "sta.log", environment)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Stock OpenROAD flow of estro_release")
    parser.add_argument("--folder", type=Path, help="work folder (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    folder = arguments.folder or (Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else None)
    if folder is None:
        print("error: no work folder; give --folder or run through signoff", file=sys.stderr)
        return 2
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        results, reports = run_flow(folder)
        sta = run_sta(folder, results)
        setup, hold = worst_slacks(sta)
        violations = drc_count(reports / "5_route_drc.rpt") + antenna_count(sta)

        # the routed netlist through the logic bench stands in for the flow's LVS
        failures, unknown = logicbench.run_benches([results / "6_final.v"], folder / "netlist", netlist=True)
    except (FlowError, logicbench.LogicBenchError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1

    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"netlist_failures = {failures + unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
