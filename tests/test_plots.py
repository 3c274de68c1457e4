"""The datasheet plots' readers and curves, on small inputs with known answers"""

import math

import numpy as np
import pytest

from zanchop import ac, plots
from zanchop.raw import Plot

PARAMETERS = """// model parameters
localparam real P_G = 1.000000000e+02;  // midband gain
localparam real P_FC = 3.3e2;  // Hz
localparam real P_FHP = 0.2;
localparam real P_Z0 = 2.4e7;
localparam real P_K0 = 0.9;
"""


def test_model_params_known(tmp_path):
    path = tmp_path / "model_params.svh"
    path.write_text(PARAMETERS)
    assert plots.model_params(path) == {"P_G": 100.0, "P_FC": 330.0, "P_FHP": 0.2, "P_Z0": 2.4e7, "P_K0": 0.9}


@pytest.mark.parametrize("old, new, message", [
    ("P_FC = 3.3e2;", "P_FC = 3.3e2", "not a 'localparam"),
    ("3.3e2", "3.3x2", "not a number"),
    ("3.3e2", "nan", "is nan"),
    ("localparam real P_K0 = 0.9;\n", "", "no P_K0"),
])
def test_model_params_garbled(tmp_path, old, new, message):
    path = tmp_path / "model_params.svh"
    path.write_text(PARAMETERS.replace(old, new))
    with pytest.raises(plots.PlotError, match=message):
        plots.model_params(path)


def test_model_params_missing(tmp_path):
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.model_params(tmp_path / "model_params.svh")


VALUES = """row,where,value,unit,netlist
zin,typ,289.454,MOhm,schematic
zin,fast_hot,430.033,MOhm,schematic
offset,slow_cold temp=0 sample 1,0.322546,mV,schematic
offset,slow_cold temp=0 sample 2,0.05,mV,schematic
"""


def test_rows_known_and_missing(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    assert plots.rows(path, "zin") == [("typ", 289.454), ("fast_hot", 430.033)]
    with pytest.raises(plots.PlotError, match="no noise row"):
        plots.rows(path, "noise")
    path.write_text(VALUES.replace("430.033", "n/a"))
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.rows(path, "zin")


def test_printed(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("ngspice 80 -> dc vid 0 1 2\noffset_mv = 0.32\noffset_untrimmed_mv = -0.398426\ncode = 14\n")
    assert plots.printed(path, ["offset_untrimmed_mv", "code"]) == {"offset_untrimmed_mv": -0.398426, "code": 14}
    with pytest.raises(plots.PlotError, match="no vos_mv line"):
        plots.printed(path, ["vos_mv"])
    path.write_text("offset_untrimmed_mv = 0.1\noffset_untrimmed_mv = 0.2\n")
    with pytest.raises(plots.PlotError, match="printed twice"):
        plots.printed(path, ["offset_untrimmed_mv"])


def test_limit(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "offset"\nmax = 1.5\n\n[[spec]]\nname = "zin"\nmin = 100\n')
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


def trim_run(tmp_path, samples):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    (run / "spec/values.csv").write_text(VALUES)
    for sample, untrimmed in samples.items():
        folder = run / f"spec/trim/slow_cold_temp_0_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"offset_mv = 0.3\noffset_untrimmed_mv = {untrimmed}\ncode = 14\n")
    return run


def test_offsets_known(tmp_path):
    found = plots.offsets(trim_run(tmp_path, {1: -0.4, 2: 1.2}))
    assert list(found) == ["slow_cold 0 C"]
    before, after = found["slow_cold 0 C"]
    assert before.tolist() == [-0.4, 1.2] and after.tolist() == [0.322546, 0.05]


def test_offsets_missing_sample(tmp_path):
    with pytest.raises(plots.PlotError, match="slow_cold_temp_0_sample_2/command.log: no such file"):
        plots.offsets(trim_run(tmp_path, {1: -0.4}))


def test_main_fails_each_plot_without_inputs(tmp_path, monkeypatch, capsys):
    # the offset plot draws from its inputs alone; every other plot fails, and so does the run
    run = trim_run(tmp_path, {1: -0.4, 2: 1.2})
    (run / "report.json").write_text("{}")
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
    run = trim_run(tmp_path, {1: -0.4, 2: 1.2})
    (run / "report.json").write_text("{}")
    monkeypatch.setattr(plots, "OUTPUT", tmp_path / "plots")
    assert plots.main([str(run), "--without-model"]) == 1
    output = capsys.readouterr()
    assert "zin.png and the model's band in gain.png left out" in output.out
    assert "gain.png: failed" in output.err and "zin.png" not in output.err


def test_main_without_a_run(tmp_path, capsys):
    assert plots.main([str(tmp_path / "nothing")]) == 1
    assert "report.json: no such file" in capsys.readouterr().err
