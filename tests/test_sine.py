"""Sine fit tests"""

import math

import numpy as np
import pytest

from zanchop.sine import fit, gain_db, impedance, impedance_from_charge

FREQUENCY = 40.0


def uneven_time(periods=3.3, seed=7):
    # steps from 20 us to 400 us, as an ngspice transient takes them
    steps = np.random.default_rng(seed).uniform(20e-6, 400e-6, size=20000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= periods / FREQUENCY]


def tone(time, amplitude, phase_deg=0.0, offset=0.0, slope=0.0):
    return offset + slope * time + amplitude * np.sin(2 * math.pi * FREQUENCY * time + math.radians(phase_deg))


def test_fit_terms():
    time = uneven_time()
    result = fit(time, tone(time, 0.1, 30.0, offset=0.6, slope=0.05), FREQUENCY)
    assert result.amplitude == pytest.approx(0.1, rel=1e-9)
    assert result.phase_deg == pytest.approx(30.0, abs=1e-6)
    assert result.offset == pytest.approx(0.6 + 0.05 * 0.5 * (time[0] + time[-1]), rel=1e-9)
    assert result.slope == pytest.approx(0.05, rel=1e-6)
    assert result.residual_rms < 1e-12


def test_gain_factor_of_two_caught():
    time = uneven_time()
    vin = tone(time, 1e-3, offset=0.6)
    gain_100 = gain_db(time, vin, tone(time, 0.1, 20.0, offset=0.55, slope=0.3), FREQUENCY)
    gain_200 = gain_db(time, vin, tone(time, 0.2, 20.0, offset=0.55, slope=0.3), FREQUENCY)
    assert gain_100 == pytest.approx(40.00, abs=0.01)
    assert gain_200 == pytest.approx(46.02, abs=0.01)
    assert gain_200 - gain_100 == pytest.approx(20 * math.log10(2), abs=0.01)


def test_inverted_output_is_negative():
    time = uneven_time()
    vin = tone(time, 1e-3)
    assert gain_db(time, vin, tone(time, 0.1, 180.0, offset=0.55), FREQUENCY) == pytest.approx(-40.00, abs=0.01)
    assert gain_db(time, vin, tone(time, 0.1, -120.0), FREQUENCY) < 0


def test_impedance():
    time = uneven_time()
    current = tone(time, 1e-9, offset=1e-12)
    voltage = tone(time, 1e-9 * 200e6, -30.0)
    real, magnitude = impedance(time, voltage, current, FREQUENCY)
    assert magnitude == pytest.approx(200e6, rel=1e-6)
    assert real == pytest.approx(200e6 * math.cos(math.radians(30.0)), rel=1e-6)


def charge_staircase(time, current_amplitude, packets_per_second=4096.0, drift=0.0):
    # the charge a chopped input draws: packets at every edge, the integral of the tone between them
    omega = 2 * math.pi * FREQUENCY
    edges = np.floor(time * packets_per_second) / packets_per_second
    return current_amplitude / omega * (1 - np.cos(omega * edges)) + drift * time


def test_impedance_from_charge():
    time = uneven_time()
    charge = charge_staircase(time, 1e-12, drift=1e-13)
    voltage = tone(time, 1e-12 * 150e6, offset=0.5)
    real, magnitude = impedance_from_charge(time, voltage, charge, FREQUENCY)
    # the staircase lags the tone by half a packet: a few degrees at 40 Hz
    assert magnitude == pytest.approx(150e6, rel=0.01)
    assert real == pytest.approx(150e6, rel=0.01)


def test_impedance_from_charge_catches_a_factor_of_two_and_a_sign():
    time = uneven_time()
    voltage = tone(time, 1e-12 * 150e6)
    _, single = impedance_from_charge(time, voltage, charge_staircase(time, 1e-12), FREQUENCY)
    _, double = impedance_from_charge(time, voltage, charge_staircase(time, 2e-12), FREQUENCY)
    assert single / double == pytest.approx(2.0, rel=1e-3)
    negative, _ = impedance_from_charge(time, voltage, -charge_staircase(time, 1e-12), FREQUENCY)
    assert negative < 0


def test_impedance_from_charge_without_tone_raises():
    time = uneven_time()
    with pytest.raises(ValueError, match="no component"):
        impedance_from_charge(time, tone(time, 1e-3), np.zeros_like(time), FREQUENCY)


def test_short_record_raises():
    time = uneven_time(periods=0.9)
    with pytest.raises(ValueError, match="shorter than one period"):
        gain_db(time, tone(time, 1e-3), tone(time, 0.1), FREQUENCY)
