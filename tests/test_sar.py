"""Successive approximation tests"""

import numpy as np
import pytest

from zanchop.sar import crossing, successive_approximation


@pytest.mark.parametrize("threshold", [0, 1, 10, 16, 21, 30, 31])
def test_finds_threshold(threshold):
    code, trials = successive_approximation(lambda trial: trial > threshold)
    assert code == threshold
    assert len(trials) == 5


def test_trial_codes():
    assert successive_approximation(lambda trial: trial > 10) == (10, [16, 8, 12, 10, 11])


def test_crossing_of_a_line():
    x = np.array([0.0, 0.5, 1.5, 2.0, 4.0])
    assert crossing(x, 2.0 * x - 3.0) == pytest.approx(1.5)
    assert crossing(x, 0.7 - 0.4 * x) == pytest.approx(1.75)


def test_no_or_several_crossings_raise():
    x = np.linspace(0.0, 1.0, 11)
    with pytest.raises(ValueError, match="no sign change"):
        crossing(x, x + 0.1)
    with pytest.raises(ValueError, match="changes sign 2 times"):
        crossing(x, (x - 0.25) * (x - 0.75))
