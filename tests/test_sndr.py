import numpy as np
import pytest

from sndr import RecordError, rebuild_fit

VREF = 0.5
THRESHOLDS = np.array([-437.5, -312.5, -187.5, -62.5, 62.5, 187.5, 312.5, 437.5]) * 1e-3


def synthetic(gain, noise_rms, count=64, cycles=29, seed=3, dither_sign=1):
    """A stage record with a known gain and a known rms error at the residue."""
    rng = np.random.default_rng(seed)
    amplitude = 0.5 * 10 ** (-1 / 20)
    vin = amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count + 0.3) + 2e-3
    code = np.sum(vin[None, :] > THRESHOLDS[:, None], axis=0) - 4
    dither = rng.choice([-1.0, 1.0], count)
    residue = gain * (vin - code * VREF / 4 - dither * VREF / 16)
    error = rng.normal(0, 1, count)
    error *= noise_rms / np.sqrt(np.mean(error**2))
    return code, dither_sign * dither, residue + error, amplitude


def test_known_gain_and_noise():
    code, dither, residue, amplitude = synthetic(3.93, 1e-3)
    sndr_db, gain = rebuild_fit(code, dither, residue, 29)
    expected = 10 * np.log10(amplitude**2 / 2 / (1e-3 / 3.93) ** 2)
    assert gain == pytest.approx(3.93, rel=2e-3)
    # four fitted parameters take 4 of the 64 degrees of freedom from the error
    assert sndr_db == pytest.approx(expected + 10 * np.log10(64 / 60), abs=0.7)


def test_gain_factor_of_two_is_seen():
    code, dither, residue, _ = synthetic(7.86, 1e-3)
    _, gain = rebuild_fit(code, dither, residue, 29)
    assert gain == pytest.approx(7.86, rel=2e-3)


def test_more_error_lowers_sndr():
    low = rebuild_fit(*synthetic(3.95, 0.5e-3)[:3], 29)[0]
    high = rebuild_fit(*synthetic(3.95, 2e-3)[:3], 29)[0]
    assert low - high == pytest.approx(12.04, abs=1.0)


def test_swapped_dither_sign_is_seen():
    good = rebuild_fit(*synthetic(3.95, 0.2e-3)[:3], 29)[0]
    swapped = rebuild_fit(*synthetic(3.95, 0.2e-3, dither_sign=-1)[:3], 29)[0]
    assert good > 65
    assert swapped < 40


def test_inverted_residue_fails():
    code, dither, residue, _ = synthetic(3.95, 1e-3)
    with pytest.raises(RecordError):
        rebuild_fit(code, dither, -residue, 29)


@pytest.mark.parametrize("damage", ["nan", "short", "empty", "code", "dither"])
def test_garbled_record_fails(damage):
    code, dither, residue, _ = synthetic(3.95, 1e-3)
    if damage == "nan":
        residue[5] = np.nan
    elif damage == "short":
        residue = residue[:-1]
    elif damage == "empty":
        code, dither, residue = [], [], []
    elif damage == "code":
        code[3] = 5
    elif damage == "dither":
        dither[2] = 0.5
    with pytest.raises(RecordError):
        rebuild_fit(code, dither, residue, 29)
