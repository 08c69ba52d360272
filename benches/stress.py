"""Worst device voltage on the boosted path, and DAC switches driven before DACEN."""

import re

import numpy as np

from sndr import RecordError

MOS = re.compile(r"(?i)^x\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sg13_lv_[np]mos\b")


def subcircuit_devices(text, name):
    """(instance, drain, gate, source) of every MOS in one .subckt of a netlist, and its ports."""
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s+([^\n]*(?:\n\+[^\n]*)*)\n(.*?)^\.ends", text)
    if not match:
        raise RecordError(f"the netlist has no .subckt {name}")
    ports = match[1].replace("\n+", " ").split()
    devices = []
    for line in match[2].replace("\n+", " ").split("\n"):
        found = MOS.match(line.strip())
        if found:
            devices.append((line.split()[0], found[1], found[2], found[3]))
    if not devices:
        raise RecordError(f".subckt {name} holds no MOS")
    return ports, devices


def worst_voltage(devices, waves):
    """Largest |V| gate-source, gate-drain or drain-source over time; returns (volts, device, pair)."""
    worst = (-1.0, None, None)
    for instance, drain, gate, source in devices:
        for pair in ((gate, source), (gate, drain), (drain, source)):
            for node in pair:
                if node not in waves:
                    raise RecordError(f"no waveform for node {node} of {instance}")
            value = float(np.max(np.abs(waves[pair[0]] - waves[pair[1]])))
            if value > worst[0]:
                worst = (value, instance, "-".join(pair))
    return worst
