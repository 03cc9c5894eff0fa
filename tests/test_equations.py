import math

import pytest

from elect.sizing.equations import (body_factor, bulk_transconductance, damping, dc_gain, dominant_pole,
                                    first_stage_cmrr, first_stage_gain, gain_bandwidth, input_noise_density,
                                    pair_noise_density, parallel, pole_coefficients, to_db, zero)


def near(expected):
    # Set abs to 0, because approx keeps its 1e-12 absolute tolerance beside rel and
    # that alone would pass any transconductance, capacitance or noise density.
    return pytest.approx(expected, rel=1e-9, abs=0)


# Input device and first stage

def test_bulk_transconductance_and_body_factor():
    assert bulk_transconductance(70e-6, 0.2) == near(0.2 * 70e-6)
    assert body_factor(0.45, 0.8, 0.3) == near(0.45 / (2 * math.sqrt(1.1)))
    assert body_factor(-0.45, 0.8, -0.2) == near(0.45 / (2 * math.sqrt(0.6)))


@pytest.mark.parametrize("vbs", [-0.8, -0.9])
def test_body_factor_refuses_bias_past_surface_potential(vbs):
    with pytest.raises(ValueError, match=r"^vbs = "):
        body_factor(0.45, 0.8, vbs)


def test_parallel_either_order_and_open_side():
    assert parallel(1e6, 580e3) == near(1e6 * 580e3 / 1.58e6)
    assert parallel(580e3, 1e6) == near(1e6 * 580e3 / 1.58e6)
    assert parallel(250e3, math.inf) == 250e3
    assert parallel(math.inf, 250e3) == 250e3


def test_first_stage_gain_with_r_above_and_below_ro1():
    assert first_stage_gain(12e-6, 1e6, 580e3) == near(12e-6 * (1e6 * 580e3 / 1.58e6) / 2)
    assert first_stage_gain(12e-6, 250e3, 1.535e6) == near(12e-6 * (250e3 * 1.535e6 / 1.785e6) / 2)
    assert first_stage_gain(12e-6, 250e3) == near(1.5)


def test_first_stage_cmrr():
    assert first_stage_cmrr(70e-6, 300e3) == near(70e-6 * 300e3 / 2)


# Frequency response

def test_dc_gain_with_r_below_and_above_ro1():
    assert dc_gain(12e-6, 170e-6, 140e-6, 300e3, 1.2e6, 210e3, 230e3) == near(
        12e-6 * 170e-6 * 140e-6 * (300e3 * 1.2e6 / 1.5e6) * 210e3 * 230e3 / 2)
    assert dc_gain(12e-6, 170e-6, 140e-6, 2e6, 1.2e6, 210e3, 230e3) == near(
        12e-6 * 170e-6 * 140e-6 * (2e6 * 1.2e6 / 3.2e6) * 210e3 * 230e3 / 2)


def test_dominant_pole():
    assert dominant_pole(170e-6, 140e-6, 300e3, 1.2e6, 210e3, 230e3, 600e-15) == near(
        2 / (170e-6 * 140e-6 * (300e3 * 1.2e6 / 1.5e6) * 210e3 * 230e3 * 600e-15))


def test_zero_changes_sign_with_compensation_balance():
    # 2 CC1 gm5 = 1.7e-16 above CC2 gm3 = 2.4e-18
    left = zero(60e-6, 170e-6, 500e-15, 40e-15)
    assert left == near(170e-6 * 60e-6 / (2 * 500e-15 * 170e-6 - 40e-15 * 60e-6))
    assert left > 0

    # 2 CC1 gm5 = 4e-18 below CC2 gm3 = 1.2e-17
    right = zero(300e-6, 20e-6, 100e-15, 40e-15)
    assert right == near(20e-6 * 300e-6 / (2 * 100e-15 * 20e-6 - 40e-15 * 300e-6))
    assert right < 0

    assert zero(300e-6, 300e-6, 1e-12, 2e-12) == math.inf


def test_pole_coefficients_and_damping():
    a, b = pole_coefficients(60e-6, 170e-6, 140e-6, 210e3, 500e-15, 40e-15, 10e-12)
    assert a == near(40e-15 * 10e-12 * (2 * 170e-6 + 60e-6) / (60e-6 * 170e-6 * 140e-6))
    assert b == near((500e-15 * 10e-12 + 40e-15 * 10e-12 * 170e-6 * 210e3)
                       / (500e-15 * 170e-6 * 140e-6 * 210e3))

    # closed form of TCAS-I paper (10)
    xi = damping(60e-6, 170e-6, 140e-6, 210e3, 500e-15, 40e-15, 10e-12)
    assert xi == near(b / (2 * math.sqrt(a)))
    assert xi == near((500e-15 + 40e-15 * 170e-6 * 210e3) / (2 * 500e-15 * 210e3)
                        * math.sqrt(10e-12 * 60e-6 / (170e-6 * 140e-6 * 40e-15 * (2 * 170e-6 + 60e-6))))


def test_gain_bandwidth():
    assert gain_bandwidth(15e-6, 600e-15) == near(15e-6 / 600e-15)


# Noise and dB

def test_input_noise_density():
    assert input_noise_density(65e-6, 40e-6, 12e-6, 250e3, 1.5e6, 300.0) == near(
        2 * (2 / 3) * 4 * 1.380649e-23 * 300 / 12e-6 * (65e-6 / 12e-6 + 40e-6 / 12e-6)
        + 4 * 1.380649e-23 * 300 * 250e3 * (1 / (12e-6 * 1.5e6)) ** 2 * (1 + (1 + 2 * 1.5e6 / 250e3) ** 2))


def test_pair_noise_density():
    assert pair_noise_density(65e-6, 12e-6, 300.0) == near(
        16 / 3 * 1.380649e-23 * 300 / (65e-6 * (12e-6 / 65e-6) ** 2))


def test_to_db():
    assert to_db(1000.0) == near(60.0)
    assert to_db(0.5) == near(20 * math.log10(0.5))


# Refusals

REFUSED = [
    (first_stage_gain, dict(gmb=12e-6, r=-250e3), "r"),
    (dominant_pole, dict(gm5=162e-6, gm7=150e-6, r=250e3, ro1=1.535e6, ro2=214e3, ro3=224e3, cc1=0.0), "cc1"),
    (gain_bandwidth, dict(gmb=math.nan, cc1=550e-15), "gmb"),
    (zero, dict(gm3=65e-6, gm5=162e-6, cc1=550e-15, cc2="30f"), "cc2"),
    (dc_gain, dict(gmb=12e-6, gm5=162e-6, gm7=150e-6, r=250e3, ro1=1.535e6, ro2=214e3, ro3=None), "ro3"),
    (pair_noise_density, dict(gm1=65e-6, gmb=12e-6, temp_k=True), "temp_k"),
    (first_stage_cmrr, dict(gm3=65e-6, r=math.inf), "r"),
]


@pytest.mark.parametrize("function, arguments, parameter", REFUSED,
                         ids=[f"{function.__name__}-{parameter}" for function, _, parameter in REFUSED])
def test_bad_argument_refused_by_name(function, arguments, parameter):
    with pytest.raises(ValueError, match=rf"^{parameter} = .* allowed (range )?0 < {parameter} < inf"):
        function(**arguments)


# Thesis design point

def test_thesis_design_point(capsys):
    gmb, gm1, gm3, gm5, gm7 = 12e-6, 65e-6, 65e-6, 162e-6, 150e-6
    r, ro1, ro2, ro3 = 250e3, 1535e3, 214e3, 224e3
    cc1, cc2, cl = 550e-15, 30e-15, 20e-12

    gbw_mhz = gain_bandwidth(gmb, cc1) / (2 * math.pi) / 1e6
    a0_db = to_db(dc_gain(gmb, gm5, gm7, r, ro1, ro2, ro3))
    xi = damping(gm3, gm5, gm7, ro2, cc1, cc2, cl)
    z1_mhz = zero(gm3, gm5, cc1, cc2) / (2 * math.pi) / 1e6
    ad_ideal = first_stage_gain(gmb, r)
    ad_loaded = first_stage_gain(gmb, r, ro1)
    cmrr_db = to_db(first_stage_cmrr(gm3, r))

    with capsys.disabled():
        print()
        print(f"GBW {gbw_mhz:.2f} MHz, NEWCAS 2015 Table II 3.6 MHz, thesis 3.5 MHz")
        print(f"A0 {a0_db:.1f} dB, thesis Section 2.3.2.4 61 dB")
        print(f"damping {xi:.3f}, z1 {z1_mhz:.2f} MHz")
        print(f"first stage gain {ad_ideal:.3f} V/V with R alone, {ad_loaded:.3f} V/V with R // Ro1")
        print(f"CMRR (2-10) {cmrr_db:.1f} dB, measured 19 dB")

    for value in (gbw_mhz, a0_db, xi, z1_mhz, ad_ideal, ad_loaded, cmrr_db):
        assert math.isfinite(value)
