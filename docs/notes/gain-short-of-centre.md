# Midband gain 0.32 dB short with a ratio of 100

With Cin built from 100 of the 95.2 fF feedback units the gain bench at typ gave 39.68 dB, inside
the specification's 39.5 to 40.5 dB but only 0.18 dB from its lower edge. The finite loop gain,
the closed-loop corner near 330 Hz and the charge lost at chopper edges take about 0.4 dB together,
and every one of them grows at slow_cold.

Fix: Cin is 105 units' worth (81.58 um square in the schematic), which puts the gain bench at
40.09 dB at typ (gain bench, typ, schematic), close to the 40.1 dB centre that the architecture's
gain budget asks for. The boost capacitor Cpf stays one unit, equal to Cfb.
