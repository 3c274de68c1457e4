"""Offset trim bench: the calibration search on operating points, the offset from .dc sweeps

Simulates the cells core, trimdac and bias, wired as in the top cell, open loop with the choppers
held in phase 1 and the output reset off. The bench drives the pair gates (and, through the input
chopper, cip and cin) about the exported vcm with a differential input vid = vgp - vgn.

The search is the FSM's: five trial bits from the top, one operating point a step at vid = 0; a trial
is too high, and its bit is dropped, when vod = outp - outn > 0 (a set bit steers its current to fp,
which raises vod; the comparator gives 1 when outp > outn). The input offset is the vid where vod
crosses zero, from a coarse then a fine .dc sweep, at the chosen code and at mid code.

Prints, in mV: offset_mv, the magnitude at the chosen code (the row's figure, a magnitude against
a lone max); offset_untrimmed_mv, signed at mid code, so that the samples give the mean and sigma
of the untrimmed offset (mid code itself steers one unit to fp, half a code step); and code.

One ngspice process serves the whole search, so that every step sees the same mismatch draw.
Run as `python3 -m zanchop.trim` by signoff, in $SIGNOFF_DIR, with $SIGNOFF_HEADER,
$SIGNOFF_NETLIST and $SIGNOFF_VDD set; exits non-zero when any simulation or measure fails.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import raw
from .sar import crossing, successive_approximation

BITS = 5
MID_CODE = 16

# coarse sweep: wide enough for an offset beyond the trim range (about +-13 to +-16 mV), 401 points
COARSE = (-40e-3, 40e-3, 0.2e-3)
# fine sweep: two coarse steps either side of the coarse crossing; the open-loop transition is
# about 0.1 mV wide, so 2 uV steps put tens of points on it
FINE_HALF_WIDTH = 2 * COARSE[2]
FINE_STEP = 2e-6

# ngspice lines that void a run; "Transient op" is an operating point that did not converge
FAILURE = re.compile(r"error|abort|no convergence|not converge|singular|too small|transient op|interrupted"
                     r"|fatal|no such|unknown|cannot|can't|not found", re.IGNORECASE)
MARK = "@@trim step done@@"

WIRING = """\
* the top cell's wiring of bias, core and trim dac (idac = itail); the capacitors, the other
* choppers and the calibration switches carry no DC current, and the comparator's input gates
* moved the crossing by under 0.1 uV at typ, so they are left out
xbias iref vcm itail pcas prg vdd 0 bias
xcore inp inn cip cin vgp vgn outp outn fp fn ci1 ci1b ci2 ci2b co1 co1b co2 co2b orst
+ itail pcas vdd 0 core
xtrim fp fn t4 t3 t2 t1 t0 itail vdd 0 trimdac
"""

DECK = """\
* zanchop trim: core, trim dac and bias, open loop, choppers held in phase 1
.include {header}
.include {netlist}

* supply and the bench's reference current, as in the channel benches
vsup vdd 0 {{vdd}}
iref vdd iref 100n

{wiring}
* phase 1 as the clock generator holds it with chop_en and cal low: CHin and CHout straight
vci1 ci1 0 {{vdd}}
vci1b ci1b 0 0
vci2 ci2 0 0
vci2b ci2b 0 {{vdd}}
vco1 co1 0 {{vdd}}
vco1b co1b 0 0
vco2 co2 0 0
vco2b co2b 0 {{vdd}}

* output reset off: the common-mode loop senses the outputs, as while the OTA integrates
vorst orst 0 0

* differential input about vcm, vgp - vgn = vid; the pins follow the gates through CHin
vid din 0 0
egp vgp vcm din 0 0.5
egn vgn vcm din 0 -0.5
einp inp vcm din 0 0.5
einn inn vcm din 0 -0.5

* operating points and sweeps at ngspice's default reltol of 1e-3: the project's 1e-4, there for
* the long transients, left some sweeps without a converged operating point
* No gmin stepping: far from balance many open-loop operating points converge only by source
* stepping, after gmin stepping has failed, and in one sample of the extracted core gmin stepping
* met a singular matrix on the way, a line that voids the run; source stepping alone gave the same
* codes and offsets to six digits (note "Trim operating points without gmin stepping")
.options reltol=1e-3 gminsteps=0

* trim code, set by the search
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

.control
set num_threads=1
.endc
.end
"""


class SimulationError(RuntimeError):
    """A simulation or a measure that failed: the run has no figure."""


def code_levels(code, vdd, bits=BITS):
    """The voltage on each code line t(bits-1)..t0 for a code, as (line, volts) pairs, top bit first."""
    if not isinstance(code, (int, np.integer)) or not 0 <= code < (1 << bits):
        raise ValueError(f"code {code!r} is not a whole number from 0 to {(1 << bits) - 1}")
    return [(f"t{bit}", vdd if (int(code) >> bit) & 1 else 0.0) for bit in range(bits - 1, -1, -1)]


def failures(text):
    """The lines of ngspice's output that void a run."""
    return [line.strip() for line in text.splitlines() if FAILURE.search(line)]


def sweep_points(start, stop, step):
    """The number of points of a .dc sweep from start to stop by step."""
    if not step > 0 or not stop > start:
        raise ValueError(f"a sweep needs start < stop and a positive step, got {start}, {stop}, {step}")
    return int(round((stop - start) / step)) + 1


def fine_sweep(coarse_crossing, half_width=FINE_HALF_WIDTH, step=FINE_STEP):
    """Start, stop and step of the fine sweep around a coarse crossing, on a grid of the step."""
    start = step * np.floor((coarse_crossing - half_width) / step)
    stop = step * np.ceil((coarse_crossing + half_width) / step)
    return float(start), float(stop), step


def too_high(vod):
    """The search's decision: the trial code is too high when outp - outn is positive."""
    if not np.isfinite(vod):
        raise SimulationError(f"vod is {vod}: no decision")
    return bool(vod > 0)


class Session:
    """One ngspice process in pipe mode, fed commands step by step."""

    def __init__(self, deck, folder, log):
        self.folder = Path(folder)
        self.log = log
        self.process = subprocess.Popen(
            ["stdbuf", "-oL", "-eL", "ngspice", "-p", str(deck)], cwd=self.folder, text=True,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        try:
            self.run([], "loading the deck")
        except SimulationError:
            self.kill()
            raise

    def run(self, commands, what):
        """Send commands, wait for their end, and fail on any ngspice error line."""
        self.log.write(f"# {what}\n")
        try:
            self.process.stdin.write("\n".join(commands + [f"echo {MARK}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError(f"ngspice ended before {what}") from None
        lines = []
        for line in self.process.stdout:
            if line.strip() == MARK:
                break
            lines.append(line)
        else:
            self.log.write("".join(lines))
            raise SimulationError(f"ngspice ended during {what} (exit {self.process.wait()}); see trim.log")
        text = "".join(lines)
        self.log.write(text)
        self.log.flush()
        bad = failures(text)
        if bad:
            raise SimulationError(f"{what}: ngspice reports: {' | '.join(bad[:3])}")
        return text

    def close(self):
        """Quit ngspice; an exit other than 0 is a failure."""
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            rest = self.process.stdout.read()
            self.log.write(rest)
        code = self.process.wait()
        if code != 0:
            raise SimulationError(f"ngspice exited with {code}; see trim.log")

    def kill(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()

    def analysis(self, code, vdd, analysis, name, what):
        """Set the code, run one analysis afresh and return its plot of v(outp), v(outn)."""
        path = self.folder / f"{name}.raw"
        path.unlink(missing_ok=True)
        commands = ["destroy all"]
        commands += [f"alter v{line} dc={level:.6g}" for line, level in code_levels(code, vdd)]
        commands += [analysis, f"write {path.name} v(outp) v(outn)"]
        self.run(commands, what)
        try:
            plot = raw.read_plot(path)
            outp, outn = plot["v(outp)"], plot["v(outn)"]
        except (raw.RawFileError, KeyError) as error:
            raise SimulationError(f"{what}: no result: {error}") from None
        return plot, outp - outn


class Trim:
    """The search and the offset measures on one session."""

    def __init__(self, session, vdd, report):
        self.session = session
        self.vdd = vdd
        self.report = report
        self.steps = 0

    def vod_at_zero(self, code):
        """outp - outn at vid = 0, from one operating point."""
        self.steps += 1
        what = f"operating point {self.steps}, code {code}"
        plot, vod = self.session.analysis(code, self.vdd, "op", f"op{self.steps}", what)
        if vod.shape != (1,) or not np.isfinite(vod[0]):
            raise SimulationError(f"{what}: expected one finite value of vod, got {vod!r}")
        return float(vod[0])

    def decide(self, trial):
        vod = self.vod_at_zero(trial)
        high = too_high(vod)
        self.report(f"trial {trial:2d}: vod {vod * 1e3:+9.3f} mV at zero input, "
                    f"{'too high, bit dropped' if high else 'bit kept'}")
        return high

    def sweep(self, code, start, stop, step, name):
        """vid and vod over a .dc sweep at a code."""
        what = f"dc sweep {name} at code {code}"
        plot, vod = self.session.analysis(code, self.vdd, f"dc vid {start:.9g} {stop:.9g} {step:.9g}",
                                          f"{name}_code{code}", what)
        vid = plot.scale
        points = sweep_points(start, stop, step)
        if abs(len(vid) - points) > 1 or not np.all(np.diff(vid) > 0):
            raise SimulationError(f"{what}: {len(vid)} points where {points} were expected")
        if abs(vid[0] - start) > step / 2 or abs(vid[-1] - stop) > step / 2:
            raise SimulationError(f"{what}: sweep spans {vid[0]:.6g} to {vid[-1]:.6g} V, "
                                  f"not {start:.6g} to {stop:.6g} V")
        return vid, vod

    def offset(self, code):
        """Input offset at a code: the vid where vod crosses zero, coarse then fine."""
        vid, vod = self.sweep(code, *COARSE, "coarse")
        try:
            rough = crossing(vid, vod)
        except ValueError as error:
            raise SimulationError(f"code {code}: no single crossing over the coarse sweep: {error}") from None
        start, stop, step = fine_sweep(rough)
        vid, vod = self.sweep(code, start, stop, step, "fine")
        try:
            offset = crossing(vid, vod)
        except ValueError as error:
            raise SimulationError(f"code {code}: no single crossing over the fine sweep: {error}") from None
        self.report(f"code {code:2d}: vod crosses zero at vid {offset * 1e3:+.4f} mV "
                    f"(coarse {rough * 1e3:+.3f} mV)")
        return offset


def deck_text(header, netlist, wiring=WIRING):
    """The bench's deck, with the blocks wired as in wiring."""
    return DECK.format(header=header, netlist=netlist, wiring=wiring)


def search(session, vdd, report):
    """The calibration search on a loaded session, then the offset at the chosen code and at mid code.
    Returns the code and the two offsets in volts, signed."""
    trim = Trim(session, vdd, report)
    code, trials = successive_approximation(trim.decide, bits=BITS)
    trimmed = trim.offset(code)
    untrimmed = trimmed if code == MID_CODE else trim.offset(MID_CODE)
    return code, trimmed, untrimmed


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise SimulationError(f"${name} is not set: run this bench through signoff")
    return value


def main():
    def report(text):
        print(text, flush=True)

    session = None
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header = Path(environment("SIGNOFF_HEADER"))
        netlist = Path(environment("SIGNOFF_NETLIST"))
        vdd = float(environment("SIGNOFF_VDD"))
        for path in (header, netlist):
            if not path.is_file():
                raise SimulationError(f"{path}: no such file")
        deck = folder / "trim.sp"
        deck.write_text(deck_text(header, netlist))
        with open(folder / "trim.log", "w") as log:
            session = Session(deck, folder, log)
            code, trimmed, untrimmed = search(session, vdd, report)
            session.close()
    except (SimulationError, OSError, ValueError) as error:
        if session is not None:
            session.kill()
        print(f"trim: failed: {error}", file=sys.stderr)
        return 1
    if code in (0, (1 << BITS) - 1):
        report(f"code {code} is at the end of the trim range: the offset may lie beyond it")
    print(f"offset_mv = {abs(trimmed) * 1e3:.6g}")
    print(f"offset_untrimmed_mv = {untrimmed * 1e3:.6g}")
    print(f"code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
