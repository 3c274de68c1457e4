"""Input impedance from the charge per half period after a step, on records with known answers"""

import math

import numpy as np
import pytest

from zanchop import zstep

HALF = 1 / 4096


def charges(z0, k0, tau, volts=2e-3, count=14, step=0.5 * HALF):
    starts = (np.arange(count) + 1) * HALF
    shape = zstep.step_response(starts - step, HALF, tau)
    return starts, shape @ np.array([volts / z0, k0 * volts / z0]), step


def test_fit_recovers_the_model():
    starts, q, step = charges(45e6, 0.83, 80e-6)
    z0, k0 = zstep.fit(starts, q, step, HALF, 80e-6)
    assert z0 == pytest.approx(45e6, rel=1e-9)
    assert k0 == pytest.approx(0.83, rel=1e-9)
    # another time constant reads other values
    z0, k0 = zstep.fit(starts, q, step, HALF, 160e-6)
    assert abs(k0 - 0.83) > 0.01


def test_settling_time():
    times = 100e-6 + np.arange(14) * HALF
    output = 0.2 * (1 - np.exp(-(times - 30e-6) / 490e-6))
    assert zstep.settling_time(times, output, 30e-6) == pytest.approx(490e-6, rel=2e-3)
    assert zstep.settling_time(times, -2 * output, 30e-6) == pytest.approx(490e-6, rel=2e-3)
    with pytest.raises(ValueError):
        zstep.settling_time(times[:4], output[:4], 30e-6)
    with pytest.raises(ValueError):
        zstep.settling_time(times, output, 1.0)


def test_fit_tells_a_factor_of_two_and_a_reversed_boost():
    starts, q, step = charges(45e6, 0.83, 80e-6)
    z0, k0 = zstep.fit(starts, 2 * q, step, HALF, 80e-6)
    assert z0 == pytest.approx(22.5e6, rel=1e-3) and k0 == pytest.approx(0.83, rel=1e-3)
    # a boost of the wrong sign adds charge as the loop answers: K0 negative, |Zin| far below Z0
    starts, q, step = charges(150e6, -2.0, 500e-6)
    z0, k0 = zstep.fit(starts, q, step, HALF, 500e-6)
    assert k0 == pytest.approx(-2.0, rel=1e-9)
    assert zstep.model_impedance(z0, k0, 500e-6) < 60e6


def test_model_impedance():
    # at low frequency Z0 / (1 - K0); with K0 = 1, Z0 sqrt(1 + (fd / f)^2)
    assert zstep.model_impedance(1e6, 0.9, 1e-3, 1e-3) == pytest.approx(1e7, rel=1e-6)
    tau = 1 / (2 * math.pi * 330)
    assert zstep.model_impedance(1e6, 1.0, tau, 50.0) == pytest.approx(1e6 * math.hypot(1, 330 / 50), rel=1e-9)


def test_fit_fails_on_short_or_garbled_records():
    starts, q, step = charges(45e6, 0.83, 80e-6)
    with pytest.raises(ValueError):
        zstep.fit(starts[:5], q[:5], step, HALF, 80e-6)
    bad = q.copy()
    bad[3] = np.nan
    with pytest.raises(ValueError):
        zstep.fit(starts, bad, step, HALF, 80e-6)
    with pytest.raises(ValueError):
        zstep.fit(starts, -q, step, HALF, 80e-6)


def test_crossings_and_half_period_charges():
    time = np.linspace(0, 1e-3, 10001)
    clock = (np.sin(2 * math.pi * 4096 * time - 1) > 0).astype(float)
    edges = zstep.crossings(time, clock, 0.5)
    assert np.allclose(np.diff(edges), 1 / 8192, rtol=1e-3)
    starts, per_half = zstep.half_period_charges(time, 1e-15 * time / 1e-6, edges, lead=1e-6)
    assert np.allclose(per_half, 1e-15 * (1 / 8192) / 1e-6, rtol=1e-3)
    with pytest.raises(ValueError):
        zstep.half_period_charges(time, time, [0.5e-6, 2e-3])
    with pytest.raises(ValueError):
        zstep.half_period_charges(time, time, [2e-4])


def test_missing_record_fails(tmp_path):
    with pytest.raises(Exception):
        zstep.zstep(tmp_path)
