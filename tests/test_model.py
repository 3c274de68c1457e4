"""Model bench: the fits that give the model's parameters and figures, on signals with known answers"""

import math
from pathlib import Path

import numpy as np
import pytest

from case_files import case, text
from zanchop import model

# a project's root as the decks name it; nothing is read there
PROJECT = Path("/project")


def test_band_fit_finds_gain_and_corners():
    freq = np.geomspace(0.5, 50e3, 200)
    response = 100 * model.band_pass(freq, 20.0, 330.0)
    gain, low, high, residual = model.fit_band(freq, response)
    assert gain == pytest.approx(100, rel=2e-3)
    assert low == pytest.approx(20, rel=0.02)
    assert high == pytest.approx(330, rel=0.02)
    assert residual < 1e-2


def test_band_fit_tells_a_factor_of_two_and_the_sign():
    freq = np.geomspace(0.5, 50e3, 200)
    gain, *_ = model.fit_band(freq, 50 * model.band_pass(freq, 20.0, 330.0))
    assert gain == pytest.approx(50, rel=2e-3)
    gain, *_ = model.fit_band(freq, -100 * model.band_pass(freq, 20.0, 330.0))
    assert gain == pytest.approx(-100, rel=2e-3)


def test_band_fit_fails_on_a_garbled_response():
    freq = np.geomspace(0.5, 50e3, 200)
    response = 100 * model.band_pass(freq, 20.0, 330.0)
    response[50] = np.nan
    with pytest.raises(ValueError):
        model.fit_band(freq, response)
    with pytest.raises(ValueError):
        model.fit_band(np.geomspace(1e5, 1e6, 50), response[:50])


def test_first_record_keeps_the_control_block_to_its_first_write():
    deck = model.first_record(text("model/deck_two_records.sp"))
    assert "write one.raw v(a)" in deck and "two.raw" not in deck and "alterparam" not in deck
    assert deck.rstrip().endswith(".endc\n.end")
    with pytest.raises(ValueError):
        model.first_record(text("model/deck_no_write.sp"))


def test_input_impedance_of_a_known_load():
    # a source of 2 mV at 50 Hz through 20 kOhm into 300 MOhm at -30 degrees
    time = np.arange(0, 0.1, 1e-5)
    load = 300e6 * np.exp(-1j * math.radians(30))
    current = 2e-3 / (load + 20e3)
    iin = abs(current) * np.sin(2 * math.pi * 50 * time + np.angle(current))
    assert model.input_impedance(time, iin, 2e-3) == pytest.approx(300e6, rel=1e-4)
    # twice the current reads half the impedance
    assert model.input_impedance(time, 2 * iin, 2e-3) == pytest.approx(150e6, rel=1e-3)
    with pytest.raises(ValueError):
        model.input_impedance(time[:100], iin[:100], 2e-3)
    with pytest.raises(ValueError):
        model.input_impedance(time, 0 * iin, 2e-3)


def test_integration_rate():
    freq = np.geomspace(10, 100e3, 100)
    kint = 2.4e5
    vod = kint / (2j * math.pi * freq)
    assert model.integration_rate(freq, vod) == pytest.approx(kint, rel=1e-3)
    # a flat response is no integrator
    with pytest.raises(ValueError):
        model.integration_rate(freq, np.full(freq.shape, 100.0 + 0j))


def test_soft_limit_fit_recovers_its_parameters():
    u = np.linspace(-3, 3, 301)
    y = model.soft_limit(u, 0.75, 6.0)
    swing, sharpness, tail, residual = model.fit_soft_limit(u, y, 1.0)
    assert swing == pytest.approx(0.75, rel=0.01)
    assert sharpness == pytest.approx(6.0, rel=0.05)
    assert tail == pytest.approx(0.0, abs=0.01)
    # a knee at 0.3 V and a tail that follows a fifth of the ideal output past it
    y = model.soft_limit(u, 0.3, 12.0, 0.2)
    swing, sharpness, tail, residual = model.fit_soft_limit(u, y, 1.0)
    assert swing == pytest.approx(0.3, rel=0.02)
    assert tail == pytest.approx(0.2, rel=0.05)
    assert residual < 2e-3
    # a transfer that does not reach the fit's span fails
    with pytest.raises(ValueError):
        model.fit_soft_limit(u[100:200], y[100:200], 1.0)


def test_swing_fit_widens_its_span_to_the_knee():
    u = np.linspace(-3, 3, 601)
    y = model.soft_limit(u, 1.2, 12.0, 0.05)
    swing, sharpness, tail, residual, span = model.fit_swing(u, y)
    assert span == 1.5 and swing == pytest.approx(1.2, rel=0.02)
    y = model.soft_limit(u, 0.3, 12.0, 0.2)
    assert model.fit_swing(u, y)[4] == 1.0
    # a transfer with no knee within 2 V fails
    with pytest.raises(ValueError):
        model.fit_swing(u, 0.999 * u)


def test_closed_loop_transfer():
    # an open loop vod = 0.8 tanh(1000 (vid - 1 mV)): the closed loop's u = y + G (vid - 1 mV)
    vid = np.linspace(-40e-3, 40e-3, 401)
    vod = 0.8 * np.tanh(1000 * (vid - 1e-3))
    u, y = model.closed_loop_transfer(vid, vod, 100.0, 1e-3)
    assert np.all(np.abs(y) < 0.98 * 0.8)
    assert u == pytest.approx(y + 100 * (np.arctanh(y / 0.8) / 1000), abs=1e-9)
    # an inverting open loop: u = y - G (vid - vid0)
    u, y = model.closed_loop_transfer(vid, -vod, 100.0, 1e-3)
    assert u == pytest.approx(y - 100 * (np.arctanh(-y / 0.8) / 1000), abs=1e-9)
    assert np.all(np.abs(u) >= np.abs(y))
    with pytest.raises(ValueError):
        model.closed_loop_transfer(vid, np.abs(vod), 100.0, 0.0)


def test_tone_figures_gain_and_thd():
    time = np.arange(0, 0.1, 1e-5)
    source = 0.5e-3 * np.sin(2 * math.pi * 40 * time)
    # inverting, gain 100, 1% of third harmonic
    vout = -100 * source + 0.01 * 0.05 * np.sin(3 * 2 * math.pi * 40 * time)
    gain_db, thd = model.tone_figures(time, vout, 0.5e-3)
    assert gain_db == pytest.approx(40.0, abs=1e-6)
    assert thd == pytest.approx(1.0, rel=1e-3)
    gain_db, _ = model.tone_figures(time, -50 * source, 0.5e-3)
    assert gain_db == pytest.approx(20 * math.log10(50), abs=1e-6)
    # not inverting: the signed gain is negative
    gain_db, _ = model.tone_figures(time, 100 * source, 0.5e-3)
    assert gain_db < 0
    with pytest.raises(ValueError):
        model.tone_figures(time[:1000], vout[:1000], 0.5e-3)


def test_acquisition_time():
    time = np.linspace(0, 10, 1001)
    vout = 3.0 * np.exp(-time / 1.0)
    assert model.acquisition_time(time, vout, 0.03) == pytest.approx(math.log(100), abs=0.011)
    with pytest.raises(ValueError):
        model.acquisition_time(time, vout, 1e-6)   # still outside at the end
    with pytest.raises(ValueError):
        model.acquisition_time(time, vout, 10.0)   # never outside


def test_read_record():
    time, vout, iin = model.read_record(case("model/record.txt"))
    assert time.size == 20 and vout[-1] == pytest.approx(0.019) and iin.size == 20
    with pytest.raises(ValueError):
        model.read_record(case("model/record_two_columns.txt"))
    with pytest.raises(ValueError):
        model.read_record(case("model/record_one_sample.txt"))


def test_parameter_file_names_every_source():
    values = {key: 1.0 for _, key, _, _ in model.PARAMETERS}
    text = model.parameter_file(values, "typ")
    assert text.count("localparam real") == len(model.PARAMETERS)
    values["g"] = float("nan")
    with pytest.raises(ValueError):
        model.parameter_file(values, "typ")


def test_bench_deck_drops_listed_leaves():
    deck = model.bench_deck(text("model/deck_with_a_leaf.sp"), PROJECT, "h.spice", "n.spice")
    assert f".include {PROJECT / 'cells/zanchop.sp'}" in deck
    assert ".include cells/core.sp" not in deck
    assert "set num_threads=1" in deck
    with pytest.raises(ValueError):
        model.bench_deck(text("model/deck_with_another_cell.sp"), PROJECT, "h", "n")
    with pytest.raises(ValueError):
        model.bench_deck(text("model/deck_with_another_clock.sp"), PROJECT, "h", "n")


def test_bench_deck_takes_the_clock_file_from_the_root():
    deck = model.bench_deck(text("model/deck_with_its_clock.sp"), PROJECT, "h.spice", "n.spice")
    assert f".include {PROJECT / 'benches/clocks/gain.inc'}" in deck.splitlines()


def test_unknown_arguments_stop_before_any_run(capsys):
    assert model.main(["--fast"]) == 2
    assert "unknown arguments --fast" in capsys.readouterr().err


def test_print_figures_puts_the_bench_figures_first(capsys):
    values = {"g": 100.0, "fc_hz": 330.0, "fhp_hz": 0.2, "z0_ohm": 2e8, "k0": 0.26, "fd_hz": 326.0,
              "en_v": 144e-9, "vos_v": -1e-6, "step_v": 0.4e-3, "kint": 2.5e5, "vcmp_v": -0.25e-3,
              "vsw_v": 0.9, "nsw": 12.0, "tail": 0.0}
    model.print_figures(values, gain_db=40.0)
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "gain_db = 40"
    assert lines[1] == "g_db = 40"
    assert len(lines) == 15 and all(" = " in line for line in lines)
