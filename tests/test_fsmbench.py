"""FSM bench report and sweep tests (the simulation itself runs under signoff)"""

import sys
from pathlib import Path

import pytest

from case_files import text
from zanchop.fsmbench import judge_results, parse

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "rtl" / "test"))
from fsm_model_test import ideal_code, sweep_offsets  # noqa: E402

REPORT = text("fsmbench/report.txt")


def test_parse_reads_a_report():
    cases, failures, misses = parse(REPORT)
    assert (cases, failures) == (243, 2)
    assert misses[1].startswith("reset during run 3 us")


def test_parse_reads_a_clean_report():
    assert parse(text("fsmbench/clean_report.txt")) == (5, 0, [])


@pytest.mark.parametrize("text", [
    text("fsmbench/empty.txt"),
    REPORT.replace("end of report\n", ""),                   # cut short
    REPORT.replace("failures = 2\n", ""),                    # no failure count
    REPORT.replace("cases = 243\n", ""),                     # no case count
    REPORT.replace("failures = 2", "failures = 1"),          # count and misses disagree
    REPORT.replace("failures = 2", "failures = two"),        # garbled figure
    REPORT.replace("cases = 243", "cases = 243\ncases = 243"),
    REPORT.replace("miss: reset", "mis: reset"),             # unknown line
    text("fsmbench/nothing_ran.txt"),                        # nothing ran
    text("fsmbench/miss_after_figures.txt"),                 # a miss after the figures
])
def test_parse_rejects_a_missing_or_garbled_report(text):
    with pytest.raises(ValueError):
        parse(text)


def test_judge_results_wants_one_test_run_to_its_end():
    judge_results(1, 0)
    for tests, failed in ((1, 1), (0, 0), (2, 0)):
        with pytest.raises(RuntimeError):
            judge_results(tests, failed)


def test_ideal_code_rounds_and_is_not_clipped():
    step = 0.5e-3
    assert ideal_code(0.0, step) == 16
    assert ideal_code(0.13e-3, step) == 16 and ideal_code(0.26e-3, step) == 15
    assert ideal_code(7.6e-3, step) == 1 and ideal_code(7.8e-3, step) == 0
    assert ideal_code(12e-3, step) == -8 and ideal_code(-12e-3, step) == 40


def test_sweep_spans_the_range_and_both_sides_of_every_boundary():
    step = 0.5e-3
    offsets = sweep_offsets(step)
    assert offsets == sorted(set(offsets))
    assert offsets[0] <= -12e-3 and offsets[-1] >= 12e-3
    for k in range(-1, 33):
        edge = (16 - k) * step
        assert any(edge - 0.05e-3 < v < edge for v in offsets)
        assert any(edge < v < edge + 0.05e-3 for v in offsets)
    gaps = {round(b - a, 7) for a, b in zip(offsets, offsets[1:])}
    assert len(gaps) > 5
    # offsets beyond the range at both ends
    assert sum(ideal_code(v, step) < 0 for v in offsets) >= 5
    assert sum(ideal_code(v, step) > 31 for v in offsets) >= 5
