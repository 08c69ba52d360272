"""Python model of the dither LFSR: x^23 + x^18 + 1, shifting left, the bit out of the top."""

SEED = 0x2B5E1D
WIDTH = 23


def bits(count, seed=SEED):
    """The dither bit after reset and after each of the next count - 1 clocks."""
    if not 0 < seed < 1 << WIDTH:
        raise ValueError(f"seed {seed:#x} is not a nonzero {WIDTH}-bit state")
    state, out = seed, []
    for _ in range(count):
        out.append(state >> 22 & 1)
        feedback = (state >> 22 ^ state >> 17) & 1
        state = (state << 1 | feedback) & ((1 << WIDTH) - 1)
    return out


def conversion_bits(taken, tclk, seed=SEED):
    """The dither bit, +1 or -1, of conversions whose samples were taken at the given times.

    Bit j leaves on the rising CLK edge j + 1/2 periods in, and the sample that
    ends at the falling edge k periods in holds bit k - 1.
    """
    index = [int(round(moment / tclk)) - 1 for moment in taken]
    if min(index) < 0:
        raise ValueError("a sample was taken before the first clock period")
    sequence = bits(max(index) + 1, seed)
    return [2 * sequence[one] - 1 for one in index]
