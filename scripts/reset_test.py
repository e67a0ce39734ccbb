#!/usr/bin/env python3
"""Reset test of sar_cal in Icarus, on the RTL and on the flow's gate netlist."""
import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "benches" / "reset_tb.sv"
RTL = ROOT / "rtl" / "sar_cal.sv"
FLOW_CONFIG = ROOT / "flow" / "config.mk"
DEFAULT_RUN = ROOT / "build" / "flow" / "reset"
CELL_MODELS = ("sg13g2_stdcell.v", "sg13g2_udp.v")
OUTPUT_BITS = 10
SAMPLES = 60
PLANTED_REGISTER = "cal_done"
SIMULATION_SECONDS = 120
SYNTHESIS_SECONDS = 300
RESULT = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


class ResetTestError(Exception):
    pass


def run(command, cwd, timeout, what):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise ResetTestError(f"{what}: {command[0]} is not on PATH")
    except subprocess.TimeoutExpired:
        raise ResetTestError(f"{what} did not finish in {timeout} s")
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise ResetTestError(f"{what} failed with exit code {result.returncode}:\n{output[-3000:]}")
    return output


def simulate(sources, folder, name):
    """Compile and run the testbench against the given design sources, and return its results."""
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{name}.vvp"
    compiled = run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image), str(TESTBENCH)]
                   + [str(source) for source in sources], folder, SIMULATION_SECONDS,
                   f"compiling the {name} test")
    output = run(["vvp", "-n", str(image)], folder, SIMULATION_SECONDS, f"running the {name} test")
    (folder / f"{name}.log").write_text(compiled + output)

    results = dict(RESULT.findall(output))
    for key in ("unknown_before_reset", "midrun_in_trials", "drop_in_trials", "samples",
                "unknown_outputs", "en_drop_errors", "trace"):
        if key not in results:
            raise ResetTestError(f"the {name} test printed no {key} line, see {folder / name}.log")

    # A register that starts known would hide a missing reset, so the whole test is void then.
    if results["unknown_before_reset"] != str(OUTPUT_BITS):
        raise ResetTestError(f"{results['unknown_before_reset']} of {OUTPUT_BITS} output bits are "
                             f"unknown before the first reset in the {name} test, so something "
                             "initialises the registers")
    if results["midrun_in_trials"] != "1":
        raise ResetTestError(f"the mid-run reset of the {name} test missed the bit trials")
    if results["drop_in_trials"] != "1":
        raise ResetTestError(f"the short drop of en in the {name} test missed the bit trials")
    if results["samples"] != str(SAMPLES):
        raise ResetTestError(f"the {name} test took {results['samples']} samples, not {SAMPLES}")
    results["unknown_outputs"] = int(results["unknown_outputs"])
    results["en_drop_errors"] = int(results["en_drop_errors"])
    return results


def require_restart(results, name, folder):
    """Fail unless both short drops of en cleared the outputs and restarted the search."""
    if results["en_drop_errors"] != 0:
        raise ResetTestError(f"{results['en_drop_errors']} errors after the short drops of en in "
                             f"the {name} test, see {folder / name}.log")


def plant(source, register):
    """Return the RTL with the reset assignment of one register removed."""
    lines = source.splitlines(keepends=True)
    assignment = re.compile(rf"^\s*{re.escape(register)}\s*<=")
    removed = []
    depth = None
    for index, line in enumerate(lines):
        if depth is None:
            if re.search(r"\bif\s*\(\s*!\s*\w+\s*\)\s*begin\b", line):
                depth = 1
            continue
        if assignment.match(line):
            removed.append(index)
        for keyword in re.findall(r"\b(begin|end)\b", line):
            depth += 1 if keyword == "begin" else -1
            if depth == 0:
                depth = None
                break
    if len(removed) != 1:
        raise ResetTestError(f"{register} is assigned {len(removed)} times in the reset branches, "
                             "so it cannot be planted")
    del lines[removed[0]]
    return "".join(lines)


def plant_gates(netlist, register):
    """Return the gate netlist with the reset of the flip-flop behind one output tied off."""
    statements = netlist.split(";")
    found = [index for index, statement in enumerate(statements)
             if re.search(r"\bsg13g2_dfrbp\w*\s", statement)
             and re.search(rf"\.Q\(\s*{re.escape(register)}\s*\)", statement)]
    if len(found) != 1:
        raise ResetTestError(f"{len(found)} flip-flops with a reset drive {register} in the "
                             "netlist, so it cannot be planted")
    statement, count = re.subn(r"\.RESET_B\([^)]*\)", ".RESET_B(1'b1)", statements[found[0]])
    if count != 1:
        raise ResetTestError(f"the flip-flop that drives {register} has no single RESET_B pin")
    statements[found[0]] = statement
    return ";".join(statements)


def planted_count(run_dir, register=PLANTED_REGISTER):
    folder = run_dir / "planted"
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / "sar_cal.sv"
    copy.write_text(plant(RTL.read_text(), register))
    return simulate([copy], folder, "planted")["unknown_outputs"]


def planted_gates_count(run_dir, netlist, models, register=PLANTED_REGISTER):
    folder = run_dir / "planted_gates"
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / "sar_cal_gates.v"
    copy.write_text(plant_gates(netlist.read_text(), register))
    return simulate([copy] + models, folder, "planted_gates")["unknown_outputs"]


def cell_models(run_dir):
    """Copy the kit's cell models in a form that Icarus compiles."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ResetTestError("PDK_ROOT is not set")
    kit = pathlib.Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    copies = []
    for name in CELL_MODELS:
        model = kit / name
        if not model.is_file():
            raise ResetTestError(f"the cell model {model} is missing")
        # Icarus rejects the ifnone edge paths in the specify blocks. It does not simulate
        # specify blocks anyway, so they are dropped from a run-time copy and no function changes.
        text = re.sub(r"\bifnone\b[^;]*;", "", model.read_text())
        run_dir.mkdir(parents=True, exist_ok=True)
        copy = run_dir / name
        copy.write_text(text)
        copies.append(copy)
    return copies


def gate_netlist(run_dir):
    """Run the flow's synthesis step in a work folder of its own and return 1_2_yosys.v."""
    flow_home = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file():
        raise ResetTestError(f"the ORFS Makefile is missing under {flow_home}")
    work_home = run_dir / "synth"
    shutil.rmtree(work_home, ignore_errors=True)
    work_home.mkdir(parents=True)
    output = run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW_CONFIG}",
                  f"WORK_HOME={work_home}", "NUM_CORES=1", "synth"],
                 work_home, SYNTHESIS_SECONDS, "synthesis")
    (run_dir / "synth.log").write_text(output)
    netlist = work_home / "results" / "ihp-sg13g2" / "sar_cal" / "base" / "1_2_yosys.v"
    if not netlist.is_file():
        raise ResetTestError(f"synthesis left no netlist at {netlist}")
    return netlist


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl-only", action="store_true", help="skip the gate netlist")
    arguments = parser.parse_args()
    run_dir = pathlib.Path(os.environ.get("SIGNOFF_DIR", DEFAULT_RUN)).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)

    try:
        rtl = simulate([RTL], run_dir / "rtl", "rtl")
        require_restart(rtl, "rtl", run_dir / "rtl")

        # Self-test of the counting
        planted = planted_count(run_dir)
        if planted == 0:
            raise ResetTestError(f"the planted copy without the reset of {PLANTED_REGISTER} gave "
                                 "no unknown output, so the count cannot be trusted")

        gates = None
        if not arguments.rtl_only:
            netlist = gate_netlist(run_dir)
            models = cell_models(run_dir / "gates")
            gates = simulate([netlist] + models, run_dir / "gates", "gates")
            require_restart(gates, "gates", run_dir / "gates")
            planted_gates = planted_gates_count(run_dir, netlist, models)
            if planted_gates == 0:
                raise ResetTestError("the planted netlist without the reset of "
                                     f"{PLANTED_REGISTER} gave no unknown output")
    except ResetTestError as error:
        print(f"reset_test: {error}", file=sys.stderr)
        return 1

    print(f"unknown_outputs = {rtl['unknown_outputs']}")
    print(f"planted_unknown_outputs = {planted}")
    if gates is not None:
        print(f"unknown_outputs_gates = {gates['unknown_outputs']}")
        print(f"planted_unknown_outputs_gates = {planted_gates}")
        print(f"gates_match_rtl = {int(gates['trace'] == rtl['trace'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
