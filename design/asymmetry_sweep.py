#!/usr/bin/env python3
"""Untrimmed quadrature error at midscale against tank asymmetry, model against transistors."""
import argparse
import concurrent.futures
import csv
import io
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "design"))
import plots  # noqa: E402
from signoff_runs import beside, provenance  # noqa: E402

CONFIG = "signoff/berquadcal.toml"
CORNERS = ("tt", "slow_cold")
ASYMMETRIES = tuple(round(0.005 * step, 4) for step in range(-6, 7))
MAX_JOBS = 3
AGREEMENT_PCT = 25.0

FIGURES = ("model_error_deg", "transistor_error_deg", "agreement_pct", "model_amp_i_v",
           "model_amp_q_v", "transistor_amp_i_v", "transistor_amp_q_v")
COLUMNS = ("corner", "asym_pct", "status", "model_error_deg", "transistor_error_deg",
           "difference_deg", "agreement_pct", "model_amp_i_v", "model_amp_q_v",
           "transistor_amp_i_v", "transistor_amp_q_v", "miss", "core_netlist", "cpu_s",
           "run_folder", "reason")

# The model bench stops with these words when a phase never settles, in the transistors
# (waveform.phase_lead_deg) or in the model (model_bench.model_error).
NO_LOCK = ("drifts", "still moves")


def folder_name(corner, asym):
    return f"{corner}_asym_{asym:+.3f}"


def run_point(corner, asym, out, tree):
    """One model bench run in its own folder, with the CPU time of the whole process tree."""
    folder = out / folder_name(corner, asym)
    # signoff takes only an --out folder that is new or its own, so the logs go beside it
    if folder.exists():
        shutil.rmtree(folder)
    out.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", CONFIG, "model", "--corner", corner, "--at", f"asym={asym:g}",
               "--out", str(folder)]
    beside(folder, ".cmd").write_text(" ".join(command) + "\n")
    with open(beside(folder, ".log"), "w") as log:
        process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL)
        # wait4 rather than wait, so the children's CPU time comes back with the status
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    outcome = {"returncode": process.returncode, "cpu_s": usage.ru_utime + usage.ru_stime,
               "tree": tree}
    beside(folder, ".json").write_text(json.dumps(outcome) + "\n")
    return folder, outcome


def recorded_point(corner, asym, out):
    """The outcome of an earlier run of the same point, for --tabulate."""
    folder = out / folder_name(corner, asym)
    saved = beside(folder, ".json")
    if not saved.exists():
        raise OSError(f"{saved} is missing (no earlier run of this point)")
    return folder, json.loads(saved.read_text())


def bench_log(folder):
    logs = sorted(folder.glob("spec/model/*/command.log"))
    if len(logs) != 1:
        return None
    return logs[0]


def reason_of(folder, returncode):
    """The bench's own complaint, else the last line that signoff printed."""
    texts = []
    log = bench_log(folder)
    if log:
        texts.append(log.read_text(errors="replace"))
    texts.append(beside(folder, ".log").read_text(errors="replace"))
    for text in texts:
        found = re.findall(r"^model: (.+)$", text, re.MULTILINE)
        if found:
            return found[-1].strip()
    lines = [line.strip() for line in texts[-1].splitlines() if line.strip()]
    return lines[-1] if lines else f"signoff exited with {returncode} and printed nothing"


def core_netlist(log):
    try:
        return plots.netlist_of(log.parent)
    except (plots.PlotError, OSError):
        return "unknown"


def record(corner, asym, folder, outcome):
    returncode = outcome["returncode"]
    row = {"corner": corner, "asym_pct": f"{100 * asym:+.1f}",
           "cpu_s": f"{outcome['cpu_s']:.1f}", "run_folder": plots.shown(folder)}
    log = bench_log(folder)
    figures = {}
    if log:
        for name, value in re.findall(r"^(\w+) = (\S+)$", log.read_text(errors="replace"),
                                      re.MULTILINE):
            figures[name] = value
        row["core_netlist"] = core_netlist(log)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        reason = reason_of(folder, returncode)
        row.update(status="failed", reason=reason,
                   miss="no lock" if any(word in reason for word in NO_LOCK) else "")
        return row

    values = {name: float(figures[name]) for name in FIGURES}
    row.update({name: figures[name] for name in FIGURES})
    row["difference_deg"] = f"{values['model_error_deg'] - values['transistor_error_deg']:+.3f}"
    row["status"] = "ok"
    row["miss"] = "agreement" if values["agreement_pct"] > AGREEMENT_PCT else ""
    # Figures are printed also when the sign-off row fails, so its verdict goes with them.
    if returncode:
        verdicts = re.findall(r"^row (\S+), missed .*$", beside(folder, ".log").read_text(),
                              re.MULTILINE)
        row["reason"] = (f"signoff sim exited with {returncode}, row {', '.join(verdicts)} missed"
                         if verdicts else f"signoff sim exited with {returncode}")
    return row


def write_csv(rows, path, made_by):
    buffer = io.StringIO()
    buffer.write(f"# generated by {made_by}; errors from the Verilog-A model (model/qvco.va, card "
                 "from the block benches) and from the transistors (benches/core.sp at midscale "
                 "with the extracted qcore)\n")
    writer = csv.DictWriter(buffer, fieldnames=COLUMNS, restval="", lineterminator="\n")
    writer.writeheader()
    writer.writerows(rows)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(buffer.getvalue())


def print_table(rows):
    shown = ("corner", "asym_pct", "status", "model_error_deg", "transistor_error_deg",
             "difference_deg", "agreement_pct", "miss", "cpu_s")
    widths = {name: max(len(name), *(len(row.get(name, "")) for row in rows)) for name in shown}
    print("  ".join(name.ljust(widths[name]) for name in shown))
    for row in rows:
        print("  ".join(row.get(name, "").ljust(widths[name]) for name in shown))
    for row in rows:
        if row.get("reason"):
            print(f"{row['corner']} {row['asym_pct']}%: {row['reason']}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--jobs", type=int, default=MAX_JOBS)
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build/sweep")
    parser.add_argument("--csv", type=pathlib.Path, default=ROOT / "doc/asymmetry_sweep.csv")
    parser.add_argument("--png", type=pathlib.Path, default=ROOT / "doc/asymmetry_sweep.png")
    parser.add_argument("--command", default="make asymmetry-sweep",
                        help="the command named on the table's first line")
    parser.add_argument("--tabulate", action="store_true",
                        help="build the table and plot from the run folders of an earlier sweep")
    args = parser.parse_args()
    corners = [corner for corner in args.corners.split(",") if corner]
    jobs = max(args.jobs, 1)

    # what every run needs
    problems = []
    if shutil.which("signoff") is None:
        problems.append("the signoff command is not on PATH")
    for needed, hint in ((CONFIG, ""), ("build/model/qvco.osdi", " (make model)"),
                         ("build/extracted/qcore_merged.spice", " (make extract)")):
        if not (ROOT / needed).exists():
            problems.append(f"{needed} is missing{hint}")
    if problems and not args.tabulate:
        for problem in problems:
            print(f"asymmetry_sweep: {problem}", file=sys.stderr)
        return 2

    points = [(corner, asym) for corner in corners for asym in ASYMMETRIES]
    out = args.out.resolve()
    rows = {}
    trees = set()
    tree = provenance()
    with concurrent.futures.ThreadPoolExecutor(max_workers=1 if args.tabulate else jobs) as pool:
        if args.tabulate:
            started = {pool.submit(recorded_point, corner, asym, out): (corner, asym)
                       for corner, asym in points}
        else:
            started = {pool.submit(run_point, corner, asym, out, tree): (corner, asym)
                       for corner, asym in points}
        for done in concurrent.futures.as_completed(started):
            corner, asym = started[done]
            try:
                folder, outcome = done.result()
                trees.add(outcome["tree"])
                rows[corner, asym] = record(corner, asym, folder, outcome)
            except OSError as error:
                rows[corner, asym] = {"corner": corner, "asym_pct": f"{100 * asym:+.1f}",
                                      "status": "failed", "reason": str(error)}
            row = rows[corner, asym]
            print(f"done {corner} {row['asym_pct']}%: {row['status']}", file=sys.stderr)

    ordered = [rows[point] for point in points]
    made_by = f"`{args.command}` from {' and '.join(sorted(trees or {tree}))}"
    if args.tabulate:
        made_by = f"`python3 design/asymmetry_sweep.py --tabulate` from the runs of {made_by}"
    write_csv(ordered, args.csv, made_by)
    print_table(ordered)
    cpu = sum(float(row.get("cpu_s") or 0) for row in ordered)
    misses = [row for row in ordered if row.get("miss")]
    print(f"points = {len(ordered)}")
    print(f"failed = {sum(row['status'] == 'failed' for row in ordered)}")
    print(f"misses = {len(misses)}")
    print(f"cpu_s = {cpu:.0f}")
    print("note: near 0% both errors are the residual midscale offset alone, so the percentage "
          "there compares two small numbers; difference_deg is the figure to read")

    try:
        plots.asymmetry_sweep(args.csv, args.png)
    except plots.PlotError as error:
        print(f"asymmetry_sweep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
