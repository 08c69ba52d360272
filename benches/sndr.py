"""SNDR of a stage record, rebuilt with a fitted residue gain."""

import numpy as np


class RecordError(ValueError):
    pass


def _checked(name, values, length=None):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise RecordError(f"{name}: empty or not one-dimensional")
    if not np.all(np.isfinite(values)):
        raise RecordError(f"{name}: a value is not finite")
    if length is not None and values.size != length:
        raise RecordError(f"{name}: {values.size} values where {length} were expected")
    return values


def rebuild_fit(code, dither, residue, cycles, vref=0.5):
    """Fit k Vref/4 + r Vref/16 + a Vres to a sine of `cycles` periods in the record.

    The gain a is fitted together with the sine by linear least squares, which
    stands in for a converged GEC on a record far too short for it. Returns
    (sndr_db, gain) with gain = 1/a, the interstage gain that the fit found.
    """
    code = _checked("code", code)
    count = code.size
    dither = _checked("dither", dither, count)
    residue = _checked("residue", residue, count)
    if count < 16:
        raise RecordError(f"{count} samples are too few for a fit")
    if np.any(np.abs(code) > 4) or np.any(code != np.round(code)):
        raise RecordError("code: values outside the nine levels -4..4")
    if not np.all(np.isin(dither, (-1, 0, 1))):
        raise RecordError("dither: values other than -1, 0 and 1")
    if not 0 < cycles < count / 2:
        raise RecordError(f"{cycles} cycles can't be fitted in {count} samples")

    # Vin = k Vref/4 + r Vref/16 + a Vres = A cos + B sin + C
    phase = 2 * np.pi * cycles * np.arange(count) / count
    coarse = code * vref / 4 + dither * vref / 16
    basis = np.column_stack([-residue, np.cos(phase), np.sin(phase), np.ones(count)])
    solution, *_ = np.linalg.lstsq(basis, coarse, rcond=None)
    slope, cosine, sine, _ = solution
    if slope <= 0:
        raise RecordError(f"the residue enters with gain 1/{slope:.4g}: its sign or scale is wrong")

    error = coarse - basis @ solution
    signal = (cosine**2 + sine**2) / 2
    noise = np.mean(error**2)
    if noise <= 0:
        raise RecordError("the record fits the sine exactly, which no converter does")
    return 10 * np.log10(signal / noise), 1 / slope


def spectrum_sndr(samples, tone_bin):
    """SNDR in dB of a coherent record from its FFT, without a window.

    The tone must be the largest bin apart from DC. Everything else but DC counts as
    noise and distortion.
    """
    samples = _checked("samples", samples)
    count = samples.size
    if count < 64 or count & (count - 1):
        raise RecordError(f"{count} samples: the FFT needs a power of two, 64 or more")
    if not 0 < tone_bin < count // 2:
        raise RecordError(f"tone bin {tone_bin} outside 1..{count // 2 - 1}")
    power = np.abs(np.fft.rfft(samples)) ** 2
    power[1:-1] *= 2
    peak = 1 + int(np.argmax(power[1:]))
    if peak != tone_bin:
        raise RecordError(f"the largest bin is {peak}, not the tone's {tone_bin}")
    rest = np.sum(power[1:tone_bin]) + np.sum(power[tone_bin + 1:])
    if rest <= 0:
        raise RecordError("the record holds the tone alone, which no converter gives")
    return 10 * np.log10(power[tone_bin] / rest)


def read_window(path, count, columns=2):
    """A recorded window of `count` rows of `columns` numbers each, as an array."""
    try:
        rows = [line.split() for line in open(path).read().splitlines() if line.strip()]
    except OSError as error:
        raise RecordError(f"{path}: {error}") from None
    if len(rows) != count:
        raise RecordError(f"{path}: {len(rows)} rows where {count} were expected")
    if any(len(row) != columns for row in rows):
        raise RecordError(f"{path}: a row without {columns} numbers")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise RecordError(f"{path}: unparsed value ({error})") from None
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path}: a value is not finite")
    return table
