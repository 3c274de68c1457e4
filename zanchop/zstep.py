"""Input impedance from the charge per chopper half period after a step

The pins draw charge at every chopper edge and, less, between edges. After a differential step V at
t0, the charge over each half period from t to t + T/2 follows the input admittance of the channel
model, Y(s) = (1 / Z0) (1 - K0 / (1 + s tau)), whose step response is

    q(t) = (V / Z0) [T/2 - K0 (T/2 - tau exp(-(t - t0) / tau) (1 - exp(-T / (2 tau))))]

Z0 is the impedance the pins show just after the step, before the loop has answered it, Z0 / (1 - K0)
the settled one, and tau the time the loop takes between the two. tau is the closed loop's own: the
output's settling after the step, fitted on its own since the output is far cleaner than the
charges of single half periods. The charges then give V / Z0 and K0 V / Z0 by least squares, and
|Zin| at 50 Hz is the model's formula at those values.
"""

import math
import sys
from pathlib import Path

import numpy as np

from . import raw
from .post import run

STEP_VOLTS = 2e-3
ZIN_HZ = 50.0
METER_FARAD = 1e-12
# the half periods before the step that give each phase's baseline charge
BASELINE_HALF_PERIODS = 4
# each half period's charge is read this long before the edges that bound it, so that an edge's
# packet (the 10 kOhm electrodes charge the inputs in well under a microsecond) falls wholly inside
LEAD = 5e-6
TAU_GRID = np.geomspace(10e-6, 20e-3, 600)


def crossings(time, signal, level):
    """Times at which signal crosses level, either way, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    above = np.asarray(signal, dtype=float) > level
    hits = np.nonzero(above[:-1] != above[1:])[0]
    signal = np.asarray(signal, dtype=float)
    return time[hits] + (level - signal[hits]) * (time[hits + 1] - time[hits]) / (signal[hits + 1] - signal[hits])


def half_period_charges(time, charge, edges, lead=LEAD):
    """Start of each half period and the charge that flowed in it, read lead before its bounding edges."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise ValueError(f"{edges.size} chopper edges in the record: at least two bound a half period")
    if edges[0] - lead < time[0] or edges[-1] > time[-1]:
        raise ValueError("the chopper edges run outside the record")
    read = np.interp(edges - lead, time, charge)
    return edges[:-1], np.diff(read)


def step_response(t, half_period, tau):
    """Charge over the half period from t, per volt over Z0 (first column) and per K0 volt over Z0
    (second), for a step at t = 0."""
    t = np.asarray(t, dtype=float)
    decay = tau * np.exp(-t / tau) * (1 - math.exp(-half_period / tau))
    return np.column_stack([np.full_like(t, half_period), -(half_period - decay)])


def settling_time(times, output, step_time, grid=TAU_GRID):
    """Time constant of output(t) = A (1 - exp(-(t - step_time) / tau)), least squares over a grid of
    tau and a finer scan between the best point's neighbours."""
    times = np.asarray(times, dtype=float)
    output = np.asarray(output, dtype=float)
    if times.shape != output.shape or times.ndim != 1 or times.size < 6:
        raise ValueError("the output's settling needs at least six samples after the step")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(output))):
        raise ValueError("the output's record holds NaN or infinite values")
    t = times - step_time
    if np.any(t <= 0):
        raise ValueError("the output's samples must follow the step")

    def best(taus):
        found = None
        for tau in taus:
            shape = 1 - np.exp(-t / tau)
            height = float(np.dot(shape, output) / np.dot(shape, shape))
            error = float(np.sum((height * shape - output) ** 2))
            if found is None or error < found[0]:
                found = (error, tau)
        return found[1]

    grid = np.asarray(grid, dtype=float)
    k = int(np.searchsorted(grid, best(grid)))
    if k == 0 or k >= grid.size - 1:
        raise ValueError(f"the output settles with a time constant at the end of the grid ({grid[min(k, grid.size - 1)]:.3g} s)")
    return float(best(np.geomspace(grid[k - 1], grid[k + 1], 101)))


def fit(starts, charges, step_time, half_period, tau, volts=STEP_VOLTS):
    """Z0 and K0 of the model's input admittance from the charges of the half periods that start
    after the step (baseline already taken off), the loop answering with the time constant tau."""
    starts = np.asarray(starts, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if starts.shape != charges.shape or starts.ndim != 1:
        raise ValueError("half-period starts and charges must be 1-D of one length")
    if not (np.all(np.isfinite(starts)) and np.all(np.isfinite(charges))):
        raise ValueError("the half-period charges hold NaN or infinite values")
    after = starts > step_time
    if np.count_nonzero(after) < 6:
        raise ValueError(f"{np.count_nonzero(after)} whole half periods after the step: the fit needs six")
    shape = step_response(starts[after] - step_time, half_period, tau)
    (conductance, boosted), *_ = np.linalg.lstsq(shape, charges[after], rcond=None)
    if not conductance > 0:
        raise ValueError(f"the charge just after the step has the wrong sign ({conductance * volts:.3g} per volt)")
    return volts / conductance, boosted / conductance


def model_impedance(z0, k0, tau, frequency=ZIN_HZ):
    """|Zin| of the model's input at a frequency: Z0 / (1 - K0 / (1 + j 2 pi f tau))."""
    return abs(z0 / (1 - k0 / (1 + 2j * math.pi * frequency * tau)))


def zstep(folder, volts=STEP_VOLTS):
    """Z0, K0, the drive's corner and |Zin| at 50 Hz from the step record."""
    plot = raw.read_plot(Path(folder) / "zstep.raw")
    time = plot.scale
    clock = np.asarray(plot["v(clkch)"])
    edges = crossings(time, clock, 0.5 * float(np.max(clock)))
    if edges.size < 12:
        raise ValueError(f"{edges.size} chopper edges in the record: the clock did not run")
    half_period = float(np.median(np.diff(edges)))

    # the step: the pins' difference crossing half its height
    pins = np.asarray(plot["v(inp)"]) - np.asarray(plot["v(inn)"])
    rises = crossings(time, pins, 0.5 * volts)
    if rises.size == 0:
        raise ValueError(f"the pins' difference never reaches {0.5 * volts:g} V: no step")
    step_time = float(rises[0])

    charge = 0.5 * (np.asarray(plot["v(qp)"]) - np.asarray(plot["v(qn)"])) * METER_FARAD
    starts, charges = half_period_charges(time, charge, edges)

    # baseline: each phase's mean over the half periods before the step
    before = np.nonzero(starts + half_period < step_time)[0][-BASELINE_HALF_PERIODS:]
    if before.size < BASELINE_HALF_PERIODS:
        raise ValueError(f"{before.size} whole half periods before the step: the baseline needs {BASELINE_HALF_PERIODS}")
    baseline = np.array([np.mean(charges[before[before % 2 == parity]]) for parity in (0, 1)])
    charges = charges - baseline[np.arange(charges.size) % 2]

    # the loop's time constant from the output's settling, read just before each edge after the step
    after = edges[edges > step_time + LEAD]
    output = np.asarray(plot["v(outn)"]) - np.asarray(plot["v(outp)"])
    tau = settling_time(after, np.interp(after - LEAD, time, output), step_time)
    z0, k0 = fit(starts, charges, step_time, half_period, tau, volts)
    return {"zin_mohm": model_impedance(z0, k0, tau) / 1e6, "z0_mohm": z0 / 1e6, "k0": k0,
            "fd_hz": 1 / (2 * math.pi * tau), "settled_charge_fc": float(np.mean(charges[-4:])) * 1e15}


def main():
    return run({"zstep": zstep}, "zanchop.zstep", ["zstep"])


if __name__ == "__main__":
    sys.exit(main())
