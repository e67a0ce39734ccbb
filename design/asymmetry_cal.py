#!/usr/bin/env python3
"""Whole-circuit calibration against tank asymmetry, no mismatch, judged against half a step."""
import argparse
import concurrent.futures
import csv
import io
import math
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "design"))
import plots  # noqa: E402
import signoff_runs  # noqa: E402

CORNERS = ("tt", "slow_cold")
ASYMMETRIES = tuple(round(0.0025 * step, 4) for step in range(-10, 11))
JOBS = 2
MARGIN_DEG = 0.2

# One code step against the asymmetry's unit. The bench sizes its asymmetry capacitor as a
# fraction of ctank (666 fF across the tank, benches/harness.inc), and the LSB of the bank is
# 1.67 fF across the tank on the extraction at tt (README, Layout). Both are differential.
STEP_FF = 1.67
CTANK_FF = 666.0
STEP_PCT = 100 * STEP_FF / CTANK_FF

NEEDED = ("untrimmed_lead_deg", "untrimmed_error_deg", "lead_deg", "quad_error_deg", "code_final")
EXTRA = ("powerdown_shift_deg", "cal_done_ns", "freq_ghz")
COLUMNS = ("corner", "asym_pct", "status", "untrimmed_lead_deg", "untrimmed_error_deg", "lead_deg",
           "cal_error_deg", "quad_error_deg", "code_final", "half_step_deg", "bound_deg", "miss",
           *EXTRA, "core_netlist", "cpu_s", "run_folder", "reason")


def folder_name(corner, asym):
    return f"{corner}_asym_{asym:+.4f}"


def run_point(corner, asym, out, tree):
    folder = out / folder_name(corner, asym)
    options = ["--corner", corner, "--at", f"asym={asym:g}", "--samples", "0"]
    return folder, signoff_runs.run_cal(options, folder, tree)


def recorded_point(corner, asym, out):
    folder = out / folder_name(corner, asym)
    return folder, signoff_runs.recorded(folder)


def record(corner, asym, folder, outcome):
    """One row of the table from a point's run folder."""
    row = {"corner": corner, "asym_pct": f"{100 * asym:+.2f}", "cpu_s": f"{outcome['cpu_s']:.1f}",
           "run_folder": signoff_runs.shown(folder)}
    runs = signoff_runs.cal_runs(folder)
    if len(runs) != 1:
        row.update(status="failed", reason=f"{len(runs)} cal runs in {signoff_runs.shown(folder)}, "
                                           "expected 1")
        return row
    run = next(iter(runs.values()))
    try:
        row["core_netlist"] = plots.netlist_of(run)
    except (plots.PlotError, OSError):
        row["core_netlist"] = "unknown"
    found = signoff_runs.figures(run)
    row.update({name: f"{found[name]:g}" for name in (*NEEDED, *EXTRA) if name in found})
    if "lead_deg" in found:
        row["cal_error_deg"] = f"{found['lead_deg'] - 90.0:+.3f}"
    if "code_final" in found:
        row["code_final"] = str(int(found["code_final"]))

    # A run whose post script stopped is a failed run, even with the figures it printed first.
    reason = signoff_runs.failure(run, folder)
    missing = [name for name in NEEDED if name not in found]
    if reason or missing:
        row["status"] = "failed"
        row["reason"] = reason or f"no {', '.join(missing)} in {signoff_runs.shown(run / 'post.log')}"
        return row
    row["status"] = "ok"
    if outcome["returncode"]:
        text = signoff_runs.beside(folder, ".log").read_text(errors="replace")
        missed = re.findall(r"^row (\S+), missed", text, re.MULTILINE)
        row["reason"] = (f"signoff sim exited with {outcome['returncode']}"
                         + (f", row {', '.join(missed)} missed" if missed else ""))
    return row


def slopes(rows):
    """Untrimmed lead against asymmetry for each corner, in degrees per percent, by least squares,
    and the step that the final codes give, in percent of ctank."""
    found = {}
    for corner in dict.fromkeys(row["corner"] for row in rows):
        mine = [row for row in rows if row["corner"] == corner and row.get("untrimmed_lead_deg")]
        x = np.array([float(row["asym_pct"]) for row in mine])
        if np.unique(x).size < 2:
            found[corner] = (None, None)
            continue
        lead = np.polyfit(x, [float(row["untrimmed_lead_deg"]) for row in mine], 1)[0]
        coded = [row for row in mine if row.get("code_final")]
        codes = None
        if len({row["code_final"] for row in coded}) >= 3:
            per_pct = np.polyfit([float(row["asym_pct"]) for row in coded],
                                 [float(row["code_final"]) for row in coded], 1)[0]
            codes = abs(1 / per_pct) if per_pct else None
        found[corner] = (float(lead), codes)
    return found


def judge(rows, found):
    for row in rows:
        lead_slope, _ = found[row["corner"]]
        if lead_slope is None or "lead_deg" not in row:
            continue
        half = 0.5 * abs(lead_slope) * STEP_PCT
        bound = half + MARGIN_DEG
        row["half_step_deg"] = f"{half:.3f}"
        row["bound_deg"] = f"{bound:.3f}"
        error = abs(float(row["lead_deg"]) - 90.0)
        row["miss"] = f"{error:.3f} deg over {bound:.3f}" if error > bound else ""


def write_csv(rows, path, made_by):
    buffer = io.StringIO()
    buffer.write(f"# generated by {made_by}; whole circuit (benches/cal.sp, extracted qcore, logic "
                 "co-simulated), no mismatch; errors are the lead of I over Q minus 90 degrees\n")
    writer = csv.DictWriter(buffer, fieldnames=COLUMNS, restval="", lineterminator="\n")
    writer.writeheader()
    writer.writerows(rows)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(buffer.getvalue())


def print_table(rows, found):
    shown = ("corner", "asym_pct", "status", "untrimmed_error_deg", "cal_error_deg", "code_final",
             "bound_deg", "miss", "powerdown_shift_deg", "cpu_s")
    widths = {name: max(len(name), *(len(row.get(name, "")) for row in rows)) for name in shown}
    print("  ".join(name.ljust(widths[name]) for name in shown))
    for row in rows:
        print("  ".join(row.get(name, "").ljust(widths[name]) for name in shown))
    for corner, (lead_slope, codes) in found.items():
        if lead_slope is None:
            print(f"{corner}: fewer than two asymmetries with an untrimmed lead, so no point is judged")
            continue
        step = f"{codes:.3f}% from the final codes" if codes else "too few codes for a step of their own"
        print(f"{corner}: untrimmed lead {lead_slope:+.3f} deg per %, step {STEP_PCT:.3f}% of ctank "
              f"({step}), half a step {0.5 * abs(lead_slope) * STEP_PCT:.3f} deg")
    reasons = {}
    for row in rows:
        if row.get("reason"):
            reasons.setdefault(row["reason"], []).append(f"{row['corner']} {row['asym_pct']}%")
    for reason, where in reasons.items():
        print(f"{', '.join(where)}: {reason}")
    for row in rows:
        if row.get("miss"):
            print(f"miss: {row['corner']} {row['asym_pct']}%, {row['miss']}, code {row['code_final']}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--asym", help="asymmetries to run, as the bench's asym with commas "
                                       "(default: -0.025 to 0.025 in steps of 0.0025)")
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build/design/asymmetry_cal")
    parser.add_argument("--csv", type=pathlib.Path, default=ROOT / "doc/asymmetry_cal.csv")
    parser.add_argument("--png", type=pathlib.Path, default=ROOT / "doc/asymmetry_cal.png")
    parser.add_argument("--tabulate", action="store_true",
                        help="build the table and plot from the run folders of an earlier sweep")
    args = parser.parse_args()
    corners = [corner for corner in args.corners.split(",") if corner]
    asymmetries = ASYMMETRIES
    if args.asym:
        try:
            asymmetries = tuple(float(word) for word in args.asym.split(",") if word)
        except ValueError:
            parser.error(f"--asym takes numbers with commas, not {args.asym!r}")
    if not corners or not asymmetries or any(not math.isfinite(asym) for asym in asymmetries):
        parser.error("give at least one corner and one finite asymmetry")

    problems = signoff_runs.problems()
    if problems and not args.tabulate:
        for problem in problems:
            print(f"asymmetry_cal: {problem}", file=sys.stderr)
        return 2

    points = [(corner, asym) for corner in corners for asym in asymmetries]
    out = args.out.resolve()
    tree = signoff_runs.provenance()
    rows, trees = {}, set()
    with concurrent.futures.ThreadPoolExecutor(max_workers=1 if args.tabulate else max(args.jobs, 1)) as pool:
        if args.tabulate:
            started = {pool.submit(recorded_point, corner, asym, out): (corner, asym) for corner, asym in points}
        else:
            started = {pool.submit(run_point, corner, asym, out, tree): (corner, asym) for corner, asym in points}
        for done in concurrent.futures.as_completed(started):
            corner, asym = started[done]
            try:
                folder, outcome = done.result()
                trees.add(outcome["tree"])
                rows[corner, asym] = record(corner, asym, folder, outcome)
            except (OSError, signoff_runs.RunError) as error:
                rows[corner, asym] = {"corner": corner, "asym_pct": f"{100 * asym:+.2f}",
                                      "status": "failed", "reason": str(error)}
            print(f"done {corner} {rows[corner, asym]['asym_pct']}%: {rows[corner, asym]['status']}",
                  file=sys.stderr)

    ordered = [rows[point] for point in points]
    found = slopes(ordered)
    judge(ordered, found)
    made_by = (f"`{signoff_runs.invocation()}` from " + "the runs of " * args.tabulate
               + " and ".join(sorted(trees or {tree})))
    write_csv(ordered, args.csv, made_by)
    print_table(ordered, found)

    failed = [row for row in ordered if row["status"] == "failed"]
    misses = [row for row in ordered if row.get("miss")]
    unjudged = [row for row in ordered if "bound_deg" not in row]
    print(f"points = {len(ordered)}")
    print(f"failed = {len(failed)}")
    print(f"misses = {len(misses)}")
    print(f"unjudged = {len(unjudged)}")
    print(f"cpu_s = {sum(float(row.get('cpu_s') or 0) for row in ordered):.0f}")

    try:
        plots.asymmetry_cal(args.csv, args.png)
    except plots.PlotError as error:
        print(f"asymmetry_cal: {error}", file=sys.stderr)
        return 1
    return 1 if failed or unjudged else 0


if __name__ == "__main__":
    sys.exit(main())
