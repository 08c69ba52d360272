"""Figures of the core ramp bench: interstage gain, straight-line error of each flash segment, peak residue."""

import os
from pathlib import Path

import numpy as np

import linefit
import record
import wrdata

CODES = [f"v(d{index})" for index in range(8)]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    count = 128 if float(os.environ["SIGNOFF_FAST_RANGE"]) > 0.5 else 64
    data = wrdata.read(folder / "ramp.dat")
    conversion = record.conversions(data, vdd, count, CODES, ("v(lp)", "v(ln)"), lead=record.LEAD, phases=("v(ph1e)", "v(ph2)"))
    vin = record.at(data["time"], data["v(inps)"] - data["v(inns)"], conversion["taken"])
    clipped, peak = record.backend(conversion["residue"])
    gain, error, worst = linefit.ramp_fit(vin, conversion["code"], clipped)
    table = np.column_stack([vin, conversion["code"], conversion["residue"]])
    np.savetxt(folder / "conversions.csv", table, delimiter=",", header="vin_v,code,residue_v", comments="", fmt=["%.7e", "%d", "%.7e"])
    wrdata.figure("gain", gain)
    wrdata.figure("line_error_mv", error * 1e3)
    wrdata.figure("worst_code", worst)
    wrdata.figure("peak_residue_mv", peak * 1e3)


if __name__ == "__main__":
    main()
