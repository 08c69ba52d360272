"""Figures of the start-up bench: residue common mode at the last conversion."""

import os
from pathlib import Path

import record
import wrdata

VCM = 0.55


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = wrdata.read(folder / "startup.dat", ["v(lp)", "v(ln)", "v(xdut.ph2)", "v(vdd)"])
    ends = record.crossings(data["time"], data["v(xdut.ph2)"], vdd / 2)
    if ends.size < 2:
        raise record.RecordError("fewer than two conversions after the supply ramp")
    moment = ends[-1] - record.LEAD
    positive = record.at(data["time"], data["v(lp)"], moment)
    negative = record.at(data["time"], data["v(ln)"], moment)
    wrdata.figure("cm_error_mv", abs((positive + negative) / 2 - VCM) * 1e3)
    wrdata.figure("diff_error_mv", abs(positive - negative) * 1e3)
    wrdata.figure("supply_v", record.at(data["time"], data["v(vdd)"], moment))
    wrdata.figure("last_conversion_us", ends[-1] * 1e6)


if __name__ == "__main__":
    main()
