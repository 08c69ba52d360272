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


# SPECTRUM
def tone(amplitude, bin_index, count=16384, phase=0.4):
    return amplitude * np.sin(2 * np.pi * bin_index * np.arange(count) / count + phase)


def test_spectrum_sndr_of_sine_and_known_noise():
    from sndr import spectrum_sndr
    rng = np.random.default_rng(7)
    noise = rng.normal(0, 1, 16384)
    noise *= 100e-6 / np.sqrt(np.mean((noise - noise.mean()) ** 2))
    record = tone(0.5 * 10 ** (-1 / 20), 7457) + noise + 3e-3
    expected = 10 * np.log10((0.5 * 10 ** (-1 / 20)) ** 2 / 2 / 100e-6**2)
    assert spectrum_sndr(record, 7457) == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("first, second", [(0.4, 0.004), (0.004, 0.4)])
def test_spectrum_sndr_two_tones_both_orders(first, second):
    from sndr import spectrum_sndr
    record = tone(first, 7457) + tone(second, 2001)
    larger, smaller = max(first, second), min(first, second)
    if first > second:
        assert spectrum_sndr(record, 7457) == pytest.approx(20 * np.log10(larger / smaller), abs=1e-6)
    else:
        with pytest.raises(RecordError):
            spectrum_sndr(record, 7457)
        assert spectrum_sndr(record, 2001) == pytest.approx(20 * np.log10(larger / smaller), abs=1e-6)


@pytest.mark.parametrize("count", [16383, 100, 32])
def test_spectrum_needs_a_power_of_two(count):
    from sndr import spectrum_sndr
    with pytest.raises(RecordError):
        spectrum_sndr(tone(0.4, 7, count), 7)


def test_read_window(tmp_path):
    from sndr import read_window
    path = tmp_path / "window.txt"
    path.write_text("".join(f"{0.1 * index:.6f} {0.2 * index:.6f}\n" for index in range(8)))
    table = read_window(path, 8)
    assert table.shape == (8, 2)
    assert table[3, 1] == pytest.approx(0.6)


@pytest.mark.parametrize("damage", ["short", "garbled", "column", "nan", "missing"])
def test_garbled_or_short_window_fails(tmp_path, damage):
    from sndr import read_window
    path = tmp_path / "window.txt"
    rows = [f"{0.1 * index:.6f} {0.2 * index:.6f}" for index in range(8)]
    if damage == "short":
        rows = rows[:7]
    elif damage == "garbled":
        rows[4] = "0.4 x0.8"
    elif damage == "column":
        rows[2] = "0.2"
    elif damage == "nan":
        rows[5] = "nan 1.0"
    if damage != "missing":
        path.write_text("\n".join(rows) + "\n")
    with pytest.raises(RecordError):
        read_window(path, 8)
