"""Bench measurement tests on synthetic raw files"""

import numpy as np
import pytest

from zanchop import post
from zanchop.raw import RawFileError, read_plot
from test_raw import write_raw

VDD = 1.2


def transient(path, signals):
    """Write one transient plot of named signals, time first."""
    variables = [(name, "time" if name == "time" else "voltage", np.asarray(values, dtype=float))
                 for name, values in signals.items()]
    return write_raw(path, [("Transient Analysis", False, variables)], binary=True)


def strobes(count, period=1e-6, points=100):
    """Time and a strobe high for the second half of each period."""
    time = np.arange(count * points) * period / points
    strobe = np.where((time % period) >= period / 2, VDD, 0.0)
    return time, strobe


def comparator_record(tmp_path, offset, flip_at=None):
    time, strobe = strobes(61)
    vid = np.interp(time, [0, time[-1]], [-30e-3, 30e-3])
    # decision taken at each strobe rise and held until the next one
    q = np.zeros_like(time)
    decision = 0.0
    for i in range(1, len(time)):
        if strobe[i] > 0 and strobe[i - 1] == 0:
            decision = VDD if vid[i] > offset else 0.0
            if flip_at is not None and abs(vid[i] - flip_at) < 0.6e-3:
                decision = VDD - decision
        q[i] = decision
    return transient(tmp_path / "comparator.raw", {"time": time, "v(inp)": 0.48 + vid / 2,
                                                   "v(inn)": 0.48 - vid / 2, "v(strobe)": strobe, "v(q)": q})


@pytest.mark.parametrize("offset", [-4e-3, 3e-3])
def test_comparator_offset_sign(tmp_path, offset):
    comparator_record(tmp_path, offset)
    figures = post.comparator(tmp_path)
    assert figures["offset_mv"] == pytest.approx(1e3 * offset, abs=1.0)
    assert figures["wrong_decisions"] == 0
    assert figures["hold_errors"] == 0


def test_comparator_wrong_sign_counted(tmp_path):
    comparator_record(tmp_path, 0.0, flip_at=20e-3)
    assert post.comparator(tmp_path)["wrong_decisions"] == 1


def test_comparator_stuck_fails(tmp_path):
    time, strobe = strobes(61)
    transient(tmp_path / "comparator.raw", {"time": time, "v(inp)": 0.5 + 0 * time, "v(inn)": 0.46 + 0 * time,
                                            "v(strobe)": strobe, "v(q)": VDD + 0 * time})
    with pytest.raises(ValueError, match="on every strobe"):
        post.comparator(tmp_path)


def calreset_record(tmp_path, delay):
    time = np.arange(0, 200e-6, 10e-9)
    cal = np.where((time > 50e-6) & (time < 110e-6), VDD, 0.0)
    held = (time > 50e-6 + delay) & (time < 110e-6)
    high = np.where(held, VDD, 0.0)
    low = np.where(held, 0.0, VDD)
    signals = {"time": time, "v(cal)": cal, "v(clkch)": VDD + 0 * time}
    for name in ["v(ci1b)", "v(ci2b)", "v(co1)", "v(co2b)", "v(cf1)", "v(cf2b)"]:
        signals[name] = high
    for name in ["v(ci1)", "v(ci2)", "v(co1b)", "v(co2)", "v(cf1b)", "v(cf2)"]:
        signals[name] = low
    return transient(tmp_path / "calreset.raw", signals)


@pytest.mark.parametrize("delay", [30e-9, 2e-6])
def test_calreset_delay(tmp_path, delay):
    calreset_record(tmp_path, delay)
    figures = post.calreset(tmp_path)
    assert figures["pulses"] == 1
    assert figures["phase1_delay_ns"] == pytest.approx(1e9 * delay, abs=15)


def test_garbled_and_missing_records_fail(tmp_path):
    with pytest.raises(RawFileError):
        post.calreset(tmp_path)
    (tmp_path / "comparator.raw").write_bytes(b"Title: x\nPlotname: Transient Analysis\nNo. Variables: two\n")
    with pytest.raises(RawFileError):
        post.comparator(tmp_path)


def band_record(tmp_path, high_gain, low_gain=100.0, sign=1.0):
    """Both tones through a band-pass: 40 Hz at low_gain, 300 Hz at high_gain lagging 40 degrees."""
    time = np.linspace(0, 28e-3, 14001)
    vid = 0.5e-3 * np.sin(2 * np.pi * 40 * time) + 0.5e-3 * np.sin(2 * np.pi * 300 * time)
    vod = sign * (low_gain * 0.5e-3 * np.sin(2 * np.pi * 40 * time)
                  + high_gain * 0.5e-3 * np.sin(2 * np.pi * 300 * time - np.radians(40)))
    # a slow drift of the output common mode and a differential offset
    common = 0.5 + 2e-3 * time / time[-1]
    return transient(tmp_path / "band.raw", {"time": time, "v(inp)": 0.48 + vid / 2, "v(inn)": 0.48 - vid / 2,
                                             "v(outp)": common - vod / 2 + 1e-3, "v(outn)": common + vod / 2})


@pytest.mark.parametrize("high_gain, expected", [(100 / np.sqrt(2), -3.0103), (50.0, -6.0206)])
def test_band_rolloff(tmp_path, high_gain, expected):
    band_record(tmp_path, high_gain)
    figures = post.band(tmp_path)
    assert figures["gain_40_db"] == pytest.approx(40.0, abs=1e-3)
    assert figures["rolloff_db"] == pytest.approx(expected, abs=1e-3)
    assert figures["phase_300_deg"] == pytest.approx(-40.0, abs=0.05)


def test_band_of_an_inverted_output(tmp_path):
    band_record(tmp_path, 50.0, sign=-1.0)
    figures = post.band(tmp_path)
    assert figures["rolloff_db"] == pytest.approx(-6.0206, abs=1e-3)
    assert abs(figures["phase_40_deg"]) == pytest.approx(180.0, abs=0.05)


def test_band_without_record_fails(tmp_path):
    with pytest.raises(RawFileError):
        post.band(tmp_path)


def gain_record(tmp_path, gain, corner_hz=336.0, end=30.5e-3, onset=post.GAIN_TONE_ONSET):
    """The gain bench's record: 1 mVpp at 40 Hz from the onset, out through one pole at the
    closed loop's corner, started from rest, so that the onset's response decays in the record."""
    steps = np.random.default_rng(3).uniform(2e-6, 5e-6, size=20000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = np.append(time[time < end], end)
    omega, pole = 2 * np.pi * 40.0, 2 * np.pi * corner_hz
    since = np.maximum(time - onset, 0.0)
    vin = 0.5e-3 * np.sin(omega * since)
    response = 1 / (1 + 1j * omega / pole)
    steady = np.imag(response * np.exp(1j * omega * since))
    # the homogeneous part cancels the steady part's start value at the onset
    vod = gain * 0.5e-3 * np.where(time >= onset, steady - np.imag(response) * np.exp(-pole * since), 0.0)
    transient(tmp_path / "gain.raw", {"time": time, "v(inp)": 0.6 + vin / 2, "v(inn)": 0.6 - vin / 2,
                                      "v(outp)": 0.5 - vod / 2, "v(outn)": 0.5 + vod / 2})
    return 20 * np.log10(abs(gain * response))


def test_gain_fit_after_the_onset(tmp_path):
    expected = gain_record(tmp_path, 100.0)
    assert post.gain(tmp_path)["gain_db"] == pytest.approx(expected, abs=1e-3)
    # the period that starts at the onset reads low, as the bench's did before
    gain_record(tmp_path, 100.0, end=post.GAIN_TONE_ONSET + 25e-3)
    onset = post.gain(tmp_path, settled=post.GAIN_TONE_ONSET)["gain_db"]
    assert expected - onset > 0.02


def test_gain_long_record_fits_its_last_period(tmp_path):
    expected = gain_record(tmp_path, 100.0, end=80e-3)
    assert post.gain(tmp_path)["gain_db"] == pytest.approx(expected, abs=1e-3)


def test_gain_catches_a_factor_of_two_and_a_sign(tmp_path):
    single = gain_record(tmp_path, 100.0)
    assert post.gain(tmp_path)["gain_db"] == pytest.approx(single, abs=1e-3)
    gain_record(tmp_path, 200.0)
    assert post.gain(tmp_path)["gain_db"] == pytest.approx(single + 20 * np.log10(2), abs=1e-3)
    # outputs swapped: the inverted gain comes out negative
    gain_record(tmp_path, -100.0)
    assert post.gain(tmp_path)["gain_db"] == pytest.approx(-single, abs=1e-3)


def test_gain_short_record_fails(tmp_path):
    gain_record(tmp_path, 100.0, end=post.GAIN_TONE_ONSET + post.GAIN_SETTLE + 20e-3)
    with pytest.raises(ValueError, match="before the tone's onset has settled"):
        post.gain(tmp_path)


def test_gain_truncated_raw_fails(tmp_path):
    gain_record(tmp_path, 100.0)
    path = tmp_path / "gain.raw"
    data = path.read_bytes()
    path.write_bytes(data[:len(data) - 1000])
    with pytest.raises(RawFileError, match="truncated"):
        post.gain(tmp_path)


def eoffset_record(tmp_path, gain, dc=0.04, vsd=-0.309):
    """The eoffset bench's record: the gain bench's tone with a differential output DC and the
    servo's outputs, written as eoffset.raw."""
    expected = gain_record(tmp_path, gain)
    plot = read_plot(tmp_path / "gain.raw")
    time = np.real(plot.scale)
    outp = np.real(plot["v(outp)"]) - dc / 2
    outn = np.real(plot["v(outn)"]) + dc / 2
    transient(tmp_path / "eoffset.raw", {"time": time, "v(inp)": np.real(plot["v(inp)"]),
                                         "v(inn)": np.real(plot["v(inn)"]), "v(outp)": outp, "v(outn)": outn,
                                         "v(xdut.vsp)": 0.48 + vsd / 2 + 0 * time,
                                         "v(xdut.vsn)": 0.48 - vsd / 2 + 0 * time})
    return expected


def test_eoffset_figures(tmp_path):
    expected = eoffset_record(tmp_path, 100.0)
    figures = post.eoffset(tmp_path)
    assert figures["gain_db"] == pytest.approx(expected, abs=1e-3)
    assert figures["dc_out_mv"] == pytest.approx(40.0, abs=0.5)
    assert figures["vsd_mv"] == pytest.approx(-309.0, abs=0.01)
    # a factor of two in the gain is caught
    eoffset_record(tmp_path, 200.0)
    assert post.eoffset(tmp_path)["gain_db"] == pytest.approx(expected + 20 * np.log10(2), abs=1e-3)


def test_eoffset_missing_servo_output_fails(tmp_path):
    gain_record(tmp_path, 100.0)
    (tmp_path / "gain.raw").rename(tmp_path / "eoffset.raw")
    with pytest.raises(KeyError, match="xdut.vsp"):
        post.eoffset(tmp_path)
