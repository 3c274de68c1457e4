"""Common-mode rejection at 50 Hz"""

import math
import sys
from pathlib import Path

import numpy as np

from . import raw
from .sine import tone_phasors
from .post import calibration, code_at_end, last_period, run

COMMON_FREQUENCY = 50.0
# The differential tone shares the 20 ms period. The closed-loop gain there is about 0.3 dB below the
# gain at 50 Hz, so the CMRR reads that much low.
DIFFERENTIAL_FREQUENCY = 100.0


def period_average(t, y, period):
    """Mean of y over the preceding period at each sample from t[0] + period on, from the running integral.

    Averaging over one chopper period removes the chopper ripple and every harmonic of it, and scales
    a slow tone by the same factor at the input and at the output.
    """
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if not period > 0 or not math.isfinite(period):
        raise ValueError(f"the averaging period must be positive and finite, got {period}")
    if t.ndim != 1 or t.shape != y.shape or t.size < 2:
        raise ValueError(f"time and signal must be 1-D of one length, got shapes {t.shape} and {y.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise ValueError("time or signal holds NaN or infinite samples")
    if np.any(np.diff(t) < 0):
        raise ValueError("time must not decrease")
    if t[-1] - t[0] < period:
        raise ValueError(f"record of {t[-1] - t[0]:.6g} s is shorter than the averaging period of {period:.6g} s")
    integral = np.concatenate([[0.0], np.cumsum(0.5 * (y[1:] + y[:-1]) * np.diff(t))])
    kept = t >= t[0] + period
    return t[kept], (integral[kept] - np.interp(t[kept] - period, t, integral)) / period


def rejection(t, common_in, differential_in, differential_out, common_frequency=COMMON_FREQUENCY,
              differential_frequency=DIFFERENTIAL_FREQUENCY, ripple_period=None):
    """CMRR from one record that carries a common-mode tone and a differential tone at once.

    Adm is the differential output over the differential input at differential_frequency; Acm is the
    differential output over the common-mode input at common_frequency. With ripple_period, every
    signal is first averaged over that period, and the fit spans the last whole common-mode period
    of what remains.
    """
    if ripple_period is not None:
        averaged = [period_average(t, signal, ripple_period) for signal in (common_in, differential_in, differential_out)]
        t = averaged[0][0]
        first = max(int(np.searchsorted(t, t[-1] - 1.0 / common_frequency, side="right")) - 1, 0)
        t = t[first:]
        common_in, differential_in, differential_out = (signal[first:] for _, signal in averaged)

    frequencies = [common_frequency, differential_frequency]
    common = tone_phasors(t, common_in, frequencies)[common_frequency]
    differential = tone_phasors(t, differential_in, frequencies)[differential_frequency]
    output = tone_phasors(t, differential_out, frequencies)
    if common == 0:
        raise ValueError(f"the common-mode input has no component at {common_frequency} Hz")
    if differential == 0:
        raise ValueError(f"the differential input has no component at {differential_frequency} Hz")
    if output[common_frequency] == 0 or output[differential_frequency] == 0:
        raise ValueError("the output has no component at one of the tones, so the rejection cannot be measured")
    adm = abs(output[differential_frequency] / differential)
    acm = abs(output[common_frequency] / common)
    return {"cmrr_db": 20 * math.log10(adm / acm), "adm_db": 20 * math.log10(adm), "acm_db": 20 * math.log10(acm)}


def cmrr(folder, period_frequency=COMMON_FREQUENCY):
    """CMRR over the last whole 50 Hz period, which must start after the FSM has finished calibrating."""
    plot = raw.read_plot(Path(folder) / "cmrr.raw")
    time = plot.scale
    level, released, done = calibration(plot, "cmrr.raw")

    # chopper period, from the clock's rising edges in run
    clock = plot["v(clkch)"]
    edges = np.nonzero((clock[:-1] < level) & (clock[1:] >= level) & (time[1:] > done))[0]
    if len(edges) < 3:
        raise ValueError("fewer than three chopper clock edges after calibration in cmrr.raw")
    crossings = time[edges] + (level - clock[edges]) * (time[edges + 1] - time[edges]) / (clock[edges + 1] - clock[edges])
    ripple_period = float(crossings[-1] - crossings[0]) / (len(crossings) - 1)

    # the last whole period, with two chopper periods ahead of it for the average
    start = time[-1] - 1.0 / period_frequency - 2 * ripple_period
    if start < done:
        raise ValueError(f"run starts at {done * 1e3:.3g} ms, inside the fitted record, which starts at {start * 1e3:.3g} ms")
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    names = ["v(mains)", "v(body)", "v(sigp)", "v(sign)", "v(inp)", "v(inn)", "v(outp)", "v(outn)"]
    mains, body, sigp, sign, inp, inn, outp, outn = (plot[name][first:] for name in names)
    figures = rejection(time[first:], mains - body, sigp - sign, outn - outp, ripple_period=ripple_period)

    # conversion at the pins alone: the electrodes' imbalance against the input impedance
    pins = rejection(time[first:], mains - body, sigp - sign, inp - inn, ripple_period=ripple_period)
    figures["pins_acm_db"] = pins["acm_db"]

    # common-mode swing at the OTA inputs: how much of the mains tone reaches the input pair
    _, (vgp, vgn) = last_period(plot, period_frequency, ["v(xdut.vgp)", "v(xdut.vgn)"])
    gate_common = 0.5 * (vgp + vgn)
    figures["vg_cm_mvpp"] = 1e3 * float(np.max(gate_common) - np.min(gate_common))
    figures["code"] = code_at_end(plot, level)
    figures["cal_time_ms"] = 1e3 * (done - released)
    figures["chopper_period_us"] = 1e6 * ripple_period
    return figures


def main():
    return run({"cmrr": cmrr}, "zanchop.cmrr", ["cmrr"])


if __name__ == "__main__":
    sys.exit(main())
