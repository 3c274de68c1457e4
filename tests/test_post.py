"""Bench measurement tests on synthetic raw files"""

import numpy as np
import pytest

from case_files import CASES, case
from cases.make_cases import gain_db
from zanchop import post
from zanchop.raw import RawFileError

# the records are in tests/cases/post/, written by tests/cases/make_cases.py


@pytest.mark.parametrize("offset, folder", [(-4e-3, "comparator_offset_minus_4mv"), (3e-3, "comparator_offset_3mv")])
def test_comparator_offset_sign(offset, folder):
    figures = post.comparator(case(f"post/{folder}"))
    assert figures["offset_mv"] == pytest.approx(1e3 * offset, abs=1.0)
    assert figures["wrong_decisions"] == 0
    assert figures["hold_errors"] == 0


def test_comparator_wrong_sign_counted():
    # offset 0, the decision flipped near +20 mV
    assert post.comparator(case("post/comparator_wrong_sign"))["wrong_decisions"] == 1


def test_comparator_stuck_fails():
    with pytest.raises(ValueError, match="on every strobe"):
        post.comparator(case("post/comparator_stuck"))


@pytest.mark.parametrize("delay, folder", [(30e-9, "calreset_30ns"), (2e-6, "calreset_2us")])
def test_calreset_delay(delay, folder):
    figures = post.calreset(case(f"post/{folder}"))
    assert figures["pulses"] == 1
    assert figures["phase1_delay_ns"] == pytest.approx(1e9 * delay, abs=15)


def test_garbled_and_missing_records_fail():
    with pytest.raises(RawFileError):
        post.calreset(CASES / "post/no_records")
    with pytest.raises(RawFileError):
        post.comparator(case("post/comparator_garbled"))


@pytest.mark.parametrize("folder, expected", [("band_minus_3db", -3.0103), ("band_minus_6db", -6.0206)])
def test_band_rolloff(folder, expected):
    # 300 Hz at 100/sqrt(2) and at 50 against 100 at 40 Hz, lagging 40 degrees
    figures = post.band(case(f"post/{folder}"))
    assert figures["gain_40_db"] == pytest.approx(40.0, abs=1e-3)
    assert figures["rolloff_db"] == pytest.approx(expected, abs=1e-3)
    assert figures["phase_300_deg"] == pytest.approx(-40.0, abs=0.05)


def test_band_of_an_inverted_output():
    figures = post.band(case("post/band_inverted"))
    assert figures["rolloff_db"] == pytest.approx(-6.0206, abs=1e-3)
    assert abs(figures["phase_40_deg"]) == pytest.approx(180.0, abs=0.05)


def test_band_without_record_fails():
    with pytest.raises(RawFileError):
        post.band(CASES / "post/no_records")


def test_gain_fit_after_the_onset():
    expected = gain_db(100.0)
    assert post.gain(case("post/gain_100"))["gain_db"] == pytest.approx(expected, abs=1e-3)
    # the period that starts at the onset reads low, as the bench's did before (record to onset + 25 ms)
    onset = post.gain(case("post/gain_100_from_onset"), settled=post.GAIN_TONE_ONSET)["gain_db"]
    assert expected - onset > 0.02


def test_gain_long_record_fits_its_last_period():
    expected = gain_db(100.0)
    assert post.gain(case("post/gain_100_80ms"))["gain_db"] == pytest.approx(expected, abs=1e-3)


def test_gain_catches_a_factor_of_two_and_a_sign():
    single = gain_db(100.0)
    assert post.gain(case("post/gain_100"))["gain_db"] == pytest.approx(single, abs=1e-3)
    assert post.gain(case("post/gain_200"))["gain_db"] == pytest.approx(single + 20 * np.log10(2), abs=1e-3)
    # outputs swapped: the inverted gain comes out negative
    assert post.gain(case("post/gain_minus_100"))["gain_db"] == pytest.approx(-single, abs=1e-3)


def test_gain_short_record_fails():
    # the record ends 20 ms after the onset has settled, short of a whole period after it
    with pytest.raises(ValueError, match="before the tone's onset has settled"):
        post.gain(case("post/gain_short"))


def test_gain_truncated_raw_fails():
    # gain_100's record less its last 1000 bytes
    with pytest.raises(RawFileError, match="truncated"):
        post.gain(case("post/gain_truncated"))


def test_eoffset_figures():
    # gain 100 with 40 mV of output DC and vsd at -309 mV
    expected = gain_db(100.0)
    figures = post.eoffset(case("post/eoffset_100"))
    assert figures["gain_db"] == pytest.approx(expected, abs=1e-3)
    assert figures["dc_out_mv"] == pytest.approx(40.0, abs=0.5)
    assert figures["vsd_mv"] == pytest.approx(-309.0, abs=0.01)
    # a factor of two in the gain is caught
    assert post.eoffset(case("post/eoffset_200"))["gain_db"] == pytest.approx(expected + 20 * np.log10(2), abs=1e-3)


def test_eoffset_missing_servo_output_fails():
    with pytest.raises(KeyError, match="xdut.vsp"):
        post.eoffset(case("post/eoffset_without_servo"))


def test_the_cases_know_the_benches_timing():
    # the generator's copy of the gain bench's onset and settling
    from cases import make_cases
    assert (make_cases.GAIN_TONE_ONSET, make_cases.GAIN_SETTLE) == (post.GAIN_TONE_ONSET, post.GAIN_SETTLE)
