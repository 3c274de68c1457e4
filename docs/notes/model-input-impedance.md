# The model's input impedance was half the transistors'

The model took its input from the plan's Boost equations: Z0 = 1 / (2 fch (Cin + Cpf)), about
24 MOhm, and K0 = Cpf G / (Cin + Cpf) from the top cell's capacitors and the held gain, 1.002 at
typ. Its |Zin| at 50 Hz, Z0 / |1 - K0 / (1 + j f / FC)|, was 164, 137 and 192 MOhm at typ,
slow_cold and fast_hot, where the zin bench's transistors give 289, 318 and 430 MOhm.

## Cause

Those equations let the whole of Cin's charge, 2 Cin V at every edge, wait for the output before
Cpf returns it, so that the output's lag at 50 Hz (f / FC, about 0.15) sets the impedance. The
transistors do not work that way. A 2 mV differential step at the pins (bench zstep, `signoff sim
signoff/zanchop.toml zstep --corner typ`, 2026-12-24) shows the charge that each half period really
draws:

| half period after the step | 1 | 2 | 3 | 4 | settled |
|---|---|---|---|---|---|
| charge (fC, differential) | 2.50 | 1.90 | 1.77 | 1.66 | 1.95 |
| outn - outp at its start (mV) | 44 | 108 | 147 | 169 | 205 |

The ideal chopped input would draw 20 fC in the first half period. It draws 2.5 fC, because the
feedback and the boost act through the same divider at vg: at each edge CHin, CHfb and CHpf swap
together, Cfb and Cpf are one unit, and what Cin draws at the pin, Cpf returns at once whatever the
output has reached. What is left at the pin is the loop's own error at vg times the capacitance
there besides Cin (Chp, the pair's gates, the wiring), and the plates at cip and cin. Only that
part waits for the loop. In the model's terms Z0 is near 200 MOhm, not 24, and K0 near 0.3, not
1, so the output's lag moves |Zin| at 50 Hz by a few percent instead of setting it.

## Fix

The model keeps its equation, Zin(f) = Z0 / (1 - K0 / (1 + j f / FD)), and takes its three values
from the step: Z0 from the charge just after it, K0 from the settled charge, and FD from the
output's settling (the loop's running corner, 326 Hz at typ). `zanchop/zstep.py` fits them; the
model bench runs the step deck and the zin deck's first record (10 kOhm electrodes, charge meters)
at its corner, runs the model with a 2 mV tone at 50 Hz, and prints both impedances. At typ the
model gives 263.9 MOhm against the transistors' 308.4 (14.4% low; `signoff sim
signoff/zanchop.toml model --corner typ`, 2026-12-24). Row model_zin holds that difference to 20%.

The step bench takes 6.6 ms of record, where the zin bench takes two 23 ms records, so the faults
that cancel the boost (CHpf straight, Cfb at twice its unit) are aimed at its row zin_step: 12.1
and 47.6 MOhm at typ with those patches, against 263.9 MOhm without (`signoff sim` of the step
bench on patched copies, 2026-12-24).

A first fit left the time constant free and took it from the charges alone. At slow_cold the
charges of single half periods scatter by up to 0.8 fC about the settled 1.8 fC, and the fit ran
to the end of its grid (FD 8 Hz, K0 1.77). A tighter abstol (1e-15) did not change those charges,
so the scatter is the circuit's, not the tolerances'. The output's settling is far cleaner and is
the same loop's, so the fit now takes the time constant from it.
