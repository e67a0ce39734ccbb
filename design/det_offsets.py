#!/usr/bin/env python3
"""Offset of the detector and comparator in degrees over fixed mismatch seeds (benches/offset.sp)."""
import argparse
import concurrent.futures
import pathlib
import re
import statistics
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
NGRUN = ROOT / "design/ngrun.py"
BENCH = ROOT / "benches/offset.sp"
FIGURES = ("offset_deg", "front_end_deg", "comparator_deg", "slope_mv_per_deg")

# Instances by group, for runs with the mismatch confined to one group. Every other kit device in
# the detector, the comparator and the bias gets mm_ok=0.
GROUPS = {
    "references": ("quad_detector", r"XMdiode|XCdiode|XMfeed|XMfsw|XMpref|XMpsw|XMk[fd]2?\b|XMksw[12]|XMkdsw"
                                     r"|XCv|XMr[lw]|XRr[lw]|XRcas|XCcas|XRpk|XMpksw"),
    "taps": ("quad_detector", r"XC[lw][ab]|XRd[ab]|XR[lw][ab]"),
    "tails": ("quad_detector", r"XMt[ab]\b|XMc[sc][ab]"),
    "linear": ("quad_detector", r"XMlx?[ab]"),
    "sinks": ("quad_detector", r"XMk[ab][pn]|XMksw\b"),
    "switches": ("quad_detector", r"XMs[ab]"),
    "cascodes": ("quad_detector", r"XMca"),
    "loads": ("quad_detector", r"XMS"),
    "sense": ("quad_detector", r"XRL|XRf"),
    "cmfb": ("quad_detector", r"XMo|XRrf|XRz|XCctl"),
    "sampling": ("comparator", r"XCs|XMr[pn][np]\b|XMh|XRv|XCvref"),
    "strongarm": ("comparator", r"XMg|XMb|XMtail|XMin|XMn|XMp|XMr[1-4]\b|XMi|XMs|XMo"),
}


def figures(text):
    return {name: float(value) for name, value in
            re.findall(r"^([a-z_0-9]+) = (-?[0-9.eE+-]+)\s*$", text, re.M)}


def confined_deck(folder, group):
    """The offset bench on copies of the cells where only the group's devices carry mismatch."""
    folder.mkdir(parents=True, exist_ok=True)
    cell_of_group, pattern = GROUPS[group]
    pattern = re.compile(pattern)
    includes = []
    for cell in ("bias", "comparator", "quad_detector"):
        lines = []
        for line in (ROOT / "cells" / f"{cell}.sp").read_text().splitlines():
            name = line.split()[0] if line.strip() else ""
            mismatched = cell == cell_of_group and pattern.match(name)
            if name.startswith("X") and not mismatched and re.search(r"sg13_lv_|rppd|cap_cmim", line):
                line += " mm_ok=0"
            lines.append(line)
        copy = folder / f"{cell}.sp"
        copy.write_text("\n".join(lines) + "\n")
        includes.append(f".include {copy}")
    title, body = BENCH.read_text().split("\n", 1)
    deck = folder / "offset.sp"
    deck.write_text(title + "\n" + "\n".join(includes) + "\n" + body)
    return deck


def one_seed(args, seed):
    folder = args.runs / f"{args.corner}_{args.group or 'all'}_{seed}"
    command = [sys.executable, str(NGRUN), "--corner", args.corner, "--mismatch", "--seed", str(seed)]
    if args.group:
        command += ["--cells", "tank_inductor", str(confined_deck(folder, args.group))]
    else:
        command += [str(BENCH)]
    result = subprocess.run(command + [str(folder / "run")], capture_output=True, text=True)
    values = figures(result.stdout)
    if result.returncode or not set(FIGURES) <= values.keys():
        return seed, None
    return seed, values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seeds", type=int, default=30)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--runs", default=str(ROOT / "build/design/offsets"))
    parser.add_argument("--group", choices=sorted(GROUPS),
                        help="confine the mismatch to one group of devices")
    parser.add_argument("--list-groups", action="store_true", help="print the group names and stop")
    args = parser.parse_args()
    if args.list_groups:
        print(" ".join(GROUPS))
        return 0
    args.runs = pathlib.Path(args.runs)

    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = dict(pool.map(lambda seed: one_seed(args, seed), range(1, args.seeds + 1)))

    print(f"{'seed':>4} {'total deg':>9} {'front end deg':>13} {'comparator deg':>14} {'mV/deg':>7}")
    for seed, item in sorted(results.items()):
        if item is None:
            print(f"{seed:>4} failed")
            continue
        print(f"{seed:>4} {item['offset_deg']:>9.3f} {item['front_end_deg']:>13.3f} "
              f"{item['comparator_deg']:>14.3f} {item['slope_mv_per_deg']:>7.1f}")
    good = [item for item in results.values() if item]
    failed = len(results) - len(good)
    print(f"corner = {args.corner}")
    print(f"group = {args.group or 'all'}")
    print(f"seeds = {len(results)}")
    print(f"failed = {failed}")
    if len(good) < 2:
        return 1
    for key in ("offset_deg", "front_end_deg", "comparator_deg"):
        values = [item[key] for item in good]
        sigma = statistics.stdev(values)
        print(f"{key}_mean = {statistics.mean(values):.4f}")
        print(f"{key}_sigma = {sigma:.4f}")
        print(f"{key}_3sigma = {3 * sigma:.4f}")
        print(f"{key}_worst = {max(values, key=abs):.4f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
