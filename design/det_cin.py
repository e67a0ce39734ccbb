#!/usr/bin/env python3
"""Input capacitance of the detector at 5 GHz from a transient, in both chop states and powered down."""
import argparse
import concurrent.futures
import itertools
import pathlib
import subprocess
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
NGRUN = ROOT / "design/ngrun.py"
FREQUENCY = 5e9
NODES = ("ip", "in", "qp", "qn")

# Tanks at vdd drive the detector through 100 ohm, I leading Q by 90 degrees, with the comparator
# clocked on its outputs. Zero-volt sources at the inputs read each input current.
DECK = """detector input current
.option method=gear reltol=1e-4
.param fosc=5e9 amp=0.15 pdlevel=0 choplevel=0
Vdd vdd 0 {vdd}
Iref vdd iref_src dc 50u
Rref_par vdd iref_src 500k
Rref iref_src iref 1k
Cref iref 0 0.2p
Xbias iref vtail_core vtail_cpl vbase idet vdd 0 bias
Bip sip 0 V = {vdd} + {amp}*sin(2*pi*{fosc}*time + pi/2)
Bin sin 0 V = {vdd} - {amp}*sin(2*pi*{fosc}*time + pi/2)
Bqp sqp 0 V = {vdd} + {amp}*sin(2*pi*{fosc}*time)
Bqn sqn 0 V = {vdd} - {amp}*sin(2*pi*{fosc}*time)
XRsip sip tip 0 rppd w=2u l=0.7u b=0
XRsin sin tin 0 rppd w=2u l=0.7u b=0
XRsqp sqp tqp 0 rppd w=2u l=0.7u b=0
XRsqn sqn tqn 0 rppd w=2u l=0.7u b=0
Vmip tip ip 0
Vmin tin in 0
Vmqp tqp qp 0
Vmqn tqn qn 0
Vpd pd 0 {pdlevel*vdd}
Vchop chop 0 {choplevel*vdd}
Vhold hold 0 0
Vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 3.9n 8n)
Rclk clk_src clk 50
.include {detector}
Xdet ip in qp qn detp detn pd chop idet vdd 0 quad_detector
Xcmp detp detn clk pd hold cmp vdd 0 comparator
.control
save v(ip) v(in) v(qp) v(qn) i(vmip) i(vmin) i(vmqp) i(vmqn)
tran 1p 6n 0 1p
wrdata inputs.txt v(ip) i(vmip) v(in) i(vmin) v(qp) i(vmqp) v(qn) i(vmqn)
.endc
.end
"""


def fundamental(time, values, start, stop):
    grid = numpy.linspace(start, stop, 2001)[:-1]
    samples = numpy.interp(grid, time, values)
    return 2 * numpy.mean(samples * numpy.exp(-2j * numpy.pi * FREQUENCY * grid))


def capacitances(folder):
    """Capacitance of each input in fF, and each tank's differential capacitance (fF) and
    conductance (uS), the latter counting what the other tank couples in."""
    table = numpy.loadtxt(folder / "inputs.txt")
    time = table[:, 0]
    start, stop = 4e-9, 6e-9
    voltages, currents, result = {}, {}, {}
    for index, node in enumerate(NODES):
        voltages[node] = fundamental(time, table[:, 4 * index + 1], start, stop)
        currents[node] = fundamental(time, table[:, 4 * index + 3], start, stop)
        admittance = currents[node] / voltages[node]
        result[node] = admittance.imag / (2 * numpy.pi * FREQUENCY) * 1e15
    for tank, (plus, minus) in (("I", ("ip", "in")), ("Q", ("qp", "qn"))):
        admittance = (currents[plus] - currents[minus]) / 2 / (voltages[plus] - voltages[minus])
        result[f"c{tank}"] = admittance.imag / (2 * numpy.pi * FREQUENCY) * 1e15
        result[f"g{tank}"] = admittance.real * 1e6
    return result


def one_run(args, corner, vpp, state):
    folder = args.runs / f"{corner}_{vpp}_{state}"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder.parent / "cin.sp"
    result = subprocess.run([sys.executable, str(NGRUN), "--corner", corner,
                             "--param", f"amp={vpp / 4}", "--param", f"pdlevel={1 if state == 'off' else 0}",
                             "--param", f"choplevel={1 if state == 'chop' else 0}",
                             "--cells", "bias,comparator", str(deck), str(folder / "run")],
                            capture_output=True, text=True)
    if result.returncode:
        return (corner, vpp, state), None
    return (corner, vpp, state), capacitances(folder / "run")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="tt,slow_cold,fast_hot")
    parser.add_argument("--detector", default=str(ROOT / "cells/quad_detector.sp"),
                        help="detector netlist, for trying a variant on a copy")
    parser.add_argument("--swings", default="0.6,1.2", help="tank swings in Vpp")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--runs", default=str(ROOT / "build/design/detector_cin"))
    args = parser.parse_args()
    args.runs = pathlib.Path(args.runs)
    args.runs.mkdir(parents=True, exist_ok=True)
    (args.runs / "cin.sp").write_text(DECK.replace("{detector}", str(pathlib.Path(args.detector).resolve())))

    swings = [float(item) for item in args.swings.split(",")]
    cases = list(itertools.product(args.corners.split(","), swings, ("on", "chop", "off")))
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = dict(pool.map(lambda case: one_run(args, *case), cases))

    failed = [case for case, value in results.items() if value is None]
    worst = {"off": 0.0, "chop": 0.0}
    worst_tank = {"off": 0.0, "chop": 0.0}
    worst_conductance = 0.0
    print(f"{'corner':<10} {'Vpp':>4} {'node':<4} {'on fF':>7} {'chop fF':>7} {'off fF':>7} "
          f"{'chop change':>11} {'off change':>10}")
    for corner, vpp in itertools.product(args.corners.split(","), swings):
        on, chop, off = (results[(corner, vpp, state)] for state in ("on", "chop", "off"))
        if on is None or chop is None or off is None:
            print(f"{corner:<10} {vpp:>4} failed")
            continue
        for node in NODES:
            for state, other in (("off", off), ("chop", chop)):
                worst[state] = max(worst[state], abs(other[node] - on[node]))
            print(f"{corner:<10} {vpp:>4} {node:<4} {on[node]:>7.2f} {chop[node]:>7.2f} {off[node]:>7.2f} "
                  f"{chop[node] - on[node]:>11.3f} {off[node] - on[node]:>10.3f}")
        # a tank sees its two nodes in series, so the differential change is half the mean
        # change per node, and what moves the quadrature is the difference between the tanks
        for state, other in (("off", off), ("chop", chop)):
            tank_i = ((other["ip"] - on["ip"]) + (other["in"] - on["in"])) / 4
            tank_q = ((other["qp"] - on["qp"]) + (other["qn"] - on["qn"])) / 4
            worst_tank[state] = max(worst_tank[state], abs(tank_i), abs(tank_q))
            print(f"{corner:<10} {vpp:>4} differential change, {state}: tank I {tank_i:.3f} fF, "
                  f"tank Q {tank_q:.3f} fF, I minus Q {tank_i - tank_q:.3f} fF")
        for tank in "IQ":
            change = off[f"g{tank}"] - on[f"g{tank}"]
            worst_conductance = max(worst_conductance, abs(change))
            print(f"{corner:<10} {vpp:>4} tank {tank}: {on[f'c{tank}']:.2f} to {off[f'c{tank}']:.2f} fF, "
                  f"{on[f'g{tank}']:.1f} to {off[f'g{tank}']:.1f} uS ({change:+.1f} uS) at power-down")
    print(f"worst_change_per_node_ff = {worst['off']:.3f}")
    print(f"worst_differential_change_ff = {worst_tank['off']:.3f}")
    print(f"worst_chop_change_per_node_ff = {worst['chop']:.3f}")
    print(f"worst_chop_differential_change_ff = {worst_tank['chop']:.3f}")
    print(f"worst_conductance_change_us = {worst_conductance:.2f}")
    print(f"failed = {len(failed)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
