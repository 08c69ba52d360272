import math

import numpy as np
import pytest

import model


# DECK SECTIONS
DECK = """title line
* SUPPLIES
vdd VDD 0 1.2
* The next line is no section.
* CLOCK, RANGE, DITHER OFF
vclk CLK 0 0
* KLU here
.option klu
.tran 1n 10n
"""


def test_sections_split_at_capital_headers():
    sections = model.deck_sections(DECK)
    assert sections["SUPPLIES"] == ["vdd VDD 0 1.2", "* The next line is no section."]
    assert sections["CLOCK"] == ["vclk CLK 0 0"]
    assert ".tran 1n 10n" not in sum(sections.values(), [])


def test_repeated_section_fails():
    with pytest.raises(model.BenchError):
        model.deck_sections(DECK + "* SUPPLIES\nvdd2 VDD2 0 1\n")


# TRANSISTOR GAIN POINTS
def test_first_conversion_of_each_segment_is_left_out():
    keep = model.fitted_points([0, 0, 0, 1, 1, 1, 2, 2])
    assert keep.tolist() == [False, True, True, False, True, True, False, True]


def test_gain_inputs_lie_inside_their_segments():
    for vin, level in model.gain_inputs():
        low, high, _ = model.SEGMENTS[level]
        assert low < vin < high
    assert sum(model.fitted_points([level for _, level in model.gain_inputs()])) == 7


# LOOP
def single_pole(a0=5000.0, pole=80e3, beta=0.15):
    frequency = np.logspace(2, 10, 321)
    amplifier = a0 / (1 + 1j * frequency / pole)
    return frequency, beta * amplifier, amplifier


def test_loop_parameters_of_a_single_pole():
    frequency, loop, amplifier = single_pole()
    a0, beta, crossover = model.loop_parameters(frequency, loop, amplifier)
    assert a0 == pytest.approx(5000, rel=1e-3)
    assert beta == pytest.approx(0.15, rel=1e-6)
    assert crossover == pytest.approx(80e3 * math.sqrt(750**2 - 1), rel=2e-3)


def test_loop_parameters_follow_beta():
    frequency, loop, amplifier = single_pole(beta=0.3)
    _, beta, crossover = model.loop_parameters(frequency, loop, amplifier)
    assert beta == pytest.approx(0.3, rel=1e-6)
    assert crossover == pytest.approx(80e3 * math.sqrt(1500**2 - 1), rel=2e-3)


@pytest.mark.parametrize("damage", ["short", "no crossing", "unequal", "falling"])
def test_garbled_loop_data_fails(damage):
    frequency, loop, amplifier = single_pole()
    if damage == "short":
        frequency, loop, amplifier = frequency[:2], loop[:2], amplifier[:2]
    elif damage == "no crossing":
        loop = loop * 0 + 0.5
    elif damage == "unequal":
        loop = loop[:-1]
    else:
        frequency = frequency[::-1]
    with pytest.raises(model.BenchError):
        model.loop_parameters(frequency, loop, amplifier)


# SETTLING
def exponential_step(tau=2.5e-9, start=2e-9, span=60e-9, height=-0.04, tail=0.0, slow=6e-9):
    """A step whose main part settles with tau, and an overshooting tail of the given size."""
    time_s = np.linspace(0, span, 12001)
    after = np.clip(time_s - start, 0, None)
    shape = 1 - np.exp(-after / tau) + tail * np.exp(-after / slow) * (1 - np.exp(-after / tau))
    return time_s, 0.1 + height * np.where(time_s > start, shape, 0)


def test_main_time_constant_of_a_step():
    time_s, wave = exponential_step()
    error, step = model.step_record(time_s, wave, 2e-9, 19e-9)
    assert model.settling_tau(time_s, error, 2e-9) == pytest.approx(2.5e-9, rel=1e-3)
    assert step == pytest.approx(-0.04, rel=1e-6)
    assert error[np.searchsorted(time_s, 21e-9)] == pytest.approx(-math.exp(-19 / 2.5), rel=2e-2)


def test_slower_step_gives_a_longer_time_constant():
    time_s, wave = exponential_step(tau=5e-9, span=150e-9)
    error, _ = model.step_record(time_s, wave, 2e-9, 19e-9)
    assert model.settling_tau(time_s, error, 2e-9) == pytest.approx(5e-9, rel=1e-3)


def test_overshooting_tail_is_signed_and_leaves_the_main_time_constant():
    time_s, wave = exponential_step(tau=1.5e-9, tail=0.01)
    error, _ = model.step_record(time_s, wave, 2e-9, 19e-9)
    assert model.settling_tau(time_s, error, 2e-9) == pytest.approx(1.5e-9, rel=0.05)
    assert error[np.searchsorted(time_s, 21e-9)] == pytest.approx(0.01 * math.exp(-19 / 6), rel=0.05)


@pytest.mark.parametrize("damage", ["unsettled", "short", "window", "flat"])
def test_bad_step_records_fail(damage):
    time_s, wave = exponential_step()
    if damage == "unsettled":
        time_s, wave = exponential_step(tau=20e-9)
    elif damage == "short":
        time_s, wave = time_s[:10], wave[:10]
    elif damage == "flat":
        wave = np.full_like(wave, 0.1)
    window = 80e-9 if damage == "window" else 19e-9
    with pytest.raises(model.BenchError):
        model.step_record(time_s, wave, 2e-9, window)


def test_ringing_step_gives_its_envelope():
    time_s = np.linspace(0, 200e-9, 40001)
    after = np.clip(time_s - 2e-9, 0, None)
    wave = 0.1 - 0.04 * np.where(time_s > 2e-9, 1 - np.exp(-after / 6e-9) * np.cos(2 * np.pi * after / 4e-9), 0)
    error, _ = model.step_record(time_s, wave, 2e-9, 60e-9)
    assert model.settling_tau(time_s, error, 2e-9) == pytest.approx(6e-9, rel=0.15)


def test_step_that_never_falls_fails():
    time_s = np.linspace(0, 60e-9, 601)
    with pytest.raises(model.BenchError):
        model.settling_tau(time_s, np.full(601, -0.5), 2e-9)


def test_settling_window_from_phase_edges():
    time_s = np.linspace(0, 100e-9, 100001)
    ph2 = np.where((time_s > 51e-9) & (time_s < 75.5e-9), 1.2, 0.0)
    dacen = np.where((time_s > 56e-9) & (time_s < 75.5e-9), 1.2, 0.0)
    window = model.settling_window(time_s, ph2, dacen, 1.2)
    assert window == pytest.approx(75.5e-9 - 0.3e-9 - 56e-9 - 0.5e-9, abs=2e-12)


# CAPACITORS
NETLIST = """xcs_p0a sum_p plate_p0 cap_cmim w=7.02u l=7.02u
xcs_p0b sum_p plate_p0 cap_cmim w=7.02u l=7.02u m=3
x30 sum_n plate_n5 cap_cmim l=7.02u w=7.02u m=4
xcf_p0 sum_p feedback_plate_p cap_cmim w=7.02u l=7.02u
x108 feedback_plate_n sum_n cap_cmim l=7.02u w=7.02u
xcd_p sum_p dither_plate_p cap_cmim w=3.51u l=7.02u
xcd_n sum_n dither_plate_n cap_cmim w=3.51u l=7.02u
cw1 plate_p1 sum_p 2f
cw2 sum_n plate_p2 100f
cw3 sum_p outp 50f
xtop_p sum_p ph1e vcmi vss sg13_lv_nmos w=24u l=0.13u
"""


def area(width, length):
    return width * length * 1e-3


def test_capacitor_ratios_from_a_netlist():
    found = model.summing_capacitors(NETLIST.splitlines())
    cs_cf, cd_cf, totals = model.capacitor_ratios(found, area)
    unit = area(7.02e-6, 7.02e-6)
    assert totals["cs", "p"] == pytest.approx(4 * unit + 2e-15)
    assert totals["cs", "n"] == pytest.approx(4 * unit)
    assert cs_cf == pytest.approx((8 * unit + 2e-15) / (2 * unit))
    assert cd_cf == pytest.approx(0.5)


def test_missing_feedback_capacitor_fails():
    lines = [line for line in NETLIST.splitlines() if "feedback_plate_n" not in line]
    with pytest.raises(model.BenchError):
        model.capacitor_ratios(model.summing_capacitors(lines), area)


@pytest.mark.parametrize("word, value", [("7.02u", 7.02e-6), ("3.6e-14", 3.6e-14), ("150f", 150e-15), ("1meg", 1e6), ("2", 2.0)])
def test_spice_numbers(word, value):
    assert model.spice_number(word) == pytest.approx(value)


def test_bad_spice_number_fails():
    with pytest.raises(model.BenchError):
        model.spice_number("w7u")


# MODEL ARGUMENTS
def test_model_arguments_carry_every_parameter():
    parameters = {"cs_cf": 4.002, "cd_cf": 0.25, "a0": 4662.0, "beta": 0.1518, "tau_ns": 1.46, "settle_ns": 15.67, "tail_ppm": 1418.0,
                  "offset_mv": -0.4, "noise_uv": 125.0, "thresholds_mv": np.array([-3.5, -1.5, -0.5, -0.5, 0.5, 0.5, 1.5, 3.5])}
    arguments = model.model_arguments(parameters)
    for name in ("cs_cf", "cd_cf", "a0", "beta", "tau_ns", "settle_ns", "tail_ppm", "offset_mv", "noise_uv"):
        assert arguments[name] == parameters[name]
    assert [arguments[f"th{index}_mv"] for index in range(8)] == [-3.5, -1.5, -0.5, -0.5, 0.5, 0.5, 1.5, 3.5]


def test_model_arguments_without_offsets_are_zero():
    arguments = model.model_arguments({"cs_cf": 4.0, "cd_cf": 0.25, "a0": 1e4, "beta": 0.2, "tau_ns": 1.0, "settle_ns": 19.0})
    assert arguments["offset_mv"] == 0 and arguments["noise_uv"] == 0 and arguments["tail_ppm"] == 0
    assert all(arguments[f"th{index}_mv"] == 0 for index in range(8))


# SETTLING TAIL
def test_tail_is_zero_for_a_single_pole():
    assert model.tail_ppm(-math.exp(-15.67 / 1.46), 1.46e-9, 15.67e-9) == pytest.approx(0, abs=1e-9)


def test_tail_is_what_the_main_pole_leaves_out():
    # a step that ends 1439 ppm beyond its final value, where the main pole alone leaves 21.6 ppm short
    assert model.tail_ppm(1439e-6, 1.46e-9, 15.67e-9) == pytest.approx(1439 + 1e6 * math.exp(-15.67 / 1.46), rel=1e-9)
    assert model.tail_ppm(-500e-6, 1e-9, 19e-9) == pytest.approx(-500, abs=0.01)


def test_tail_refuses_bad_input():
    for args in ((1e-3, 0.0, 15e-9), (1e-3, 1e-9, -1.0), (float("nan"), 1e-9, 15e-9)):
        with pytest.raises(model.BenchError):
            model.tail_ppm(*args)
