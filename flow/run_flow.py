#!/usr/bin/env python3
"""OpenROAD flow of sar_cal on sg13g2_stdcell, with sign-off timing at each Liberty corner."""
import argparse
import json
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
CONFIG = FLOW_DIR / "config.mk"
SDC = FLOW_DIR / "constraint.sdc"
TIMING_TCL = FLOW_DIR / "final_timing.tcl"
WORK_HOME = ROOT / "build" / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "sar_cal"
STAGE_DIRS = ("logs", "objects", "reports", "results")
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
FLOW_MINUTES = 12
STA_MINUTES = 5
FIGURE = re.compile(r"^FLOW-FIGURE (\S+) (\S+)$", re.MULTILINE)


class FlowError(Exception):
    pass


def stage_dir(kind):
    return WORK_HOME / kind / PLATFORM / DESIGN / "base"


def require_file(path, what):
    if not path.is_file():
        raise FlowError(f"{what} is missing: {path}")
    return path


def tail(path, lines=30):
    try:
        return "\n".join(path.read_text(errors="replace").splitlines()[-lines:])
    except OSError:
        return "(no log)"


def check_tools(flow_home):
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    require_file(flow_home / "Makefile", "the ORFS Makefile")
    for path in (CONFIG, SDC, TIMING_TCL, FLOW_DIR / "tracks.tcl", FLOW_DIR / "fastroute.tcl",
                 ROOT / "rtl" / "sar_cal.sv"):
        require_file(path, "a flow input")
    libraries = {}
    for corner, name in LIBERTY.items():
        libraries[corner] = require_file(flow_home / "platforms" / PLATFORM / "lib" / name,
                                         f"the {corner} Liberty file")
    return libraries


def run_orfs(flow_home, run_dir, cores):
    # Start from empty stage folders, so that a changed configuration is never skipped by make.
    for kind in STAGE_DIRS:
        shutil.rmtree(stage_dir(kind), ignore_errors=True)
    WORK_HOME.mkdir(parents=True, exist_ok=True)

    log = run_dir / "orfs.log"
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={WORK_HOME}", f"NUM_CORES={cores}", "finish"]
    # make runs in build/flow because OpenRCX writes a scratch file into its working folder.
    with log.open("w") as stream:
        try:
            result = subprocess.run(command, cwd=WORK_HOME, stdout=stream, stderr=subprocess.STDOUT,
                                    timeout=FLOW_MINUTES * 60)
        except subprocess.TimeoutExpired:
            raise FlowError(f"ORFS did not finish in {FLOW_MINUTES} minutes, see {log}")
    if result.returncode != 0:
        raise FlowError(f"ORFS failed with exit code {result.returncode}, see {log}:\n{tail(log)}")
    return log


def route_violations():
    report = require_file(stage_dir("reports") / "5_route_drc.rpt", "the detailed-route report")
    counted = sum(1 for line in report.read_text().splitlines()
                  if line.startswith("violation type:"))

    # The route metrics give the same count, and a mismatch means the report was not read right.
    metrics = require_file(stage_dir("logs") / "5_2_route.json", "the detailed-route metrics")
    key = "detailedroute__route__drc_errors"
    recorded = json.loads(metrics.read_text()).get(key)
    if recorded is None:
        raise FlowError(f"{key} is missing from {metrics}")
    if int(recorded) != counted:
        raise FlowError(f"{report} lists {counted} violations but {metrics} gives {recorded}")
    return counted


def corner_timing(corner, liberty, run_dir):
    results = stage_dir("results")
    report = run_dir / f"timing_{corner}.rpt"
    log = run_dir / f"timing_{corner}.log"
    environment = dict(os.environ,
                       FLOW_CORNER=corner,
                       FLOW_LIBERTY=str(liberty),
                       FLOW_ODB=str(require_file(results / "6_final.odb", "the routed database")),
                       FLOW_SDC=str(SDC),
                       FLOW_SPEF=str(require_file(results / "6_final.spef", "the extracted SPEF")),
                       FLOW_REPORT=str(report))
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(TIMING_TCL)]
    try:
        result = subprocess.run(command, cwd=run_dir, env=environment, capture_output=True,
                                text=True, timeout=STA_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise FlowError(f"timing at the {corner} corner did not finish in {STA_MINUTES} minutes")
    output = result.stdout + result.stderr
    log.write_text(output)
    failed = "FLOW-ERROR" in output or re.search(r"^(\[ERROR|Error:)", output, re.MULTILINE)
    if result.returncode != 0 or failed:
        raise FlowError(f"timing at the {corner} corner failed, see {log}:\n{output[-3000:]}")

    # CTS's dummy loads drive no net, so they are the only drivers that may lack parasitics.
    unannotated = re.search(r"^Found (\d+) unannotated drivers\.\n((?: \S+\n)*)", output,
                            re.MULTILINE)
    if unannotated is None:
        raise FlowError(f"the parasitic annotation report is missing from {log}")
    drivers = [name for name in unannotated.group(2).split() if not name.startswith("clkload")]
    if drivers:
        raise FlowError(f"{len(drivers)} drivers have no parasitics at {corner}: "
                        + " ".join(drivers[:10]))

    figures = {name: float(value) for name, value in FIGURE.findall(output)}
    for name in (f"setup_slack_{corner}_ns", f"hold_slack_{corner}_ns",
                 f"recovery_slack_{corner}_ns", f"removal_slack_{corner}_ns", "cell_area_um2",
                 "core_area_um2"):
        if name not in figures:
            raise FlowError(f"{name} is missing from {log}")

    electrical = require_file(pathlib.Path(f"{report}.electrical"), "the electrical report")
    figures[f"electrical_violations_{corner}"] = electrical.read_text().count("(VIOLATED)")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cores", type=int, default=2, help="NUM_CORES for ORFS")
    arguments = parser.parse_args()

    flow_home = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    run_dir = pathlib.Path(os.environ.get("SIGNOFF_DIR", WORK_HOME / "run")).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)

    try:
        libraries = check_tools(flow_home)

        # Flow
        started = time.monotonic()
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        run_orfs(flow_home, run_dir, arguments.cores)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        wall = time.monotonic() - started
        cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        require_file(stage_dir("results") / "1_2_yosys.v", "the synthesised netlist")
        require_file(stage_dir("results") / "6_final.gds", "the final GDS")

        # Sign-off timing
        figures = {}
        for corner, liberty in libraries.items():
            figures.update(corner_timing(corner, liberty, run_dir))
        figures["route_violations"] = route_violations()
    except FlowError as error:
        print(f"run_flow: {error}", file=sys.stderr)
        return 1

    setup = min(figures[f"setup_slack_{corner}_ns"] for corner in LIBERTY)
    hold = min(figures[f"hold_slack_{corner}_ns"] for corner in LIBERTY)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    for corner in LIBERTY:
        for check in ("setup", "hold", "recovery", "removal"):
            print(f"{check}_slack_{corner}_ns = {figures[f'{check}_slack_{corner}_ns']:.4f}")
        print(f"electrical_violations_{corner} = {figures[f'electrical_violations_{corner}']}")
    print(f"route_violations = {figures['route_violations']}")
    print(f"cell_area_um2 = {figures['cell_area_um2']:.2f}")
    print(f"core_area_um2 = {figures['core_area_um2']:.2f}")

    timing = f"ORFS wall {wall:.0f} s, CPU {cpu:.0f} s"
    (run_dir / "flow_time.txt").write_text(timing + "\n")
    print(f"run_flow: {timing}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
