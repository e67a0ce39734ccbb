#!/usr/bin/env python3
"""Coupling between the trim banks' switched nodes of different groups, from an extracted netlist."""
import argparse
import re
import sys

NODE = re.compile(r"^xbank([iq])_x(d[0-4]|hf|hs)_([ab])$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}


def value_of(text):
    match = re.match(r"^([-+0-9.e]+)([fpna]?)f?$", text.lower())
    if not match:
        raise ValueError(f"capacitor value {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def couplings(path):
    found = []
    with open(path) as netlist:
        for line in netlist:
            fields = line.split()
            if len(fields) < 4 or not fields[0][0] in "cC":
                continue
            ends = [NODE.match(name.lower()) for name in fields[1:3]]
            if not all(ends):
                continue
            found.append(([end.groups() for end in ends], value_of(fields[3]) * 1e15))
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default="build/extracted/qcore_merged.spice")
    parser.add_argument("--top", type=int, default=10, help="largest couplings listed")
    args = parser.parse_args()
    found = couplings(args.netlist)
    if not found:
        sys.exit(f"no switched-node capacitors in {args.netlist}")

    # bank I's groups against each other, bank Q's, and bank I's against bank Q's
    classes = {"bank I, different groups": lambda a, b: a[0] == b[0] == "i" and a[1] != b[1],
               "bank Q, different groups": lambda a, b: a[0] == b[0] == "q" and a[1] != b[1],
               "bank I to bank Q": lambda a, b: a[0] != b[0]}
    for title, test in classes.items():
        chosen = sorted(((fF, ends) for ends, fF in found if test(*ends)), reverse=True)
        largest = chosen[0][0] if chosen else 0.0
        print(f"{title}: largest {largest:.2f} fF")
        for fF, ends in chosen[:args.top]:
            names = " - ".join(f"{bank.upper()} {group} {side}" for bank, group, side in ends)
            print(f"  {names:24s} {fF:7.2f} fF")


if __name__ == "__main__":
    main()
