import subprocess
from pathlib import Path

import pytest

import lfsr

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "build" / "rtl" / "dither_bits.vvp"


def icarus_bits(count, folder):
    if not BENCH.is_file():
        pytest.fail(f"{BENCH} is missing: run make build")
    out = folder / "bits.txt"
    subprocess.run(["vvp", "-n", str(BENCH), f"+count={count}", f"+out={out}"], check=True, capture_output=True)
    return [int(word) for word in out.read_text().split()]


def test_model_equals_the_rtl(tmp_path):
    assert lfsr.bits(3000) == icarus_bits(3000, tmp_path)


def test_model_of_another_seed_differs(tmp_path):
    assert lfsr.bits(200, seed=0x1234) != icarus_bits(200, tmp_path)


def test_model_is_not_stuck():
    sequence = lfsr.bits(1000)
    assert 400 < sum(sequence) < 600


def test_zero_seed_is_refused():
    with pytest.raises(ValueError):
        lfsr.bits(10, seed=0)


def test_conversion_bits_follow_the_clock():
    # samples just after the falling edges 2, 3 and 7 periods in hold bits 1, 2 and 6
    sequence = [2 * bit - 1 for bit in lfsr.bits(8)]
    taken = [2.01 * 50e-9, 3.01 * 50e-9, 7.01 * 50e-9]
    assert lfsr.conversion_bits(taken, 50e-9) == [sequence[1], sequence[2], sequence[6]]


def test_the_built_pwl_carries_the_bits():
    text = (ROOT / "build" / "dither" / "dither.spice").read_text()
    sequence = lfsr.bits(100)
    changes = sum(first != second for first, second in zip(sequence, sequence[1:]))
    assert text.count("*tclk+60p+50p}") == changes
