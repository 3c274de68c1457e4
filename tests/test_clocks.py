"""Bench clocks: their corners, the generated include files and the decks that include them"""

from pathlib import Path

import pytest

from zanchop import clocks, outside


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


ROOT = Path(__file__).resolve().parents[1]


def deck(bench):
    return (ROOT / "benches" / f"{bench}.sp").read_text()


def test_a_deck_without_its_include_fails():
    assert any("includes benches/clocks/zin.inc 0 times" in p for p in clocks.deck_problems("* no clock here\n", "zin"))


def test_every_bench_includes_its_clock_file():
    for bench in clocks.BENCHES:
        assert (ROOT / clocks.include_path(bench)).is_file(), bench
        assert clocks.deck_problems(deck(bench), bench) == [], bench


def test_committed_includes_equal_what_the_script_writes():
    # a stale table fails here
    for bench in clocks.BENCHES:
        text = (ROOT / clocks.include_path(bench)).read_text()
        assert text.splitlines()[0] == clocks.HEADER
        assert text == clocks.include(bench), bench


def test_every_clock_file_belongs_to_a_bench():
    files = sorted(path.name for path in (ROOT / clocks.FOLDER).iterdir())
    assert files == sorted(f"{bench}.inc" for bench in clocks.BENCHES)
    for path in (ROOT / "benches").glob("*.sp"):
        if path.stem not in clocks.BENCHES:
            assert clocks.FOLDER not in path.read_text(), path.name


@pytest.mark.parametrize("change, problem", [
    (lambda text: text.replace(".include benches/clocks/power.inc\n", ""), "0 times"),
    (lambda text: text.replace(".include benches/clocks/power.inc\n", ".include benches/clocks/power.inc\n" * 2),
     "2 times"),
    (lambda text: text.replace(".include benches/clocks/power.inc", ".include benches/clocks/zin.inc"),
     "another clock file"),
    (lambda text: text.replace("rcal calsrc cal 1k", "rcal calsrc cal 1k\nrclk clksrc clkch 1k"), "defines rclk"),
    (lambda text: text.replace("xdut inp inn outp outn vcm iref clkch", "xdut inp inn outp outn vcm iref clk"),
     "uses no clkch"),
    (lambda text: text.replace("tran 1u 3.05m", "tran 1u 3.1m"), "before the transient"),
    (lambda text: text.replace("tran 1u 3.05m 0 5u uic", "tran 1u"), "without its stop time"),
    (lambda text: text.replace("tran 1u 3.05m 0 5u uic\n", ""), "no tran command"),
])
def test_a_deck_that_disagrees_with_its_include_fails(change, problem):
    text = deck("power")
    assert clocks.deck_problems(text, "power") == []
    changed = change(text)
    assert changed != text
    try:
        problems = clocks.deck_problems(changed, "power")
    except ValueError as error:
        problems = [str(error)]
    assert any(problem in p for p in problems), problems


def test_gain_clock_covers_its_parameter_and_the_long_run():
    # the deck's tstop (30.5 ms) and the long run's --at tstop=250m
    assert clocks.transient_stops(deck("gain")) == [pytest.approx(30.5e-3)]
    (arguments,) = [arguments for bench, _, arguments in outside.RUNS["long"] if bench == "gain"]
    stop = clocks.spice_number(arguments[arguments.index("--at") + 1].split("tstop=")[1])
    (vclk,) = clocks.BENCHES["gain"]
    assert vclk[-1] == ("until", 250.5e-3) and stop <= vclk[-1][1]
    assert clocks.REFINE[("gain", "vclk")]["until"] >= 30.5e-3


def test_spice_numbers():
    assert clocks.spice_number("30.5m") == pytest.approx(30.5e-3)
    assert clocks.spice_number("600u") == pytest.approx(600e-6)
    assert clocks.spice_number("97.7meg") == pytest.approx(97.7e6)
    assert clocks.spice_number("2") == 2.0
    with pytest.raises(ValueError):
        clocks.spice_number("{tstop}")


def test_mode_line_edges_in_pieces():
    points = clocks.mode_corners("high", 50000)
    assert points[:3] == [("0", "{vdd}"), ("50u", "{vdd}"), ("50.001u", "{0.9*vdd}")]
    assert points[-1] == ("50.01u", "0") and len(points) == 2 + 10
    rising = clocks.mode_corners("low", 80000)
    assert rising[0] == ("0", "0") and rising[-2:] == [("80.009u", "{0.9*vdd}"), ("80.01u", "{vdd}")]
    with pytest.raises(ValueError):
        clocks.mode_corners("middle", 50000)
    with pytest.raises(ValueError):
        clocks.mode_corners("high", 50000, dict(ns=10, pieces=3))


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
