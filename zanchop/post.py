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


def gain(folder, frequency=40.0):
    """Differential gain at the tone, outn - outp over inp - inn, and the output common-mode glitch."""
    plot = raw.read_plot(folder / "gain.raw")
    time, (inp, inn, outp, outn) = last_period(plot, frequency, ["v(inp)", "v(inn)", "v(outp)", "v(outn)"])
    figures = {"gain_db": sine.gain_db(time, inp - inn, outn - outp, frequency)}

    # common-mode glitch at the chopper edges: peak deviation from the record's mean
    common = 0.5 * (outp + outn)
    figures["cm_glitch_mv"] = 1e3 * float(np.max(np.abs(common - np.mean(common))))
    return figures


def zin(folder, frequency=50.0, electrode=10e3):
    """Differential input impedance at the tone from the pin voltage and the electrode current."""
    plot = raw.read_plot(folder / "zin.raw")
    names = ["v(inp)", "v(inn)", "v(sigp)", "v(sign)"]
    time, (inp, inn, sigp, sign) = last_period(plot, frequency, names)
    current = 0.5 * ((sigp - inp) - (sign - inn)) / electrode
    real, magnitude = sine.impedance(time, inp - inn, current, frequency)
    return {"zin_mohm": math.copysign(magnitude, real) / 1e6, "zin_real_mohm": real / 1e6}


BENCHES = {"gain": gain, "zin": zin}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m zanchop.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for name, value in BENCHES[argv[0]](folder).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
