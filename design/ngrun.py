#!/usr/bin/env python3
"""Run one ngspice deck of the project at one corner, outside the sign-off."""
import argparse
import os
import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech/ngspice/models"
OSDI = PDK / "libs.tech/ngspice/osdi"

# process, vdd, temp, then the res, cap and hbt libraries, as in the locked corner table; the last
# five are the crossings that the specification's ranges allow
CORNERS = {
    "tt": ("tt", 1.20, 27, "typ", "typ", "typ"),
    "slow_cold": ("ss", 1.14, -20, "wcs", "wcs", "wcs"),
    "fast_hot": ("ff", 1.26, 105, "bcs", "bcs", "bcs"),
    "slow_hot_low": ("ss", 1.14, 105, "wcs", "wcs", "wcs"),
    "fast_hot_low": ("ff", 1.14, 105, "bcs", "bcs", "bcs"),
    "fast_cold_high": ("ff", 1.26, -20, "bcs", "bcs", "bcs"),
    "slow_bcs_passives": ("ss", 1.14, -20, "bcs", "bcs", "wcs"),
    "fast_wcs_passives": ("ff", 1.26, 105, "wcs", "wcs", "bcs"),
}


def header(corner, mismatch, seed, vdd=None, cells=None):
    process, supply, temp, res, cap, hbt = CORNERS[corner]
    suffix = "_mismatch" if mismatch else ""
    dio = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff"}[process]
    lines = [
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}{suffix}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}{suffix}",
        f".lib {MODELS}/cornerRES.lib res_{res}{suffix}",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}{suffix}",
        f".lib {MODELS}/cornerHBT.lib hbt_{hbt}{suffix}",
        f".lib {MODELS}/cornerDIO.lib {dio}",
        f".option seed={seed}",
        f".temp {temp}",
        f".param vdd={vdd if vdd is not None else supply}",
    ]
    leaves = sorted(path for path in (ROOT / "cells").glob("*.sp")
                    if path.stem not in ("qcore", "berquadcal"))
    if cells is not None:
        leaves = [ROOT / "cells" / f"{name}.sp" for name in cells]
    lines += [f".include {path}" for path in leaves]
    return "\n".join(lines) + "\n"


def spiceinit():
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {OSDI}/{name}" for name in
              ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("rundir")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--mismatch", action="store_true")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--cells", help="comma-separated leaf cells to include (default: all)")
    parser.add_argument("--extracted", action="store_true",
                        help="run qcore's extraction (make extract) in place of its schematic")
    parser.add_argument("--param", action="append", default=[],
                        help="NAME=VALUE, appended as .param after the deck's own")
    args = parser.parse_args()

    rundir = pathlib.Path(args.rundir)
    if rundir.exists():
        shutil.rmtree(rundir)
    rundir.mkdir(parents=True)
    deck = pathlib.Path(args.deck).read_text().splitlines(keepends=True)
    body = "".join(deck[1:]).replace("$ROOT", str(ROOT))
    if args.extracted:
        schematic = f".include {ROOT}/cells/qcore.sp"
        netlist = ROOT / "build/extracted/qcore_merged.spice"
        if schematic not in body or not netlist.exists():
            sys.exit(f"ngrun: --extracted needs {netlist} and a deck that includes cells/qcore.sp")
        body = body.replace(schematic, f".include {netlist}")
    params = "".join(f".param {item}\n" for item in args.param)
    if params:
        body = body.replace("\n.end\n", "\n" + params + ".end\n")
    (rundir / ".spiceinit").write_text(spiceinit())
    (rundir / "run.sp").write_text(deck[0] + header(args.corner, args.mismatch, args.seed, args.vdd,
                                                      args.cells.split(",") if args.cells else None) + body)
    env = dict(os.environ, ROOT=str(ROOT), SIGNOFF_DIR=str(rundir.resolve()))
    with open(rundir / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=rundir, stdout=log,
                                stderr=subprocess.STDOUT, env=env)
    text = (rundir / "run.log").read_text()
    sys.stdout.write(text)
    fatal = ("Error" in text and "simulation(s) aborted" in text) or "timestep too small" in text
    return 1 if result.returncode or fatal else 0


if __name__ == "__main__":
    sys.exit(main())
