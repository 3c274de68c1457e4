"""Held-chopper measurement tests"""

import math

import numpy as np
import pytest

from zanchop import ac
from zanchop.raw import Plot, RawFileError


def decades(start, stop, per_decade=200):
    return np.logspace(math.log10(start), math.log10(stop), int(per_decade * math.log10(stop / start)) + 1)


def second_order_db(freq, f0, q):
    s = 1j * freq / f0
    return 20 * np.log10(np.abs(1.0 / (1.0 + s / q + s * s)))


def band_pass_db(freq, low, high, gain=100.0):
    return 20 * np.log10(np.abs(gain * (1j * freq / low) / (1 + 1j * freq / low) / (1 + 1j * freq / high)))


def test_peaking_of_known_second_order():
    freq = decades(1, 1e5)
    q = 2.0
    peak_db = 20 * math.log10(q / math.sqrt(1 - 1 / (4 * q * q)))
    expected = peak_db - second_order_db(np.array([100.0]), 1e3, q)[0]
    peaking, where = ac.peaking_db(freq, second_order_db(freq, 1e3, q), 100.0)
    assert peaking == pytest.approx(expected, abs=2e-3)
    assert where == pytest.approx(1e3 * math.sqrt(1 - 1 / (2 * q * q)), rel=0.01)


def test_no_peaking_from_a_rising_high_pass():
    # a 25 Hz high-pass corner lifts the gain toward 100 Hz; that is not loop peaking
    freq = decades(0.1, 1e6)
    peaking, where = ac.peaking_db(freq, band_pass_db(freq, 25.0, 330.0), 100.0)
    assert peaking == 0.0 and where == 100.0


def exact_corners(low, high, gain=100.0):
    # |H|^2 = g^2 (x / l^2) / ((1 + x / l^2)(1 + x / h^2)) with x = f^2 peaks at x = l h; solve for 3 dB under it
    l2, h2 = low * low, high * high
    level = 10 ** (-0.3) * gain ** 2 * (high / low) / ((1 + high / low) * (1 + low / high))
    roots = np.roots([level / (l2 * h2), level * (1 / l2 + 1 / h2) - gain ** 2 / l2, level])
    return sorted(math.sqrt(root.real) for root in roots)


@pytest.mark.parametrize("low, high", [(0.5, 330.0), (25.0, 600.0)])
def test_corners_of_band_pass(low, high):
    freq = decades(0.01, 1e6, 1000)
    expected = exact_corners(low, high)
    corners = ac.passband_corners(freq, band_pass_db(freq, low, high))
    assert corners == pytest.approx(expected, rel=1e-3)
    assert ac.passband_corners(freq, band_pass_db(freq, low, high) - 40.0) == pytest.approx(expected, rel=1e-3)


def test_corner_beyond_the_sweep_fails():
    freq = decades(1, 200)
    with pytest.raises(ValueError, match="both sides"):
        ac.passband_corners(freq, band_pass_db(freq, 0.5, 330.0))


def test_level_outside_the_sweep_fails():
    with pytest.raises(ValueError, match="outside the sweep"):
        ac.level_at([10.0, 20.0, 30.0], [1.0, 2.0, 3.0], 40.0)


def damped(time, settled, kick, tau, omega):
    return settled + kick * np.exp(-time / tau) * np.cos(omega * time)


@pytest.mark.parametrize("kick", [0.02, -0.02])
def test_ring_of_damped_cosine(kick):
    tau, omega = 0.5e-6, 2 * math.pi * 1.1e6
    time = np.linspace(0, 30e-6, 300001)
    signal = damped(time, 0.48, kick, tau, omega)
    # first extremum past the settled value: tan(omega t) = -1 / (omega tau)
    first = (math.pi - math.atan(1 / (omega * tau))) / omega
    expected = 100 * math.exp(-first / tau) * abs(math.cos(omega * first))
    percent, size = ac.ring_pct(time, signal, 0.0, 30e-6)
    assert percent == pytest.approx(expected, rel=1e-3)
    assert size == pytest.approx(abs(kick), rel=1e-6)


def test_no_ring_when_overdamped():
    time = np.linspace(0, 30e-6, 30001)
    percent, _ = ac.ring_pct(time, 0.4 + 0.02 * np.exp(-time / 1e-6), 0.0, 30e-6)
    assert percent == pytest.approx(0.0, abs=1e-6)


def test_ring_still_moving_fails():
    time = np.linspace(0, 30e-6, 30001)
    with pytest.raises(ValueError, match="not settled"):
        ac.ring_pct(time, 0.4 + 0.02 * np.exp(-time / 20e-6), 0.0, 30e-6)


def test_edges_of_a_two_way_kick():
    time = np.linspace(0, 65e-6, 6501)
    drive = np.interp(time, [0, 5e-6, 5.01e-6, 35e-6, 35.01e-6, 65e-6], [0, 0, 0.2, 0.2, 0, 0])
    assert ac.edges(time, drive) == pytest.approx([5.005e-6, 35.005e-6], abs=1e-12)


def noise_sweep():
    return 1748.0 + 0.5 * np.arange(1201)


def test_band_of_white_noise():
    freq = noise_sweep()
    assert ac.band_rms(freq, np.full(freq.size, 40e-9)) == pytest.approx(40e-9 * math.sqrt(299.5), rel=1e-9)


def test_band_skips_the_chopper_frequency():
    freq = noise_sweep()
    density = np.full(freq.size, 40e-9)
    density[freq == 2048.0] = 1.0
    assert ac.band_rms(freq, density) == pytest.approx(40e-9 * math.sqrt(299.5), rel=1e-9)


def test_band_of_sloped_power():
    # power a + b (f - 2048): the slope cancels between the two bands, the offset stays
    freq = noise_sweep()
    power = 1e-15 + 2e-18 * (freq - 2048.0)
    assert ac.band_rms(freq, np.sqrt(power)) == pytest.approx(math.sqrt(1e-15 * 299.5), rel=1e-9)


def test_band_outside_the_sweep_fails():
    freq = 1800.0 + 0.5 * np.arange(1000)
    with pytest.raises(ValueError, match="does not cover"):
        ac.band_rms(freq, np.full(freq.size, 40e-9))


def op_plot(**changes):
    values = {"v(vdd)": 1.2, "v(xdut.ci1)": 1.2, "v(xdut.co1)": 1.2, "v(xdut.cf1)": 1.2,
              "v(xdut.ci2)": 0.0, "v(xdut.co2)": 0.0, "v(xdut.cf2)": 0.0, "v(cmp)": 0.0}
    values.update(changes)
    names = list(values)
    plot = Plot(title="", date="", name="Operating Point", complex=False, variables=names,
                types=["voltage"] * len(names), points=1)
    plot.data = {name: np.array([value]) for name, value in values.items()}
    return plot


def test_held_operating_point():
    assert ac.check_held(op_plot()) == pytest.approx(1.2)
    assert ac.check_held(op_plot(**{"v(cmp)": 1.2})) == pytest.approx(1.2)
    # an idle latch at its balance point is printed, not judged
    assert ac.check_held(op_plot(**{"v(cmp)": 0.59})) == pytest.approx(1.2)


@pytest.mark.parametrize("changes, message", [
    ({"v(xdut.ci1)": 0.0, "v(xdut.ci2)": 1.2}, "phase 1"),
    ({"v(xdut.cf2)": 1.2}, "phase 1"),
])
def test_unheld_operating_point_fails(changes, message):
    with pytest.raises(ValueError, match=message):
        ac.check_held(op_plot(**changes))


def test_missing_raw_files_fail(tmp_path):
    with pytest.raises(RawFileError, match="no such raw file"):
        ac.stability(tmp_path)
    write_noise_bench(tmp_path, 40.0, 50.0)
    (tmp_path / "noise_amp.raw").unlink()
    with pytest.raises(RawFileError, match="no such raw file"):
        noise_of(tmp_path)


def write_binary(path, name, columns):
    """A real binary raw file of one plot, as ngspice writes it; columns is a dict, or a list of
    (name, values) pairs where names repeat."""
    pairs = list(columns.items()) if isinstance(columns, dict) else list(columns)
    names = [variable for variable, _ in pairs]
    header = ["Title: known values", "Date: today", f"Plotname: {name}", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(pairs[0][1])}", "Variables:"]
    header += [f"\t{index}\t{variable}\tvoltage" for index, variable in enumerate(names)]
    table = np.column_stack([np.asarray(values, dtype=float) for _, values in pairs])
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())
    return path


def baseband_sweep():
    return 0.5 * 10 ** (np.arange(58) / 20)


def baseband_columns(cascode_density, gain=100.0):
    """ngspice's per-device noise plot: totals, generators whose names repeat, bench parts."""
    freq = baseband_sweep()
    flat = np.ones(freq.size)
    cascode = cascode_density * flat
    pair = 1e-3 * flat
    output = np.sqrt(cascode ** 2 + pair ** 2)
    return [("frequency", freq), ("inoise_spectrum", output / gain),
            ("onoise_n.xcmpload.xn0.nsg13_lv_nmos", 1e-2 * flat),
            ("onoise_n.xdut.xcore.xpcasp.nsg13_lv_pmos", cascode),
            ("onoise_n.xdut.xcore.xpcasp.nsg13_lv_pmos_flicker", 0 * flat),
            ("onoise_n.xdut.xcore.xpcasp.nsg13_lv_pmos_flicker", cascode),
            ("onoise_n.xdut.xcore.xpin1.nsg13_lv_pmos", pair),
            ("onoise_n.xdut.xcore.xpin1.nsg13_lv_pmos_flicker", pair),
            ("onoise_rt3", 1e-2 * flat), ("onoise_spectrum", output)]


# a core's schematic in little: a pmos cascode (baseband), the pair (chopped), an inverter of the kit
SCHEMATIC = """* core
.subckt core outp fp fn vgp vgn tail orst pcas vdd vss
xpcasp outp pcas yp vdd sg13_lv_pmos w=8u l=2u
xpin1 fp vgp tail tail sg13_lv_pmos w=30u l=3u ng=4
xpin2 fn vgn tail tail sg13_lv_pmos w=30u l=3u ng=4
xorinv orstb orst vdd vss sg13g2_inv_1
.ends core
"""

INVERTER = """.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
"""

# the same core as Magic extracts it: numbered, the pair finger by finger, dummies, parasitics
EXTRACTED = """* core, extracted by Magic
.subckt core outp fp fn vgp vgn tail orst pcas vdd vss
X0 yp pcas outp vdd sg13_lv_pmos ad=1p pd=1u as=1p ps=1u w=8u l=2u pre_layout=0
X1 fp vgp tail tail sg13_lv_pmos w=7.5u l=3u
X2 tail vgp fp tail sg13_lv_pmos w=7.5u l=3u
X3 fp vgp tail tail sg13_lv_pmos w=7.5u l=3u
X4 tail vgp fp tail sg13_lv_pmos w=7.5u l=3u
X5 fn vgn tail tail sg13_lv_pmos w=7.5u l=3u
X6 fn vgn tail tail sg13_lv_pmos w=7.5u l=3u
X7 tail vgn fn tail sg13_lv_pmos w=7.5u l=3u
X8 fn vgn tail tail sg13_lv_pmos w=7.5u l=3u
X9 tail tail tail tail sg13_lv_pmos w=7.5u l=3u
X10 orstb orst vss vss sg13_lv_nmos w=0.74u l=0.13u
X11 orstb orst vdd vdd sg13_lv_pmos w=1.12u l=0.13u
Cw0 fp vss 2.5e-15
Cw1 vgp fn 1e-16
.ends
"""

EXTRACTED_NAMES = {"xpcasp": "x0", "xpin1": "x3", "xpin2": "x5", "xcmpload": "xcmpload"}


def write_noise_bench(folder, amplifier_nv, source_nv, cascode_density=1e-5, extracted=False):
    held = {"v(vdd)": [1.2], "v(vcm)": [0.48], "v(xdut.vgp)": [0.4925], "v(xdut.ci1)": [1.2],
            "v(xdut.co1)": [1.2], "v(xdut.cf1)": [1.2], "v(xdut.ci2)": [0.0], "v(xdut.co2)": [0.0],
            "v(xdut.cf2)": [0.0], "v(cmp)": [0.0], "v(outp)": [0.4830], "v(outn)": [0.4790]}
    write_binary(folder / "noise_op.raw", "Operating Point", held)
    for file, density in (("noise_amp.raw", amplifier_nv), ("noise_source.raw", source_nv)):
        write_binary(folder / file, "Noise Spectral Density Curves",
                     {"frequency": noise_sweep(), "inoise_spectrum": np.full(1201, density * 1e-9)})
    columns = baseband_columns(cascode_density)
    (folder / "core.sp").write_text(SCHEMATIC)
    if extracted:
        # the core's devices renumbered; the pair's noise and gate current split over its fingers
        renamed = []
        for name, values in columns:
            for schematic, simulated in EXTRACTED_NAMES.items():
                name = name.replace(f"xcore.{schematic}.", f"xcore.{simulated}.")
            if "xcore.x3." in name:
                renamed += [(name.replace("x3.", f"x{k}."), values / 2) for k in range(1, 5)]
            else:
                renamed.append((name, values))
        columns = renamed
        (folder / "cells.spice").write_text(INVERTER + EXTRACTED)
        gates = [(f"x{k}", 0.3e-12) for k in range(1, 5)] + [(f"x{k}", 0.35e-12) for k in range(5, 9)]
        gates += [("x9", 5e-12), ("x0", 7e-12), ("x10", 1e-12)]
    else:
        (folder / "cells.spice").write_text(INVERTER + SCHEMATIC)
        gates = [("xpin1", 1.2e-12), ("xpin2", 1.4e-12), ("xpcasp", 7e-12), ("xorinv.xn0", 1e-12)]
    write_binary(folder / "noise_baseband.raw", "Noise Spectral Density Curves", columns)
    show = []
    for device, value in gates:
        model = "nmos" if device in ("x10", "xorinv.xn0") else "pmos"
        show += [f"n.xdut.xcore.{device}.nsg13_lv_{model}:",
                 f"    model              = xdut.xcore.{device}:sg13g2_lv_{model}_psp",
                 f"        ige           {value:.6g}"]
    show += ["n.xcmpload.xn0.nsg13_lv_nmos:", "    model              = xcmpload.xn0:sg13g2_lv_nmos_psp",
             "        ige           3e-12"]
    (folder / "noise_ige.txt").write_text("\n".join(show) + "\n")


def noise_of(folder):
    return ac.noise(folder, schematic=folder / "core.sp")


@pytest.mark.parametrize("extracted", [False, True])
def test_noise_figures(tmp_path, extracted):
    write_noise_bench(tmp_path, 40.0, 50.0, extracted=extracted)
    figures = noise_of(tmp_path)
    assert figures["vn_uvrms"] == pytest.approx(0.04 * math.sqrt(299.5), rel=1e-9)
    assert figures["vn_with_electrodes_uvrms"] == pytest.approx(0.05 * math.sqrt(299.5), rel=1e-9)
    assert figures["vn_density_nv"] == pytest.approx(40.0, rel=1e-9)
    assert figures["ig_pa"] == pytest.approx(1.3, rel=1e-9)
    assert figures["vg_vcm_mv"] == pytest.approx(12.5, rel=1e-9)
    # the cascode alone counts at baseband, over the gain of 100: 0.1 uV/rtHz over 299.5 Hz
    assert figures["vn_baseband_uvrms"] == pytest.approx(0.1 * math.sqrt(299.5), rel=1e-6)
    assert figures["vn_total_uvrms"] == pytest.approx(math.hypot(0.04, 0.1) * math.sqrt(299.5), rel=1e-6)
    assert figures["baseband_gain_db"] == pytest.approx(40.0, rel=1e-9)
    assert figures["vod_mv"] == pytest.approx(4.0, rel=1e-6)


@pytest.mark.parametrize("extracted", [False, True])
def test_baseband_catches_a_factor_of_two(tmp_path, extracted):
    write_noise_bench(tmp_path, 40.0, 50.0, cascode_density=2e-5, extracted=extracted)
    assert noise_of(tmp_path)["vn_baseband_uvrms"] == pytest.approx(0.2 * math.sqrt(299.5), rel=1e-6)


def test_unchopped_devices():
    for path in ["xcore.xpcasp.nsg13_lv_pmos", "xcore.xncasn.nsg13_lv_nmos", "xcore.xcsp.r1",
                 "xcore.xchsp1.nsg13_lv_pmos", "xcmp.xpin1.nsg13_lv_pmos", "xservo.xpin1.nsg13_lv_pmos"]:
        assert ac.unchopped(path), path
    for path in ["xcore.xpin1.nsg13_lv_pmos", "xcore.xpldp1.nsg13_lv_pmos", "xcore.xnsp9.nsg13_lv_nmos",
                 "xcore.xnbp.nsg13_lv_nmos", "xrfbp.xp1.nsg13_lv_pmos", "xcal.xnvgp.nsg13_lv_nmos"]:
        assert not ac.unchopped(path), path


def test_baseband_without_devices_fails(tmp_path):
    write_noise_bench(tmp_path, 40.0, 50.0)
    write_binary(tmp_path / "noise_baseband.raw", "Noise Spectral Density Curves",
                 {"frequency": baseband_sweep(), "inoise_spectrum": np.full(58, 1e-7),
                  "onoise_spectrum": np.full(58, 1e-5)})
    with pytest.raises(ValueError, match="per-device"):
        noise_of(tmp_path)


def test_baseband_short_of_the_band_fails(tmp_path):
    write_noise_bench(tmp_path, 40.0, 50.0)
    columns = [(name, values[:50]) for name, values in baseband_columns(1e-5)]
    write_binary(tmp_path / "noise_baseband.raw", "Noise Spectral Density Curves", columns)
    with pytest.raises(ValueError, match="does not cover"):
        noise_of(tmp_path)


@pytest.mark.parametrize("outp, outn, vod", [(0.485, 0.480, 5.0), (0.480, 0.489, -9.0)])
def test_held_vod_in_both_orders(outp, outn, vod):
    assert ac.held_vod_mv(op_plot(**{"v(outp)": outp, "v(outn)": outn})) == pytest.approx(vod, rel=1e-6)


@pytest.mark.parametrize("outp, outn", [(0.492, 0.480), (0.480, 0.4905)])
def test_held_off_balance_fails(outp, outn):
    with pytest.raises(ValueError, match="off balance"):
        ac.held_vod_mv(op_plot(**{"v(outp)": outp, "v(outn)": outn}))


def test_truncated_noise_file_fails(tmp_path):
    write_noise_bench(tmp_path, 40.0, 50.0)
    path = tmp_path / "noise_amp.raw"
    path.write_bytes(path.read_bytes()[:-24])
    with pytest.raises(RawFileError, match="truncated"):
        noise_of(tmp_path)


def test_extracted_devices_take_their_schematic_kind(tmp_path):
    (tmp_path / "cells.spice").write_text(INVERTER + EXTRACTED)
    (tmp_path / "core.sp").write_text(SCHEMATIC)
    core = ac.core_map(tmp_path / "cells.spice", tmp_path / "core.sp")
    assert ac.baseband_device("xcore.x0.nsg13_lv_pmos", core)
    assert ac.baseband_device("xcore.x10.nsg13_lv_nmos", core)
    assert not ac.baseband_device("xcore.x2.nsg13_lv_pmos", core)
    # the shorted dummy counts in neither domain
    assert not ac.baseband_device("xcore.x9.nsg13_lv_pmos", core)
    assert ac.baseband_device("xcmp.xpin1.nsg13_lv_pmos", core)
    with pytest.raises(ValueError, match="no device"):
        ac.baseband_device("xcore.x12.nsg13_lv_pmos", core)


def test_gate_current_of_a_missing_finger_fails(tmp_path):
    write_noise_bench(tmp_path, 40.0, 50.0, extracted=True)
    path = tmp_path / "noise_ige.txt"
    path.write_text(path.read_text().replace("n.xdut.xcore.x2.", "n.xdut.xcore.x9."))
    with pytest.raises(ValueError, match="appears twice|no gate current"):
        noise_of(tmp_path)


def test_gate_currents_without_a_file_fail(tmp_path):
    write_noise_bench(tmp_path, 40.0, 50.0)
    (tmp_path / "noise_ige.txt").unlink()
    with pytest.raises(ValueError, match="no such file"):
        noise_of(tmp_path)


def test_gate_currents_of_show():
    text = ("n.xdut.xcore.x6.nsg13_lv_pmos:\n    model              = xdut.xcore.x6:sg13g2_lv_pmos_psp\n"
            "        ige           1.00357e-11\n"
            "n.xbench.nsg13_lv_nmos:\n    model              = xbench:sg13g2_lv_nmos_psp\n        ige -2e-12\n")
    assert ac.gate_currents(text) == {"xcore.x6.nsg13_lv_pmos": pytest.approx(1.00357e-11)}
    with pytest.raises(ValueError):
        ac.gate_currents("        ige           1e-12\n")
    with pytest.raises(ValueError):
        ac.gate_currents("")
