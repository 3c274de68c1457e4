"""Calibration cross-check: the code the FSM picks on transistors against the trim search's code

The offset row takes its code from the trim search on operating points of core, trim dac and bias,
with no comparator and no FSM; the channel rows run the comparator and the FSM, but without
mismatch. This bench runs both on one mismatch sample, so that a calibration on transistors that
picks a wrong code (comparator offset or sense, integration time, FSM bit order) cannot hide:

1. the trim search of zanchop.trim, on core, trim dac and bias wired as in the top cell and in the
   top cell's order: the top cell's instance lines from its first through xtrim (bias, the vcm
   capacitor, core, trim dac). ngspice draws mismatch in netlist order from one seeded sequence, so
   this order gives each of their devices the draw it has in the whole channel; the trim bench's own
   deck leaves the vcm capacitor out and, for the same seed, draws another sample;
2. the whole channel of benches/channel.sp from reset, the FSM in d_cosim, its circuit unchanged and
   its transient cut to STOP, past the end of calibration; the kit's standard cells that only the
   FSM cell and the bench use (signoff's netlist holds those of the listed leaf cells) are taken from
   the kit whose models the signoff header names, and the compiled FSM from build/rtl (make fsm);
3. the mismatch of the devices that set the offset (DRAWN), read from both simulations: they must
   be equal, or the two codes belong to different samples and the bench fails. DRAWN names the core's
   devices as its schematic does; in the simulated netlist (the extracted core numbers its devices
   and draws the pair finger by finger) each stands for every device that shares its signature
   (zanchop.devices): all the fingers of the pair, all the sinks of a side, and so on.

Prints code_trim, code_channel, code_error = |code_channel - code_trim|, untrimmed_mv (the trim
search's offset at mid code, signed), cal_time_ms, and the amplifier's input offset in the trim deck
at each code, signed: offset_trim_mv at the search's, offset_channel_mv at the FSM's (what the FSM's
pick leaves). Before them, as plain lines, the trim search's trials and each of the FSM's decisions
(trial code, outp - outn at the strobe, the comparator's answer), so that a mismatch of codes can be
traced.

Run as `python3 -m zanchop.calcheck` by signoff, from the project's root, in $SIGNOFF_DIR, with
$SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_VDD set; exits non-zero when any simulation fails or
done never rises.
"""

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import clocks, devices, raw, trim
from .kit import STANDARD_CELLS, kit_root, missing_kit_cells
from .post import calibration, codes, transitions

TOP_CELL = "cells/zanchop.sp"
CHANNEL_BENCH = "benches/channel.sp"
FSM_CELL = "cells/calfsm.sp"
FSM_BUILD = "build/rtl/cal_fsm.vvp"

# the FSM is done about 55 cycles of 32.768 kHz (1.7 ms) after the reset release at 40 us, 65 (2.0 ms)
# when its search ends at code 0 and it decides once more there
STOP = 3e-3
# the code must hold for this long after done, read on every sample
HOLD = 0.1e-3
RAW = "calcheck.raw"
KIT_CELLS = "kitcells.spice"

# devices whose mismatch sets the offset, by their path in the top cell: the bias's reference, the
# input pair, the fold sinks, the cmfb sinks, the output sources and every trim dac source, up to
# the last device of the trim dac
DRAWN = ["xbias.xnref.nsg13_lv_nmos",
         "xcore.xpin1.nsg13_lv_pmos", "xcore.xpin2.nsg13_lv_pmos",
         "xcore.xnsp1.nsg13_lv_nmos", "xcore.xnsn1.nsg13_lv_nmos",
         "xcore.xncp1.nsg13_lv_nmos", "xcore.xncn1.nsg13_lv_nmos",
         "xcore.xpldp1.nsg13_lv_pmos", "xcore.xpldn1.nsg13_lv_pmos",
         "xtrim.xpu4_1.nsg13_lv_pmos", "xtrim.xpu3_1.nsg13_lv_pmos", "xtrim.xpu2_1.nsg13_lv_pmos",
         "xtrim.xpu1_1.nsg13_lv_pmos", "xtrim.xpu0_1.nsg13_lv_pmos", "xtrim.xsn0.nsg13_lv_pmos"]
DRAW_PARAMETERS = ["delvto", "factuo"]
CORE_SCHEMATIC = "cells/core.sp"
CORE = "xcore"

SimulationError = trim.SimulationError


def top_wiring(top_cell, last="xtrim"):
    """The top cell's instance lines, continuations kept, from its first through the instance named
    last, with vss as ground: the deck lines that give those blocks the channel's mismatch draw."""
    lines = top_cell.splitlines()
    starts = [k for k, line in enumerate(lines) if line.lower().startswith(".subckt zanchop ")]
    if len(starts) != 1:
        raise ValueError(f"expected one .subckt zanchop in the top cell, found {len(starts)}")
    instances = []
    for line in lines[starts[0] + 1:]:
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.lower().startswith(".ends"):
            break
        if text.startswith("+") and instances:
            instances[-1].append(line)
        elif text.lower().startswith("x"):
            instances.append([line])
        else:
            raise ValueError(f"top cell line {line!r} is neither an instance nor a comment")
    names = [instance[0].split()[0].lower() for instance in instances]
    if last not in names:
        raise ValueError(f"no instance {last} in the top cell")
    head = ["* the top cell's instances from its first through xtrim, in its order and wiring, vss as",
            "* ground: each device of bias, core and trim dac takes the mismatch draw it has in the channel"]
    body = [re.sub(r"\bvss\b", "0", line) for instance in instances[:names.index(last) + 1] for line in instance]
    return "\n".join(head + body) + "\n"


def simulated_drawn(netlist, schematic, drawn=DRAWN):
    """The element paths in the simulated netlist for the drawn devices: a core device (xcore.NAME.ELEMENT,
    NAME as in the core's schematic) becomes the ELEMENT of every simulated device that stands for
    NAME; the other blocks are simulated as their schematics and keep their paths."""
    core = devices.CellMap(netlist, schematic, "core")
    found = []
    for path in drawn:
        instance, _, element = path.partition(".")
        if instance != CORE:
            found.append(path)
            continue
        name, _, element = element.rpartition(".")
        if not name:
            raise ValueError(f"{path} names no element below a core device")
        found += [f"{CORE}.{device.path}.{element}" for device in core.simulated(name)]
    return list(dict.fromkeys(found))


def channel_deck(bench, root, header, netlist, kit_cells=None, stop=STOP, raw_name=RAW, drawn=DRAWN):
    """The channel bench's circuit with the signoff header and netlist (and the kit cells it lacks),
    the project's cells, FSM and clock file from root, its transient cut to stop, a raw file of its
    own and the mismatch of the drawn devices printed at the end."""
    lines = bench.splitlines()
    if not lines:
        raise ValueError("the channel bench is empty")
    out = [lines[0], f"* calcheck: the channel bench's circuit, transient cut to {stop * 1e3:.6g} ms",
           f".include {header}", f".include {netlist}"] + ([f".include {kit_cells}"] if kit_cells else [])
    included = set()
    control = False
    tran = written = 0
    for line in lines[1:]:
        word = line.split()[0].lower() if line.split() else ""
        if word == ".include":
            path = line.split()[1]
            if clocks.is_include(path):
                out.append(f".include {Path(root) / path}")
                continue
            if path not in ("cells/zanchop.sp", "cells/calfsm.sp"):
                raise ValueError(f"the channel bench includes {path}, which calcheck does not know")
            included.add(path)
            out.append(f".include {Path(root) / path}")
        elif word == ".control":
            control = True
            out += [line, "set num_threads=1"]
        elif control and word == "tran":
            fields = line.split()
            if len(fields) < 3:
                raise ValueError(f"the channel bench's transient {line!r} has no stop time")
            fields[2] = f"{stop:.6g}"
            out.append(" ".join(fields))
            tran += 1
        elif control and word == "write":
            fields = line.split()
            out.append(" ".join([fields[0], raw_name] + fields[2:]))
            written += 1
        elif control and word == ".endc":
            names = [f"@n.xdut.{device}[{parameter}]" for device in drawn for parameter in DRAW_PARAMETERS]
            out += [f"print {name}" for name in names] + [line]
            control = False
        else:
            out.append(line.replace("$ROOT", str(root)))
    if included != {"cells/zanchop.sp", "cells/calfsm.sp"}:
        raise ValueError(f"the channel bench includes {sorted(included)}, not the top cell and the FSM cell")
    if tran != 1 or written != 1:
        raise ValueError(f"the channel bench's control block holds {tran} transients and {written} writes, "
                         "expected one of each")
    if not any(str(Path(root) / FSM_BUILD) in line for line in out):
        raise ValueError(f"the channel bench's d_cosim model does not load $ROOT/{FSM_BUILD}")
    return "\n".join(out) + "\n"


def draws(text):
    """The mismatch parameters printed by ngspice, as {(device path below the top cell, parameter): value}."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*@[a-z]\.(?:xdut\.)?(\S+)\[(\w+)\]\s*=\s*(\S+)\s*$", line, re.IGNORECASE)
        if match:
            found[(match.group(1).lower(), match.group(2).lower())] = float(match.group(3))
    return found


def same_draw(trim_draws, channel_draws, drawn=DRAWN):
    """The differences between the two simulations' mismatch of the drawn devices, as text; empty
    when every parameter of every drawn device is there in both and equal."""
    problems = []
    for device in drawn:
        for parameter in DRAW_PARAMETERS:
            key = (device, parameter)
            a, b = trim_draws.get(key), channel_draws.get(key)
            if a is None or b is None:
                problems.append(f"{device} {parameter} not read from the {'trim search' if a is None else 'channel'}")
            elif not math.isclose(a, b, rel_tol=1e-6, abs_tol=1e-12):
                problems.append(f"{device} {parameter} {a:.6g} in the trim search, {b:.6g} in the channel")
    return problems


def code_error(code_channel, code_trim):
    """The row's figure: how many codes apart the FSM's code and the trim search's code are."""
    for code in (code_channel, code_trim):
        if not isinstance(code, (int, np.integer)) or not 0 <= code < (1 << trim.BITS):
            raise ValueError(f"code {code!r} is not a whole number from 0 to {(1 << trim.BITS) - 1}")
    return abs(int(code_channel) - int(code_trim))


def decisions(time, strobe, cmp, vod, code, level):
    """The FSM's decisions: for each strobe pulse, the trial code on t4..t0 and outp - outn as the
    strobe rises, and the comparator's output as the strobe falls (the FSM samples cmp on that edge)."""
    rises, falls = transitions(np.asarray(strobe) > level)
    found = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later) == 0:
            break
        fall = later[0]
        found.append({"time": float(time[rise]), "code": int(code[rise]), "vod": float(vod[rise]),
                      "cmp": int(cmp[fall - 1] > level)})
    return found


def channel_figures(plot, report):
    """cal_time_ms and the FSM's code from the channel record; the decisions go to report."""
    time = plot.scale
    try:
        level, released, done = calibration(plot, RAW)
    except ValueError as error:
        raise SimulationError(str(error)) from None
    if done > time[-1] - HOLD:
        raise SimulationError(f"done rises at {done * 1e3:.4g} ms, less than {HOLD * 1e3:.3g} ms "
                              "before the record ends")
    code = codes(plot, level)
    after = code[time >= done]
    if np.any(after != after[0]):
        raise SimulationError(f"the code on t4..t0 changes after done: {sorted(set(after.tolist()))}")
    vod = plot["v(outp)"] - plot["v(outn)"]
    steps = decisions(time, plot["v(strobe)"], plot["v(cmp)"], vod, code, level)
    for k, step in enumerate(steps, 1):
        report(f"decision {k} at {step['time'] * 1e3:.4f} ms: trial code {step['code']:2d}, "
               f"outp - outn {step['vod'] * 1e3:+9.3f} mV at the strobe, cmp {step['cmp']}, "
               f"{'too high, bit dropped' if step['cmp'] else 'bit kept'}")
    if len(steps) != trim.BITS:
        report(f"note: {len(steps)} strobes before the record ends, where the FSM makes {trim.BITS} decisions")
    return 1e3 * (done - released), int(after[0])


def run_channel(deck, folder, report):
    """The whole channel in one batch ngspice run; its output goes to calcheck_channel.log."""
    log_path = folder / "calcheck_channel.log"
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, text=True,
                                stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text()
    bad = trim.failures(text)
    if result.returncode != 0 or bad:
        raise SimulationError(f"channel transient: ngspice exited with {result.returncode}"
                              f"{': ' + ' | '.join(bad[:3]) if bad else ''}; see {log_path.name}")
    try:
        plot = raw.read_plot(folder / RAW)
        cal_time, code = channel_figures(plot, report)
    except (raw.RawFileError, KeyError) as error:
        raise SimulationError(f"channel transient: no result: {error}") from None
    return cal_time, code, draws(text)


def main():
    def report(text):
        print(text, flush=True)

    session = None
    try:
        root = Path.cwd()
        folder = Path(trim.environment("SIGNOFF_DIR"))
        header = Path(trim.environment("SIGNOFF_HEADER"))
        netlist = Path(trim.environment("SIGNOFF_NETLIST"))
        vdd = float(trim.environment("SIGNOFF_VDD"))
        for path in (header, netlist, root / TOP_CELL, root / CHANNEL_BENCH, root / FSM_CELL):
            if not path.is_file():
                raise SimulationError(f"{path}: no such file")
        if not (root / FSM_BUILD).is_file():
            raise SimulationError(f"{root / FSM_BUILD}: no such file; compile the FSM first (make fsm)")

        # the drawn devices as the simulated netlist names them
        drawn = simulated_drawn(netlist.read_text(), (root / CORE_SCHEMATIC).read_text())

        # 1. the trim search, on the channel's draw of bias, core and trim dac; its ngspice stays
        # loaded, to measure the offset at the FSM's code afterwards
        wiring = top_wiring((root / TOP_CELL).read_text())
        trim_deck = folder / "trim.sp"
        trim_deck.write_text(trim.deck_text(header, netlist, wiring))
        with open(folder / "trim.log", "w") as log:
            session = trim.Session(trim_deck, folder, log)
            code_trim, trimmed, untrimmed = trim.search(session, vdd, report)
            names = [f"@n.{device}[{parameter}]" for device in drawn for parameter in DRAW_PARAMETERS]
            trim_draws = draws(session.run([f"print {name}" for name in names], "mismatch draws"))
            report(f"trim search: code {code_trim}, offset {trimmed * 1e3:+.4f} mV there, "
                   f"{untrimmed * 1e3:+.4f} mV at mid code")

            # 2. the whole channel from reset, the FSM in d_cosim
            bench = (root / CHANNEL_BENCH).read_text()
            library = kit_root(header.read_text()) / STANDARD_CELLS
            kit = missing_kit_cells(library.read_text(), netlist.read_text(), bench,
                                    (root / FSM_CELL).read_text(), (root / TOP_CELL).read_text())
            (folder / KIT_CELLS).write_text("* kit cells that only the FSM cell and the channel bench use\n" + kit)
            deck = folder / "calcheck.sp"
            deck.write_text(channel_deck(bench, root, header, netlist, folder / KIT_CELLS, drawn=drawn))
            cal_time, code_channel, channel_draws = run_channel(deck, folder, report)

            # 3. one sample in both
            problems = same_draw(trim_draws, channel_draws, drawn)
            if problems:
                raise SimulationError("the trim search and the channel hold different mismatch draws: "
                                      + "; ".join(problems[:4]))
            distance = code_error(code_channel, code_trim)

            # the amplifier's offset with the FSM's code, from the trim deck
            if code_channel == code_trim:
                at_channel = trimmed
            elif code_channel == trim.MID_CODE:
                at_channel = untrimmed
            else:
                at_channel = trim.Trim(session, vdd, report).offset(code_channel)
            session.close()
        session = None
    except (SimulationError, OSError, ValueError) as error:
        if session is not None:
            session.kill()
        print(f"calcheck: failed: {error}", file=sys.stderr)
        return 1
    report(f"mismatch of {len(drawn)} offset-setting devices ({len(DRAWN)} of the schematic and those "
           "that share their signature) equal in both simulations")
    print(f"code_trim = {code_trim}")
    print(f"code_channel = {code_channel}")
    print(f"code_error = {distance}")
    print(f"untrimmed_mv = {untrimmed * 1e3:.6g}")
    print(f"cal_time_ms = {cal_time:.6g}")
    print(f"offset_trim_mv = {trimmed * 1e3:.6g}")
    print(f"offset_channel_mv = {at_channel * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
