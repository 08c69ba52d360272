"""Gain and straight-line error of a residue ramp."""

import numpy as np

from sndr import RecordError, _checked


def ramp_fit(vin, code, residue, least=3):
    """Return (gain, line_error, worst_code) of a dither-free ramp.

    The gain is the one slope common to every flash segment, each with its own
    offset. The line error is the largest departure of a sample from the
    straight line fitted to its own segment; segments with fewer than `least`
    samples have no line of their own and are skipped.
    """
    vin = _checked("vin", vin)
    code = _checked("code", code, vin.size)
    residue = _checked("residue", residue, vin.size)
    if np.any(code != np.round(code)):
        raise RecordError("code: values that are not whole levels")

    segments = [level for level in np.unique(code) if np.sum(code == level) >= least]
    if not segments:
        raise RecordError(f"no flash segment holds {least} samples")
    kept = np.isin(code, segments)
    if np.ptp(vin[kept]) <= 0:
        raise RecordError("vin: the ramp does not move")

    # one slope, an offset a segment
    columns = [vin[kept]] + [(code[kept] == level).astype(float) for level in segments]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), residue[kept], rcond=None)
    gain = solution[0]

    worst, worst_code = -1.0, None
    for level in segments:
        inside = code == level
        fit = np.polyval(np.polyfit(vin[inside], residue[inside], 1), vin[inside])
        error = np.max(np.abs(residue[inside] - fit))
        if error > worst:
            worst, worst_code = error, int(level)
    return gain, worst, worst_code
