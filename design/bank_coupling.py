#!/usr/bin/env python3
"""Coupling between the trim banks' switched nodes of different groups, from an extracted netlist."""
import argparse
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import merge_parallel  # noqa: E402

NODE = re.compile(r"^xbank([iq])_x(d[0-4]|hf|hs)_([ab])$")
TANK = {"ip": ("i", "a"), "in": ("i", "b"), "qp": ("q", "a"), "qn": ("q", "b")}


def switched_nodes(lines):
    """Each switched node as (bank, group, side). Magic leaves the names off bank I's half units,
    whose gates are tied to vss, so a node that reaches a tank through a sub-unit's cap_cmim and
    has no name of its own is taken as a half unit."""
    nodes = {}
    for fields in lines:
        if fields[0][0] in "xX" and "cap_cmim" in fields and "w=1.3u" in fields:
            top, bottom = fields[1].lower(), fields[2].lower()
            match = NODE.match(bottom)
            if match:
                nodes[bottom] = match.groups()
            elif top in TANK and bottom not in TANK:
                bank, side = TANK[top]
                nodes[bottom] = (bank, "half", side)
    return nodes


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default="build/extracted/qcore_merged.spice")
    parser.add_argument("--top", type=int, default=10, help="largest couplings listed")
    args = parser.parse_args()
    with open(args.netlist) as netlist:
        lines = [line.split() for line in netlist if line.strip() and not line.startswith("*")]
    nodes = switched_nodes(lines)
    found = []
    for fields in lines:
        if fields[0][0] in "cC" and len(fields) >= 4:
            ends = [nodes.get(name.lower()) for name in fields[1:3]]
            if all(ends):
                capacitance = merge_parallel.value_of(fields[3], "capacitance",
                                                      merge_parallel.CAPACITANCE_SCALE)
                found.append((ends, capacitance * 1e15))
    if not nodes or not found:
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
            print(f"  {names:26s} {fF:7.2f} fF")


if __name__ == "__main__":
    main()
