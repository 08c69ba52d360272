import math

import numpy as np
import pytest

import noise


# HAND CASE
# 105 C, Cs 1200 fF, Cf 300 fF, Cd 75 fF, Cp 150 fF, G = 4:
# 2kT = 1.04417e-20 J, so sampling = sqrt(2kT 1.725 pF)/1.2 pF = 111.84 uV,
# Cf reset = sqrt(2kT/0.3 pF)/4 = 46.64 uV, dither = sqrt(2kT 75 fF)/0.3 pF/4 = 23.32 uV.
def test_ktc_terms_hand_case():
    terms = noise.ktc_terms(105, 1.2e-12, 0.3e-12, 75e-15, 150e-15, 4.0)
    assert terms["sampling_uv"] == pytest.approx(111.84, rel=2e-4)
    assert terms["cf_reset_uv"] == pytest.approx(46.64, rel=2e-4)
    assert terms["dither_uv"] == pytest.approx(23.32, rel=2e-4)


def test_ktc_terms_follow_capacitors():
    low = noise.ktc_terms(105, 1.08e-12, 0.27e-12, 67.5e-15, 150e-15, 4.0)
    typical = noise.ktc_terms(105, 1.2e-12, 0.3e-12, 75e-15, 150e-15, 4.0)
    assert low["cf_reset_uv"] == pytest.approx(typical["cf_reset_uv"] / math.sqrt(0.9), rel=1e-9)
    assert low["sampling_uv"] > typical["sampling_uv"]


def test_total_is_root_sum_of_squares():
    assert noise.total_uv({"a": 30.0, "b": 40.0}) == pytest.approx(50.0)
    assert noise.total_uv({"b": 40.0, "a": 30.0}) == pytest.approx(50.0)


def test_integrate_white_density():
    frequency = np.linspace(0, 1e6, 1001)
    density = np.full_like(frequency, 10e-9)
    assert noise.integrate_density(frequency, density) == pytest.approx(1e-10, rel=1e-12)


def test_input_referred_divides_by_gain():
    assert noise.input_referred_uv(1.6e-7, 4.0) == pytest.approx(100.0)


# BAD INPUT
@pytest.mark.parametrize("args", [
    (105, 0.0, 0.3e-12, 75e-15, 150e-15, 4.0),
    (105, 1.2e-12, -0.3e-12, 75e-15, 150e-15, 4.0),
    (105, 1.2e-12, 0.3e-12, float("nan"), 150e-15, 4.0),
    (105, 1.2e-12, 0.3e-12, 75e-15, None, 4.0),
    (105, 1.2e-12, 0.3e-12, 75e-15, 150e-15, 0.0),
    (-300, 1.2e-12, 0.3e-12, 75e-15, 150e-15, 4.0),
])
def test_ktc_terms_reject_bad_input(args):
    with pytest.raises(noise.NoiseError):
        noise.ktc_terms(*args)


def test_integrate_rejects_garbled_input():
    with pytest.raises(noise.NoiseError):
        noise.integrate_density([1.0, 2.0, 3.0], [1e-9, 1e-9])
    with pytest.raises(noise.NoiseError):
        noise.integrate_density([1.0, 3.0, 2.0], [1e-9, 1e-9, 1e-9])
    with pytest.raises(noise.NoiseError):
        noise.integrate_density([1.0, 2.0], [1e-9, float("inf")])


def test_total_rejects_missing_term():
    with pytest.raises(noise.NoiseError):
        noise.total_uv({})
    with pytest.raises(noise.NoiseError):
        noise.total_uv({"sampling_uv": 110.0, "ota_first_uv": None})


# NETLIST PARSING
def test_ota_instance_found_through_include(tmp_path):
    (tmp_path / "amplifier.spice").write_text(".subckt ota INP INN OUTP OUTN CMI BP BPC BNC BN VDD VSS\n.ends ota\n")
    (tmp_path / "netlist.spice").write_text(
        ".subckt mdac A B VDD VSS\n"
        "xota sum_p sum_n OUTP OUTN CMI BP BPC BNC BN\n"
        "+ VDD VSS ota\n"
        ".ends mdac\n"
        ".include amplifier.spice\n")
    assert noise.ota_instance(tmp_path / "netlist.spice") == ("xota", "sum_p", "sum_n")


def test_ota_instance_missing_raises(tmp_path):
    (tmp_path / "netlist.spice").write_text(".subckt mdac A B VDD VSS\nr1 A B 1k\n.ends mdac\n")
    with pytest.raises(noise.NoiseError):
        noise.ota_instance(tmp_path / "netlist.spice")
    (tmp_path / "other.spice").write_text(".subckt bias IREF VDD VSS\n.ends bias\n")
    with pytest.raises(noise.NoiseError):
        noise.ota_instance(tmp_path / "other.spice")


def test_flat_core_grouped_by_nets(tmp_path):
    (tmp_path / "extracted.spice").write_text(
        ".subckt mdac INP INN OUTP OUTN CMI VDD VSS\n"
        "X0 xota_fa sum_n xota_tail xota_tail sg13_lv_pmos w=10u l=0.2u\n"
        "X1 OUTP xota_o1a xota_so1 VSS sg13_lv_nmos w=2u l=0.2u\n"
        "X2 xota_so1 xota_o1a VSS VSS sg13_lv_nmos w=2u l=0.2u\n"
        "X3 OUTP CMI VDD VDD sg13_lv_pmos w=2.5u l=0.5u\n"
        "X4 xota_fa xota_o1a xota_sk1a VSS sg13_lv_nmos w=2u l=0.2u\n"
        "X5 OUTP PH1 OUTN VSS sg13_lv_nmos w=4u l=1u\n"
        "X6 sum_p PH1E VCMI VSS sg13_lv_nmos w=6u l=0.13u\n"
        "X7 xota_o1a xota_za VSS rppd l=1.5u w=1u\n"
        "X8 xota_o1b xota_zb VSS rppd l=1.5u w=1u\n"
        "C0 sum_p VSS 1f\n"
        ".ends mdac\n")
    path = tmp_path / "extracted.spice"
    assert noise.ota_instance(path) == (None, "sum_n", "sum_p")
    first, second, resistors = noise.noise_groups(path, None)
    assert first == ["onoise_n.xdut.x0.nsg13_lv_pmos", "onoise_n.xdut.x4.nsg13_lv_nmos"]
    assert second[:3] == ["onoise_n.xdut.x1.nsg13_lv_nmos", "onoise_n.xdut.x2.nsg13_lv_nmos", "onoise_n.xdut.x3.nsg13_lv_pmos"]
    assert resistors == ["onoise_n.xdut.x7.nr1", "onoise_n.xdut.x8.nr1"] == second[3:]
