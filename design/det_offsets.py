#!/usr/bin/env python3
"""Offset of the detector and comparator in degrees, over fixed mismatch seeds."""
import argparse
import concurrent.futures
import math
import pathlib
import re
import statistics
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
NGRUN = ROOT / "design/ngrun.py"

# The comparator alone, fed as the detector feeds it: 5.2k from each output and the output
# common mode. A bisection of a bounded count of steps finds the differential input at which
# it flips, reading the decision of the first falling clock edge.
COMPARATOR_DECK = """comparator threshold by bisection
.option method=gear reltol=1e-4
.param vcm=0.7 steps=14 span=0.04
.csparam steps={steps}
.csparam span={span}
.csparam supply={vdd}
Vdd vdd 0 {vdd}
Vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 3.9n 8n)
Rclk clk_src clk 50
Vpd pd 0 0
Vcm cm 0 {vcm}
Vdiff inp_s cm dc 0
XRp inp_s inp 0 rppd w=0.5u l=10u b=0
XRn cm inn 0 rppd w=0.5u l=10u b=0
XCp inp 0 cap_cmim w=4.5u l=4.5u
XCn inn 0 cap_cmim w=4.5u l=4.5u
X1 inp inn clk pd out vdd 0 comparator
XMl1 outb out 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMl2 outb out vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
save v(out)
let low = -span
let high = span
alter vdiff dc = $&low
tran 10p 6n
meas tran out_low find v(out) at=5.5n
let low_wrong = out_low gt 0.5*supply
set low_wrong = "$&low_wrong"
destroy all
alter vdiff dc = $&high
tran 10p 6n
meas tran out_high find v(out) at=5.5n
let high_wrong = out_high lt 0.5*supply
set high_wrong = "$&high_wrong"
destroy all
let wrong = $low_wrong + $high_wrong
if wrong gt 0
  echo "error: threshold outside the search span"
else
  let count = 0
  while count lt steps
    let middle = (low + high)/2
    alter vdiff dc = $&middle
    tran 10p 6n
    meas tran out_mid find v(out) at=5.5n
    if out_mid gt 0.5*supply
      let high = middle
    else
      let low = middle
    end
    destroy all
    let count = count + 1
  end
  let threshold_mv = 1e3*(low + high)/2
  echo "threshold_mv = $&threshold_mv"
end
.endc
.end
"""


# Instances of quad_detector by group, for runs with the mismatch confined to one group. Every
# other kit device in the detector, the bias and the comparator gets mm_ok=0.
GROUPS = {
    "reference": r"XMdiode|XMfeed|XMpref|XMpup|XRlad|XMinv|XMr[lw]|XRr[lw]|XCdiode|XCpark|XCv",
    "taps": r"XC[lw][ab]|XRd[ab]|XRl[ab]|XRw[ab]",
    "tails": r"XMt[ab]\b",
    "linear": r"XMl[ab]",
    "sinks": r"XMk",
    "switches": r"XMs[ab]",
    "loads": r"XMS",
    "sense": r"XRL",
    "cross": r"XMx[pn]|XRxd",
    "cross_tails": r"XMxt",
    "filter": r"XCr|XRf|XCf",
    "cmfb": r"XMo|XMrfsw|XRrf|XRz|XCctl",
}


def figures(text):
    return {name: float(value) for name, value in
            re.findall(r"^([a-z_0-9]+) = (-?[0-9.eE+-]+)\s*$", text, re.M)}


def run(args, deck, folder, *extra):
    result = subprocess.run([sys.executable, str(NGRUN), "--corner", args.corner, "--mismatch",
                             "--seed", str(extra[0]), *extra[1:], str(deck), str(folder)],
                            capture_output=True, text=True)
    return result.returncode, figures(result.stdout)


def confined_deck(folder, group, detector):
    """Detector bench on copies of the cells where only the group's devices carry mismatch."""
    folder.mkdir(parents=True, exist_ok=True)
    pattern = re.compile(GROUPS[group])
    copies = {}
    for cell in ("bias", "comparator", "quad_detector"):
        lines = []
        source = detector if cell == "quad_detector" else ROOT / "cells" / f"{cell}.sp"
        for line in source.read_text().splitlines():
            name = line.split()[0] if line.strip() else ""
            if name.startswith("X") and not (cell == "quad_detector" and pattern.match(name)) \
                    and re.search(r"sg13_lv_|rppd|cap_cmim", line):
                line += " mm_ok=0"
            lines.append(line)
        copies[cell] = folder / f"{cell}.sp"
        copies[cell].write_text("\n".join(lines) + "\n")
    bench = (ROOT / "benches/detector.sp").read_text()
    bench = bench.replace(".include $ROOT/cells/quad_detector.sp",
                          "".join(f".include {path}\n" for path in copies.values()).rstrip())
    deck = folder / "detector.sp"
    deck.write_text(bench)
    return deck


def one_seed(args, seed):
    folder = args.runs / f"{args.corner}_{args.group or 'all'}_{seed}"
    if args.group:
        deck = confined_deck(folder, args.group, args.detector)
        code, detector = run(args, deck, folder / "detector", seed, "--cells", "tank_inductor",
                             "--param", "phi1=90", "--param", "phi2=95")
    else:
        code, detector = run(args, ROOT / "benches/detector.sp", folder / "detector", seed,
                             "--cells", "bias,comparator", "--param", "phi1=90", "--param", "phi2=95")
    if code or not {"gain_v_per_rad", "vout_diff_phi1_mv", "vout_cm"} <= detector.keys():
        return seed, None
    gain = detector["gain_v_per_rad"]
    detector_deg = -detector["vout_diff_phi1_mv"] * 1e-3 / gain * 180 / math.pi
    if args.group:
        return seed, dict(gain=gain, detector_deg=detector_deg, comparator_deg=0.0, threshold_mv=0.0,
                          total_deg=detector_deg)
    deck = folder / "comparator.sp"
    deck.write_text(COMPARATOR_DECK)
    code, comparator = run(args, deck, folder / "comparator", seed,
                           "--cells", "comparator", "--param", f"vcm={detector['vout_cm']:.4f}")
    if code or "threshold_mv" not in comparator:
        return seed, None
    # the decision flips where the detector output reaches the comparator threshold
    comparator_deg = comparator["threshold_mv"] * 1e-3 / gain * 180 / math.pi
    return seed, dict(gain=gain, detector_deg=detector_deg, comparator_deg=comparator_deg,
                      threshold_mv=comparator["threshold_mv"], total_deg=detector_deg + comparator_deg)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seeds", type=int, default=30)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--runs", default=str(ROOT / "build/design/offsets"))
    parser.add_argument("--detector", default=str(ROOT / "cells/quad_detector.sp"),
                        help="detector netlist for the confined runs, for trying a variant on a copy")
    parser.add_argument("--group", choices=sorted(GROUPS),
                        help="confine the mismatch to one group of detector devices")
    parser.add_argument("--list-groups", action="store_true", help="print the group names and stop")
    args = parser.parse_args()
    if args.list_groups:
        print(" ".join(GROUPS))
        return 0
    args.runs = pathlib.Path(args.runs)
    args.detector = pathlib.Path(args.detector).resolve()

    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = dict(pool.map(lambda seed: one_seed(args, seed), range(1, args.seeds + 1)))

    print(f"{'seed':>4} {'gain V/rad':>10} {'detector deg':>12} {'comparator mV':>13} "
          f"{'comparator deg':>14} {'total deg':>9}")
    for seed, item in sorted(results.items()):
        if item is None:
            print(f"{seed:>4} failed")
            continue
        print(f"{seed:>4} {item['gain']:>10.3f} {item['detector_deg']:>12.3f} {item['threshold_mv']:>13.2f} "
              f"{item['comparator_deg']:>14.3f} {item['total_deg']:>9.3f}")
    good = [item for item in results.values() if item]
    failed = len(results) - len(good)
    print(f"corner = {args.corner}")
    print(f"group = {args.group or 'all'}")
    print(f"seeds = {len(results)}")
    print(f"failed = {failed}")
    if len(good) < 2:
        return 1
    for key in ("detector_deg", "comparator_deg", "total_deg"):
        values = [item[key] for item in good]
        print(f"{key}_mean = {statistics.mean(values):.4f}")
        print(f"{key}_sigma = {statistics.stdev(values):.4f}")
        print(f"{key}_worst = {max(values, key=abs):.4f}")
    total = [item["total_deg"] for item in good]
    print(f"total_3sigma_deg = {3 * statistics.stdev(total):.4f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
