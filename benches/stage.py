"""Figures of the stage bench: SNDR with the fitted gain, peak residue, power, device stress and code margin."""

import os
from pathlib import Path

import numpy as np

import lfsr
import record
import sndr
import stress
import wrdata

SAMPLES, BIN = 64, 29
CODES = [f"v(d{index})" for index in range(8)]
REFERENCES = [("i(vrefp)", 0.8), ("i(vrefn)", 0.3), ("i(vvcm)", 0.55), ("i(vvcmi)", 0.25)]


def boosted_waves(netlist, data, vdd):
    """Devices of both bootstraps and of the MDAC sampling switches, with their node waveforms."""
    devices, waves = [], {}
    ports, inside = stress.subcircuit_devices(netlist, "bootstrap")
    for side in "pn":
        outside = {"VIN": f"v(in{side})", "GATE": f"v(xdut.gate{side})", "PH1": "v(xdut.ph1)"}
        for port in ports:
            waves[f"{side}:{port}"] = _wave(data, outside.get(port), port, vdd)
        for instance, *nodes in inside:
            for node in nodes:
                if f"{side}:{node}" not in waves:
                    waves[f"{side}:{node}"] = _wave(data, f"v(xdut.xboot{side}.{node.lower()})", node, vdd)
            devices.append((f"xboot{side}.{instance}", *(f"{side}:{node}" for node in nodes)))

    ports, inside = stress.subcircuit_devices(netlist, "mdac")
    outside = {"INP": "v(inp)", "INN": "v(inn)", "GATEP": "v(xdut.gatep)", "GATEN": "v(xdut.gaten)"}
    for instance, drain, gate, source in inside:
        nodes = [f"v(xdut.xmdac.{node.lower()})" if node not in ports else outside.get(node) for node in (drain, gate, source)]
        if gate in ("GATEP", "GATEN") and all(name in data for name in nodes):
            for node, name in zip((drain, gate, source), nodes):
                waves[f"mdac:{node}"] = data[name]
            devices.append((f"xmdac.{instance}", f"mdac:{drain}", f"mdac:{gate}", f"mdac:{source}"))
    if not any(name.startswith("xmdac.") for name, *_ in devices):
        raise sndr.RecordError("no MDAC sampling switch was found with its waveforms")
    return devices, waves


def _wave(data, name, port, vdd):
    if port == "VDD":
        return np.full_like(data["time"], vdd)
    if port == "VSS":
        return np.zeros_like(data["time"])
    if name not in data:
        raise sndr.RecordError(f"the stage bench saved no {name}")
    return data[name]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    # CONVERSIONS
    data = wrdata.read(folder / "stage.dat")
    conversion = record.conversions(data, vdd, SAMPLES, CODES, ("v(lp)", "v(ln)"), "v(dither)", "v(dither_en)", record.LEAD)
    tclk = 50e-9 if float(os.environ["SIGNOFF_FAST_RANGE"]) > 0.5 else 200e-9
    record.check_dither(conversion["dither"], lfsr.conversion_bits(conversion["taken"], tclk))
    clipped, peak = record.backend(conversion["residue"])
    sndr_db, gain = sndr.rebuild_fit(conversion["code"], conversion["dither"], clipped, BIN)
    table = np.column_stack([conversion["code"], conversion["dither"], conversion["residue"]])
    np.savetxt(folder / "conversions.csv", table, delimiter=",", header="code,dither,residue_v", comments="", fmt=["%d", "%d", "%.7e"])

    # POWER
    power = record.average_power(data, conversion["start"], conversion["end"], [("i(vdd)", vdd), *REFERENCES], [("v(iref)", 10e-6)])

    # DEVICE STRESS, after the first conversion so that the bench's own power-up is left out
    boost = wrdata.read(folder / "boost.dat")
    first = record.crossings(data["time"], data["v(xdut.ph2)"], vdd / 2)[0]
    later = boost["time"] >= first
    devices, waves = boosted_waves((folder / "cells.spice").read_text(), boost, vdd)
    worst, device, pair = stress.worst_voltage(devices, {name: wave[later] for name, wave in waves.items()})

    # CODE EDGES BEFORE DACEN
    margin, edges = record.code_margin(data["time"], [data[name] for name in CODES], data["v(xdut.dacen)"], data["v(xdut.ph2)"], vdd, conversion["start"])

    wrdata.figure("sndr_db", sndr_db)
    wrdata.figure("gain_fit", gain)
    wrdata.figure("peak_residue_mv", peak * 1e3)
    wrdata.figure("power_mw", power * 1e3)
    wrdata.figure("stress_v", worst)
    print(f"stress_device: {device} {pair}")
    wrdata.figure("code_margin_ns", margin * 1e9)
    wrdata.figure("code_edges", edges)


if __name__ == "__main__":
    main()
