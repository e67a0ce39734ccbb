#!/usr/bin/env python3
"""Merge parallel devices and parallel wiring capacitors of an extracted netlist."""
import argparse
import pathlib
import re
import sys

# Devices of the kit that take m, with the number of their terminals
DEVICES = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "cap_cmim": 2, "npn13G2": 4, "npn13g2": 4, "rppd": 3}

# MOS devices are symmetric in source and drain, so copies drawn either way round merge. Their
# junctions scale with area and perimeter, so the merged device carries the mean of each.
MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}
JUNCTIONS = ("as", "ad", "ps", "pd")
SWAPPED = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}


class NetlistError(ValueError):
    """An extracted netlist that cannot be merged."""


CAPACITANCE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
JUNCTION_SCALE = {"p": 1e-12, "u": 1e-6}


def value_of(text, quantity, scale):
    match = re.fullmatch(rf"([-+0-9.eE]+)([{''.join(scale)}]?)", text)
    if not match:
        raise NetlistError(f"unreadable {quantity} {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def _mos(nets, params):
    """Source and drain in name order, the junction values split out and swapped with them."""
    junctions, rest = {}, []
    for field in params:
        key, _, value = field.partition("=")
        if key.lower() in JUNCTIONS:
            junctions[key.lower()] = value_of(value, "junction value", JUNCTION_SCALE)
        else:
            rest.append(field)
    if len(junctions) not in (0, len(JUNCTIONS)):
        raise NetlistError(f"some of {', '.join(JUNCTIONS)} missing in: {' '.join(params)}")
    drain, gate, source, bulk = nets
    if source < drain:
        drain, source = source, drain
        junctions = {SWAPPED[key]: value for key, value in junctions.items()}
    return (drain, gate, source, bulk), tuple(rest), junctions


def merge(lines, heating=()):
    """Return the lines with identical devices on identical nets written once with m, and the
    wiring capacitors between the same two nets summed. heating lists (name prefix, kelvin) for
    npn13G2 devices that take a fixed temperature rise in place of the self-heating node."""
    out, devices, caps = [], {}, {}
    for line in lines:
        fields = line.split()
        if not fields or line.startswith(("*", ".")):
            out.append(("line", line))
            continue
        name = fields[0]
        if name[0] in "Xx":
            model = next((field for field in fields[1:] if field in DEVICES), None)
            if model is None:
                raise NetlistError(f"unknown device in: {line}")
            at = fields.index(model)
            if at - 1 != DEVICES[model]:
                raise NetlistError(f"{name}: {at - 1} terminals for {model}")
            params = [field for field in fields[at + 1:]]
            if model.lower() == "npn13g2":
                rise = next((kelvin for prefix, kelvin in heating if name.lower().startswith(prefix)), None)
                if rise is not None:
                    params += ["selft=0", f"dtemp={rise}"]
            if any(field.startswith("m=") for field in params):
                raise NetlistError(f"{name} already carries m")
            nets, junctions = tuple(fields[1:at]), {}
            if model in MOS:
                nets, params, junctions = _mos(nets, params)
            key = (model, nets, tuple(params))
            if key not in devices:
                devices[key] = [name, 0, {}, 0]
                out.append(("device", key))
            devices[key][1] += 1
            devices[key][3] += bool(junctions)
            for junction, value in junctions.items():
                devices[key][2][junction] = devices[key][2].get(junction, 0.0) + value
        elif name[0] in "Cc":
            if len(fields) != 4:
                raise NetlistError(f"unreadable capacitor: {line}")
            key = tuple(sorted(fields[1:3]))
            if key not in caps:
                caps[key] = [name, 0.0]
                out.append(("cap", key))
            caps[key][1] += value_of(fields[3], "capacitance", CAPACITANCE_SCALE)
        else:
            out.append(("line", line))
    text = []
    for kind, item in out:
        if kind == "line":
            text.append(item)
        elif kind == "device":
            model, nets, params = item
            name, count, junctions, sized = devices[item]
            if sized not in (0, count):
                raise NetlistError(f"{name}: junction sizes on {sized} of {count} parallel copies")
            sizes = [f"{key}={junctions[key] / count:.6g}" for key in JUNCTIONS if key in junctions]
            multiplier = [f"m={count}"] if count > 1 else []
            text.append(" ".join([name, *nets, model, *params, *sizes, *multiplier]))
        else:
            name, value = caps[item]
            text.append(f"{name} {item[0]} {item[1]} {value:.6g}")
    return text


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--dtemp", action="append", default=[], metavar="PREFIX=KELVIN",
                        help="fixed temperature rise for the npn13G2 devices whose names start so")
    args = parser.parse_args()
    try:
        heating = []
        for item in args.dtemp:
            prefix, _, kelvin = item.partition("=")
            heating.append((prefix.lower(), float(kelvin)))
        lines = pathlib.Path(args.source).read_text().splitlines()
        merged = merge(lines, heating)
    except (OSError, ValueError) as error:
        print(f"merge_parallel: {error}", file=sys.stderr)
        return 1
    header = f"* {pathlib.Path(args.source).name} with parallel devices merged, written by scripts/merge_parallel.py"
    pathlib.Path(args.target).write_text("\n".join([header, *merged]) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
