# Range flag one step inside the trim range's low end

The FSM's cocotb bench against the channel model (`signoff sim signoff/zanchop.toml fsm_bench
--corner typ`, 2026-12-24, 243 calibrations, model defaults: STEP 0.5 mV, VCMP 0) fails 8 checks,
all on the range flag: at offsets of +7.52, +7.60, +7.70 and +7.73 mV, swept both ways, the search
ends at code 0 and sets `range`, while the nearest code, round(16 - offset / STEP), is 1.

Cause: each decision drops the trial bit when the integrated output ends above the comparator's
threshold, so the search ends at the highest code whose offset does not exceed it: it truncates,
floor(16 - offset / STEP), where the nearest code rounds. Between +7.5 and +7.75 mV code 1 leaves
0 to +0.25 mV, so its bit is dropped, and code 0 leaves -0.25 to -0.5 mV; the FSM flags every code
that ends at 0 or 31, so it reports an offset out of range that code 1 would null within a quarter
step. The code itself is within one of the nearest, as the bench allows. At the top end the
truncation goes the other way: the search ends at 31 only at -7.5 mV and below, where the nearest
code is 31 or more, so no miss there.

Status: open (row fsm_bench listed). A comparator threshold of half a step's integrated output
(about 0.61 mV at the model's defaults, KINT times eight clk32k cycles times STEP / 2) would make the
search round; a decision at code 0 before flagging would clear the flag where code 0 still reads
low. Neither is made yet: both change the comparator or the FSM.
