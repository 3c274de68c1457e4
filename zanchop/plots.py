"""The datasheet's plots from a sign-off run

Reads the run folder that `signoff run signoff/zanchop.toml` leaves (build/signoff/zanchop by default)
and writes into docs/plots/:

- gain.png: the closed-loop gain with the choppers held (the stability bench's .ac) at each corner,
  and the model's band G (j f/FHP) / ((1 + j f/FHP)(1 + j f/FC)) dashed, its parameters from the
  model bench at that corner;
- noise.png: the input-referred noise density of the held .noise around 2.048 kHz against the
  baseband frequency it lands on (both sidebands, as the noise row sums them), and the baseband part,
  the devices after the last chopper input-referred as zanchop.ac sums them;
- zin.png: the model's |Zin(f)| = |Z0 / (1 - K0 / (1 + j f/FD))| at each corner, with the zin row's
  transistor figures at 50 Hz as markers;
- offset.png: the offset row's mismatch samples before trim (mid code) and after, sorted, with the
  specification's limit.

Each figure names the run folder, the command and the date of its report.json. A plot whose inputs
are missing or unreadable fails: its old picture is removed, the others are still drawn, and the exit
status is 1. --without-model leaves out the model's parts (the dashed band, zin.png) with a note; by
default they are required. Run as `python3 -m zanchop.plots [RUN_FOLDER]` from the project's root
(make plots); the layout picture docs/core-layout.png is made by `make layout-png`.
"""

import argparse
import csv
import math
import re
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

from . import ac, model, raw, zstep

CORNERS = ("typ", "slow_cold", "fast_hot")
COLOURS = {"typ": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
LIMITS = "signoff/zanchop.limits.toml"
OUTPUT = Path("docs/plots")
COMMAND = "signoff run signoff/zanchop.toml"
MODEL_PARAMETERS = ("P_G", "P_FC", "P_FHP", "P_Z0", "P_K0")
ZIN_SPAN = (1.0, 1e3)


class PlotError(ValueError):
    """Inputs of a plot that are missing or cannot be read."""


# ---- readers --------------------------------------------------------------------------------------

def model_params(path):
    """{P_NAME: value} from the model bench's `localparam real P_NAME = value;` lines; the parameters
    the plots use must all be there and finite."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip().startswith("localparam"):
            continue
        match = re.fullmatch(r"\s*localparam\s+real\s+(\w+)\s*=\s*([^;\s]+)\s*;.*", line)
        if not match:
            raise PlotError(f"{path}:{number}: not a 'localparam real NAME = value;' line: {line.strip()!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise PlotError(f"{path}:{number}: {match.group(2)!r} is not a number") from None
        if not math.isfinite(value):
            raise PlotError(f"{path}:{number}: {match.group(1)} is {value}")
        found[match.group(1)] = value
    missing = [name for name in MODEL_PARAMETERS if name not in found]
    if missing:
        raise PlotError(f"{path}: no {', '.join(missing)}")
    return found


def rows(path, name):
    """[(where, value)] of one row of signoff's values.csv (columns row, where, value, ...)."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    found = []
    with open(path, newline="") as handle:
        table = csv.DictReader(handle)
        if not {"row", "where", "value"} <= set(table.fieldnames or ()):
            raise PlotError(f"{path}: no row, where and value columns")
        for line in table:
            if line["row"] != name:
                continue
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise PlotError(f"{path}: row {name} at {line['where']}: {line['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise PlotError(f"{path}: row {name} at {line['where']} is {value}")
            found.append((line["where"], value))
    if not found:
        raise PlotError(f"{path}: no {name} row")
    return found


def printed(path, names):
    """{name: value} from the 'name = value' lines a bench's command prints, each exactly once."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    found = {}
    for line in path.read_text().splitlines():
        key, equals, value = line.partition("=")
        if equals and key.strip() in names:
            if key.strip() in found:
                raise PlotError(f"{path}: {key.strip()} printed twice")
            try:
                found[key.strip()] = float(value)
            except ValueError:
                raise PlotError(f"{path}: {line.strip()!r} has no number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise PlotError(f"{path}: no {', '.join(missing)} line")
    return found


def limit(name, key, limits=LIMITS):
    """A row's limit (min or max) from the specification's limits file."""
    specs = [spec for spec in tomllib.loads(Path(limits).read_text()).get("spec", []) if spec.get("name") == name]
    if len(specs) != 1 or key not in specs[0]:
        raise PlotError(f"{limits}: no {key} for row {name}")
    return float(specs[0][key])


# ---- figures --------------------------------------------------------------------------------------

def held_response(plot):
    """Frequency and outn - outp over the source of a held .ac, as zanchop.ac's stability reads it."""
    return np.real(plot.scale), (plot["v(outn)"] - plot["v(outp)"]) / (plot["v(sigp)"] - plot["v(sign)"])


def model_band(freq, g, fc, fhp):
    """The model's band: gain G, servo high-pass corner FHP, high corner FC."""
    s = 1j * np.asarray(freq, dtype=float)
    return g * (s / fhp) / (1 + s / fhp) / (1 + s / fc)


def folded_density(freq, density, center=ac.CHOPPER_FREQUENCY, low=ac.BASEBAND[0], high=ac.BASEBAND[1]):
    """A density around center as the baseband density it lands on: at each offset f from low to high
    (the sweep's points above center), the root mean square of the two sidebands center -+ f, whose
    integral over low..high is the square of zanchop.ac's band_rms."""
    freq, density = ac._sweep(freq, np.abs(density))
    if freq[0] > center - high or freq[-1] < center + high:
        raise PlotError(f"the sweep, {freq[0]:.6g} to {freq[-1]:.6g} Hz, does not cover {center:g} -+ {high:g} Hz")
    offset = freq[(freq >= center + low) & (freq <= center + high)] - center
    if offset.size < 2:
        raise PlotError(f"fewer than 2 sweep points between {center + low:g} and {center + high:g} Hz")
    power = np.interp(center + offset, freq, density ** 2) + np.interp(center - offset, freq, density ** 2)
    return offset, np.sqrt(0.5 * power)


def baseband_density(plot, core, low=ac.BASEBAND[0], high=ac.BASEBAND[1]):
    """Frequency and input-referred density of the devices after the last chopper over low..high: their
    output densities in root sum, over the midband gain by which zanchop.ac refers their rms."""
    gain, _ = ac.baseband_rms(plot, low, high)
    freq = np.real(plot.scale)
    kept = [density for path, density in raw.device_densities(plot).items() if ac.baseband_device(path, core)]
    if not kept:
        raise PlotError("no device after the last chopper found in the baseband noise plot")
    density = np.sqrt(np.sum(np.square(kept), axis=0)) / gain
    inside = (freq > low) & (freq < high)
    ends = [ac.level_at(freq, density, at) for at in (low, high)]
    return np.concatenate([[low], freq[inside], [high]]), np.concatenate([[ends[0]], density[inside], [ends[1]]])


def offsets(run):
    """{condition: (untrimmed, trimmed)} in mV over the offset row's samples: trimmed from values.csv
    (magnitude at the chosen code), untrimmed (signed, mid code) from each sample's trim folder."""
    found = {}
    for where, trimmed in rows(run / "spec/values.csv", "offset"):
        match = re.fullmatch(r"(.+) sample (\d+)", where)
        if not match:
            raise PlotError(f"offset row at {where!r}: not 'CONDITION sample N'")
        folder = run / "spec/trim" / f"{re.sub(r'[ =]', '_', match.group(1))}_sample_{match.group(2)}"
        untrimmed = printed(folder / "command.log", ["offset_untrimmed_mv"])["offset_untrimmed_mv"]
        condition = re.sub(r"temp=(-?\d+)", r"\1 C", match.group(1))
        found.setdefault(condition, ([], []))
        found[condition][0].append(untrimmed)
        found[condition][1].append(trimmed)
    return {condition: (np.array(before), np.array(after)) for condition, (before, after) in found.items()}


# ---- plots ----------------------------------------------------------------------------------------

def figure(plt, caption):
    fig, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    fig.text(0.01, 0.01, caption, fontsize=7, color="0.35")
    return fig, axes


def save(fig, axes, name, xlabel, ylabel, title, legend="best"):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc=legend)
    fig.tight_layout(rect=(0, 0.06, 1, 1))
    OUTPUT.mkdir(parents=True, exist_ok=True)
    fig.savefig(OUTPUT / name)


def corner_folder(run, bench, corner):
    folder = run / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such folder")
    return folder


def model_file(run, corner):
    """The model bench's parameters at a corner, which the default run requires."""
    path = run / "spec/model" / corner / "model/model_params.svh"
    if not path.is_file():
        raise PlotError(f"{path}: no such file; without the model bench's run, --without-model leaves the model out")
    return model_params(path)


def gain_plot(plt, run, caption, with_model):
    fig, axes = figure(plt, caption)
    for corner in CORNERS:
        freq, response = held_response(raw.read_plot(corner_folder(run, "stability", corner) / "stability_ac.raw"))
        axes.semilogx(freq, 20 * np.log10(np.abs(response)), color=COLOURS[corner], label=corner)
        if with_model:
            p = model_file(run, corner)
            band = model_band(freq, p["P_G"], p["P_FC"], p["P_FHP"])
            axes.semilogx(freq, 20 * np.log10(np.abs(band)), "--", color=COLOURS[corner],
                          label=f"{corner} model, FHP {p['P_FHP']:.2g}, FC {p['P_FC']:.0f} Hz")
    axes.set_xlim(0.1, 1e5)
    axes.set_ylim(bottom=0)
    save(fig, axes, "gain.png", "frequency (Hz)", "gain (dB)",
         "Closed-loop gain: transistors with the choppers held" + (", the model dashed" if with_model else ""),
         legend="lower center")
    model_part = ", spec/model/CORNER/model/model_params.svh" if with_model else " (model left out)"
    return f"spec/stability/CORNER/stability_ac.raw{model_part} at {', '.join(CORNERS)}"


def noise_plot(plt, run, caption):
    fig, axes = figure(plt, caption)
    for corner in CORNERS:
        folder = corner_folder(run, "noise", corner)
        plot = raw.read_plot(folder / "noise_amp.raw")
        offset, density = folded_density(plot.scale, plot["inoise_spectrum"])
        axes.loglog(offset, 1e9 * density, color=COLOURS[corner], label=f"{corner}, held estimate, 2.048 kHz -+ f")
        freq, density = baseband_density(raw.read_plot(folder / "noise_baseband.raw", repeated=True),
                                         ac.core_map(folder / "cells.spice"))
        axes.loglog(freq, 1e9 * density, "--", color=COLOURS[corner], label=f"{corner}, baseband part at f")
    save(fig, axes, "noise.png", "baseband frequency f (Hz)", "input noise (nV/rtHz)",
         "Input-referred noise density, choppers held")
    return (f"spec/noise/CORNER/noise_amp.raw, noise_baseband.raw and cells.spice, {ac.CORE_SCHEMATIC} "
            f"at {', '.join(CORNERS)}")


def zin_plot(plt, run, caption):
    from matplotlib import ticker

    fig, axes = figure(plt, caption)
    measured = dict(rows(run / "spec/values.csv", "zin"))
    freq = np.geomspace(*ZIN_SPAN, 301)
    for corner in CORNERS:
        if corner not in measured:
            raise PlotError(f"{run / 'spec/values.csv'}: no zin row at {corner}")
        p = model_file(run, corner)
        tau = 1 / (2 * math.pi * p["P_FD"])
        axes.loglog(freq, 1e-6 * zstep.model_impedance(p["P_Z0"], p["P_K0"], tau, freq), color=COLOURS[corner],
                    label=f"{corner}, model")
        axes.loglog([model.ZIN_HZ], [measured[corner]], "o", color=COLOURS[corner],
                    label=f"{corner}, transistors {measured[corner]:.0f} MOhm")
    bar = limit("zin", "min")
    axes.axhline(bar, color="black", linestyle=":", label=f"limit at 50 Hz, {bar:g} MOhm")
    axes.yaxis.set_major_locator(ticker.LogLocator(subs=(1.0, 2.0, 5.0)))
    axes.yaxis.set_major_formatter(ticker.ScalarFormatter())
    axes.yaxis.set_minor_formatter(ticker.NullFormatter())
    save(fig, axes, "zin.png", "frequency (Hz)", "|Zin| (MOhm)", "Differential input impedance")
    return f"spec/model/CORNER/model/model_params.svh, spec/values.csv row zin, {LIMITS} at {', '.join(CORNERS)}"


def offset_plot(plt, run, caption):
    fig, axes = figure(plt, caption)
    found = offsets(run)
    colours = iter(["tab:blue", "tab:red", "tab:green", "tab:purple"])
    for condition, (before, after) in found.items():
        colour = next(colours, "0.4")
        rank = np.arange(1, len(before) + 1)
        axes.plot(rank, np.sort(np.abs(before)), "o", mfc="none", color=colour,
                  label=f"{condition}, before trim (mid code)")
        axes.plot(rank, np.sort(after), "o", color=colour, label=f"{condition}, after trim")
    bar = limit("offset", "max")
    axes.axhline(bar, color="black", linestyle=":", label=f"limit after trim, {bar:g} mV")
    axes.set_ylim(bottom=0)
    counts = sorted({len(before) for before, _ in found.values()})
    save(fig, axes, "offset.png", "mismatch sample, each set sorted by size", "|input offset| (mV)",
         f"Input offset, {' or '.join(map(str, counts))} mismatch samples a condition")
    return (f"spec/values.csv row offset, spec/trim/*/command.log (offset_untrimmed_mv), {LIMITS} "
            f"at {', '.join(found)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m zanchop.plots", description=__doc__.splitlines()[0])
    parser.add_argument("run", nargs="?", default="build/signoff/zanchop", help="the sign-off run's folder")
    parser.add_argument("--without-model", action="store_true",
                        help="leave out the model's parts, for a run without the model bench")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    run = Path(args.run)
    report = run / "report.json"
    if not report.is_file():
        print(f"plots: failed: {report}: no such file; is {run} a sign-off run's folder?", file=sys.stderr)
        return 1
    date = time.strftime("%Y-%m-%d %H:%M", time.localtime(report.stat().st_mtime))
    caption = f"{COMMAND}, report of {date}, run folder {run}\ndrawn by python3 -m zanchop.plots"
    print(f"plots: from {COMMAND}, report of {date}, run folder {run}")

    plots = [("gain.png", lambda: gain_plot(plt, run, caption, not args.without_model)),
             ("noise.png", lambda: noise_plot(plt, run, caption)),
             ("offset.png", lambda: offset_plot(plt, run, caption))]
    if args.without_model:
        print("plots: note: --without-model: zin.png and the model's band in gain.png left out")
    else:
        plots.insert(2, ("zin.png", lambda: zin_plot(plt, run, caption)))
    failed = 0
    for name, draw in plots:
        try:
            inputs = draw()
        except (PlotError, ValueError, KeyError, OSError, raw.RawFileError) as error:
            (OUTPUT / name).unlink(missing_ok=True)
            print(f"plots: {name}: failed: {error}", file=sys.stderr)
            failed += 1
        else:
            print(f"plots: {OUTPUT / name}: from {inputs}")
        finally:
            plt.close("all")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
