# The model's parameters from the block runs

Failures met while building the model bench (`python3 -m zanchop.model`), each with its cause and
fix. Runs are `signoff sim signoff/zanchop.toml model --corner CORNER`, 2026-12-24, with the core
extracted.

## The held gain at 40 Hz is not the running gain

The stability bench's held .ac gives 38.82 dB at 40 Hz at typ (its held_gain_db, clean-clone CI of
a24e06d), where the running channel gives 40.11 dB. With the choppers held, the feedback element
Rfb across Cfb conducts at baseband and sets a low corner near 25 Hz (8 Hz at slow_cold); with the
choppers running it sits in the chopped domain and sets none (the servo sets the running corner).
Fix: the model takes G and FC from a fit of the whole held response, from 1 Hz to 20 kHz, as a band
pass G (s/wl) / ((1 + s/wl)(1 + s/wh)) and drops the low corner. The fit's residual is 1.3e-4 to
4.1e-4 of the response; the model's 40 Hz gain is then within 0.21 dB of the transistors' at every
corner (row model_gain).

## The integration rate without CL

The trim deck (core, trim DAC and bias) leaves the load capacitors out: its open-loop .ac showed
91.5 dB with a pole near 800 Hz at typ, so |vod/vid| f was not flat over 300 Hz to 3 kHz and the
bench stopped there (its check). The calibration integrates on CL. Fix: the model bench adds the
top cell's own CL instance lines to the trim deck's wiring; KINT is 2.52e5 1/s at typ (vod of
about 61 times the offset over the 8 integrating cycles, near the plan's 59).

## The open loop inverts

The trim deck's open loop inverts (phase near 180 degrees at 10 Hz): vod falls as vid rises, and
the crossing moves from -0.0007 mV at code 16 to +0.412 mV at code 17. With the gates at rest, as
while the calibration integrates, vod then has the sign of the crossing, so the model's offset
VOS is the crossing at mid code and its step the crossing's move per code, both signed as found.

## The output swing at slow_cold

At slow_cold the open loop's output follows with full gain to about +-0.3 V differential, then its
gain falls to about a quarter: a knee, then a tail, up to about +-1 V. A plain soft limit fitted
over +-40 mV of open-loop input in 0.2 mV steps saw no point on the linear stretch (the gain of
about 90 dB crosses it within tens of microvolts), fitted NSW = 1, and compressed even the 1 mVpp
tone: the model's gain at slow_cold was 39.71 dB against the transistors' 40.09 (0.38 dB, over the
row's 0.3) and its THD 2.9%. Fix: a second sweep of +-0.4 mV in 1 uV steps about the crossing, the
transfer taken on an even grid of the ideal output, and a soft limit with a tail past its knee
(TAIL, the share of the ideal output still followed), fitted over the narrowest of 1, 1.5 and 2 V
that holds the knee. At slow_cold the fit gives a knee of 0.31 V and a tail of 0.26, and the
model's gain 39.98 dB (0.11 dB from the transistors) and THD 0.31%.

## The input impedance

With the plan's Boost equations, Z0 = 1/(2 fch Cin_eff) and K0 = Cpf G/Cin_eff with Cin_eff =
Cin + Cpf, the top cell's capacitors and the fitted gain give K0 = 1.002 at typ: the fitted G (104.2)
exceeds the capacitor ratio Cin/Cfb (103.0), so Cpf G exceeds Cin. The model's |Zin| at 50 Hz is
164, 137 and 192 MOhm at typ, slow_cold and fast_hot, where the zin bench's transistors give 289, 318
and 430 MOhm. Not fixed: the zin transient would add about 6 minutes a corner to the model bench,
and the model's gain and THD do not depend on Zin (20 kOhm of electrodes against over 100 MOhm).
Listed (model_zin).
