"""Model bench: the channel model's parameters from block simulations at one corner, the model's
figures, and the transistors' own 40 Hz gain to compare

At the corner signoff gives, through its header and netlist (the leaves as signoff lists them, the
core drawn and extracted), this bench simulates:

- benches/held.sp, the closed loop with the choppers held: the differential response, fitted as a
  band pass G (s/wl) / ((1 + s/wl)(1 + s/wc)), gives the midband gain G and the high corner FC (the
  low corner is the held pseudo-resistors', which the running channel does not have); the
  input-referred noise density at the chopper frequency gives EN;
- benches/zstep.sp, the channel running with a 2 mV differential step at the pins: the charge per
  chopper half period gives the input's Z0 (just after the step), K0 (the share the loop returns
  once settled) and FD (the corner of the loop's answer) (zanchop.zstep);
- benches/zin.sp, its first record only (10 kOhm electrodes, charge meters, 50 Hz): the
  transistors' |Zin| to compare the model's with;
- benches/servo.sp, the servo alone: its high-pass corner FHP (zanchop.post.servo);
- the trim deck of zanchop.trim (core, trim DAC and bias, open loop): the offset at mid code (VOS)
  and the trim step (codes 16 and 17), the integration rate KINT = |vod / vid| 2 pi f from an .ac at
  1 kHz, and the open-loop transfer over +-15 mV, from which the closed loop's static transfer
  (ideal output u against output y) is fitted with the model's soft limit (VSW, NSW, TAIL) for |u|
  up to the narrowest of 1, 1.5 and 2 V that holds its knee;
- benches/cmpoffset.sp, the comparator on a fine ramp: its threshold VCMP;
- benches/gain.sp, the transistors' 40 Hz transient: the gain to compare with (zanchop.post.gain)
  and the output ripple at the chopper frequency.

Every run is its own ngspice process with one thread; they start together, the open loop's session
runs meanwhile, and each result is read as its run ends.

It then writes the parameters (model_params.svh), compiles model/zanchop.sv with model/tb_model.sv
in Icarus and runs the model three times: 1 mVpp at 40 Hz (the gain), 5 mVpp at 40 Hz (the THD,
harmonics 2 to 5), 2 mV at 50 Hz (the input impedance, from the model's own input current), and
30 mV of DC between the electrodes from the end of calibration, the servo
starting from rest (the acquisition time, until outp - outn stays within ACQUIRED of zero).

Prints gain_db (the model's), tran_gain_db (the transistors'), gain_err_db (the magnitude of the
difference), thd_pct, acquisition_s, zin_mohm (the model's |Zin| at 50 Hz), tran_zin_mohm (the
transistors'), zin_err_pct (the model's less the transistors', in percent of the transistors') and
each parameter.
With --band (bench modelband) it runs only what the model's 40 Hz gain needs: the block runs
above but the transistors' two transients (gain.sp and zin.sp's first record), then the model's
1 mVpp tone; the ripple parameter, which only the 40 Hz transient gives, is left at zero (it lies
at the chopper frequency, which the tone's fit leaves out). It prints gain_db and the parameters.
That is the short bench for a slip in a block that moves the model's band (the fault on Cfb).

Run as `python3 -m zanchop.model [--band]` by signoff, from the project's root, with $SIGNOFF_DIR,
$SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_VDD set; exits non-zero when any simulation, fit or
model run fails.
"""

import math
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np

from . import clocks, kit, post, raw, sine, trim, zstep
from .ac import check_held, held_vod_mv

SimulationError = trim.SimulationError

TOP_CELL = "cells/zanchop.sp"
GAIN_BENCH = "benches/gain.sp"
HELD_BENCH = "benches/held.sp"
SERVO_BENCH = "benches/servo.sp"
COMPARATOR_BENCH = "benches/cmpoffset.sp"
STEP_BENCH = "benches/zstep.sp"
ZIN_BENCH = "benches/zin.sp"
MODEL = "model/zanchop.sv"
MODEL_BENCH = "model/tb_model.sv"
KIT_CELLS = "kitcells.spice"
# the leaves signoff lists for this bench: its netlist defines them, so the decks' own copies go
LEAVES = ("core", "bias", "trimdac", "pseudores", "chopper", "calsw", "clkgen", "comparator", "servo")

CHOPPER_HZ = 2048.0
TONE_HZ = 40.0
ZIN_HZ = 50.0
ELECTRODE_OHM = 10e3
MID_CODE = trim.MID_CODE
# the band-pass fit's frequency span
BAND_SPAN = (1.0, 20e3)
# the model's 50 Hz tone for its input impedance, as the zin bench's: 2 mV of differential amplitude
ZIN_AMPLITUDE = 2e-3
# the top cell's output load capacitors, added to the trim deck for the calibration's integration
LOAD_CAPACITORS = ("xclp", "xcln")
# the open-loop .ac frequency of the integration rate, and the span over which |vod / vid| f must
# stay within 10% (a pure integration)
KINT_HZ = 1e3
# the open-loop transfer for the soft limit: +-15 mV in 10 uV steps reaches an ideal output u of
# about +-2.5 V. The fit takes |u| up to the narrowest of SOFT_LIMIT_SPANS that holds its knee:
# 1 V, four times the output of the 5 mVpp THD tone, holds it at typ and slow_cold (near 0.3 V
# there, where the open loop's gain falls past +-0.3 V); at fast_hot it lies near 1 V
TRANSFER_SWEEP = (-15e-3, 15e-3, 10e-6)
SOFT_LIMIT_SPANS = (1.0, 1.5, 2.0)
# and, about the crossing, +-0.4 mV in 1 uV steps: the open loop's gain of about 90 dB crosses the
# linear stretch within a few tens of microvolts
TRANSFER_NEAR = (0.4e-3, 1e-6)
KINT_SPAN = (300.0, 3e3)

# model runs: time step and record for the tones; a longer step for the acquisition
TSTEP = 1e-6
TONE_STOP = 0.1
FIT_PERIODS = 2
GAIN_AMPLITUDE = 0.5e-3
THD_AMPLITUDE = 2.5e-3
HARMONICS = 5
ACQUISITION_TSTEP = 20e-6
ACQUISITION_STOP = 30.0
ACQUISITION_OFFSET = 30e-3
# settled when outp - outn stays within 1% of the offset's output at full gain (G x 30 mV)
ACQUIRED_SHARE = 0.01


def bench_deck(text, root, header, netlist, kit_cells=None, leaves=LEAVES):
    """A bench deck with the signoff header and netlist (and the kit cells it lacks): the listed
    leaves' schematics dropped, the top cell and the bench's clock file from root, and one ngspice
    thread."""
    lines = text.splitlines()
    if not lines:
        raise ValueError("the bench deck is empty")
    out = [lines[0], f".include {header}", f".include {netlist}"] + ([f".include {kit_cells}"] if kit_cells else [])
    for line in lines[1:]:
        fields = line.split()
        word = fields[0].lower() if fields else ""
        if word == ".include":
            path = fields[1] if len(fields) > 1 else ""
            if path == TOP_CELL or clocks.is_include(path):
                out.append(f".include {Path(root) / path}")
            elif path.startswith("cells/") and Path(path).stem in leaves:
                out.append(f"* {path}: in the signoff netlist")
            else:
                raise ValueError(f"the deck includes {path!r}, which is neither the top cell, a listed leaf nor a clock file")
        elif word == ".control":
            out += [line, "set num_threads=1"]
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def start(deck, folder):
    """Start ngspice on a deck in its own folder; its output goes to run.log there."""
    folder.mkdir(parents=True, exist_ok=True)
    log = open(folder / "run.log", "w")
    process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, text=True,
                               stdout=log, stderr=subprocess.STDOUT)
    return process, log


def finish(process, log, folder, what):
    code = process.wait()
    log.close()
    text = (folder / "run.log").read_text()
    bad = trim.failures(text)
    if code != 0 or bad:
        raise SimulationError(f"{what}: ngspice exited with {code}"
                              f"{': ' + ' | '.join(bad[:3]) if bad else ''}; see {folder / 'run.log'}")


def simulate(text, root, header, netlist, kit_cells, folder, what):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text(bench_deck(text, root, header, netlist, kit_cells))
    process, log = start(deck, folder)
    finish(process, log, folder, what)


# ---- fits -----------------------------------------------------------------------------------------

def _span(freq, low, high, what):
    freq = np.real(np.asarray(freq))
    inside = (freq >= low) & (freq <= high)
    if np.count_nonzero(inside) < 10:
        raise ValueError(f"{what}: fewer than 10 points between {low} and {high} Hz")
    return inside


def band_pass(freq, low, high):
    s = 1j * np.asarray(freq, dtype=float)
    return (s / low) / (1 + s / low) / (1 + s / high)


def fit_band(freq, response, span=BAND_SPAN):
    """G, the low and the high corner of response ~ G (s/wl) / ((1 + s/wl)(1 + s/wh)), least squares
    on the complex response; G is returned signed by its real part's sign."""
    inside = _span(freq, *span, "band fit")
    f = np.real(np.asarray(freq))[inside]
    h = np.asarray(response)[inside]
    if not np.all(np.isfinite(h)):
        raise ValueError("band fit: the response holds NaN or infinite points")

    def best(lows, highs):
        found = None
        for low in lows:
            for high in highs:
                shape = band_pass(f, low, high)
                scale = np.vdot(shape, h) / np.vdot(shape, shape)
                error = float(np.sum(np.abs(h - scale * shape) ** 2))
                if found is None or error < found[0]:
                    found = (error, scale, low, high)
        return found

    error, scale, low, high = best(np.geomspace(0.01, 100, 81), np.geomspace(30, 30e3, 121))
    for width in (1.2, 1.03):
        error, scale, low, high = best(np.geomspace(low / width, low * width, 25),
                                       np.geomspace(high / width, high * width, 25))
    residual = math.sqrt(error / float(np.sum(np.abs(h) ** 2)))
    gain = abs(scale) if scale.real >= 0 else -abs(scale)
    return gain, low, high, residual


def instance_line(top_cell, name):
    """The one instance line of the top cell named name (no continuation lines)."""
    found = [line.strip() for line in top_cell.splitlines() if line.split() and line.split()[0].lower() == name]
    if len(found) != 1:
        raise ValueError(f"expected one instance {name} in the top cell, found {len(found)}")
    return found[0]


def first_record(text):
    """A deck's text with its control block cut after the first write: one record of a bench that
    makes several."""
    lines = text.splitlines()
    writes = [k for k, line in enumerate(lines) if line.split()[:1] == ["write"]]
    ends = [k for k, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if not writes or not ends or writes[0] > ends[0]:
        raise ValueError("the deck has no write inside its control block")
    return "\n".join(lines[:writes[0] + 1] + lines[ends[0]:]) + "\n"


def last_periods(time, signal, frequency, periods):
    """The model record's last whole periods of the tone."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    start = time[-1] - periods / frequency
    if start < time[0]:
        raise ValueError(f"the model's record is shorter than {periods} periods at {frequency} Hz")
    keep = time >= start - 1e-12
    return time[keep], signal[keep]


def input_impedance(time, iin, amplitude, frequency=ZIN_HZ, source_ohm=2 * ELECTRODE_OHM, periods=FIT_PERIODS):
    """|Zin| of the model's input at the tone, over the record's last whole periods: the pins'
    voltage, the source amplitude * sin(2 pi f t) less the electrodes' drop, over the input current."""
    time, iin = last_periods(time, iin, frequency, periods)
    current = sine.fit(time, iin, frequency).phasor
    if current == 0:
        raise ValueError("the model's input current has no component at the tone")
    return abs((amplitude - source_ohm * current) / current)


def density_at(freq, density, frequency):
    freq = np.real(np.asarray(freq))
    density = np.abs(np.asarray(density))
    if not freq[0] <= frequency <= freq[-1]:
        raise ValueError(f"the noise sweep spans {freq[0]:.6g} to {freq[-1]:.6g} Hz, not {frequency} Hz")
    return float(np.interp(frequency, freq, density))


def integration_rate(freq, vod, span=KINT_SPAN, frequency=KINT_HZ):
    """KINT = |vod / vid| 2 pi f at frequency, vid of 1 V; fails where |vod| f varies by over 10%
    across span (not an integrator there)."""
    inside = _span(freq, *span, "integration rate")
    f = np.real(np.asarray(freq))
    rate = np.abs(np.asarray(vod)) * 2 * math.pi * f
    spread = rate[inside].max() / rate[inside].min()
    if spread > 1.1:
        raise ValueError(f"|vod| f varies by a factor {spread:.3g} over {span[0]} to {span[1]} Hz: "
                         "the open loop does not integrate there")
    return float(np.interp(frequency, f, rate))


def soft_limit(u, swing, sharpness, tail=0.0):
    """The model's output swing: l = u / (1 + |u / VSW|^NSW)^(1/NSW), then y = l + TAIL (u - l), the
    output still following a share TAIL of the ideal past the knee."""
    u = np.asarray(u, dtype=float)
    knee = u / (1 + (np.abs(u) / swing) ** sharpness) ** (1 / sharpness)
    return knee + tail * (u - knee)


def fit_swing(u, y, spans=SOFT_LIMIT_SPANS):
    """The soft limit fitted over the narrowest span whose fit puts the knee VSW inside it."""
    reasons = []
    for span in spans:
        if not (np.min(u) <= -span and np.max(u) >= span):
            reasons.append(f"the transfer spans {np.min(u):.3g} to {np.max(u):.3g} V, not +-{span:g} V")
            break
        try:
            swing, sharpness, tail, residual = fit_soft_limit(u, y, span)
        except ValueError as error:
            # a knee beyond the span leaves the fit at the edge of its grid
            reasons.append(f"+-{span:g} V: {error}")
            continue
        if swing < span:
            return swing, sharpness, tail, residual, span
        reasons.append(f"+-{span:g} V: knee at {swing:.3g} V, outside")
    raise ValueError("no span holds the soft limit's knee: " + "; ".join(reasons))


def closed_loop_transfer(vid, vod, gain, vid_zero):
    """The closed loop's static transfer from the open loop's, over the sweep's monotonic stretch
    inside 98% of its ends: the output y = vod and the ideal output u that the closed loop asks for.
    With Cin's share of the OTA's input taken as one, vid - vid_zero = vin + y / G for an inverting
    open loop (vod falls as vid rises), so u = -G vin = y - G (vid - vid_zero); a rising open loop
    gives u = y + G (vid - vid_zero)."""
    vid = np.asarray(vid, dtype=float)
    vod = np.asarray(vod, dtype=float)
    if vid.shape != vod.shape or vid.size < 20:
        raise ValueError("the open-loop sweep needs 20 or more points of vid and vod")
    if not (np.all(np.isfinite(vid)) and np.all(np.isfinite(vod))):
        raise ValueError("the open-loop sweep holds NaN or infinite points")
    low, high = vod.min(), vod.max()
    if not (low < 0 < high):
        raise ValueError(f"the open-loop output spans {low:.4g} to {high:.4g} V and does not cross zero")
    keep = (vod > 0.98 * low) & (vod < 0.98 * high)
    if np.count_nonzero(keep) < 10:
        raise ValueError("fewer than 10 points of the open-loop sweep inside its swing")
    y = vod[keep]
    # the direction from end to end; steps against it are the operating points' tolerance (about
    # a millivolt where the gain is low) and must stay under 1% of the swing
    slope = 1.0 if y[-1] > y[0] else -1.0
    back = float(np.max(-slope * np.diff(y), initial=0.0))
    if back > 0.01 * (high - low):
        raise ValueError(f"the open-loop output steps back by {back * 1e3:.3g} mV: not monotonic inside its swing")
    return y + slope * abs(gain) * (vid[keep] - vid_zero), y


def fit_soft_limit(u, y, span):
    """VSW and NSW of y = u / (1 + |u / VSW|^NSW)^(1/NSW), least squares over a grid, on y taken at
    201 even steps of u over +-span; fails where the points do not span it (or hold under 20
    points inside) or the best fit lies at the grid's edge."""
    u = np.asarray(u, dtype=float)
    y = np.asarray(y, dtype=float)
    order = np.argsort(u)
    u, y = u[order], y[order]
    if not (u[0] <= -span and u[-1] >= span) or np.count_nonzero(np.abs(u) <= span) < 20:
        raise ValueError(f"the transfer spans {u[0]:.3g} to {u[-1]:.3g} V of ideal output with "
                         f"{np.count_nonzero(np.abs(u) <= span)} points inside +-{span} V")
    # on an even grid of u, so that the sweep's dense stretches weigh no more than the rest
    grid = np.linspace(-span, span, 201)
    u, y = grid, np.interp(grid, u, y)
    swings = np.linspace(0.1, 3.0, 291)
    sharpnesses = np.geomspace(1, 40, 121)
    found = None
    for swing in swings:
        for sharpness in sharpnesses:
            knee = soft_limit(u, swing, sharpness)
            # the tail's share by linear least squares, within 0 to 1
            past = u - knee
            power = float(np.dot(past, past))
            tail = min(max(float(np.dot(y - knee, past)) / power, 0.0), 1.0) if power > 0 else 0.0
            error = float(np.sum((y - knee - tail * past) ** 2))
            if found is None or error < found[0]:
                found = (error, swing, sharpness, tail)
    error, swing, sharpness, tail = found
    if swing in (swings[0], swings[-1]) or sharpness in (sharpnesses[0], sharpnesses[-1]):
        raise ValueError(f"the soft limit fits best at the edge of its grid (VSW {swing:.3g} V, NSW {sharpness:.3g})")
    return swing, sharpness, tail, math.sqrt(error / y.size)


def ripple_amplitude(time, vod, tone=TONE_HZ, chopper=CHOPPER_HZ):
    """Amplitude of vod's component at the chopper frequency, fitted jointly with the tone."""
    phasors = sine.tone_phasors(time, vod, [tone, chopper])
    return abs(phasors[chopper])


def tone_figures(time, vout, amplitude, frequency=TONE_HZ, harmonics=HARMONICS, periods=FIT_PERIODS):
    """The gain (dB, signed: -vout against the source, the channel inverting) and the THD (%, the
    harmonics 2..harmonics over the fundamental) over the record's last whole periods."""
    time, vout = last_periods(time, vout, frequency, periods)
    phasors = sine.tone_phasors(time, -vout, [frequency * k for k in range(1, harmonics + 1)])
    fundamental = phasors[frequency]
    if abs(fundamental) == 0:
        raise ValueError("the model's output has no component at the tone")
    source = amplitude  # the source is amplitude * sin(2 pi f t): phasor amplitude, phase 0
    ratio = fundamental / source
    gain_db = 20 * math.log10(abs(ratio))
    if ratio.real < 0:
        gain_db = -gain_db
    distortion = math.sqrt(sum(abs(phasors[frequency * k]) ** 2 for k in range(2, harmonics + 1)))
    return gain_db, 100 * distortion / abs(fundamental)


def acquisition_time(time, vout, band):
    """The last time outp - outn is outside +-band; fails when the record ends outside it or holds
    no sample outside it (then the run shows no acquisition)."""
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if time.size < 10 or time.shape != vout.shape or not np.all(np.isfinite(vout)):
        raise ValueError("the acquisition record is empty, ragged or holds NaN")
    outside = np.abs(vout) > band
    if outside[-1]:
        raise ValueError(f"outp - outn is still {vout[-1]:.4g} V at {time[-1]:.4g} s, outside +-{band:.4g} V")
    if not outside.any():
        raise ValueError("outp - outn never leaves the band: the offset did not reach the output")
    return float(time[np.nonzero(outside)[0][-1] + 1])


def read_record(path):
    """The model bench's "time vout iin" text record: time, vout and iin."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if line.startswith("#") or not line.strip():
                continue
            fields = line.split()
            if len(fields) != 3:
                raise ValueError(f"{path}:{number}: expected 3 fields, got {len(fields)}")
            rows.append([float(field) for field in fields])
    if len(rows) < 10:
        raise ValueError(f"{path}: {len(rows)} samples")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: time does not rise")
    return data[:, 0], data[:, 1], data[:, 2]


# ---- the parameters -------------------------------------------------------------------------------

# name, value key, unit comment, source
PARAMETERS = [
    ("P_G", "g", "", "midband gain: held .ac (benches/held.sp), band-pass fit"),
    ("P_FC", "fc_hz", "Hz", "high corner: the same fit"),
    ("P_FHP", "fhp_hz", "Hz", "servo's corner: the servo's .ac (benches/servo.sp)"),
    ("P_Z0", "z0_ohm", "Ohm", "input just after a step: charge per half period (benches/zstep.sp)"),
    ("P_K0", "k0", "", "share of that charge the loop returns once settled: the same fit"),
    ("P_FD", "fd_hz", "Hz", "corner of the loop's answer at the pins: the same fit"),
    ("P_RS", "rs_ohm", "Ohm", "two 10 kOhm electrodes, as the benches put them"),
    ("P_EN", "en_v", "V/rtHz", "input noise density at 2.048 kHz: held .noise (benches/held.sp)"),
    ("P_VOS", "vos_v", "V", "offset at mid code: trim deck .dc (zanchop.trim)"),
    ("P_STEP", "step_v", "V", "trim step: trim deck .dc at codes 16 and 17"),
    ("P_KINT", "kint", "1/s", "integration rate: trim deck .ac at 1 kHz"),
    ("P_VCMP", "vcmp_v", "V", "comparator threshold: fine ramp (benches/cmpoffset.sp)"),
    ("P_VSW", "vsw_v", "V", "soft limit: trim deck .dc over +-15 mV, closed-loop transfer fitted"),
    ("P_NSW", "nsw", "", "soft limit's sharpness: the same fit"),
    ("P_TAIL", "tail", "", "share of the ideal output still followed past the knee: the same fit"),
    ("P_RIPPLE", "ripple_v", "V", "ripple at 2.048 kHz: the transistors' 40 Hz transient (benches/gain.sp)"),
    ("P_FCH", "fch_hz", "Hz", "chopper frequency"),
]


def parameter_file(values, corner):
    lines = [f"// zanchop model parameters at {corner}: written by python3 -m zanchop.model, do not edit",
             "// each from a block simulation at this corner, named beside it"]
    for name, key, unit, source in PARAMETERS:
        value = values[key]
        if not math.isfinite(value):
            raise ValueError(f"parameter {name} is {value}")
        lines.append(f"localparam real {name} = {value:.9e};  // {unit + ', ' if unit else ''}{source}")
    return "\n".join(lines) + "\n"


def compile_model(root, folder, name, tstep, decimate):
    binary = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-I", str(folder), f"-Ptb_model.TSTEP={tstep!r}",
               f"-Ptb_model.DECIMATE={decimate}", "-o", str(binary),
               str(root / MODEL), str(root / MODEL_BENCH)]
    result = subprocess.run(command, cwd=folder, text=True, capture_output=True)
    if result.returncode != 0 or result.stderr.strip():
        raise SimulationError(f"iverilog: {result.stderr.strip() or result.stdout.strip()}")
    return binary


def run_model(binary, folder, name, dc, amplitude, frequency, stop):
    record = folder / f"{name}.txt"
    record.unlink(missing_ok=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+dc={dc!r}", f"+amp={amplitude!r}",
                             f"+freq={frequency!r}", f"+tstop={stop!r}", f"+out={record.name}"],
                            cwd=folder, text=True, capture_output=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "steps" not in result.stdout:
        raise SimulationError(f"model run {name}: vvp exited with {result.returncode}; see {name}.log")
    return read_record(record)


def main(argv=None):
    begun = clock.monotonic()
    argv = sys.argv[1:] if argv is None else argv
    if argv not in ([], ["--band"]):
        print(f"model: unknown arguments {' '.join(argv)}; usage: python3 -m zanchop.model [--band]", file=sys.stderr)
        return 2
    band_only = argv == ["--band"]

    def report(text):
        print(f"[{clock.monotonic() - begun:6.0f} s] {text}", flush=True)

    background = None
    session = None
    try:
        root = Path.cwd()
        folder = Path(trim.environment("SIGNOFF_DIR"))
        header = Path(trim.environment("SIGNOFF_HEADER"))
        netlist = Path(trim.environment("SIGNOFF_NETLIST"))
        vdd = float(trim.environment("SIGNOFF_VDD"))
        for path in (header, netlist, *(root / name for name in (TOP_CELL, GAIN_BENCH, HELD_BENCH, SERVO_BENCH,
                                                                  COMPARATOR_BENCH, STEP_BENCH, ZIN_BENCH, MODEL,
                                                                  MODEL_BENCH))):
            if not path.is_file():
                raise SimulationError(f"{path}: no such file")
        corner = header.read_text().splitlines()[0].lstrip("* ").strip()
        values = {"rs_ohm": 2 * ELECTRODE_OHM, "fch_hz": CHOPPER_HZ}

        # the kit's standard cells that the benches use and the netlist lacks (the comparator's load)
        benches = [(root / name).read_text() for name in (GAIN_BENCH, HELD_BENCH, SERVO_BENCH, COMPARATOR_BENCH,
                                                          STEP_BENCH, ZIN_BENCH)]
        library = kit.kit_root(header.read_text()) / kit.STANDARD_CELLS
        kit_cells = folder / KIT_CELLS
        kit_cells.write_text("* kit cells that only the benches use\n"
                             + kit.missing_kit_cells(library.read_text(), netlist.read_text(),
                                                     *benches, (root / TOP_CELL).read_text()))

        # every ngspice run but the open loop's starts at once, each in its folder and process; the
        # open loop's session runs meanwhile, then each result is read as its run ends
        runs = {}
        decks = {"tran": benches[0], "held": benches[1], "servo": benches[2], "comparator": benches[3],
                 "step": benches[4], "zin": first_record(benches[5])}
        if band_only:
            del decks["tran"], decks["zin"]
        for name, text in decks.items():
            (folder / name).mkdir(exist_ok=True)
            (folder / name / "run.sp").write_text(bench_deck(text, root, header, netlist, kit_cells))
        top_cell = (root / TOP_CELL).read_text()
        for name in decks:
            runs[name] = start(folder / name / "run.sp", folder / name)
        background = runs

        # open loop: offset, trim step, integration rate, static transfer
        loop = folder / "trim"
        loop.mkdir(exist_ok=True)
        deck = loop / "trim.sp"
        loads = [instance_line(top_cell, name) for name in LOAD_CAPACITORS]
        text = trim.deck_text(header, netlist, trim.WIRING + "* the top cell's load capacitors CL, which the "
                              "calibration integrates on\n" + "\n".join(loads) + "\n")
        if text.count("vid din 0 0\n") != 1:
            raise ValueError("the trim deck's vid source is not where this bench expects it")
        deck.write_text(text.replace("vid din 0 0\n", "vid din 0 0 ac 1\n"))
        with open(loop / "trim.log", "w") as log:
            session = trim.Session(deck, loop, log)
            measure = trim.Trim(session, vdd, report)
            mid = measure.offset(MID_CODE)
            above = measure.offset(MID_CODE + 1)
            vid, vod = measure.sweep(MID_CODE, *TRANSFER_SWEEP, "transfer")
            near, vod_near = measure.sweep(MID_CODE, mid - TRANSFER_NEAR[0], mid + TRANSFER_NEAR[0],
                                           TRANSFER_NEAR[1], "transfer_near")
            order = np.argsort(np.concatenate([vid, near]), kind="stable")
            vid, vod = np.concatenate([vid, near])[order], np.concatenate([vod, vod_near])[order]
            plot, vod_ac = session.analysis(MID_CODE, vdd, "ac dec 20 10 100k", "open_ac", "open-loop .ac")
            session.close()
        session = None
        # the open loop inverts (vod falls as vid rises), so with the gates at rest, as while the
        # calibration integrates, vod moves with the sign of the crossing vid: the model's offset
        values.update(vos_v=mid, step_v=above - mid, kint=integration_rate(plot.scale, vod_ac))
        # held closed loop: band and noise density
        held = folder / "held"
        finish(*runs.pop("held"), held, "held closed loop")
        op = raw.read_plot(held / "held_op.raw")
        check_held(op)
        vod_mv = held_vod_mv(op)
        ac = raw.read_plot(held / "held_ac.raw")
        freq = np.real(ac.scale)
        source = ac["v(sigp)"] - ac["v(sign)"]
        gain, low, high, residual = fit_band(freq, (ac["v(outn)"] - ac["v(outp)"]) / source)
        if not gain > 0:
            raise ValueError(f"the held closed loop's midband gain fits as {gain:.4g}: not inverting outp - outn")
        values.update(g=gain, fc_hz=high)
        report(f"held: vod {vod_mv:+.3f} mV at the operating point; band fit G {gain:.5g} "
               f"({20 * math.log10(gain):.4f} dB), low corner {low:.4g} Hz, FC {high:.5g} Hz, residual {residual:.2e}")
        u, y = closed_loop_transfer(vid, vod, gain, mid)
        values["vsw_v"], values["nsw"], values["tail"], residual, span = fit_swing(u, y)
        report(f"open loop: soft limit VSW {values['vsw_v']:.4g} V, NSW {values['nsw']:.3g}, "
               f"tail {values['tail']:.3g}, residual {residual * 1e3:.3g} mV rms over |u| up to {span:g} V")
        noise = raw.read_plot(held / "held_noise.raw")
        values["en_v"] = density_at(noise.scale, noise["inoise_spectrum"], CHOPPER_HZ)
        report(f"held: input noise {values['en_v'] * 1e9:.4g} nV/rtHz at {CHOPPER_HZ:g} Hz")

        # the input: Z0, K0 and FD from the charge per half period after a step
        finish(*runs.pop("step"), folder / "step", "input step")
        step = zstep.zstep(folder / "step")
        values.update(z0_ohm=step["z0_mohm"] * 1e6, k0=step["k0"], fd_hz=step["fd_hz"])
        report(f"input step: Z0 {step['z0_mohm']:.4g} MOhm, K0 {step['k0']:.4g}, FD {step['fd_hz']:.4g} Hz")

        # servo alone
        finish(*runs.pop("servo"), folder / "servo", "servo")
        values["fhp_hz"] = post.servo(folder / "servo")["fhp_hz"]
        report(f"servo: f_hp {values['fhp_hz']:.4g} Hz")

        # comparator threshold
        finish(*runs.pop("comparator"), folder / "comparator", "comparator")
        values["vcmp_v"] = 1e-3 * post.comparator(folder / "comparator")["offset_mv"]
        report(f"comparator: threshold {values['vcmp_v'] * 1e3:+.3g} mV")

        if band_only:
            values["ripple_v"] = 0.0
        else:
            # the transistors' input impedance at 50 Hz
            finish(*runs.pop("zin"), folder / "zin", "transistors' 50 Hz input record")
            tran_zin = post.zin_record(folder / "zin", "zin.raw")["charge_mohm"]
            report(f"transistors: |Zin| {tran_zin:.4g} MOhm at {ZIN_HZ:g} Hz")

            # the transistors' transient
            tran = folder / "tran"
            finish(*runs.pop("tran"), tran, "transistors' 40 Hz transient")
            tran_gain = post.gain(tran)["gain_db"]
            plot = raw.read_plot(tran / "gain.raw")
            time, (outp, outn) = post.last_period(plot, TONE_HZ, ["v(outp)", "v(outn)"])
            values["ripple_v"] = ripple_amplitude(time, outp - outn)
            report(f"transistors: 40 Hz gain {tran_gain:.4f} dB, ripple {values['ripple_v'] * 1e3:.4g} mV at "
                   f"{CHOPPER_HZ:g} Hz")
        # every simulation has finished: nothing is left to stop on a failure below
        background = None

        # the model
        modelled = folder / "model"
        modelled.mkdir(exist_ok=True)
        (modelled / "model_params.svh").write_text(parameter_file(values, corner))
        binary = compile_model(root, modelled, "tone", TSTEP, 10)
        time, vout, _ = run_model(binary, modelled, "gain", 0.0, GAIN_AMPLITUDE, TONE_HZ, TONE_STOP)
        gain_db, _ = tone_figures(time, vout, GAIN_AMPLITUDE)
        if band_only:
            report(f"model: gain {gain_db:.4f} dB")
            print_figures(values, gain_db=gain_db)
            return 0
        time, vout, _ = run_model(binary, modelled, "thd", 0.0, THD_AMPLITUDE, TONE_HZ, TONE_STOP)
        _, thd = tone_figures(time, vout, THD_AMPLITUDE)
        time, _, iin = run_model(binary, modelled, "zin", 0.0, ZIN_AMPLITUDE, ZIN_HZ, TONE_STOP)
        model_zin = input_impedance(time, iin, ZIN_AMPLITUDE) * 1e-6
        binary = compile_model(root, modelled, "slow", ACQUISITION_TSTEP, 50)
        time, vout, _ = run_model(binary, modelled, "acquisition", ACQUISITION_OFFSET, 0.0, TONE_HZ, ACQUISITION_STOP)
        acquisition = acquisition_time(time, vout, ACQUIRED_SHARE * values["g"] * ACQUISITION_OFFSET)
        report(f"model: gain {gain_db:.4f} dB, THD {thd:.3g}%, |Zin| {model_zin:.4g} MOhm at {ZIN_HZ:g} Hz, "
               f"acquisition {acquisition:.3g} s")
    except (SimulationError, OSError, ValueError, KeyError, raw.RawFileError) as error:
        if session is not None:
            session.kill()
        for process, log in (background or {}).values():
            process.kill()
            process.wait()
            log.close()
        print(f"model: failed: {error}", file=sys.stderr)
        return 1

    print_figures(values, gain_db=gain_db, tran_gain_db=tran_gain, gain_err_db=abs(gain_db - tran_gain),
                  thd_pct=thd, acquisition_s=acquisition, zin_mohm=model_zin, tran_zin_mohm=tran_zin,
                  zin_err_pct=100 * abs(model_zin - tran_zin) / tran_zin, ripple_mv=values["ripple_v"] * 1e3)
    return 0


def print_figures(values, **figures):
    """Print the bench's figures, then the model's parameters, as signoff reads them."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"g_db = {20 * math.log10(values['g']):.6g}")
    print(f"fc_hz = {values['fc_hz']:.6g}")
    print(f"fhp_hz = {values['fhp_hz']:.6g}")
    print(f"z0_mohm = {values['z0_ohm'] * 1e-6:.6g}")
    print(f"k0 = {values['k0']:.6g}")
    print(f"fd_hz = {values['fd_hz']:.6g}")
    print(f"en_nv = {values['en_v'] * 1e9:.6g}")
    print(f"vos_mv = {values['vos_v'] * 1e3:.6g}")
    print(f"step_mv = {values['step_v'] * 1e3:.6g}")
    print(f"kint = {values['kint']:.6g}")
    print(f"vcmp_mv = {values['vcmp_v'] * 1e3:.6g}")
    print(f"vsw_v = {values['vsw_v']:.6g}")
    print(f"nsw = {values['nsw']:.6g}")
    print(f"tail = {values['tail']:.6g}")


if __name__ == "__main__":
    sys.exit(main())
