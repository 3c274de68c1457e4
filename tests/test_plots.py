"""The datasheet plots' readers and curves, on small inputs with known answers"""

import math

import numpy as np
import pytest

from case_files import CASES, case
from zanchop import ac, plots
from zanchop.raw import Plot

def test_model_params_known():
    assert plots.model_params(case("plots/model_params.svh")) == {"P_G": 100.0, "P_FC": 330.0, "P_FHP": 0.2, "P_Z0": 2.4e7, "P_K0": 0.9}


@pytest.mark.parametrize("name, message", [
    ("no_semicolon", "not a 'localparam"),   # P_FC = 3.3e2 without its semicolon
    ("not_a_number", "not a number"),        # P_FC = 3.3x2
    ("nan", "is nan"),                       # P_FC = nan
    ("no_k0", "no P_K0"),                    # P_K0's line left out
])
def test_model_params_garbled(name, message):
    with pytest.raises(plots.PlotError, match=message):
        plots.model_params(case(f"plots/model_params_{name}.svh"))


def test_model_params_missing():
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.model_params(CASES / "plots/missing/model_params.svh")


def test_rows_known_and_missing():
    path = case("plots/values.csv")
    assert plots.rows(path, "zin") == [("typ", 289.454), ("fast_hot", 430.033)]
    with pytest.raises(plots.PlotError, match="no noise row"):
        plots.rows(path, "noise")
    # fast_hot's zin as n/a
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.rows(case("plots/values_not_a_number.csv"), "zin")


def test_printed():
    path = case("plots/command.log")
    assert plots.printed(path, ["offset_untrimmed_mv", "code"]) == {"offset_untrimmed_mv": -0.398426, "code": 14}
    with pytest.raises(plots.PlotError, match="no vos_mv line"):
        plots.printed(path, ["vos_mv"])
    with pytest.raises(plots.PlotError, match="printed twice"):
        plots.printed(case("plots/command_printed_twice.log"), ["offset_untrimmed_mv"])


def test_limit():
    path = case("plots/limits.toml")
    assert plots.limit("offset", "max", path) == 1.5
    assert plots.limit("zin", "min", path) == 100.0
    with pytest.raises(plots.PlotError, match="no max for row zin"):
        plots.limit("zin", "max", path)


def test_model_band_corners():
    # at FHP the servo's high pass is 3 dB down, at FC the band's low pass; between, the gain is G
    band = plots.model_band(np.array([0.2, math.sqrt(0.2 * 330.0), 330.0]), 100.0, 330.0, 0.2)
    assert np.abs(band) == pytest.approx([100 / math.sqrt(2), 100, 100 / math.sqrt(2)], rel=2e-3)


def test_folded_density_known():
    # density^2 linear across the chopper frequency: each pair of sidebands averages to its value there
    freq = np.arange(1748.0, 2348.5, 0.5)
    density = np.sqrt(1e-14 * (1 + (freq - 2048.0) / 1000.0))
    offset, folded = plots.folded_density(freq, density)
    assert offset[0] == 0.5 and offset[-1] == 300.0
    assert folded == pytest.approx(np.full(offset.shape, 1e-7), rel=1e-9)
    # its integral is the held noise row's band rms
    assert math.sqrt(np.trapezoid(folded ** 2, offset)) == pytest.approx(ac.band_rms(freq, density), rel=1e-9)


def test_folded_density_short_sweep():
    freq = np.arange(1900.0, 2200.0, 0.5)
    with pytest.raises(plots.PlotError, match="does not cover"):
        plots.folded_density(freq, np.full(freq.shape, 1e-7))


def noise_plot(columns, gain=100.0):
    freq = np.geomspace(0.5, 400.0, 40)
    source = np.full(freq.shape, 1e-7)
    columns = [("frequency", freq), ("inoise_spectrum", source), ("onoise_spectrum", gain * source)] + [
        (name, np.full(freq.shape, value)) for name, value in columns]
    return Plot(title="", date="", name="Noise Spectral Density Curves", complex=False,
                variables=[name for name, _ in columns], types=["voltage"] * len(columns), points=freq.size,
                columns=columns, data={name: values for name, values in columns})


def test_baseband_density_known():
    # two devices after the last chopper (servo, output-side chopper) in root sum, one chopped device left out
    plot = noise_plot([("onoise_m.xdut.xservo.m1", 3e-6), ("onoise_m.xdut.xchfb.m2", 4e-6),
                       ("onoise_m.xdut.xchin.m3", 1e-3)])
    freq, density = plots.baseband_density(plot, core=None)
    assert freq[0] == 0.5 and freq[-1] == 300.0
    assert density == pytest.approx(np.full(freq.shape, 5e-8), rel=1e-9)


def test_baseband_density_without_baseband_devices():
    with pytest.raises(plots.PlotError, match="no device after the last chopper"):
        plots.baseband_density(noise_plot([("onoise_m.xdut.xchin.m3", 1e-3)]), core=None)


# sign-off runs in little: values.csv and the trim bench's command.log of each offset sample,
# with samples 1 and 2 (untrimmed -0.4 and 1.2 mV) or sample 1 alone


def test_offsets_known():
    found = plots.offsets(case("plots/run_two_samples"))
    assert list(found) == ["slow_cold 0 C"]
    before, after = found["slow_cold 0 C"]
    assert before.tolist() == [-0.4, 1.2] and after.tolist() == [0.322546, 0.05]


def test_offsets_missing_sample():
    with pytest.raises(plots.PlotError, match="slow_cold_temp_0_sample_2/command.log: no such file"):
        plots.offsets(case("plots/run_one_sample"))


def test_main_fails_each_plot_without_inputs(tmp_path, monkeypatch, capsys):
    # the offset plot draws from its inputs alone; every other plot fails, and so does the run
    run = case("plots/run_two_samples")
    # the plots go to a folder of the test's own, which holds an older picture
    monkeypatch.setattr(plots, "OUTPUT", tmp_path / "plots")
    (tmp_path / "plots").mkdir()
    (tmp_path / "plots/gain.png").write_bytes(b"an older picture")
    assert plots.main([str(run)]) == 1
    error = capsys.readouterr().err
    for name in ("gain.png", "noise.png", "zin.png"):
        assert f"{name}: failed" in error
    assert "offset.png: failed" not in error
    assert not (tmp_path / "plots/gain.png").exists()
    assert (tmp_path / "plots/offset.png").read_bytes()[:4] == b"\x89PNG"


def test_main_without_model_still_fails_without_inputs(tmp_path, monkeypatch, capsys):
    run = case("plots/run_two_samples")
    monkeypatch.setattr(plots, "OUTPUT", tmp_path / "plots")
    assert plots.main([str(run), "--without-model"]) == 1
    output = capsys.readouterr()
    assert "zin.png and the model's band in gain.png left out" in output.out
    assert "gain.png: failed" in output.err and "zin.png" not in output.err


def test_main_without_a_run(capsys):
    assert plots.main([str(CASES / "plots/nothing")]) == 1
    assert "report.json: no such file" in capsys.readouterr().err
