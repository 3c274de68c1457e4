# Input noise twice the limit

The noise bench gives 6.75 uVrms at typ and 7.44 uVrms at fast_hot over 0.5 to 300 Hz about
2.048 kHz, against the specification's 3 uVrms. The architecture's noise budget took the OTA at
about 40 nV/rtHz, thermal noise only. At 2 kHz the kit's PMOS flicker noise still dominates: each
input device gives about 262 nV/rtHz referred to the input, the PMOS loads and NMOS sinks about
50 nV/rtHz each, and flicker is 96% of the total (noise bench, typ, device breakdown run outside CI).

Meeting 3 uVrms needs about 173 nV/rtHz in total. The other devices leave about 105 nV/rtHz, so
the input pair needs roughly seven to eight times its present gate area (4 um by 1 um in two
fingers). That gate capacitance lowers the feedback factor and the closed-loop corner, which the
input impedance budget needs at 300 Hz or more, so the pair, Cin and CL must be resized together.

Status: the redesigned core gives 2.11 uVrms at typ and 2.45 uVrms at fast_hot in scratch copies of
the noise bench (noise-two-domains.md); the bench itself waits for a held operating point.
