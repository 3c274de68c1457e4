"""Raw file reader tests"""

import shutil
import subprocess

import numpy as np
import pytest

from case_files import CASES, case
from zanchop.raw import RawFileError, read, read_plot

TIME = np.array([0.0, 1e-6, 2.5e-6])
OUT = np.array([0.0, 0.125, -3.5e-3])
FREQUENCY = np.array([10.0, 100.0])
GAIN = np.array([1.0 - 0.5j, -2e-3 + 7j])


@pytest.mark.parametrize("binary", [True, False])
def test_known_values(binary):
    plots = read(case(f"raw/known_{'binary' if binary else 'ascii'}.raw"))
    assert [plot.name for plot in plots] == ["Transient Analysis", "AC Analysis"]
    transient, ac = plots
    assert not transient.complex and ac.complex
    assert transient.variables == ["time", "v(outp)"]
    np.testing.assert_allclose(transient["time"], TIME, rtol=1e-14)
    np.testing.assert_allclose(transient["V(OUTP)"], OUT, rtol=1e-14)
    np.testing.assert_allclose(ac.scale, FREQUENCY, rtol=1e-14)
    np.testing.assert_allclose(ac["v(outp)"], GAIN, rtol=1e-14)
    with pytest.raises(KeyError, match="v\\(outp\\)"):
        transient["v(outn)"]


def test_ngspice_output(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH: this test needs it"
    # the deck writes rc.raw into the folder ngspice runs in
    run = subprocess.run(["ngspice", "-b", str(case("raw/rc.cir"))], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    plot = read_plot(tmp_path / "rc.raw", "Transient")
    time = plot["time"]
    assert plot.points > 100 and time[-1] == pytest.approx(3e-3)
    np.testing.assert_allclose(plot["v(out)"], np.exp(-time / 1e-3), atol=2e-3)


@pytest.mark.parametrize("cut", [4, 16, 40])
def test_truncated_binary(cut):
    # the transient plot of known_binary.raw less its last cut bytes
    with pytest.raises(RawFileError, match="truncated"):
        read(case(f"raw/truncated_binary_{cut}.raw"))


def test_truncated_ascii():
    # the transient plot of known_ascii.raw less its last three lines
    with pytest.raises(RawFileError, match="truncated"):
        read(case("raw/truncated_ascii.raw"))


@pytest.mark.parametrize("name, message", [
    ("garbled_points", "not a whole number"),          # No. Points: three
    ("garbled_variables_count", "No. Variables"),      # no 'No. Variables:' line
    ("garbled_variables_line", "without a 'Variables:' line"),
    ("garbled_flag", "unknown flag"),                  # Flags: real fast
    ("garbled_plotname", "before any 'Plotname:'"),    # no 'Plotname:' line
])
def test_garbled_header(name, message):
    with pytest.raises(RawFileError, match=message):
        read(case(f"raw/{name}.raw"))


def test_empty_and_missing():
    with pytest.raises(RawFileError, match="empty"):
        read(case("raw/empty.raw"))
    with pytest.raises(RawFileError, match="no such"):
        read(CASES / "raw/missing.raw")
