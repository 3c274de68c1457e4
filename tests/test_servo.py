"""Servo and electrode-offset measurement tests on known responses"""

import math

import numpy as np
import pytest

from case_files import case
from zanchop import post
from zanchop.raw import RawFileError

FREQ = np.logspace(-3, 4, 141)


def integrator(unity, sign=1.0, leak=0.0):
    """vsd/vod of an integrator crossing unity at unity Hz, leaky below leak Hz."""
    return sign * unity / (1j * FREQ + leak)


@pytest.mark.parametrize("unity", [0.01, 0.02])
def test_loop_of_an_ideal_integrator(unity):
    fhp, phase, margin = post.servo_loop(FREQ, integrator(unity))
    # the loop crosses where ten times the response is one: f_hp = 10 times the unity frequency
    assert fhp == pytest.approx(10 * unity, rel=1e-3)
    assert phase == pytest.approx(-90.0, abs=0.1)
    assert margin == pytest.approx(90.0, abs=0.1)


def test_inverting_integrator_has_no_margin():
    _, phase, margin = post.servo_loop(FREQ, integrator(0.01, sign=-1.0))
    assert phase == pytest.approx(90.0, abs=0.1)
    assert margin == pytest.approx(-90.0, abs=0.1)


def test_leak_leads_the_phase():
    # a pole at f_hp / 2 leaves the loop's phase at -90 + atan(0.5) = -63.4 degrees
    fhp, phase, _ = post.servo_loop(FREQ, 0.1 * math.sqrt(5) / (1 + 1j * FREQ / 0.05))
    assert fhp == pytest.approx(0.1, rel=1e-2)
    assert phase == pytest.approx(-90.0 + math.degrees(math.atan(0.5)), abs=0.5)


def test_loop_that_never_crosses_fails():
    with pytest.raises(ValueError, match="does not fall"):
        post.servo_loop(FREQ, 0.01 + 0 * FREQ)


def test_noise_of_a_white_density():
    # far above f_hp the loop is open: white 1 uV/rtHz at vsd gives 10/103 uV/rtHz at the input
    density = 1e-6 + 0 * FREQ
    response = integrator(1e-5)
    expected = (10 / post.CIN_UNITS) * 1e-6 * math.sqrt(300 - 0.5) * 1e6
    assert post.servo_noise_uvrms(FREQ, density, FREQ, response) == pytest.approx(expected, rel=0.01)
    assert post.servo_noise_uvrms(FREQ, 2 * density, FREQ, response) == pytest.approx(2 * expected, rel=0.01)


def test_noise_is_shaped_by_the_loop():
    # with f_hp inside the band the loop lowers the noise below it
    density = 1e-6 + 0 * FREQ
    assert post.servo_noise_uvrms(FREQ, density, FREQ, integrator(10.0)) < \
        0.9 * post.servo_noise_uvrms(FREQ, density, FREQ, integrator(1e-5))


def test_noise_sweep_short_of_the_band_fails():
    short = FREQ[FREQ < 100]
    with pytest.raises(ValueError, match="cover"):
        post.servo_noise_uvrms(short, 1e-6 + 0 * short, FREQ, integrator(0.01))


# the servo bench's records are in tests/cases/servo/, written by tests/cases/make_cases.py


def test_servo_bench_figures():
    figures = post.servo(case("servo/running"))
    assert figures["fhp_hz"] == pytest.approx(0.2, rel=1e-3)
    assert figures["phase_deg"] == pytest.approx(-90.0, abs=0.1)
    assert figures["margin_deg"] == pytest.approx(90.0, abs=0.1)
    assert figures["vsd_mv"] == pytest.approx(10.0)
    assert figures["i_na"] == pytest.approx(150.0)


def test_servo_bench_catches_the_sign():
    assert post.servo(case("servo/inverted"))["margin_deg"] < 0


def test_servo_bench_missing_record_fails():
    # servo_op.raw and servo_noise.raw without servo_ac.raw
    with pytest.raises(RawFileError):
        post.servo(case("servo/no_ac"))


def test_chopped_devices_count_at_the_chopper_frequency():
    flicker = 1e-6 * np.sqrt(1.0 / FREQ)
    white = 1e-7 + 0 * FREQ
    total = post.servo_density(FREQ, {"xnin1.nsg13_lv_nmos": flicker, "xpop.nsg13_lv_pmos": white})
    at_fch = 1e-6 * math.sqrt(1.0 / 2048.0)
    assert total == pytest.approx(np.sqrt(white ** 2 + at_fch ** 2), rel=1e-3)
    # the same flicker on a device after the choppers stays at baseband
    unchopped = post.servo_density(FREQ, {"xpon.nsg13_lv_pmos": flicker, "xpop.nsg13_lv_pmos": white})
    assert unchopped == pytest.approx(np.sqrt(white ** 2 + flicker ** 2), rel=1e-6)


def test_noise_sweep_short_of_the_chopper_frequency_fails():
    short = FREQ[FREQ < 1000]
    with pytest.raises(ValueError, match="2048"):
        post.servo_density(short, {"xnin1.nsg13_lv_nmos": 1e-6 + 0 * short})


def test_servo_bench_running_noise_below_held():
    figures = post.servo(case("servo/running"))
    assert figures["vn_uvrms"] < 0.5 * figures["vn_held_uvrms"]
