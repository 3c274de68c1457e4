# Range flag one step inside the trim range's low end

The FSM's cocotb bench against the channel model (`signoff sim signoff/zanchop.toml fsm_bench
--corner typ`, 2026-12-24, 243 calibrations, model defaults: STEP 0.5 mV, VCMP 0) failed 8 checks,
all on the range flag: at offsets of +7.52, +7.60, +7.70 and +7.73 mV, swept both ways, the search
ended at code 0 and set `range`, while the nearest code, round(16 - offset / STEP), is 1.

Cause: each decision drops the trial bit when the integrated output ends above the comparator's
threshold, so the search ends at the highest code whose offset does not exceed it: it truncates,
floor(16 - offset / STEP), where the nearest code rounds. Between +7.5 and +7.75 mV code 1 leaves
0 to +0.25 mV, so its bit is dropped, and code 0 leaves -0.25 to -0.5 mV. The search never tests
code 0 itself (its five trials are the codes with bit 4, 3, 2, 1 or 0 set), so ending there says
only that code 1 reads too high, not that code 0 does; yet the FSM flagged every code that ended at
0 or 31, and so reported out of range an offset that code 1 nulls within a quarter step.

Fix (rtl/cal_fsm.sv): when the fifth decision leaves code 0, the FSM makes one more decision at
code 0: a further set, integrate (8 cycles) and decide round with the trial register at 0, the
outputs decoded from the next mode into flops as in every other round. The decision goes into a
flop, `over` (cleared by reset and in the reset mode), and `range` is set when the search keeps every
trial (code 31) or when `over` is set: code 0 still reads too high, so the offset lies beyond the
range's low end (above +8 mV at the model's defaults). The code is unchanged by that round. At the
top end the last trial already is code 31's own decision, and the flag is set as before: the
comparator read code 31 as not too high, so the offset lies at or beyond the range's high end
(-7.5 mV and below). Only the exact tie, -7.5 mV, where code 31 leaves zero, is flagged; a one-bit
comparator cannot tell zero from below, and at the low end the same tie (+8.0 mV) is not flagged.
Ports, reset, the clock gate and the rest of the sequence are unchanged.

Calibration time: from reset release to `done` the bench counts 55 clk32k cycles (1.68 ms) for a
search that ends above code 0 and 65 (1.98 ms) for one that ends at code 0, ten more (one set, eight
integrate, one decide cycle, 0.31 ms); the architecture's count of 5 x 10 + 6 = 56 cycles becomes 66
(2.01 ms) in that case, under the specification's 3 ms.

The bench's checks follow the new sequence, each exact: "decisions" wants five strobes for a search
that ends above code 0 and six, the sixth with t at 0, for one that ends at code 0 (before: five
always); "cycles" wants the first calibration's count for the first kind and exactly ten more for the
second (before: one count for all); "range is end code" became "range at the ends": `range` set
exactly at code 31, or at code 0 with the model's offset there above the threshold (before: exactly
at 0 or 31). Three resets during the search were added that cut a search ending at code 0: at its
sixth strobe, in its integrate at cycle 60, and after cal fell with `over` set, restarting at an
offset where code 0 must not be flagged. With the FSM before the fix this bench fails 117 checks
(43 cycles, 43 decisions, 10 range, 21 range at the ends; same command, 2026-12-24, 11.9 s).

Runs with the fix (2026-12-24, each at typ, logic without corners):

- `signoff sim signoff/zanchop.toml fsm_bench --corner typ`: 246 cases, 0 failures (met), 11.5 s.
  203 calibrations took 55 cycles and 43 took 65. From +7.52 to +8.00 mV the code is 0 with `range`
  clear; from +8.02 mV up `range` is set.
- `signoff sim signoff/zanchop.toml fsm_reset --corner typ`: 165 points, 0 unknown outputs (met),
  1.2 s.
- `signoff sim signoff/zanchop.toml fsm_flow --corner typ` (the stock OpenROAD flow, timed at the
  slow and fast corners with a 5% derate): setup slack 15258 ns, hold slack 0.118 ns, 0 routing
  violations (all three rows met), 150 s; synthesis gives 2266 um2 of cells.
- `make fsm` and `iverilog -g2012 -Wall -s cal_fsm` on rtl/cal_fsm.sv and rtl/clock_gate.sv compile
  without a warning; the channel bench, which runs the compiled FSM in d_cosim, was not run.
- The planted fault tests/faults/sar_keeps_rejected_bit.patch, rediffed against this FSM, applied
  to a copy of the commit makes fsm_bench fail: 246 cases, 158 failures (122 SAR result, 20 range,
  16 code), 11.2 s.

Status: closed. The architecture's Modes section still states that the FSM flags a code that ends
at 0 or 31 and gives 5 x 10 + 6 cycles for every calibration; it is to be brought to the decision at
code 0 and its 66 cycles.
