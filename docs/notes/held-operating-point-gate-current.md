# No held operating point with the larger input pair

The redesigned input pair (30u/3u in four fingers, 90 um2 a device) draws 10.8 pA of gate current
a device at typ, 5.2 pA at slow_cold and 15.3 pA at fast_hot, against about 1.3 pA for the first
cut's 4u/1u pair. The current leaves the gates into vg and must reach vcm through the vg path.

With the present vg path (two diode-connected PMOS back to back from each vg to vcm) and the
two-terminal pseudores cell as Rfb, no held operating point converges, even at typ: the noise and
stability benches end after gmin and source stepping fail (`signoff sim` at typ, 2026-12-23: the
noise bench after 10 min 55 s on this core, the stability bench after 7 min 41 s on its first
version, whose outputs sat at vcm). The device that conducts the gate current towards vcm sees VSG = 0, so its current
saturates near its off current, which is below the gate current, and vg has no level near vcm.
With ideal 2 GOhm resistors for the vg path and 1 TOhm for Rfb, every corner converges by Newton;
with ideal 2 GOhm for the vg path and the pseudores cell as Rfb, gmin stepping failed again at typ
(that run was stopped during source stepping).

Every held figure of this core (noise, stability, fc) therefore comes from scratch copies of the
benches with those ideal resistors, named as such beside each figure. In them vg sits 21.8 mV
above vcm at typ, 10.5 mV at slow_cold and 30.7 mV at fast_hot, at the 30 mV of the vg_bias row
there: the vg path must stay below about 2 GOhm at fast_hot at its bias, and it also carries
Rfb's current, since the outputs now sit 50 to 80 mV above vg (see output-common-mode.md).

Status: open. The held benches fail at their operating point until the biased vg path and Rfb
element replace the diode-connected path and the two-terminal stack.
