"""Figures from the benches' raw files"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from . import raw, sine


def last_period(plot, frequency, names):
    """Time and the named signals over the last whole period of the tone."""
    time = plot.scale
    start = time[-1] - 1.0 / frequency
    if start < time[0]:
        raise ValueError(f"the record ({time[-1] - time[0]:.4g} s) is shorter than one period at {frequency} Hz")
    # from the last sample at or before the period's start, so that the slice spans the whole period
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    return time[first:], [plot[name][first:] for name in names]


# The gain bench's tone starts at 3 ms (benches/gain.sp). The closed loop's corner, 326 to 385 Hz
# over the corners with the choppers running (the fitted phase at 40 Hz), answers the onset with a
# time constant of 0.41 to 0.49 ms. A fit that starts 2.5 ms after the onset, 5.1 time constants
# at slow_cold, reads within 0.001 dB of fits that start later; the period from the onset itself
# read 0.074 dB low at typ (docs/notes/gain-losses.md).
GAIN_TONE_ONSET = 3e-3
GAIN_SETTLE = 2.5e-3


def check_settled(time, frequency, settled):
    """Fail when the record's last whole period starts before the tone's onset has settled."""
    if time[-1] - 1.0 / frequency < settled * (1 - 1e-9):
        raise ValueError(f"the record ends at {time[-1]:.4g} s: its last period starts before the tone's "
                         f"onset has settled ({settled:.4g} s)")


def gain(folder, frequency=40.0, settled=GAIN_TONE_ONSET + GAIN_SETTLE):
    """Differential gain at the tone, outn - outp over inp - inn, and the output common-mode glitch,
    over the record's last whole period, which must start once the tone's onset has settled: the
    sign-off record ends one period after that, the long run outside CI later."""
    plot = raw.read_plot(folder / "gain.raw")
    time, (inp, inn, outp, outn) = last_period(plot, frequency, ["v(inp)", "v(inn)", "v(outp)", "v(outn)"])
    check_settled(time, frequency, settled)
    figures = {"gain_db": sine.gain_db(time, inp - inn, outn - outp, frequency)}

    # common-mode glitch at the chopper edges: peak deviation from the period's mean
    common = 0.5 * (outp + outn)
    figures["cm_glitch_mv"] = 1e3 * float(np.max(np.abs(common - np.mean(common))))
    return figures


def band(folder, low=40.0, high=300.0):
    """Gain at the band's upper edge less the midband gain, both tones in one record with the
    choppers running, fitted over the last whole period of the lower tone."""
    plot = raw.read_plot(folder / "band.raw")
    time, (inp, inn, outp, outn) = last_period(plot, low, ["v(inp)", "v(inn)", "v(outp)", "v(outn)"])
    inputs = sine.tone_phasors(time, inp - inn, [low, high])
    outputs = sine.tone_phasors(time, outn - outp, [low, high])
    figures = {}
    for frequency in (low, high):
        vin, vout = inputs[frequency], outputs[frequency]
        if vin == 0:
            raise ValueError(f"the input has no tone at {frequency} Hz")
        ratio = vout / vin
        figures[f"gain_{frequency:g}_db"] = 20 * math.log10(abs(ratio))
        figures[f"phase_{frequency:g}_deg"] = math.degrees(math.atan2(ratio.imag, ratio.real))
    figures["rolloff_db"] = figures[f"gain_{high:g}_db"] - figures[f"gain_{low:g}_db"]
    return figures


METER_FARAD = 1e-12


def signed_mohm(real, magnitude):
    """An impedance in MOhm, its magnitude carrying the sign of its real part."""
    return math.copysign(magnitude, real) / 1e6


def zin(folder, frequency=50.0, electrodes=(10e3, 4e6)):
    """Differential input impedance at the tone, by two methods.

    charge: the pins' voltage over the current that the bench's charge meters integrate, with the
    specification's 10 kOhm electrodes. division: the pins' voltage over the drop across 4 MOhm
    electrodes, which divide the source by about 5%. The row takes the lower of the two; the drop
    across 10 kOhm, tens of nanovolts, is printed for comparison only."""
    charge = zin_record(folder, "zin.raw", electrodes[0], frequency)
    division = zin_record(folder, "zin_division.raw", electrodes[1], frequency)
    figures = {"zin_charge_mohm": charge["charge_mohm"], "zin_drop_10k_mohm": charge["drop_mohm"],
               "zin_division_mohm": division["drop_mohm"], "zin_division_charge_mohm": division["charge_mohm"]}
    figures["zin_mohm"] = min(figures["zin_charge_mohm"], figures["zin_division_mohm"])
    return figures


def zin_record(folder, name, electrode=10e3, frequency=50.0):
    """One zin record's impedance at the tone, from its charge meters and from the drop across its
    electrodes."""
    plot = raw.read_plot(Path(folder) / name)
    names = ["v(inp)", "v(inn)", "v(sigp)", "v(sign)", "v(qp)", "v(qn)"]
    time, (inp, inn, sigp, sign, qp, qn) = last_period(plot, frequency, names)
    drop = 0.5 * ((sigp - inp) - (sign - inn)) / electrode
    charge = 0.5 * (qp - qn) * METER_FARAD
    return {"charge_mohm": signed_mohm(*sine.impedance_from_charge(time, inp - inn, charge, frequency)),
            "drop_mohm": signed_mohm(*sine.impedance(time, inp - inn, drop, frequency))}


def rising_edge(time, signal, level):
    """Time of the first upward crossing of level, or None."""
    above = signal > level
    hits = np.nonzero(~above[:-1] & above[1:])[0]
    if len(hits) == 0:
        return None
    i = hits[0]
    return float(time[i] + (level - signal[i]) * (time[i + 1] - time[i]) / (signal[i + 1] - signal[i]))


def transitions(high):
    """Sample indices where a logic record turns high, and where it turns low."""
    rises = np.nonzero(~high[:-1] & high[1:])[0] + 1
    falls = np.nonzero(high[:-1] & ~high[1:])[0] + 1
    return rises, falls


def codes(plot, level):
    """The trim code on t4..t0 at every sample, top bit first."""
    code = np.zeros(len(plot.scale), dtype=int)
    for name in ["v(t4)", "v(t3)", "v(t2)", "v(t1)", "v(t0)"]:
        code = 2 * code + (np.asarray(plot[name]) > level).astype(int)
    return code


def code_at_end(plot, level):
    """The trim code t4..t0 read at the end of the record."""
    return int(codes(plot, level)[-1])


def calibration(plot, record):
    """Logic level, reset release and the time done rises, from a record with the FSM in it."""
    time = plot.scale
    level = 0.5 * float(np.max(plot["v(rst_n)"]))
    released = rising_edge(time, plot["v(rst_n)"], level)
    done = rising_edge(time, plot["v(done)"], level)
    if released is None:
        raise ValueError(f"rst_n never rises in {record}")
    if done is None:
        raise ValueError(f"the FSM never reached run: done never rises in {record}")
    return level, released, done


def channel(folder, frequency=40.0):
    """Calibration time, code and range flag from the FSM, then the 40 Hz gain in run mode."""
    plot = raw.read_plot(folder / "channel.raw")
    time = plot.scale
    level, released, done = calibration(plot, "channel.raw")
    if done > time[-1] - 1.0 / frequency:
        raise ValueError(f"run starts at {done * 1e3:.3g} ms, less than one tone period before the record ends")
    figures = {"cal_time_ms": 1e3 * (done - released), "code": code_at_end(plot, level),
               "range_flag": int(plot["v(range)"][-1] > level)}
    t, (inp, inn, outp, outn) = last_period(plot, frequency, ["v(inp)", "v(inn)", "v(outp)", "v(outn)"])
    figures["gain_db"] = sine.gain_db(t, inp - inn, outn - outp, frequency)
    figures["out_min_v"] = float(min(np.min(outp), np.min(outn)))
    figures["out_max_v"] = float(max(np.max(outp), np.max(outn)))
    return figures


def settle_time(time, signals, band):
    """Last time any signal is outside band of its final value (the mean of the record's last tenth).
    A signal that still moves by more than a tenth of the band over that last tenth has not settled."""
    tail = time >= time[-1] - 0.1 * (time[-1] - time[0])
    settle = 0.0
    for name, signal in signals.items():
        final = float(np.mean(signal[tail]))
        if float(np.max(np.abs(signal[tail] - final))) > 0.1 * band:
            raise ValueError(f"{name} is still moving by more than {0.1 * band * 1e3:.3g} mV "
                             "in the last tenth of the record")
        outside = np.nonzero(np.abs(signal - final) > band)[0]
        if len(outside):
            settle = max(settle, float(time[min(outside[-1] + 1, len(time) - 1)]))
    return settle


def startup(folder):
    """Start-up as the specification defines it: from the supply ramp, reset held, until the output
    common mode and the OTA inputs (vgp, vgn) sit within 20 mV of their settled values."""
    plot = raw.read_plot(folder / "startup.raw")
    watched = {"output common mode": 0.5 * (plot["v(outp)"] + plot["v(outn)"]),
               "v(xdut.vgp)": plot["v(xdut.vgp)"], "v(xdut.vgn)": plot["v(xdut.vgn)"]}
    return {"settle_us": 1e6 * settle_time(plot.scale, watched, 20e-3)}


def calreset(folder):
    """Worst time, over the cal pulses during run, from cal rising until every chopper line has
    reached its cal state for the rest of the pulse (CHin open; CHout, CHfb and CHpf in phase 1).
    A line that leaves that state mid-pulse moves the time to its return; one never reached counts
    as the whole pulse."""
    plot = raw.read_plot(folder / "calreset.raw")
    time = plot.scale
    supply = float(np.max(plot["v(clkch)"]))
    held = np.ones(len(time), dtype=bool)
    for name in ["v(ci1b)", "v(ci2b)", "v(co1)", "v(co2b)", "v(cf1)", "v(cf2b)"]:
        held &= plot[name] > 0.9 * supply
    for name in ["v(ci1)", "v(ci2)", "v(co1b)", "v(co2)", "v(cf1b)", "v(cf2)"]:
        held &= plot[name] < 0.1 * supply

    rises, falls = transitions(plot["v(cal)"] > 0.5 * supply)
    if len(rises) == 0 or len(rises) != len(falls) or np.any(falls <= rises):
        raise ValueError(f"calreset.raw holds {len(rises)} cal rises and {len(falls)} falls, expected whole pulses")
    delays = []
    for rise, fall in zip(rises, falls):
        lost = np.nonzero(~held[rise:fall])[0]
        settled = rise + lost[-1] + 1 if len(lost) else rise
        delays.append(time[min(settled, fall)] - time[rise])
    return {"pulses": len(rises), "phase1_delay_ns": 1e9 * max(delays)}


def eoffset(folder, frequency=40.0, settled=GAIN_TONE_ONSET + GAIN_SETTLE):
    """Channel with a DC offset between the electrodes, the servo started where it holds it: the
    gain of the 40 Hz tone riding on the offset, the differential output DC, the outputs' extremes
    and the servo's differential output, over the record's last whole period (the gain bench's)."""
    plot = raw.read_plot(folder / "eoffset.raw")
    names = ["v(inp)", "v(inn)", "v(outp)", "v(outn)", "v(xdut.vsp)", "v(xdut.vsn)"]
    time, (inp, inn, outp, outn, vsp, vsn) = last_period(plot, frequency, names)
    check_settled(time, frequency, settled)
    return {"gain_db": sine.gain_db(time, inp - inn, outn - outp, frequency),
            "dc_out_mv": 1e3 * float(np.mean(outn - outp)),
            "out_min_v": float(min(np.min(outp), np.min(outn))),
            "out_max_v": float(max(np.max(outp), np.max(outn))),
            "vsd_mv": 1e3 * float(np.mean(vsp - vsn))}


# Chp and Cin in feedback-capacitor units (cells/zanchop.sp)
CHP_UNITS = 10
CIN_UNITS = 103


def crossing(freq, magnitude, level):
    """First frequency where a falling magnitude crosses level, on log axes."""
    freq = np.asarray(freq, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if freq.ndim != 1 or freq.shape != magnitude.shape or freq.size < 2:
        raise ValueError("frequency and magnitude must be 1-D sweeps of one length")
    below = np.nonzero(magnitude <= level)[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError(f"the magnitude does not fall through {level:.4g} inside "
                         f"{freq[0]:.4g} to {freq[-1]:.4g} Hz")
    i = below[0] - 1
    x = np.log([magnitude[i], magnitude[i + 1]])
    y = np.log([freq[i], freq[i + 1]])
    return float(np.exp(y[0] + (math.log(level) - x[0]) * (y[1] - y[0]) / (x[1] - x[0]))), i


def servo_loop(freq, response, ratio=CHP_UNITS):
    """The servo loop's crossover, the phase of vsd/vod there and the loop's phase margin.

    The channel answers vsd with -(Chp/Cfb) vsd at its output, so the loop gain is ratio times the
    response and crosses unity at f_hp. The phase is given in (-180, 180]; the margin takes it
    as a lag in (-360, 0], so an inverting integrator (+90) has a margin of -90."""
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    fhp, i = crossing(freq, ratio * np.abs(response), 1.0)
    phase = np.unwrap(np.angle(response[i:i + 2]))
    weight = (math.log(fhp) - math.log(freq[i])) / (math.log(freq[i + 1]) - math.log(freq[i]))
    phase_deg = math.degrees(phase[0] + weight * (phase[1] - phase[0]))
    phase_deg = (phase_deg + 180.0) % 360.0 - 180.0
    if phase_deg == -180.0:
        phase_deg = 180.0
    lag = phase_deg if phase_deg <= 0 else phase_deg - 360.0
    return fhp, phase_deg, 180.0 + lag


def servo_noise_uvrms(freq, density, loop_freq, response, ratio=CHP_UNITS, cin=CIN_UNITS, low=0.5, high=300.0):
    """The servo's noise at the channel input over low..high Hz.

    density is the open-loop noise of vsd (V/rtHz). Through Chp it reaches the output as
    ratio times itself, divided by the loop's 1 + ratio * response; referred to the input by the
    gain cin, that is ratio / cin times vsd over |1 + ratio * response|."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    loop_freq = np.asarray(loop_freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freq[0] > low or freq[-1] < high or loop_freq[0] > low or loop_freq[-1] < high:
        raise ValueError(f"the sweeps must cover {low} to {high} Hz")
    inside = (freq > low) & (freq < high)
    f = np.concatenate([[low], freq[inside], [high]])
    level = np.exp(np.interp(np.log(f), np.log(freq), np.log(density)))
    real = np.interp(np.log(f), np.log(loop_freq), response.real)
    imag = np.interp(np.log(f), np.log(loop_freq), response.imag)
    referred = (ratio / cin) * level / np.abs(1.0 + ratio * (real + 1j * imag))
    return 1e6 * math.sqrt(float(np.trapezoid(referred ** 2, f)))


# the servo's devices between its two choppers (input pair, tail and its line, the output chopper's
# switches): while the choppers run their flicker sits around the chopper frequency, and what
# reaches the baseband of vsd is their density there. The input chopper's switches are not among
# them: their leakage flows into the inputs, ahead of the chopping.
SERVO_CHOPPED = ("xnin", "xntail", "xnnb", "xpnb", "xchd.")
CHOPPER_HZ = 2048.0


def servo_density(freq, densities, chopped=SERVO_CHOPPED, fch=CHOPPER_HZ):
    """vsd's noise density at baseband while the servo's choppers run.

    densities maps each device's path below xdut to its held output density (V/rtHz) over freq.
    A device between the choppers counts flat at its density at fch, any other as swept. Returns
    the total density over freq."""
    freq = np.asarray(freq, dtype=float)
    if not freq[0] < fch < freq[-1]:
        raise ValueError(f"the noise sweep, {freq[0]:.4g} to {freq[-1]:.4g} Hz, does not reach {fch:g} Hz")
    power = np.zeros_like(freq)
    for path, density in densities.items():
        density = np.asarray(density, dtype=float)
        if path.startswith(chopped):
            at = float(np.exp(np.interp(math.log(fch), np.log(freq), np.log(density))))
            power += at ** 2
        else:
            power += density ** 2
    return np.sqrt(power)


def servo(folder):
    """Servo alone: f_hp, phase and margin from its .ac, supply current and its noise at the
    channel input over 0.5 to 300 Hz, with its choppers running (vn_uvrms) and, for comparison,
    with every device's noise taken at baseband as the held sweep gives it (vn_held_uvrms)."""
    op = raw.read_plot(folder / "servo_op.raw")
    ac = raw.read_plot(folder / "servo_ac.raw")
    noise = raw.read_plot(folder / "servo_noise.raw", repeated=True)
    freq = ac.scale
    vod = ac["v(outp)"] - ac["v(outn)"]
    vsd = ac["v(vsp)"] - ac["v(vsn)"]
    fhp, phase, margin = servo_loop(freq, vsd / vod)
    figures = {"fhp_hz": fhp, "phase_deg": phase, "margin_deg": margin}
    # loop gain at the sweep's lowest frequency: the share of an electrode offset left is 1 over 1 plus it
    figures["loop_low"] = CHP_UNITS * float(np.abs(vsd[0] / vod[0]))
    running = servo_density(noise.scale, raw.device_densities(noise))
    figures["vn_uvrms"] = servo_noise_uvrms(noise.scale, running, freq, vsd / vod)
    figures["vn_held_uvrms"] = servo_noise_uvrms(noise.scale, np.abs(noise["onoise_spectrum"]), freq, vsd / vod)
    figures["vs_cm_v"] = float(np.real(0.5 * (op["v(vsp)"][0] + op["v(vsn)"][0])))
    figures["vsd_mv"] = 1e3 * float(np.real(op["v(vsp)"][0] - op["v(vsn)"][0]))
    figures["gp_v"] = float(np.real(op["v(xdut.gp)"][0]))
    figures["i_na"] = float(np.real(op["isupply_na"][0]))
    return figures


def comparator(folder):
    """Comparator decisions on a slow differential ramp: the input where they first turn from 0 to 1
    (the offset, to the ramp's 1 mV step), wrong signs beyond 5 mV of input, and outputs that change
    while strobe is low."""
    plot = raw.read_plot(folder / "comparator.raw")
    time = plot.scale
    supply = float(np.max(plot["v(strobe)"]))
    rises, falls = transitions(plot["v(strobe)"] > 0.5 * supply)
    falls = falls[falls > rises[0]] if len(rises) else falls
    if len(rises) < 10 or len(falls) < len(rises) - 1:
        raise ValueError(f"comparator.raw holds {len(rises)} strobes, expected a ramp of tens")
    vid = plot["v(inp)"] - plot["v(inn)"]
    q = plot["v(q)"]

    inputs, decisions, hold_errors = [], [], 0
    for k, rise in enumerate(rises[:len(falls)]):
        fall = falls[k]
        inputs.append(float(vid[rise]))
        decision = bool(q[fall - 1] > 0.5 * supply)
        decisions.append(decision)
        # q must keep the decision until the next strobe
        end = rises[k + 1] if k + 1 < len(rises) else len(time) - 1
        if np.any((q[fall:end] > 0.5 * supply) != decision):
            hold_errors += 1
    inputs = np.array(inputs)
    decisions = np.array(decisions)
    if decisions.all() or not decisions.any():
        raise ValueError(f"the comparator gave {int(decisions[0])} on every strobe from "
                         f"{inputs[0] * 1e3:.1f} to {inputs[-1] * 1e3:.1f} mV")
    first_one = int(np.argmax(decisions))
    offset = 0.5 * (inputs[first_one - 1] + inputs[first_one]) if first_one else inputs[0]
    # wrong signs beyond the 5 mV the budget allows for the comparator's offset and memory;
    # behind the integrating gain of the calibration that is under 0.1 mV at the channel input
    clear = np.abs(inputs) > 5e-3
    wrong = int(np.sum(decisions[clear] != (inputs[clear] > 0)))
    return {"offset_mv": 1e3 * offset, "wrong_decisions": wrong, "hold_errors": hold_errors}


BENCHES = {"gain": gain, "band": band, "zin": zin, "channel": channel, "startup": startup, "calreset": calreset, "eoffset": eoffset, "servo": servo, "comparator": comparator}


def run(benches, module, argv=None):
    """Print the figures of the bench named on the command line, read from $SIGNOFF_DIR."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in benches:
        print(f"usage: python3 -m {module} {{{'|'.join(benches)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for name, value in benches[argv[0]](folder).items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    return run(BENCHES, "zanchop.post", argv)


if __name__ == "__main__":
    sys.exit(main())
