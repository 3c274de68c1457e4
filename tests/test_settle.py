"""Settling-time measurement tests"""

import numpy as np
import pytest

from zanchop.post import settle_time


def test_known_exponential():
    # 1 V step with a 10 us time constant: within 20 mV after 10 us * ln(50)
    time = np.linspace(0, 600e-6, 60001)
    signal = 1.0 - np.exp(-time / 10e-6)
    assert settle_time(time, {"x": signal}, 20e-3) == pytest.approx(10e-6 * np.log(50), rel=1e-3)


def test_slowest_signal_sets_the_time():
    time = np.linspace(0, 600e-6, 60001)
    fast = 1.0 - np.exp(-time / 5e-6)
    slow = 0.5 - 0.5 * np.exp(-time / 20e-6)
    both = settle_time(time, {"fast": fast, "slow": slow}, 20e-3)
    alone = settle_time(time, {"slow": slow}, 20e-3)
    assert both == alone == pytest.approx(20e-6 * np.log(25), rel=1e-3)


def test_ramp_still_moving_fails():
    time = np.linspace(0, 600e-6, 6001)
    ramp = 100.0 * time
    with pytest.raises(ValueError, match="still moving"):
        settle_time(time, {"vcm": ramp}, 20e-3)
