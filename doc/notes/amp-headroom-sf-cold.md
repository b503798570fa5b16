# Amplifier headroom at sf, 1.4 V, -20 C

On the stacked core the error amplifier has the least headroom at the sf_low_cold crossing. The
slow PMOS puts vg at 0.471 V, and the pair's sources sit at 0.357 V, so Mina has 0.114 V of
drain-source voltage against 0.209 V at ss_cold. In weak inversion that is within a few VT of the
triode edge, and Mina's output conductance (0.19 uS) sets the amplifier's gain there. The loop gain
falls to 35.4 dB against 40 to 42 dB at the other corners, and psrr at 1 kHz reads 49.8 dB against
72.9 dB with single mirror devices in the core and the amplifier (`signoff sim crossings/bandgap.toml
psrr --corner sf_low_cold --samples 0 --schematic -j 2`, schematic core).

The loss comes from the pair's drains. Both follow the supply, and near the triode edge a small
difference between the drain voltages of Mina and Minb gives them different output conductances,
which turns the supply swing into a differential current (about 0.55 mV of input per volt of
supply). The stacked load keeps the current density of the stacked core mirror, so nd sits 2.5 mV
from vg. The former load, a single L = 20 um device at half that density, left 0.7 mV of offset at
sf_low_cold on the stacked core and gave 34.2 dB of psrr there, below the specification's 40 dB.
Moving vc by widening the vc diode did not change the figure (49.7 dB), so the cascode bias plays
no part in it.

A pair of the same area at W = 100 um, L = 13 um, nf = 10 was tried for a higher gate-source
voltage and so a lower source node. It lost the loop instead: 38.0 degrees of phase margin at tt,
29.3 degrees at ss_high_cold, no margin found at ss_cold and sf_low_cold, and 0.5 mV of offset at
tt. The pair stayed at W = 200 um, L = 6.5 um, nf = 20, which meets every row at sf_low_cold with
9.8 dB of psrr to spare.

The pair was later widened to W = 240 um, L = 6.5 um, nf = 24 for its share of the output's
mismatch (design note "Mismatch budget of the output"). On the schematic core it then reads 48.6 dB
of psrr and 51.2 degrees of phase margin at sf_low_cold.

