"""CMRR fit tests"""

import math

import numpy as np
import pytest

from zanchop.cmrr import period_average, rejection, tone_phasors

CHOPPER_PERIOD = 488.28e-6


def uneven_time(span=20e-3 + 2 * CHOPPER_PERIOD, start=5e-3, seed=11):
    # steps from 1 us to 5 us, as an ngspice transient takes them
    steps = np.random.default_rng(seed).uniform(1e-6, 5e-6, size=20000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return start + np.append(time[time < span], span)


def tone(time, amplitude, frequency, phase_deg=0.0):
    return amplitude * np.sin(2 * math.pi * frequency * time + math.radians(phase_deg))


def ripple(time, amplitude):
    # triangle wave at the chopper clock, as the load integrates a chopped residue: every odd harmonic
    return amplitude * 2 / math.pi * np.arcsin(np.sin(2 * math.pi * time / CHOPPER_PERIOD + 0.3))


def record(time, adm=100.0, acm=0.01):
    """Mains 50 mV at 50 Hz, 0.5 mV differential at 100 Hz, and an output with both, a drift and ripple."""
    common = tone(time, 50e-3, 50.0, 10.0)
    differential = tone(time, 0.5e-3, 100.0, -25.0)
    output = (0.62 + 0.4 * time + tone(time, adm * 0.5e-3, 100.0, 150.0)
              + tone(time, acm * 50e-3, 50.0, 70.0) + ripple(time, 3e-3))
    return common, differential, output


def test_phasors_of_two_tones():
    time = uneven_time()
    signal = 0.3 - 2.0 * time + tone(time, 0.2, 100.0, 40.0) + tone(time, 1e-4, 50.0, -60.0)
    phasors = tone_phasors(time, signal, [50.0, 100.0])
    assert abs(phasors[100.0]) == pytest.approx(0.2, rel=1e-9)
    assert math.degrees(np.angle(phasors[100.0])) == pytest.approx(40.0, abs=1e-6)
    assert abs(phasors[50.0]) == pytest.approx(1e-4, rel=1e-6)
    assert math.degrees(np.angle(phasors[50.0])) == pytest.approx(-60.0, abs=1e-3)


def test_period_average_removes_ripple():
    time = uneven_time()
    kept, averaged = period_average(time, 0.5 + ripple(time, 3e-3), CHOPPER_PERIOD)
    assert kept[0] >= time[0] + CHOPPER_PERIOD
    assert np.max(np.abs(averaged - 0.5)) < 3e-3 * 1e-3
    kept, averaged = period_average(time, tone(time, 1.0, 50.0), CHOPPER_PERIOD)
    scale = math.sin(math.pi * 50.0 * CHOPPER_PERIOD) / (math.pi * 50.0 * CHOPPER_PERIOD)
    assert abs(tone_phasors(kept, averaged, [50.0])[50.0]) == pytest.approx(scale, rel=1e-4)


def test_known_rejection():
    time = uneven_time()
    figures = rejection(time, *record(time, adm=100.0, acm=0.01), ripple_period=CHOPPER_PERIOD)
    assert figures["adm_db"] == pytest.approx(40.0 - 0.0014, abs=0.01)
    assert figures["cmrr_db"] == pytest.approx(80.0, abs=0.02)


def test_ripple_without_average_misreads():
    time = uneven_time()
    assert abs(rejection(time, *record(time))["cmrr_db"] - 80.0) > 0.1


def test_factor_of_two_shows():
    time = uneven_time()
    base = rejection(time, *record(time, adm=100.0, acm=0.01), ripple_period=CHOPPER_PERIOD)["cmrr_db"]
    double_leak = rejection(time, *record(time, adm=100.0, acm=0.02), ripple_period=CHOPPER_PERIOD)["cmrr_db"]
    double_gain = rejection(time, *record(time, adm=200.0, acm=0.01), ripple_period=CHOPPER_PERIOD)["cmrr_db"]
    assert base - double_leak == pytest.approx(20 * math.log10(2), abs=0.02)
    assert double_gain - base == pytest.approx(20 * math.log10(2), abs=0.02)


def test_tones_not_swapped():
    # the leak is read at the common-mode frequency only: a residue at 100 Hz must not count
    time = uneven_time()
    common, differential, _ = record(time)
    output = tone(time, 50e-3, 100.0, 150.0) + tone(time, 0.5e-3, 100.0, 70.0) + tone(time, 1e-7, 50.0)
    assert rejection(time, common, differential, output, ripple_period=CHOPPER_PERIOD)["cmrr_db"] > 120.0


def test_bad_records_raise():
    time = uneven_time()
    common, differential, output = record(time)
    with pytest.raises(ValueError, match="no component at 50"):
        rejection(time, np.zeros_like(time), differential, output, ripple_period=CHOPPER_PERIOD)
    with pytest.raises(ValueError, match="shorter than one period"):
        short = time < time[0] + 15e-3
        rejection(time[short], common[short], differential[short], output[short], ripple_period=CHOPPER_PERIOD)
    garbled = output.copy()
    garbled[100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        rejection(time, common, differential, garbled, ripple_period=CHOPPER_PERIOD)
    with pytest.raises(ValueError, match="one length"):
        rejection(time, common, differential, output[:-1])
