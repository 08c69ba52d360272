import numpy as np
import pytest

import record
from linefit import ramp_fit
from sndr import RecordError

THRESHOLDS = np.array([-437.5, -312.5, -187.5, -62.5, 62.5, 187.5, 312.5, 437.5]) * 1e-3


def ramp(gain=3.93, count=128, bows=None):
    """A dither-free ramp record; bows maps a code to the peak of a parabola added in its segment."""
    vin = np.linspace(-0.49, 0.49, count)
    code = np.sum(vin[None, :] > THRESHOLDS[:, None], axis=0) - 4
    residue = gain * (vin - code * 0.125) + 1e-3 * code
    for level, peak in (bows or {}).items():
        inside = code == level
        low, high = vin[inside].min(), vin[inside].max()
        shape = 1 - ((vin[inside] - (low + high) / 2) / ((high - low) / 2)) ** 2
        residue[inside] += peak * shape
    return vin, code, residue


def test_straight_ramp():
    gain, error, _ = ramp_fit(*ramp(3.93))
    assert gain == pytest.approx(3.93, rel=1e-9)
    assert error < 1e-12


def test_gain_factor_of_two():
    gain, _, _ = ramp_fit(*ramp(7.86))
    assert gain == pytest.approx(7.86, rel=1e-9)


def test_bow_is_measured():
    # a least-squares line through a parabola of peak p misses its ends by 2p/3 (continuous case)
    _, error, worst = ramp_fit(*ramp(bows={2: 1e-3}))
    assert worst == 2
    assert error == pytest.approx(2 / 3 * 1e-3, rel=0.1)


@pytest.mark.parametrize("first, second", [(1e-3, 0.4e-3), (0.4e-3, 1e-3)])
def test_worst_segment_either_order(first, second):
    _, error, worst = ramp_fit(*ramp(bows={-1: first, 1: second}))
    assert worst == (-1 if first > second else 1)
    assert error == pytest.approx(2 / 3 * max(first, second), rel=0.1)


def test_negative_bow_counts():
    _, error, _ = ramp_fit(*ramp(bows={0: -1e-3}))
    assert error == pytest.approx(2 / 3 * 1e-3, rel=0.1)


@pytest.mark.parametrize("damage", ["nan", "short", "empty", "flat"])
def test_garbled_ramp_fails(damage):
    vin, code, residue = ramp()
    if damage == "nan":
        residue[7] = np.nan
    elif damage == "short":
        code = code[:-2]
    elif damage == "empty":
        vin, code, residue = [], [], []
    elif damage == "flat":
        vin = np.zeros_like(vin)
    with pytest.raises(RecordError):
        ramp_fit(vin, code, residue)


def test_clipped_segment_shows_as_line_error():
    vin, code, residue = ramp(gain=9.0)
    clipped, peak = record.backend(residue)
    assert peak > 0.5
    _, error, _ = ramp_fit(vin, code, clipped)
    assert error > 5e-3
