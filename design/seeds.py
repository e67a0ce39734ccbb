#!/usr/bin/env python3
"""Start the core bench from several fixed seeds at one corner and count the rotations."""
import argparse
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--count", type=int, default=10)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()

    runs = ROOT / "build/design"
    seeds = list(range(1, args.count + 1))
    results = {}
    for start in range(0, len(seeds), args.jobs):
        batch = seeds[start:start + args.jobs]
        jobs = {}
        for seed in batch:
            folder = runs / f"seed_{args.corner}_{seed}"
            jobs[seed] = (folder, subprocess.Popen(
                [sys.executable, str(ROOT / "design/ngrun.py"), "--extracted", "--corner", args.corner,
                 "--seed", str(seed), str(ROOT / "benches/core.sp"), str(folder)],
                stdout=subprocess.DEVNULL))
        for seed, (folder, job) in jobs.items():
            if job.wait() != 0:
                results[seed] = None
                continue
            post = subprocess.run([sys.executable, str(ROOT / "scripts/core_post.py"), "--dir", str(folder)],
                                  capture_output=True, text=True)
            figures = dict(line.split(" = ") for line in post.stdout.splitlines() if " = " in line)
            results[seed] = figures if post.returncode == 0 else None

    right = sum(1 for figures in results.values() if figures and figures["rotation"] == "1")
    for seed, figures in results.items():
        if figures is None:
            print(f"seed {seed}: failed")
        else:
            print(f"seed {seed}: rotation {figures['rotation']}, lead {figures['lead_deg']} deg, "
                  f"start-up {figures['startup_ns']} ns")
    print(f"right_rotation = {right}")
    print(f"runs = {len(seeds)}")
    return 0 if right == len(seeds) else 1


if __name__ == "__main__":
    sys.exit(main())
