"""Writes the dither bits of the Icarus run as a PWL source for the transistor benches."""

import sys
from pathlib import Path

# Bit 0 is the seed's and holds from the start. Bit j leaves on the rising CLK edge
# j + 1/2 periods in, 10 ps after the middle of that 100 ps edge, with a 50 ps ramp.
LAUNCH = "60p"
RAMP = "50p"


def read_bits(path):
    words = Path(path).read_text().split()
    if len(words) < 2 or any(word not in ("0", "1") for word in words):
        raise SystemExit(f"{path}: not a list of dither bits")
    return [int(word) for word in words]


def pwl(bits):
    level = lambda bit: "{vdd}" if bit else "0"
    points = [f"0 {level(bits[0])}"]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            start = f"{index + 0.5}*tclk+{LAUNCH}"
            points.append(f"{{{start}}} {level(bits[index - 1])} {{{start}+{RAMP}}} {level(bits[index])}")
    return points


def main():
    bits = read_bits(sys.argv[1])
    print(f"* dither bits of rtl/dither_lfsr.sv from reset, {len(bits)} clocks")
    print("vdither_bits DITHER_BITS 0 pwl(" + "\n+ ".join(pwl(bits)) + ")")


if __name__ == "__main__":
    main()
