"""Successive approximation and zero crossing"""

import numpy as np


def successive_approximation(decide, bits=5):
    """Run the calibration search; decide(code) is True when that trial code is too high.

    Returns the final code and the trial codes in the order visited.
    """
    if not isinstance(bits, int) or bits < 1:
        raise ValueError(f"bits must be a positive whole number, got {bits!r}")
    code = 0
    trials = []
    for bit in range(bits - 1, -1, -1):
        trial = code | (1 << bit)
        trials.append(trial)
        if not decide(trial):
            code = trial
    return code, trials


def crossing(x, y):
    """The x where y crosses zero, by linear interpolation around its only sign change."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise ValueError(f"x and y must be 1-D of one length, got shapes {x.shape} and {y.shape}")
    if x.size < 2:
        raise ValueError(f"a crossing needs at least 2 samples, got {x.size}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("x or y holds NaN or infinite samples")

    # sign changes between neighbouring nonzero samples
    nonzero = np.flatnonzero(y)
    if nonzero.size < 2:
        raise ValueError("y has no sign change: fewer than two nonzero samples")
    changes = [(left, right) for left, right in zip(nonzero[:-1], nonzero[1:])
               if np.sign(y[left]) != np.sign(y[right])]
    if not changes:
        raise ValueError(f"y has no sign change over x = {x[0]:.6g} to {x[-1]:.6g}")
    if len(changes) > 1:
        places = ", ".join(f"{x[left]:.6g}" for left, _ in changes[:5])
        raise ValueError(f"y changes sign {len(changes)} times (after x = {places}), expected one")
    left, right = changes[0]

    # exact zero between the two signs
    if right - left == 2:
        return float(x[left + 1])
    if right - left > 2:
        raise ValueError(f"y stays at zero from x = {x[left + 1]:.6g} to {x[right - 1]:.6g}")
    return float(x[left] - y[left] * (x[right] - x[left]) / (y[right] - y[left]))
