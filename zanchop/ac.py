"""Held-chopper figures: response, common-mode kick and input noise"""

import math
import sys
from pathlib import Path

import numpy as np

from . import devices, post, raw

CHOPPER_FREQUENCY = 2048.0

# Devices whose noise the choppers leave at baseband, by instance path below the channel: the
# cascodes and what hangs on the outputs (common-mode sense and amplifier, CL, the output reset,
# the comparator), the switches of the output-side choppers and of CHfb, CHpf and CHhp, and the servo.
# Every other device sits ahead of the last chopper on its path and is chopped. The core's paths are
# those of its schematic (cells/core.sp): a device of the extracted core, numbered by Magic, takes
# the kind of the schematic instances it stands for (zanchop.devices).
UNCHOPPED = ("xcore.xncas", "xcore.xpcas", "xcore.xprs", "xcore.xcsp.", "xcore.xcsn.", "xcore.xsr",
             "xcore.xorinv.", "xcore.xpcm", "xcore.xncmd.", "xcore.xccp.", "xcore.xccn.", "xcore.xcon",
             "xcore.xcop", "xcore.xchb", "xcore.xchs", "xchfb.", "xchpf.", "xclp.", "xcln.", "xcmp.",
             "xcal.xnorst.", "xcal.xporst.", "xcal.xorstinv.", "xservo.", "xchhp.")
BASEBAND = (0.5, 300.0)
# the midband gain that refers the baseband output noise to the input: the gain row's frequency
REFERENCE_FREQUENCY = 40.0

# the core's schematic, by which the simulated core's devices are named, and its instance in the top cell
CORE_SCHEMATIC = "cells/core.sp"
CORE = "xcore"
# the input pair's two sides, by their schematic instances
PAIR = ("xpin1", "xpin2")
# the operating point's gate currents: ngspice's `show n : ige` with altshow, one device a block
GATE_CURRENTS = "noise_ige.txt"

# phase 1 held: CHin, CHout and CHfb straight, CHpf crossed
HELD_PHASE = {"v(xdut.ci1)": 1, "v(xdut.co1)": 1, "v(xdut.cf1)": 1,
              "v(xdut.ci2)": 0, "v(xdut.co2)": 0, "v(xdut.cf2)": 0}


def op_value(plot, name):
    """One value of an operating-point plot."""
    values = np.asarray(plot[name])
    if values.size != 1:
        raise ValueError(f"{name} holds {values.size} points; an operating point has one")
    value = float(np.real(values[0]))
    if not math.isfinite(value):
        raise ValueError(f"{name} is {value} in the operating point")
    return value


def check_held(plot):
    """Fail unless the operating point has the choppers in phase 1.

    The comparator's idle SR latch may converge to its balance point: its output is returned for
    printing, not judged, since the latch loads the outputs only through the comparator's input
    gates, whose tail is off while strobe is low."""
    vdd = op_value(plot, "v(vdd)")
    if not vdd > 0:
        raise ValueError(f"supply is {vdd} V in the operating point")
    for name, level in HELD_PHASE.items():
        value = op_value(plot, name)
        if abs(value - level * vdd) > 0.1 * vdd:
            raise ValueError(f"{name} sits at {value:.4g} V, not {'high' if level else 'low'}: "
                             "the choppers are not held in phase 1")
    return vdd


# design review D8: with the choppers held the output carries the input offset times 1 + Rfb/Rc, and
# the symmetric circuit with the trim DAC's exact zero at mid code must sit near balance there
HELD_VOD_LIMIT_MV = 10.0


def held_vod_mv(plot):
    """outp - outn at the operating point, in mV; fail when it exceeds HELD_VOD_LIMIT_MV."""
    vod = 1e3 * (op_value(plot, "v(outp)") - op_value(plot, "v(outn)"))
    if abs(vod) > HELD_VOD_LIMIT_MV:
        raise ValueError(f"the held operating point is off balance: outp - outn = {vod:.4g} mV, "
                         f"beyond {HELD_VOD_LIMIT_MV:g} mV")
    return vod


def _sweep(freq, level):
    freq = np.asarray(freq, dtype=float)
    level = np.asarray(level, dtype=float)
    if freq.ndim != 1 or freq.shape != level.shape:
        raise ValueError(f"frequency and response must be 1-D of one length, got {freq.shape} and {level.shape}")
    if freq.size < 2:
        raise ValueError(f"a sweep needs at least 2 points, got {freq.size}")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(level))):
        raise ValueError("the sweep holds NaN or infinite values")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must be positive and rising")
    return freq, level


def level_at(freq, level, at):
    """The response at one frequency, interpolated on a log frequency axis."""
    freq, level = _sweep(freq, level)
    if not freq[0] <= at <= freq[-1]:
        raise ValueError(f"{at} Hz is outside the sweep, {freq[0]:.4g} to {freq[-1]:.4g} Hz")
    return float(np.interp(math.log(at), np.log(freq), level))


def peaking_db(freq, gain_db, start=100.0):
    """Highest gain at or above start less the gain at start, and where it lies."""
    freq, gain_db = _sweep(freq, gain_db)
    base = level_at(freq, gain_db, start)
    above = freq > start
    peak, where = base, start
    if np.any(above):
        index = int(np.argmax(gain_db[above]))
        if gain_db[above][index] > peak:
            peak, where = float(gain_db[above][index]), float(freq[above][index])
    return peak - base, where


def passband_corners(freq, gain_db, drop=3.0):
    """Low and high frequencies where the gain falls drop dB under its highest value, on a log axis."""
    freq, gain_db = _sweep(freq, gain_db)
    top = int(np.argmax(gain_db))
    target = gain_db[top] - drop
    logf = np.log(freq)

    def crossing(i, j):
        return float(math.exp(logf[i] + (target - gain_db[i]) * (logf[j] - logf[i]) / (gain_db[j] - gain_db[i])))

    below = np.nonzero(gain_db[:top] < target)[0]
    above = np.nonzero(gain_db[top:] < target)[0]
    if len(below) == 0 or len(above) == 0:
        raise ValueError(f"the gain does not fall {drop} dB under its peak on both sides within "
                         f"{freq[0]:.4g} to {freq[-1]:.4g} Hz")
    low = crossing(below[-1], below[-1] + 1)
    high = crossing(top + above[0] - 1, top + above[0])
    return low, high


def edges(time, drive):
    """Times where the drive crosses halfway between its extremes, either way."""
    time = np.asarray(time, dtype=float)
    drive = np.asarray(drive, dtype=float)
    middle = 0.5 * (float(np.max(drive)) + float(np.min(drive)))
    high = drive > middle
    hits = np.nonzero(high[:-1] != high[1:])[0]
    return [float(time[i] + (middle - drive[i]) * (time[i + 1] - time[i]) / (drive[i + 1] - drive[i]))
            for i in hits]


def ring_pct(time, signal, start, stop, tail=0.25):
    """Overshoot past the settled value after a kick at start, as a percentage of the kick.

    The settled value is the mean over the last tail of the window; the kick is the largest
    excursion from it, and the overshoot the largest excursion to the other side after that.
    Returns the percentage and the kick.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise ValueError(f"time and signal must be 1-D of one length, got {time.shape} and {signal.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("time or signal holds NaN or infinite samples")
    window = (time >= start) & (time <= stop)
    settle = window & (time >= stop - tail * (stop - start))
    if np.count_nonzero(settle) < 5 or np.count_nonzero(window) < 20:
        raise ValueError(f"too few samples between {start:.4g} and {stop:.4g} s")
    t, y = time[window], signal[window]

    # settled value: time-weighted mean over the tail
    ts, ys = time[settle], signal[settle]
    settled = float(np.sum(0.5 * (ys[1:] + ys[:-1]) * np.diff(ts)) / (ts[-1] - ts[0]))
    deviation = y - settled
    peak = int(np.argmax(np.abs(deviation)))
    kick = float(abs(deviation[peak]))
    if kick == 0.0:
        raise ValueError("the signal does not move after the kick")
    spread = float(np.max(np.abs(ys - settled)))
    if spread > 0.05 * kick:
        raise ValueError(f"not settled: the last {tail:.0%} of the window still moves {spread:.3g} "
                         f"against a kick of {kick:.3g}")
    sign = math.copysign(1.0, deviation[peak])
    overshoot = max(0.0, float(np.max(-sign * deviation[peak:])))
    return 100.0 * overshoot / kick, kick


def band_rms(freq, density, center=CHOPPER_FREQUENCY, low=0.5, high=300.0):
    """sqrt of half the integral of density^2 over center -+ (low..high), from a density in units/rtHz."""
    freq, density = _sweep(freq, density)
    if not 0 < low < high:
        raise ValueError(f"band limits must satisfy 0 < low < high, got {low} and {high}")
    if freq[0] > center - high or freq[-1] < center + high:
        raise ValueError(f"the sweep, {freq[0]:.6g} to {freq[-1]:.6g} Hz, does not cover "
                         f"{center - high:.6g} to {center + high:.6g} Hz")
    power = density ** 2
    total = 0.0
    for lower, upper in ((center - high, center - low), (center + low, center + high)):
        inside = (freq > lower) & (freq < upper)
        if np.count_nonzero(inside) < 2:
            raise ValueError(f"fewer than 2 sweep points inside {lower:.6g} to {upper:.6g} Hz")
        f = np.concatenate([[lower], freq[inside], [upper]])
        p = np.concatenate([[np.interp(lower, freq, power)], power[inside], [np.interp(upper, freq, power)]])
        total += float(np.sum(0.5 * (p[1:] + p[:-1]) * np.diff(f)))
    return math.sqrt(0.5 * total)


def unchopped(path):
    """True for a device whose noise stays at baseband while the choppers run, by its schematic path."""
    return (path + ".").startswith(UNCHOPPED)


def core_map(netlist, schematic=CORE_SCHEMATIC):
    """The simulated core's devices with the schematic instances they stand for."""
    return devices.CellMap(Path(netlist).read_text(), Path(schematic).read_text(), "core")


def baseband_device(path, core):
    """True for a device, by its path below the bench's xdut in the simulated netlist, whose noise stays
    at baseband. A core device takes the kind of the schematic instances it stands for, which must
    agree; a shorted dummy of the extracted core (no schematic instance) carries no noise to the output
    and counts in neither domain."""
    prefix = CORE + "."
    if not path.startswith(prefix):
        return unchopped(path)
    names = core.schematic_names(path[len(prefix):])
    kinds = {unchopped(prefix + name) for name in names}
    if len(kinds) > 1:
        raise ValueError(f"{path} stands for schematic devices of both domains: {', '.join(names)}")
    return bool(kinds) and kinds.pop()


def gate_currents(text):
    """{element path below the bench's xdut: ige} from the output of ngspice's `show n : ige` with
    altshow set: a line 'n.xdut.PATH:', then the model line, then 'ige VALUE'."""
    found = {}
    element = None
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) == 1 and fields[0].endswith(":"):
            element = fields[0][:-1].lower()
        elif fields[0].lower() == "ige":
            if element is None or len(fields) != 2:
                raise ValueError(f"gate current line {line.strip()!r} belongs to no device")
            value = float(fields[1])
            if not math.isfinite(value):
                raise ValueError(f"{element} has a gate current of {value}")
            _, _, path = element.partition(".")
            if path.startswith("xdut."):
                if path[len("xdut."):] in found:
                    raise ValueError(f"{element} appears twice among the gate currents")
                found[path[len("xdut."):]] = value
            element = None
    if not found:
        raise ValueError("no gate current of any device below xdut was read")
    return found


def pair_gate_currents(currents, core, pair=PAIR):
    """The gate current of each side of the input pair, summed over the simulated devices (the
    extracted core's fingers) that stand for its schematic instance; each must have been read."""
    prefix = CORE + "."
    by_device = {}
    for path, value in currents.items():
        if path.startswith(prefix):
            device = core.device(path[len(prefix):]).path
            by_device[device] = by_device.get(device, 0.0) + value
    sides = []
    for name in pair:
        parts = [device.path for device in core.simulated(name)]
        missing = [part for part in parts if part not in by_device]
        if missing:
            raise ValueError(f"no gate current read for {', '.join(prefix + part for part in missing)}, "
                             f"part of the pair's {name}")
        sides.append(sum(by_device[part] for part in parts))
    return sides


def baseband_rms(plot, low=BASEBAND[0], high=BASEBAND[1], reference=REFERENCE_FREQUENCY):
    """Input-referred rms of every device over low..high, output noise over the midband gain.

    The held response falls below a few hertz where Rfb, not the servo, sets the corner, so the
    output noise is referred by the gain at the reference frequency rather than point by point.
    Returns the gain and a dict of device path to rms in the input's units."""
    freq = np.asarray(plot.scale, dtype=float)
    output = np.abs(np.asarray(plot["onoise_spectrum"]))
    source = np.abs(np.asarray(plot["inoise_spectrum"]))
    if np.any(source <= 0):
        raise ValueError("the input-referred noise is zero at some frequency: no gain to refer by")
    gain = level_at(freq, output / source, reference)
    if freq[0] > low * 1.0001 or freq[-1] < high:
        raise ValueError(f"the sweep, {freq[0]:.4g} to {freq[-1]:.4g} Hz, does not cover {low} to {high} Hz")
    inside = (freq > low) & (freq < high)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than 2 sweep points inside {low} to {high} Hz")
    f = np.concatenate([[low], freq[inside], [high]])
    rms = {}
    for path, density in raw.device_densities(plot).items():
        _sweep(freq, density)
        ends = [level_at(freq, density, low), level_at(freq, density, high)]
        power = np.concatenate([[ends[0]], density[inside], [ends[1]]]) ** 2
        rms[path] = math.sqrt(float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(f)))) / gain
    return gain, rms


def stability(folder):
    """Differential peaking and corner from .ac, and the common-mode ring after the kicks."""
    op = raw.read_plot(folder / "stability_op.raw")
    check_held(op)
    figures = {"vod_mv": held_vod_mv(op)}

    # differential response, outn - outp over the source
    ac = raw.read_plot(folder / "stability_ac.raw")
    response = (ac["v(outn)"] - ac["v(outp)"]) / (ac["v(sigp)"] - ac["v(sign)"])
    gain_db = 20 * np.log10(np.abs(response))
    figures["dm_peak_db"], figures["dm_peak_hz"] = peaking_db(ac.scale, gain_db, 100.0)
    figures["fl_hz"], figures["fc_hz"] = passband_corners(ac.scale, gain_db)
    figures["held_gain_db"] = level_at(ac.scale, gain_db, 40.0)
    figures["cmp_op_v"] = op_value(op, "v(cmp)")

    # common-mode ring, worst of the kick's two edges
    tran = raw.read_plot(folder / "stability_tran.raw")
    time = tran.scale
    kicks = edges(time, tran["v(kick)"])
    if len(kicks) != 2:
        raise ValueError(f"expected the kick's two edges in stability_tran.raw, found {len(kicks)}")
    common = 0.5 * (tran["v(outp)"] + tran["v(outn)"])
    rings = []
    for start, following in zip(kicks, kicks[1:] + [None]):
        # stop short of the next edge, whose first half falls before its crossing
        stop = float(time[-1]) if following is None else following - 0.02 * (following - start)
        rings.append(ring_pct(time, common, start, stop))
    worst = max(rings)
    figures["cm_ring_pct"] = worst[0]
    figures["cm_kick_mv"] = 1e3 * worst[1]
    return figures


def noise(folder, netlist=None, schematic=CORE_SCHEMATIC):
    """Input noise over 2048 -+ (0.5..300) Hz, without and with the electrodes, and the op's vg figures.

    netlist is the simulated one, by default signoff's cells.spice in the folder, which names the
    core's devices; schematic is the core's schematic, by which the devices are classed."""
    core = core_map(folder / "cells.spice" if netlist is None else netlist, schematic)
    op = raw.read_plot(folder / "noise_op.raw")
    check_held(op)
    figures = {"vod_mv": held_vod_mv(op)}
    for name, file in (("vn_uvrms", "noise_amp.raw"), ("vn_with_electrodes_uvrms", "noise_source.raw")):
        plot = raw.read_plot(folder / file)
        density = np.abs(plot["inoise_spectrum"])
        figures[name] = 1e6 * band_rms(plot.scale, density)
        if name == "vn_uvrms":
            figures["vn_density_nv"] = 1e9 * level_at(plot.scale, density, CHOPPER_FREQUENCY)

    # baseband: the devices after the last chopper, input-referred, and the root sum with the held estimate
    gain, rms = baseband_rms(raw.read_plot(folder / "noise_baseband.raw", repeated=True))
    kept = [value for path, value in rms.items() if baseband_device(path, core)]
    if not kept:
        raise ValueError("no device after the last chopper found in the baseband noise plot")
    figures["vn_baseband_uvrms"] = 1e6 * math.sqrt(sum(value ** 2 for value in kept))
    figures["vn_total_uvrms"] = math.hypot(figures["vn_uvrms"], figures["vn_baseband_uvrms"])
    figures["baseband_gain_db"] = 20 * math.log10(gain)

    # gate current of the pair, leaving the gates into vg, and where it puts vg
    path = folder / GATE_CURRENTS
    if not path.is_file():
        raise ValueError(f"{path}: no such file; the deck writes the gate currents there")
    figures["ig_pa"] = 1e12 * 0.5 * sum(pair_gate_currents(gate_currents(path.read_text()), core))
    figures["vg_vcm_mv"] = 1e3 * (op_value(op, "v(xdut.vgp)") - op_value(op, "v(vcm)"))
    return figures


BENCHES = {"stability": stability, "noise": noise}


def main(argv=None):
    return post.run(BENCHES, "zanchop.ac", argv)


if __name__ == "__main__":
    sys.exit(main())
