import numpy as np
import pytest

import record
from sndr import RecordError

VDD = 1.2


def clocked(count=6, period=50e-9, step=0.1e-9):
    """Waveforms of a few conversions whose codes, dither bits and residues are known."""
    time = np.arange(0, (count + 0.5) * period, step)
    phase = (time % period) / period
    data = {"time": time,
            "v(xdut.ph1e)": np.where(phase < 0.47, VDD, 0.0),
            "v(xdut.ph2)": np.where((phase > 0.5) & (phase < 0.98), VDD, 0.0)}
    cycle = np.floor(time / period)
    levels = np.array([1, 3, 5, 7, 2, 6, 4, 0])[:count]
    bits = np.array([1, 0, 0, 1, 1, 0, 1, 0])[:count]
    held = levels[cycle.astype(int).clip(0, count - 1)]
    for index in range(8):
        data[f"v(d{index})"] = np.where(held > index, VDD, 0.0)
    data["v(dither)"] = np.where(bits[cycle.astype(int).clip(0, count - 1)] > 0, VDD, 0.0)
    data["v(dither_en)"] = np.full_like(time, VDD)
    data["v(lp)"] = 0.55 + 0.01 * cycle
    data["v(ln)"] = 0.55 - 0.01 * cycle
    return data, levels - 4, np.where(bits > 0, 1.0, -1.0)


def test_codes_bits_and_residues():
    data, codes, bits = clocked()
    names = [f"v(d{index})" for index in range(8)]
    found = record.conversions(data, VDD, 5, names, ("v(lp)", "v(ln)"), "v(dither)", "v(dither_en)")
    # the last five of six conversions
    assert list(found["code"]) == list(codes[1:])
    assert list(found["dither"]) == list(bits[1:])
    assert found["residue"] == pytest.approx(0.02 * np.arange(1, 6), abs=1e-9)


def test_dither_off_gives_zero():
    data, _, _ = clocked()
    data["v(dither_en)"][:] = 0
    names = [f"v(d{index})" for index in range(8)]
    found = record.conversions(data, VDD, 5, names, ("v(lp)", "v(ln)"), "v(dither)", "v(dither_en)")
    assert not np.any(found["dither"])


def test_too_short_fails():
    data, _, _ = clocked()
    names = [f"v(d{index})" for index in range(8)]
    with pytest.raises(RecordError):
        record.conversions(data, VDD, 6, names, ("v(lp)", "v(ln)"))


def test_falling_and_rising_crossings():
    time = np.linspace(0, 4, 401)
    wave = np.sin(np.pi * time)
    assert record.crossings(time, wave, 0.5, falling=True) == pytest.approx([5 / 6, 2 + 5 / 6], abs=1e-3)
    assert record.crossings(time, wave, 0.5, falling=False) == pytest.approx([1 / 6, 2 + 1 / 6], abs=1e-3)


def test_power_of_known_currents():
    time = np.linspace(0, 1e-6, 1001)
    data = {"time": time,
            "i(vdd)": np.where(time < 0.5e-6, -2e-3, -1e-3),  # ngspice counts current into the positive node
            "i(vrefn)": np.full_like(time, 1e-4),             # a reference that sinks
            "v(iref)": np.full_like(time, 0.5)}
    power = record.average_power(data, 0, 1e-6, [("i(vdd)", 1.2), ("i(vrefn)", 0.3)], [("v(iref)", 10e-6)])
    assert power == pytest.approx(1.2 * 1.5e-3 + 0.3 * 1e-4 + 0.5 * 10e-6, rel=1e-3)


def test_power_window_must_hold_points():
    time = np.linspace(0, 1e-6, 101)
    data = {"time": time, "i(vdd)": np.full_like(time, -1e-3)}
    with pytest.raises(RecordError):
        record.average_power(data, 0.5e-6, 0.5e-6, [("i(vdd)", 1.2)])


def test_lead_reads_before_the_edge():
    data, _, _ = clocked()
    # a 1 ns glitch on the residue right at the end of every PH2
    phase = (data["time"] % 50e-9) / 50e-9
    glitch = (phase > 0.975) & (phase < 0.985)
    data["v(lp)"] = np.where(glitch, 0.9, data["v(lp)"])
    names = [f"v(d{index})" for index in range(8)]
    late = record.conversions(data, VDD, 5, names, ("v(lp)", "v(ln)"))
    early = record.conversions(data, VDD, 5, names, ("v(lp)", "v(ln)"), lead=2e-9)
    assert early["residue"] == pytest.approx(0.02 * np.arange(1, 6), abs=1e-9)
    assert np.all(late["residue"] > 0.3)


# BACKEND RANGE
def test_backend_clips_and_gives_the_peak():
    clipped, peak = record.backend([0.1, -0.62, 0.5, 0.3])
    assert list(clipped) == pytest.approx([0.1, -0.5, 0.5, 0.3])
    assert peak == pytest.approx(0.62)


@pytest.mark.parametrize("residue", [[], [0.1, np.nan], [np.inf]])
def test_backend_garbled_residue_fails(residue):
    with pytest.raises(RecordError):
        record.backend(residue)


# CODE MARGIN
def coded(edges, period=50e-9, step=10e-12, dacen_at=6e-9):
    """PH2 from 0.5 to 0.98 of each period, DACEN rising dacen_at after PH2, and D edges.

    edges maps a period to (code index, start of a 200 ps edge after PH2, rising).
    """
    count = 5
    time = np.arange(0, count * period, step)
    phase = time % period
    data = {"time": time,
            "v(ph2)": np.where((phase > 0.5 * period) & (phase < 0.98 * period), VDD, 0.0),
            "v(dacen)": np.where((phase > 0.5 * period + dacen_at) & (phase < 0.98 * period), VDD, 0.0)}
    codes = [np.zeros_like(time) for _ in range(8)]
    for cycle, (index, start, rising) in edges.items():
        begin = cycle * period + 0.5 * period + start
        ramp = np.clip((time - begin) / 200e-12, 0, 1)
        level = codes[index][np.searchsorted(time, begin) - 1] / VDD
        codes[index] = np.where(time < begin, codes[index], VDD * (ramp if rising else level * (1 - ramp)))
    return data, codes


def test_code_margin_known_answer():
    data, codes = coded({1: (2, 4e-9, True), 2: (5, 3e-9, True)})
    margin, edges = record.code_margin(data["time"], codes, data["v(dacen)"], data["v(ph2)"], VDD)
    # the edge leaves the 10-90% band 180 ps after it starts
    assert margin == pytest.approx(6e-9 - 4.18e-9, abs=1e-11)
    assert edges == 2


@pytest.mark.parametrize("first, second", [(4.5e-9, 3e-9), (3e-9, 4.5e-9)])
def test_code_margin_latest_edge_either_order(first, second):
    data, codes = coded({1: (0, first, True), 3: (7, second, True)})
    margin, _ = record.code_margin(data["time"], codes, data["v(dacen)"], data["v(ph2)"], VDD)
    assert margin == pytest.approx(6e-9 - max(first, second) - 0.18e-9, abs=1e-11)


def test_code_margin_falling_edge_and_late_code():
    data, codes = coded({1: (4, 2e-9, True), 2: (4, 6.5e-9, False)})
    margin, _ = record.code_margin(data["time"], codes, data["v(dacen)"], data["v(ph2)"], VDD)
    assert margin == pytest.approx(6e-9 - 6.68e-9, abs=1e-11)


def test_code_margin_without_edges_fails():
    data, codes = coded({})
    with pytest.raises(RecordError):
        record.code_margin(data["time"], codes, data["v(dacen)"], data["v(ph2)"], VDD)


def test_code_margin_leaves_out_the_warm_up():
    data, codes = coded({1: (2, 6.5e-9, True), 3: (5, 3e-9, True)})
    margin, edges = record.code_margin(data["time"], codes, data["v(dacen)"], data["v(ph2)"], VDD, after=100e-9)
    assert margin == pytest.approx(6e-9 - 3.18e-9, abs=1e-11)
    assert edges == 1


def test_code_margin_without_dacen_fails():
    data, codes = coded({1: (2, 4e-9, True)})
    with pytest.raises(RecordError):
        record.code_margin(data["time"], codes, np.zeros_like(data["time"]), data["v(ph2)"], VDD)


# DITHER SEQUENCE
def test_dither_equal_passes():
    record.check_dither([1, -1, -1, 1], [1, -1, -1, 1])


@pytest.mark.parametrize("recorded", [[1, -1, 1, 1], [1, -1, -1], [], [1, 0, -1, 1], [1, -1, -1, 1, 1]])
def test_dither_wrong_short_or_garbled_fails(recorded):
    with pytest.raises(RecordError):
        record.check_dither(recorded, [1, -1, -1, 1])
