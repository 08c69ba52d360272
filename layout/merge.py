#!/usr/bin/env python3
"""Merge the parallel fingers of Magic's flat extraction into multi-finger devices.

Magic writes every gate finger as a transistor of its own, so the drawn core
simulates about four times the MOS instances of its schematic, and run time
follows instances. Fingers of one model, width and length that share gate, bulk
and the pair of diffusion nets become one instance with m copies of a finger,
each carrying the group's mean junction geometry on each net. ngspice multiplies
currents and charges by m, so the merged netlist is the same circuit as Magic's.
The fingers are not folded into ng, because the PSP model gives a device of ng
fingers about a sixth less gate and drain capacitance than the same fingers as
single devices. Devices with every terminal on one net and capacitors with both
plates on one net are dropped. Every other line passes through unchanged.

The kit draws length and width mismatch once an instance, so a merged group takes
one such draw where Magic's fingers take one each. The merged netlist is the same
circuit without mismatch, and no bench samples mismatch on the drawn core. A finger
with zero junction area is refused, because the kit would compute its own.
"""

import re
import sys
from collections import OrderedDict

MOS = re.compile(r"^(?P<name>X\S+)\s+(?P<d>\S+)\s+(?P<g>\S+)\s+(?P<s>\S+)\s+(?P<b>\S+)\s+(?P<model>sg13_\w+mos)\s+(?P<params>.*)$",
                 re.IGNORECASE)
CAP = re.compile(r"^(?P<name>X\S+)\s+(?P<plus>\S+)\s+(?P<minus>\S+)\s+cap_cmim\s", re.IGNORECASE)
PARAM = re.compile(r"(\w+)=(\S+)")
SUMMED = ("ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class MergeError(ValueError):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnum]?)", text, re.IGNORECASE)
    if not match:
        raise MergeError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def microns(value, unit, scale):
    return f"{value / scale:.6g}{unit}"


def unfold(text):
    """Lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def merge(text):
    lines = unfold(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MergeError("no .subckt in the netlist")
    groups = OrderedDict()
    output = []
    dropped = 0
    for line in lines:
        mos = MOS.match(line)
        if mos:
            params = dict((key.lower(), value) for key, value in PARAM.findall(mos.group("params")))
            if "ng" in params or "m" in params:
                raise MergeError(f"{mos.group('name')} already has ng or m")
            for key in ("w", "l", *SUMMED):
                if key not in params:
                    raise MergeError(f"{mos.group('name')} has no {key}")
            if number(params["ad"]) <= 0 or number(params["as"]) <= 0:
                raise MergeError(f"{mos.group('name')} has no junction area")
            nets = {mos.group(key) for key in ("d", "g", "s", "b")}
            if len(nets) == 1:
                dropped += 1
                continue
            diffusion = tuple(sorted((mos.group("d"), mos.group("s"))))
            key = (mos.group("model").lower(), diffusion, mos.group("g"), mos.group("b"), params["w"], params["l"])
            if key not in groups:
                groups[key] = {"first": mos, "params": params, "fingers": 0, "area": {}, "perimeter": {}}
                output.append(key)
            group = groups[key]
            group["fingers"] += 1
            for net, area, perimeter in ((mos.group("d"), "ad", "pd"), (mos.group("s"), "as", "ps")):
                group["area"][net] = group["area"].get(net, 0.0) + number(params[area])
                group["perimeter"][net] = group["perimeter"].get(net, 0.0) + number(params[perimeter])
            continue
        cap = CAP.match(line)
        if cap and cap.group("plus") == cap.group("minus"):
            dropped += 1
            continue
        output.append(line)

    text_out = []
    for item in output:
        if isinstance(item, str):
            text_out.append(item)
            continue
        group = groups[item]
        first = group["first"]
        fingers = group["fingers"]
        drain, source = first.group("d"), first.group("s")
        if drain == source:
            raise MergeError(f"{first.group('name')} has its drain on its source")
        extra = " ".join(f"{key}={value}" for key, value in group["params"].items()
                         if key not in ("w", "l", *SUMMED))
        text_out.append(
            f"{first.group('name')} {first.group('d')} {first.group('g')} {first.group('s')} {first.group('b')} "
            f"{first.group('model')} w={group['params']['w']} l={group['params']['l']} m={fingers} "
            f"ad={microns(group['area'][drain] / fingers, 'p', 1e-12)} as={microns(group['area'][source] / fingers, 'p', 1e-12)} "
            f"pd={microns(group['perimeter'][drain] / fingers, 'u', 1e-6)} ps={microns(group['perimeter'][source] / fingers, 'u', 1e-6)}"
            + (f" {extra}" if extra else ""))
    counts = {"fingers": sum(group["fingers"] for group in groups.values()), "devices": len(groups), "dropped": dropped}
    return "\n".join(text_out) + "\n", counts


def main(argv):
    if len(argv) != 3:
        print("usage: merge.py EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as source:
            merged, counts = merge(source.read())
    except (OSError, MergeError) as error:
        print(f"merge: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as target:
        target.write("* Generated by layout/merge.py from Magic's extraction: parallel fingers merged\n")
        target.write(merged)
    print(f"merge: {counts['fingers']} fingers into {counts['devices']} devices, {counts['dropped']} shorted dummies dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
