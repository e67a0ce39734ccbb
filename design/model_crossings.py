#!/usr/bin/env python3
"""Run the model and phase-noise benches at the crossings, outside the sign-off."""
import argparse
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))
import ngrun  # noqa: E402

LEAVES = ("lc_core", "coupling_gm", "bias", "tank_inductor", "quad_detector", "comparator")
EXTRACTED = ROOT / "build" / "extracted" / "qcore_merged.spice"
CROSSINGS = ("slow_hot_low", "fast_hot_low", "fast_cold_high", "slow_bcs_passives",
             "fast_wcs_passives")


def run(corner, bench, out):
    """One bench at one corner, with the extracted qcore and the leaf schematics."""
    folder = out / f"{bench}_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(ngrun.header(corner, False, 1, cells=[]))
    cells = [EXTRACTED.read_text()] + [(ROOT / "cells" / f"{name}.sp").read_text()
                                       for name in LEAVES]
    (folder / "cells.spice").write_text("\n".join(cells))
    (folder / ".spiceinit").write_text(ngrun.spiceinit())
    _, _, temp, *_ = ngrun.CORNERS[corner]
    env = dict(os.environ, SIGNOFF_HEADER=str(folder / "header.spice"),
               SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_DIR=str(folder),
               SIGNOFF_TEMP=str(temp), SPICE_USERINIT_DIR=str(folder))
    command = [sys.executable, str(ROOT / "scripts" / "model_bench.py")]
    if bench == "phase_noise":
        command.append("--noise")
    with open(folder / "command.log", "w") as log:
        result = subprocess.run(command, cwd=ROOT, env=env, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "command.log").read_text()
    print(f"{bench} {corner}: " + ", ".join(line.replace(" = ", "=") for line in text.splitlines()
                                            if " = " in line))
    return result.returncode


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", choices=("model", "phase_noise"), default="phase_noise")
    parser.add_argument("--corner", action="append", choices=sorted(ngrun.CORNERS))
    parser.add_argument("--out", default=str(ROOT / "build" / "design" / "model_crossings"))
    args = parser.parse_args()
    if not EXTRACTED.exists():
        sys.exit(f"model_crossings: {EXTRACTED} is missing (make extract)")
    failed = [corner for corner in args.corner or CROSSINGS
              if run(corner, args.bench, pathlib.Path(args.out))]
    if failed:
        sys.exit(f"model_crossings: {args.bench} failed at {', '.join(failed)}")


if __name__ == "__main__":
    main()
