# Trim step twice the planned size

The architecture's offset budget (Budgets, offset after trim) plans a trim step of 0.52 mV at typ.
The trim bench measures about 1.0 mV at typ, 0.84 mV at slow_cold and 0 C and 1.0 mV at slow_cold
and 70 C. Two causes add up. A code step moves one unit from fn to fp, so the differential current
changes by two units, not one. The unit is also about 9 nA at typ, not 6 nA, while the input pair's
gm is about 18 uS at 0.9 uA a device, below the 21 uS planned.

A sign-only search leaves up to one step of residual, plus the major-carry step, which reached
1.45 mV on the worst sample. The offset row still holds with 0.2 mV of margin: 1.30 mV worst over
40 samples at slow_cold and 70 C (trim bench, slow_cold, 40 samples, schematic).

Status: open as a margin item. Either a half-unit source on fp while cal is low, which centres the
residual within half a step, or a unit half as large would bring the residual back to the budget.
Each bit is still one kit device with `m`, which shares one width-mismatch draw across its copies,
so the larger bits' errors read pessimistic rather than optimistic.
