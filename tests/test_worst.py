"""Worst run tests"""

import math

import pytest

from zanchop.worst import worst, worst_offset


def test_worst_in_both_orders():
    assert worst([0.2, -1.1, 0.5, 0.9]) == (1, -1.1)
    assert worst([0.9, 0.5, -1.1, 0.2]) == (2, -1.1)
    assert worst({"typ": 0.2, "slow_cold": -1.1, "fast_hot": 0.5}) == ("slow_cold", -1.1)
    assert worst({"fast_hot": 0.5, "slow_cold": -1.1, "typ": 0.2}) == ("slow_cold", -1.1)


def test_worst_offset():
    runs = [{"label": "seed 1", "offset_mv": 0.2}, {"label": "seed 2", "offset_mv": -1.1},
            {"label": "seed 3", "offset_mv": 0.5}]
    assert worst_offset(runs) == ("seed 2", -1.1)
    assert worst_offset(runs[::-1]) == ("seed 2", -1.1)


def test_empty_and_nan_raise():
    with pytest.raises(ValueError, match="empty"):
        worst([])
    with pytest.raises(ValueError, match="run 'b'"):
        worst({"a": 0.2, "b": math.nan})
    with pytest.raises(ValueError, match="run 1"):
        worst_offset([{"label": 0, "offset_mv": 0.1}, {"label": 1, "offset_mv": math.nan}])
