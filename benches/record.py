"""Conversion records and power from stage waveforms."""

import numpy as np

from sndr import RecordError

# The residue is read 0.3 ns before PH2 falls, the latest moment at which the
# next stage may take it (the README's ports table).
LEAD = 0.3e-9


def crossings(time, wave, level, falling=True):
    """Times at which the wave crosses the level, by linear interpolation."""
    above = wave > level
    index = np.flatnonzero(above[:-1] & ~above[1:] if falling else ~above[:-1] & above[1:])
    share = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + share * (time[index + 1] - time[index])


def at(time, wave, moments):
    return np.interp(moments, time, wave)


def conversions(data, vdd, count, code_names, residue_pair, dither=None, enable=None, lead=0.0,
                phases=("v(xdut.ph1e)", "v(xdut.ph2)")):
    """The last `count` conversions: code k, dither bit r and residue.

    A conversion ends at the falling edge of PH2. The residue and the code are
    read `lead` seconds before it, where the next stage takes the residue. Its
    dither bit is the one latched when the sample was taken, at the falling
    edge of PH1E in the same cycle.
    """
    time = data["time"]
    early, second = phases
    ends = crossings(time, data[second], vdd / 2)
    samples = crossings(time, data[early], vdd / 2)
    if ends.size < count + 1:
        raise RecordError(f"{ends.size} conversions where {count + 1} were needed")
    ends = ends[-count:]
    taken = np.array([samples[samples < end][-1] if np.any(samples < end) else np.nan for end in ends])
    if not np.all(np.isfinite(taken)):
        raise RecordError("a conversion has no sampling edge before it")

    read = ends - lead
    high = np.array([at(time, data[name], read) > vdd / 2 for name in code_names])
    code = high.sum(axis=0) - len(code_names) // 2
    positive, negative = residue_pair
    residue = at(time, data[positive], read) - at(time, data[negative], read)
    bit = np.zeros(count)
    if dither is not None:
        bit = np.where(at(time, data[dither], taken) > vdd / 2, 1.0, -1.0)
        if enable is not None:
            bit = np.where(at(time, data[enable], taken) > vdd / 2, bit, 0.0)
    return {"code": code, "dither": bit, "residue": residue, "start": 2 * ends[0] - ends[1], "end": ends[-1], "taken": taken}


def average_power(data, start, end, supplies, currents=()):
    """Average power in W delivered over [start, end].

    supplies: (current vector, source volts) pairs for voltage sources, whose
    current ngspice counts into the positive node, so the power delivered is
    -V I. Each source is counted by the magnitude of its average, so a
    reference that sinks charge costs power as one that sources it.
    currents: (node voltage vector, amps) pairs for current sources feeding a node.
    """
    time = data["time"]
    inside = (time >= start) & (time <= end)
    if end <= start or np.count_nonzero(inside) < 10:
        raise RecordError("the power window holds too few points")
    span = time[inside]
    total = 0.0
    for name, volts in supplies:
        total += abs(-volts * np.trapezoid(data[name][inside], span) / (span[-1] - span[0]))
    for name, amps in currents:
        total += abs(amps * np.trapezoid(data[name][inside], span) / (span[-1] - span[0]))
    return total


# The backend digitizes the residue over +-0.5 V and clips beyond it.
BACKEND_RANGE = 0.5


def backend(residue):
    """The residue as the backend sees it, clipped to its range, and the peak before clipping."""
    residue = np.asarray(residue, dtype=float)
    if residue.size == 0 or not np.all(np.isfinite(residue)):
        raise RecordError("residue: empty or not finite")
    return np.clip(residue, -BACKEND_RANGE, BACKEND_RANGE), float(np.max(np.abs(residue)))


def code_margin(time, codes, dacen, ph2, vdd, after=0.0, band=0.1):
    """Smallest time from the last code edge to DACEN over the conversions, and how many had a code edge.

    A conversion runs from the rising to the falling edge of PH2, and only those
    that start after `after` count, so that the bench's warm-up is left out. Its code edge ends when the last D
    leaves the band from band*vdd to (1 - band)*vdd, and DACEN's edge is its
    rising vdd/2 crossing. A code that is still moving at DACEN gives a
    negative margin. Conversions in which no D moved have no edge.
    """
    rises = crossings(time, ph2, vdd / 2, falling=False)
    falls = crossings(time, ph2, vdd / 2)
    enables = crossings(time, dacen, vdd / 2, falling=False)
    low, high = band * vdd, (1 - band) * vdd
    margins = []
    for start in rises[rises > after]:
        later = falls[falls > start]
        if not later.size:
            break
        end = later[0]
        enable = enables[(enables > start) & (enables < end)]
        if enable.size != 1:
            raise RecordError(f"{enable.size} DACEN edges in the conversion from {start:.4g} s")
        inside = np.flatnonzero((time >= start) & (time <= end))
        settled = None
        for wave in codes:
            part = wave[inside]
            moving = np.flatnonzero((part > low) & (part < high))
            if not moving.size:
                continue
            last = inside[moving[-1]]
            if last + 1 >= time.size:
                raise RecordError("a code is still moving at the end of the record")
            level = high if wave[last + 1] >= high else low
            share = (level - wave[last]) / (wave[last + 1] - wave[last])
            edge = time[last] + share * (time[last + 1] - time[last])
            settled = edge if settled is None else max(settled, edge)
        if settled is not None:
            margins.append(enable[0] - settled)
    if not margins:
        raise RecordError("no code edge in any conversion")
    return min(margins), len(margins)


def check_dither(recorded, expected):
    """Fail unless the dither bits of the conversions equal the LFSR's, one for one."""
    recorded = np.asarray(recorded, dtype=float)
    expected = np.asarray(expected, dtype=float)
    if recorded.size == 0 or recorded.shape != expected.shape:
        raise RecordError(f"{recorded.size} recorded dither bits against {expected.size} expected")
    if not np.all(np.isin(recorded, (-1, 1))):
        raise RecordError("recorded dither bits other than -1 and 1: the dither was off or garbled")
    wrong = np.flatnonzero(recorded != expected)
    if wrong.size:
        raise RecordError(f"{wrong.size} dither bits differ from the LFSR, the first at conversion {wrong[0]}")
