"""Trim bench logic tests (the simulation itself runs under signoff)"""

import math

import numpy as np
import pytest

from case_files import text
from zanchop.sar import successive_approximation
from zanchop.trim import SimulationError, code_levels, failures, fine_sweep, sweep_points, too_high


def test_code_levels_top_bit_first():
    assert code_levels(22, 1.08) == [("t4", 1.08), ("t3", 0.0), ("t2", 1.08), ("t1", 1.08), ("t0", 0.0)]
    assert [level for _, level in code_levels(0, 1.2)] == [0.0] * 5
    assert [level for _, level in code_levels(31, 1.2)] == [1.2] * 5


@pytest.mark.parametrize("code", [-1, 32, 1.5, "16"])
def test_code_levels_rejects_codes_out_of_range(code):
    with pytest.raises(ValueError):
        code_levels(code, 1.2)


def test_failures_flag_errors_and_transient_operating_points():
    assert failures(text("trim/ngspice.log")) == ["Note: Transient op started", "Error: no such vector v(outq)",
                              "doAnalyses: TRAN:  Timestep too small"]
    assert failures(text("trim/ngspice_clean.log")) == []


def test_sweep_points():
    assert sweep_points(-40e-3, 40e-3, 0.2e-3) == 401
    with pytest.raises(ValueError):
        sweep_points(1e-3, -1e-3, 1e-6)
    with pytest.raises(ValueError):
        sweep_points(-1e-3, 1e-3, 0.0)


@pytest.mark.parametrize("rough", [-12.3456e-3, -1e-7, 0.0, 0.50123e-3, 7.9e-3])
def test_fine_sweep_brackets_the_coarse_interval_on_its_grid(rough):
    start, stop, step = fine_sweep(rough, half_width=0.4e-3, step=2e-6)
    assert start <= rough - 0.4e-3 + 1e-12 and stop >= rough + 0.4e-3 - 1e-12
    assert stop - start < 0.8e-3 + 2 * step + 1e-12
    assert math.isclose(start / step, round(start / step), abs_tol=1e-6)


def test_too_high_is_positive_vod():
    assert too_high(0.38) is True
    assert too_high(-0.38) is False
    assert too_high(0.0) is False
    with pytest.raises(SimulationError):
        too_high(float("nan"))


@pytest.mark.parametrize("untrimmed", [-14.0, -3.3, -0.2, 0.0, 0.7, 5.1, 14.9])
def test_search_leaves_the_offset_within_one_step_below_zero(untrimmed):
    # offset (mV) rises with the code; vod at zero input has the offset's sign, times the open-loop gain
    step = 1.03

    def offset(code):
        return untrimmed + (code - 16) * step

    code, trials = successive_approximation(lambda trial: too_high(5e3 * offset(trial) * 1e-3))
    assert trials[0] == 16
    assert -step < offset(code) <= 0.0 or code in (0, 31)
    if 0 < code < 31:
        assert offset(code + 1) > 0.0
    # a swapped sense would walk away from zero
    wrong, _ = successive_approximation(lambda trial: not too_high(5e3 * offset(trial) * 1e-3))
    assert abs(offset(wrong)) > abs(offset(code)) + step


def test_search_at_both_ends_of_the_range():
    assert successive_approximation(lambda trial: too_high(1.0))[0] == 0
    assert successive_approximation(lambda trial: too_high(-1.0))[0] == 31
    assert np.isclose(fine_sweep(0.0, half_width=1e-3, step=1e-4)[0], -1e-3)
