"""Held-chopper measurement tests"""

import math

import numpy as np
import pytest

from case_files import case, text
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


def test_missing_raw_files_fail():
    # a noise bench's folder holds no stability records
    with pytest.raises(RawFileError, match="no such raw file"):
        ac.stability(case("noise/schematic"))
    with pytest.raises(RawFileError, match="no such raw file"):
        noise_of("no_amplifier_sweep")


# the held noise bench's files are in tests/cases/noise/, one folder a case, written by
# tests/cases/make_cases.py; the core's netlists are in tests/cases/netlists/


def noise_of(folder, extracted=False):
    netlist = "netlists/cells_extracted.spice" if extracted else "netlists/cells_schematic.spice"
    return ac.noise(case(f"noise/{folder}"), netlist=case(netlist), schematic=case("netlists/core.sp"))


@pytest.mark.parametrize("extracted", [False, True])
def test_noise_figures(extracted):
    # amplifier 40 nV/rtHz, with the electrodes 50 nV/rtHz
    figures = noise_of("extracted" if extracted else "schematic", extracted)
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
def test_baseband_catches_a_factor_of_two(extracted):
    # the cascode's density doubled, 2e-5 V/rtHz at the output
    folder = "extracted_double_cascode" if extracted else "schematic_double_cascode"
    assert noise_of(folder, extracted)["vn_baseband_uvrms"] == pytest.approx(0.2 * math.sqrt(299.5), rel=1e-6)


def test_unchopped_devices():
    for path in ["xcore.xpcasp.nsg13_lv_pmos", "xcore.xncasn.nsg13_lv_nmos", "xcore.xcsp.r1",
                 "xcore.xchsp1.nsg13_lv_pmos", "xcmp.xpin1.nsg13_lv_pmos", "xservo.xpin1.nsg13_lv_pmos"]:
        assert ac.unchopped(path), path
    for path in ["xcore.xpin1.nsg13_lv_pmos", "xcore.xpldp1.nsg13_lv_pmos", "xcore.xnsp9.nsg13_lv_nmos",
                 "xcore.xnbp.nsg13_lv_nmos", "xrfbp.xp1.nsg13_lv_pmos", "xcal.xnvgp.nsg13_lv_nmos"]:
        assert not ac.unchopped(path), path


def test_baseband_without_devices_fails():
    # the baseband sweep holds the totals alone
    with pytest.raises(ValueError, match="per-device"):
        noise_of("no_device_noise")


def test_baseband_short_of_the_band_fails():
    # the baseband sweep's first 50 points, up to 141 Hz
    with pytest.raises(ValueError, match="does not cover"):
        noise_of("short_baseband")


@pytest.mark.parametrize("outp, outn, vod", [(0.485, 0.480, 5.0), (0.480, 0.489, -9.0)])
def test_held_vod_in_both_orders(outp, outn, vod):
    assert ac.held_vod_mv(op_plot(**{"v(outp)": outp, "v(outn)": outn})) == pytest.approx(vod, rel=1e-6)


@pytest.mark.parametrize("outp, outn", [(0.492, 0.480), (0.480, 0.4905)])
def test_held_off_balance_fails(outp, outn):
    with pytest.raises(ValueError, match="off balance"):
        ac.held_vod_mv(op_plot(**{"v(outp)": outp, "v(outn)": outn}))


def test_truncated_noise_file_fails():
    # noise_amp.raw less its last 24 bytes
    with pytest.raises(RawFileError, match="truncated"):
        noise_of("truncated_amplifier_sweep")


def test_extracted_devices_take_their_schematic_kind():
    core = ac.core_map(case("netlists/cells_extracted.spice"), case("netlists/core.sp"))
    assert ac.baseband_device("xcore.x0.nsg13_lv_pmos", core)
    assert ac.baseband_device("xcore.x10.nsg13_lv_nmos", core)
    assert not ac.baseband_device("xcore.x2.nsg13_lv_pmos", core)
    # the shorted dummy counts in neither domain
    assert not ac.baseband_device("xcore.x9.nsg13_lv_pmos", core)
    assert ac.baseband_device("xcmp.xpin1.nsg13_lv_pmos", core)
    with pytest.raises(ValueError, match="no device"):
        ac.baseband_device("xcore.x12.nsg13_lv_pmos", core)


def test_gate_current_of_a_missing_finger_fails():
    # the extracted bench's gate currents with the pair's finger x2 read as the dummy x9
    with pytest.raises(ValueError, match="appears twice|no gate current"):
        noise_of("missing_finger", extracted=True)


def test_gate_currents_without_a_file_fail():
    with pytest.raises(ValueError, match="no such file"):
        noise_of("no_gate_currents")


def test_gate_currents_of_show():
    assert ac.gate_currents(text("ac/show_ige.txt")) == {"xcore.x6.nsg13_lv_pmos": pytest.approx(1.00357e-11)}
    with pytest.raises(ValueError):
        ac.gate_currents("        ige           1e-12\n")
    with pytest.raises(ValueError):
        ac.gate_currents("")
