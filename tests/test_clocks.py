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
