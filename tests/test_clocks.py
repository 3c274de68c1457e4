import pytest

from zanchop import clocks


def test_corners_rise_at_each_period():
    pts = clocks.corners(clocks.CHOPPER, periods=3)
    rises = [t for (t, v), (_, nxt) in zip(pts, pts[1:]) if v == "0" and nxt == "{vdd}"]
    assert rises == pytest.approx([clocks.CHOPPER["delay"] + k / 2048 for k in range(3)], rel=1e-12)


def test_corners_increase():
    pts = clocks.corners(clocks.FSM, until=1e-3)
    times = [t for t, _ in pts]
    assert all(b > a for a, b in zip(times, times[1:]))


def test_record_covered():
    pts = clocks.corners(clocks.CHOPPER, until=23e-3)
    assert pts[-4][0] <= 23e-3 < pts[-4][0] + 1 / 2048


def test_needs_one_length():
    with pytest.raises(ValueError):
        clocks.corners(clocks.CHOPPER)
    with pytest.raises(ValueError):
        clocks.corners(clocks.CHOPPER, until=1e-3, periods=2)


def test_rewrite_wants_its_markers():
    with pytest.raises(ValueError, match="clock blocks"):
        clocks.rewrite("* no clock here\n", "zin")


def test_benches_are_written(tmp_path):
    # the committed benches equal what the script writes
    from pathlib import Path
    for bench in clocks.BENCHES:
        text = Path("benches", f"{bench}.sp").read_text()
        assert clocks.rewrite(text, bench) == text, bench


def test_refined_edges_keep_the_waveform():
    # step control adds corners on each edge's ramp and on the level after it, never moves the wave
    refine = dict(until=1e-3, pieces=10, settle=25)
    plain = clocks.corners(clocks.CHOPPER, until=2e-3)
    fine = clocks.corners(clocks.CHOPPER, until=2e-3, refine=refine)
    times = [t for t, _ in fine]
    assert all(b > a for a, b in zip(times, times[1:]))
    assert set(plain) <= set(fine)
    vdd = 1.2

    def level(v):
        return {"0": 0.0, "{vdd}": vdd}.get(v) or float(v.strip("{}").split("*")[0]) * vdd

    def plain_at(t):
        for (t0, v0), (t1, v1) in zip(plain, plain[1:]):
            if t0 <= t <= t1:
                return level(v0) + (level(v1) - level(v0)) * (t - t0) / (t1 - t0)
        raise AssertionError(t)

    for t, v in fine:
        assert level(v) == pytest.approx(plain_at(t), abs=1e-6 * vdd)


def test_refined_only_up_to_its_time():
    refine = dict(until=1e-3, pieces=10, settle=25)
    fine = clocks.corners(clocks.CHOPPER, until=2e-3, refine=refine)
    fine_late = [t for t, _ in fine if t > 1.1e-3]
    plain_late = [t for t, _ in clocks.corners(clocks.CHOPPER, until=2e-3) if t > 1.1e-3]
    assert fine_late == plain_late
    early = [t for t, _ in fine if clocks.CHOPPER["delay"] <= t < clocks.CHOPPER["delay"] + 40e-9]
    assert len(early) == 1 + 10 + 25


def test_refine_settle_fits_the_level():
    with pytest.raises(ValueError, match="refine"):
        clocks.corners(clocks.CHOPPER, until=1e-3, refine=dict(until=1e-3, pieces=10, settle=10**6))
