"""Calibration FSM against the channel model: the self-checking cocotb bench (figure fsm_bench.failures)

Top level fsm_model_tb (cal_fsm and zanchop_model wired as on the chip). The OTA's offset is swept
across and beyond the trim range, -12 to +12 mV in unequal steps, ascending and then descending,
with points on both sides of every code boundary and at the range's ends; each calibration starts
with a reset pulse (the first from power-up, the others during run, after the previous one's done).
Then resets during the search, at several points, restart it. Every calibration is one case, and
each of its checks that fails counts one failure:

  reset values      1 ns after rst_n falls and just before it rises: cal, orst high; strobe,
                    chop_en, done, range low; t 0 (the FSM's reset branch)
  known outputs     no X or Z on an output at any sample
  finishes          done within MAX_CYCLES clk32k cycles of reset release
  cycles            from release to done, the first calibration's clk32k count for a search that
                    ends above code 0, and exactly ROUND_CYCLES more (one set, integrate and decide
                    round) for one that ends at code 0; within 3 ms (the specification's
                    calibration time) either way
  decisions         five comparator strobes, one a bit, when the search ends above code 0; six when
                    it ends at code 0, the sixth with t at 0 (the decision at code 0 itself)
  cal falls         cal high through the search, falling once, one cycle before done (the
                    architecture's Modes table: run one clk32k cycle after cal falls)
  chop_en           chop_en equal to done at every sample
  code              within one of the ideal code; beyond the trim range, the end code
  SAR result        the highest code whose offset does not exceed the comparator's threshold (0 V):
                    each decision drops a bit when the integrated output ends above it, so a right
                    search ends there, and one step below where rounding would pick the code above
  range             set beyond the trim range, clear where the ideal code is 1 to 30
  range at the ends range set exactly when the code ends at 31 (every trial kept), or at 0 with the
                    model's offset there above the comparator's threshold (the decision at code 0
                    reads it too high); clear at every other code
  done once         done changes once from release to the end of the hold, and stays high
  outputs steady    no output changes over HOLD_CYCLES cycles after done
  clock gated       the FSM's gated clock (fsm.clk) has no edge and sits low over the same cycles

The ideal code is round(16 - offset / STEP) with STEP read from the model: the model's offset at
code t is offset + STEP (t - 16), a set bit raising outp - outn. That ideal holds for a comparator
threshold VCMP of zero, the model's default, which the bench keeps; it stops if VCMP is not zero.

The test passes when it ran to its end, whatever the checks found: the failed checks are the figure.
It writes its misses, then "cases = M", "failures = N" and "end of report" to the file named by
FSM_BENCH_REPORT (fsm_bench_report.txt in the run's folder without it); python3 -m zanchop.fsmbench
runs it and reads that file.
"""

import math
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, Timer

PERIOD_PS = 30517578          # 32.768 kHz, to the picosecond
MAX_CYCLES = 200              # bound on one calibration, in clk32k cycles (one takes 55, or 65 when it ends at code 0)
ROUND_CYCLES = 10             # one set, integrate and decide round: 1 + 8 + 1 clk32k cycles
HOLD_CYCLES = 64              # cycles watched after done
CAL_TIME_LIMIT_S = 3.0e-3     # the specification's calibration time
BITS = 5
OUTPUTS = ("cal", "orst", "chop_en", "strobe", "t", "done", "range")
JUDGED = ("code", "SAR result", "range", "range at the ends")   # checks on the final code and flag
RESET_VALUES = {"cal": 1, "orst": 1, "chop_en": 0, "strobe": 0, "t": 0, "done": 0, "range": 0}

# Offsets away from the code boundaries, in mV: far beyond the range, inside it at uneven places.
SPREAD_MV = (-12.0, -10.37, -9.2, -8.63, -8.1, -7.9, -7.81, -7.69, -7.6, -6.13, -4.87, -3.7, -2.21,
             -1.37, -0.61, 0.13, 1.13, 2.2, 3.3, 4.44, 5.52, 6.66, 7.6, 7.7, 7.81, 7.9, 8.1, 8.7,
             9.3, 10.7, 12.0)
NEAR_MV = 0.02                # distance from a boundary, either side
# (start offset mV, where the reset falls, its delay after the sample ps, its width ps, offset for the restart mV)
# where: a clk32k cycle count after release, "strobe N" (the sample where the Nth strobe is high),
# or "cal low" (the sample where cal has fallen and done not yet risen). "strobe 6", cycle 60 at
# +8.6 mV and the last "cal low" cut a search that ends at code 0 in or after its decision at code 0.
MID_RESETS = (
    (3.3, 2, 2_000_000, 1_000_000, 3.3),
    (-5.2, 9, 16_000_000, 3 * PERIOD_PS, -5.2),
    (6.1, 27, 25_000_000, 1_000_000, -2.45),
    (7.3, "strobe 3", 1_000, 1_000_000, 7.3),
    (7.6, "strobe 6", 1_000, 1_000_000, 7.6),
    (8.6, 60, 2_000_000, 1_000_000, 8.6),
    (-7.9, 40, 2_000_000, 2 * PERIOD_PS, 7.9),
    (0.3, 51, 16_000_000, 1_000_000, 11.0),
    (-1.1, "cal low", 5_000_000, 1_000_000, -1.1),
    (9.0, "cal low", 20_000_000, 4 * PERIOD_PS, -9.0),
    (8.6, "cal low", 3_000_000, 1_000_000, 7.6),
)
# resets during run: (offset before mV, offset after mV, delay ps, width ps)
RUN_RESETS = (
    (2.71, 2.71, 3_000_000, 1_000_000),
    (-3.96, 4.04, 15_300_000, 2 * PERIOD_PS),
    (10.0, -10.0, 28_000_000, 5_000_000),
)
# phases and widths of the reset pulses in the sweep, taken in turn
SWEEP_PULSES = ((2_000_000, 1_000_000), (15_400_000, 2 * PERIOD_PS), (27_000_000, 3_000_000),
                (8_000_000, 5 * PERIOD_PS))


def ideal_code(offset, step):
    """Nearest trim code to null the offset, before clipping: round(16 - offset / step), halves up."""
    return math.floor(16.0 - offset / step + 0.5)


def model_offset(offset, step, code):
    """The model's offset at a code, as the model computes it: offset + STEP (t - 16)."""
    return offset + step * (float(code) - 16.0)


def sweep_offsets(step):
    """Offsets in V, ascending: SPREAD_MV, both sides of every code boundary from one beyond each end
    of the range, the ideal code's half-step boundaries at both ends, and a few exact boundaries."""
    points = {round(mv * 1e-3, 9) for mv in SPREAD_MV}
    for k in range(-1, 33):
        # the search's result moves from code k - 1 to k where the offset at k, offset + step (k - 16), is 0
        edge = (16 - k) * step
        points.add(round(edge - NEAR_MV * 1e-3, 9))
        points.add(round(edge + NEAR_MV * 1e-3, 9))
    for code in (-1, 0, 1, 30, 31, 32):
        # the ideal code is code + 1 below offset = (15.5 - code) step, and code above it
        edge = (15.5 - code) * step
        points.add(round(edge - NEAR_MV * 1e-3, 9))
        points.add(round(edge + NEAR_MV * 1e-3, 9))
    for k in (0, 1, 16, 31, 32):
        points.add(round((16 - k) * step, 9))
    return sorted(points)


def value(handle):
    """An output's value as an int, or None when it holds X or Z."""
    v = handle.value
    if not v.is_resolvable:
        return None
    return int(v) if not hasattr(v, "to_unsigned") else v.to_unsigned()


class Counter:
    """Counts value changes of one signal, and its rising edges, while the simulation runs."""

    def __init__(self, handle):
        self.handle = handle
        self.changes = 0
        self.rises = 0
        cocotb.start_soon(self.watch())

    async def watch(self):
        while True:
            await self.handle.value_change
            self.changes += 1
            if str(self.handle.value) == "1":
                self.rises += 1


class Case:
    """One calibration's checks: each named check passes or fails once."""

    def __init__(self, bench, label, offset):
        self.bench = bench
        self.label = label
        self.offset = offset
        self.failed = {}
        self.result = "no result"
        self.cycles = None

    def fail(self, check, detail):
        self.failed.setdefault(check, detail)

    def close(self):
        self.bench.cases += 1
        self.bench.dut._log.info("case %d, %s, offset %+.3f mV: %s, %d failed checks", self.bench.cases,
                                 self.label, self.offset * 1e3, self.result, len(self.failed))
        for check, detail in self.failed.items():
            self.bench.misses.append(f"{self.label} (offset {self.offset * 1e3:+.3f} mV): {check}: {detail}")
            self.bench.dut._log.info("miss: %s", self.bench.misses[-1])


class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.model = dut.model
        self.cases = 0
        self.misses = []
        self.ref_cycles = None
        self.pulse_turn = 0
        self.step = float(self.model.STEP.value)
        vcmp = float(self.model.VCMP.value)
        if vcmp != 0.0:
            raise RuntimeError(f"the model's VCMP is {vcmp} V; the ideal code here assumes 0")
        if not self.step > 0.0:
            raise RuntimeError(f"the model's STEP is {self.step} V")
        self.counters = {name: Counter(getattr(dut, name)) for name in OUTPUTS}
        self.gated = Counter(dut.fsm.clk)

    def outputs(self):
        return {name: value(getattr(self.dut, name)) for name in OUTPUTS}

    async def sample(self):
        """Wait for the next falling clk32k edge and read the outputs at the end of that time step."""
        await FallingEdge(self.dut.clk32k)
        await ReadOnly()
        return self.outputs()

    async def set_offset(self, offset):
        self.model.vos_now.value = offset
        await Timer(1, "ps")
        got = float(self.model.vos_now.value)
        if got != offset:
            raise RuntimeError(f"the model's offset reads {got} V after writing {offset} V")

    def check_reset_values(self, case, where):
        out = self.outputs()
        wrong = {k: v for k, v in out.items() if v != RESET_VALUES[k]}
        if wrong:
            case.fail("reset values", f"{where}: {wrong}")

    async def reset_pulse(self, case, delay_ps, width_ps, new_offset=None):
        """From a falling-edge sample: rst_n low after delay_ps, for width_ps; the offset changes
        while rst_n is low; rst_n rises 5 us into a low clk32k phase."""
        await Timer(delay_ps, "ps")
        self.dut.rst_n.value = 0
        await Timer(1000, "ps")
        await ReadOnly()
        self.check_reset_values(case, "1 ns after rst_n fell")
        await Timer(width_ps, "ps")
        if new_offset is not None:
            await self.set_offset(new_offset)
        await FallingEdge(self.dut.clk32k)
        await Timer(5_000_000, "ps")
        await ReadOnly()
        self.check_reset_values(case, "before rst_n rose")
        await Timer(1, "ps")
        self.dut.rst_n.value = 1

    async def search(self, case, stop=None):
        """Run clk32k from release until done (or until stop(sample, cycle) holds); check the
        search as it goes. Returns the cycle of done (or of the stop), or None."""
        strobes0 = self.counters["strobe"].rises
        done0 = self.counters["done"].changes
        cal_fell = None
        decided = []          # t at each sample with strobe high
        for cycle in range(1, MAX_CYCLES + 1):
            out = await self.sample()
            if None in out.values():
                case.fail("known outputs", f"cycle {cycle}: {out}")
            if out["strobe"] == 1:
                decided.append(out["t"])
            if out["chop_en"] != out["done"]:
                case.fail("chop_en", f"cycle {cycle}: chop_en {out['chop_en']}, done {out['done']}")
            if out["cal"] == 0 and cal_fell is None:
                cal_fell = cycle
            elif out["cal"] == 1 and cal_fell is not None:
                case.fail("cal falls", f"cal rose again at cycle {cycle} after falling at {cal_fell}")
            if stop is not None and stop(out, cycle, self.counters["strobe"].rises - strobes0):
                if out["done"] != 0:
                    case.fail("done once", f"done high at cycle {cycle}, before the reset during the search")
                return cycle
            if out["done"] == 1:
                if cal_fell != cycle - 1:
                    case.fail("cal falls", f"cal fell at cycle {cal_fell}, done rose at {cycle}")
                # a search that ends at code 0 makes one more decision, at code 0 itself
                extra = 1 if out["t"] == 0 else 0
                strobes = self.counters["strobe"].rises - strobes0
                if strobes != BITS + extra:
                    case.fail("decisions", f"{strobes} strobes, the search ending at t {out['t']}")
                elif extra and decided[BITS:] != [0]:
                    case.fail("decisions", f"t at the strobes {decided}: the last decision not at code 0")
                if self.counters["done"].changes - done0 != 1:
                    case.fail("done once", f"done changed {self.counters['done'].changes - done0} times")
                if self.ref_cycles is None:
                    self.ref_cycles = cycle - extra * ROUND_CYCLES
                expected = self.ref_cycles + extra * ROUND_CYCLES
                case.cycles = cycle
                if cycle != expected or cycle * PERIOD_PS * 1e-12 > CAL_TIME_LIMIT_S:
                    case.fail("cycles", f"{cycle} cycles from release to done at t {out['t']}, expected {expected} "
                                        f"(the first calibration's count {self.ref_cycles} for a search ending "
                                        f"above code 0, {ROUND_CYCLES} more at code 0); limit "
                                        f"{CAL_TIME_LIMIT_S * 1e3:g} ms")
                return cycle
        if stop is not None:
            case.fail("reset during the search", f"its point never came in {MAX_CYCLES} cycles")
        else:
            case.fail("finishes", f"done not high after {MAX_CYCLES} cycles")
        return None

    def judge_code(self, case, out):
        ideal = ideal_code(case.offset, self.step)
        code, flag = out["t"], out["range"]
        if code is None or flag is None:
            for check in JUDGED:
                case.fail(check, f"could not run: t {code}, range {flag}")
            return
        if ideal < 0 or ideal > 31:
            if code != (0 if ideal < 0 else 31):
                case.fail("code", f"t {code}; the ideal code {ideal} lies beyond the range")
            if flag != 1:
                case.fail("range", f"range 0; the ideal code {ideal} lies beyond the range")
        else:
            if abs(code - ideal) > 1:
                case.fail("code", f"t {code}, ideal {ideal}")
            # At ideal codes 0 and 31 the offset lies within half a step of the range's end, where
            # the flag depends on which side of the end code's null the offset lies (at 0 the
            # decision there, at 31 every trial kept); "range at the ends" judges that exactly, so
            # either flag is accepted here.
            if 1 <= ideal <= 30 and flag != 0:
                case.fail("range", f"range 1 at t {code}; the ideal code {ideal} lies inside the range")
        low_ok = code == 0 or model_offset(case.offset, self.step, code) <= 0.0
        high_ok = code == 31 or model_offset(case.offset, self.step, code + 1) > 0.0
        if not (low_ok and high_ok):
            case.fail("SAR result", f"t {code}: offset {model_offset(case.offset, self.step, code) * 1e3:+.4f} mV "
                                    f"there, {model_offset(case.offset, self.step, code + 1) * 1e3:+.4f} mV at t + 1")
        # beyond the range: code 31 with every trial kept (its offset not above the threshold), or
        # code 0 whose own decision still reads it too high (its offset above the threshold)
        beyond = code == 31 or (code == 0 and model_offset(case.offset, self.step, 0) > 0.0)
        if flag != (1 if beyond else 0):
            case.fail("range at the ends", f"range {flag} at t {code}, offset "
                                           f"{model_offset(case.offset, self.step, code) * 1e3:+.4f} mV there")

    async def after_done(self, case):
        """Judge the code and range, then watch HOLD_CYCLES cycles for any change."""
        out = self.outputs()
        case.result = (f"t {out['t']}, range {out['range']}, ideal {ideal_code(case.offset, self.step)}, "
                       f"{case.cycles} cycles")
        self.judge_code(case, out)
        if out["cal"] != 0:
            case.fail("cal falls", "cal high at done")
        changes0 = {name: c.changes for name, c in self.counters.items()}
        gated0 = self.gated.changes
        for _ in range(HOLD_CYCLES):
            held = await self.sample()
            if held["chop_en"] != held["done"]:
                case.fail("chop_en", f"chop_en {held['chop_en']}, done {held['done']} after done")
            if held["done"] != 1:
                case.fail("done once", "done fell after rising")
        moved = {name: c.changes - changes0[name] for name, c in self.counters.items()
                 if c.changes != changes0[name]}
        if moved or held != out:
            case.fail("outputs steady", f"changes over {HOLD_CYCLES} cycles after done: {moved}")
        if self.gated.changes != gated0 or value(self.dut.fsm.clk) != 0:
            case.fail("clock gated", f"{self.gated.changes - gated0} edges of the gated clock over "
                                     f"{HOLD_CYCLES} cycles after done, now {value(self.dut.fsm.clk)}")

    def pulse(self):
        p = SWEEP_PULSES[self.pulse_turn % len(SWEEP_PULSES)]
        self.pulse_turn += 1
        return p

    async def calibrate(self, label, offset):
        """A reset pulse during run (after the previous case's hold), then a whole calibration."""
        case = Case(self, label, offset)
        delay, width = self.pulse()
        await self.reset_pulse(case, delay, width, new_offset=offset)
        if await self.search(case) is None:
            self.cannot_judge(case)
        else:
            await self.after_done(case)
        case.close()

    def cannot_judge(self, case):
        for check in JUDGED + ("outputs steady", "clock gated"):
            case.fail(check, "could not run: the calibration did not finish")

    async def interrupted(self, label, offset, where, delay, width, new_offset):
        """A calibration cut by a reset during its search, then the restarted one to its end."""
        case = Case(self, label, new_offset)
        d, w = self.pulse()
        await self.reset_pulse(case, d, w, new_offset=offset)
        if isinstance(where, int):
            stop = lambda out, cycle, strobes: cycle == where
        elif where.startswith("strobe "):
            nth = int(where.split()[1])
            stop = lambda out, cycle, strobes: out["strobe"] == 1 and strobes == nth
        else:
            stop = lambda out, cycle, strobes: out["cal"] == 0 and out["done"] == 0
        cut = await self.search(case, stop=stop)
        if cut is None:
            self.cannot_judge(case)
            case.close()
            return
        await self.reset_pulse(case, delay, width, new_offset=new_offset)
        if await self.search(case) is None:
            self.cannot_judge(case)
        else:
            await self.after_done(case)
        case.close()

    def report(self):
        path = os.environ.get("FSM_BENCH_REPORT", "fsm_bench_report.txt")
        lines = [f"miss: {m}" for m in self.misses]
        lines += [f"cases = {self.cases}", f"failures = {len(self.misses)}", "end of report"]
        with open(path, "w") as f:
            f.write("\n".join(lines) + "\n")
        for line in lines[-3:-1]:
            self.dut._log.info(line)


@cocotb.test()
async def calibration(dut):
    """Offsets swept both ways, resets during the search and during run."""
    dut.rst_n.value = 0
    Clock(dut.clk32k, PERIOD_PS, unit="ps").start(start_high=False)
    await Timer(1, "ns")
    bench = Bench(dut)
    offsets = sweep_offsets(bench.step)
    dut._log.info("%d offsets from %.3f to %.3f mV, STEP %.3f mV", len(offsets), offsets[0] * 1e3,
                  offsets[-1] * 1e3, bench.step * 1e3)

    # first calibration from power-up, rst_n low for three cycles
    case = Case(bench, "power-up", offsets[0])
    await bench.set_offset(offsets[0])
    for _ in range(3):
        await bench.sample()
    bench.check_reset_values(case, "rst_n low from power-up")
    await Timer(1, "ps")
    await Timer(5_000_000, "ps")
    dut.rst_n.value = 1
    if await bench.search(case) is None:
        bench.cannot_judge(case)
    else:
        await bench.after_done(case)
    case.close()

    # the sweep: each calibration begins with a reset during run
    for offset in offsets[1:]:
        await bench.calibrate("ascending, reset during run", offset)
    for offset in reversed(offsets[:-1]):
        await bench.calibrate("descending, reset during run", offset)

    # resets during the search restart it
    for start, where, delay, width, restart in MID_RESETS:
        await bench.interrupted(f"reset during the search at {where!r}", start * 1e-3, where, delay, width,
                                restart * 1e-3)

    # resets during run, after a calibration that ran to its end and its hold, at other phases
    for before, after, delay, width in RUN_RESETS:
        await bench.calibrate("before a reset during run", before * 1e-3)
        case = Case(bench, f"reset during run {delay / 1e6:g} us after a sample", after * 1e-3)
        await bench.reset_pulse(case, delay, width, new_offset=after * 1e-3)
        if await bench.search(case) is None:
            bench.cannot_judge(case)
        else:
            await bench.after_done(case)
        case.close()

    bench.report()
