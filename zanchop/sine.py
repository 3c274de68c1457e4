"""Sine fit at a known frequency"""

import math
from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class SineFit:
    amplitude: float
    phase_deg: float
    offset: float
    slope: float
    residual_rms: float

    @property
    def phasor(self):
        """amplitude * exp(j * phase): the tone is amplitude * sin(2 pi f t + phase)."""
        return self.amplitude * np.exp(1j * math.radians(self.phase_deg))


def fit(t, y, frequency):
    """Fit offset + slope * t + amplitude * sin(2 pi f t + phase) to one record.

    The offset is the level at the middle of the record; the phase is referred to t = 0.
    """
    t, y = _record(t, y, frequency)
    omega = 2 * math.pi * frequency
    middle = 0.5 * (t[0] + t[-1])

    # weight each sample by its share of the record: variable steps sample the tone unevenly
    weight = np.empty_like(t)
    weight[1:-1] = 0.5 * (t[2:] - t[:-2])
    weight[0] = 0.5 * (t[1] - t[0])
    weight[-1] = 0.5 * (t[-1] - t[-2])
    root = np.sqrt(weight)

    # least squares on the four terms
    basis = np.column_stack([np.ones_like(t), t - middle, np.sin(omega * t), np.cos(omega * t)])
    solution, _, rank, _ = np.linalg.lstsq(basis * root[:, None], y * root, rcond=None)
    if rank < 4:
        raise ValueError(f"sine fit at {frequency} Hz is singular: too few distinct samples in the record")
    offset, slope, in_phase, quadrature = solution
    residual = y - basis @ solution
    residual_rms = math.sqrt(float(np.sum(weight * residual**2) / np.sum(weight)))
    return SineFit(amplitude=math.hypot(in_phase, quadrature),
                   phase_deg=math.degrees(math.atan2(quadrature, in_phase)),
                   offset=float(offset), slope=float(slope), residual_rms=residual_rms)


def gain_db(t, vin, vout, frequency):
    """Signed gain in dB: negative when the output is inverted (|phase| > 90 degrees)."""
    ratio = _ratio(t, vout, vin, frequency, "input")
    magnitude_db = 20 * math.log10(abs(ratio))
    return magnitude_db if ratio.real >= 0 else -magnitude_db


def impedance(t, v, i, frequency):
    """Real part and magnitude of V/I at the tone; i is the current flowing into the port."""
    ratio = _ratio(t, v, i, frequency, "current")
    return float(ratio.real), float(abs(ratio))


def impedance_from_charge(t, v, q, frequency):
    """Real part and magnitude of V/I at the tone, where q is the charge that has flowed into the
    port: I = j omega Q at the tone, and a drift of q (a DC current) goes into the fit's slope."""
    ratio = _ratio(t, v, q, frequency, "charge") / (2j * math.pi * frequency)
    return float(ratio.real), float(abs(ratio))


def _ratio(t, numerator, denominator, frequency, what):
    below = fit(t, denominator, frequency).phasor
    if below == 0:
        raise ValueError(f"the {what} has no component at {frequency} Hz")
    return fit(t, numerator, frequency).phasor / below


def _record(t, y, frequency):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape:
        raise ValueError(f"time and signal must be 1-D of one length, got shapes {t.shape} and {y.shape}")
    if not frequency > 0 or not math.isfinite(frequency):
        raise ValueError(f"frequency must be positive and finite, got {frequency}")
    if t.size < 5:
        raise ValueError(f"a sine fit needs at least 5 samples, got {t.size}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise ValueError("time or signal holds NaN or infinite samples")
    if np.any(np.diff(t) < 0):
        raise ValueError("time must not decrease")
    span = t[-1] - t[0]
    if span * frequency < 1:
        raise ValueError(f"record of {span:.6g} s is shorter than one period of {frequency} Hz "
                         f"({1 / frequency:.6g} s)")
    return t, y


def tone_phasors(t, y, frequencies):
    """Fit offset + slope * t + one sine at each frequency, jointly, and return each tone's phasor.

    A tone a * sin(2 pi f t + phase) gives a * exp(j phase). The tones are fitted together because a
    one-tone fit with a slope term lets a large tone leak into a small one at another frequency.
    """
    frequencies = [float(frequency) for frequency in frequencies]
    if not frequencies or not all(frequency > 0 and math.isfinite(frequency) for frequency in frequencies):
        raise ValueError(f"frequencies must be positive and finite, got {frequencies}")
    if len(set(frequencies)) != len(frequencies):
        raise ValueError(f"frequencies must differ, got {frequencies}")
    # the one-tone fit's checks of the record, against the lowest tone
    t, y = _record(t, y, min(frequencies))
    if t.size < 2 + 2 * len(frequencies) + 1:
        raise ValueError(f"a fit of {len(frequencies)} tones needs more than {t.size} samples")

    # weight each sample by its share of the record: variable steps sample the tones unevenly
    weight = np.empty_like(t)
    weight[1:-1] = 0.5 * (t[2:] - t[:-2])
    weight[0] = 0.5 * (t[1] - t[0])
    weight[-1] = 0.5 * (t[-1] - t[-2])
    root = np.sqrt(weight)

    # least squares on offset, slope and an in-phase and quadrature term a tone
    columns = [np.ones_like(t), t - 0.5 * (t[0] + t[-1])]
    for frequency in frequencies:
        omega = 2 * math.pi * frequency
        columns += [np.sin(omega * t), np.cos(omega * t)]
    basis = np.column_stack(columns)
    solution, _, rank, _ = np.linalg.lstsq(basis * root[:, None], y * root, rcond=None)
    if rank < basis.shape[1]:
        raise ValueError(f"the fit at {frequencies} Hz is singular: too few distinct samples in the record")
    return {frequency: complex(solution[2 + 2 * k], solution[3 + 2 * k]) for k, frequency in enumerate(frequencies)}
