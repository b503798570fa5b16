# Core mirror length limited to 20 um by the kit's models

Resizing could not close the mismatch stretch row. The first trial, core mirrors of W = 40 um,
L = 56 um with the load, bias copy and start-up replica at the same length, stopped with "could not
find a valid modelname": the kit's pfet_01v8_lvt bins, like those of every 1.8 V MOS, end at
L = 20.2 um. In strong inversion a mirror's current error falls as 1 / (L sqrt(I)) and does not
depend on W, so at L = 20 um and 1.69 uA it stays near 0.35% per device. The core mirrors alone
give 0.56% at the output (see the design note "Mismatch budget of the output"), above the row's
0.5%.

Trials on modified device tables, each judged with `make mismatch-budget` at tt and
`signoff sim signoff/bandgap.toml loop --corner ss_cold`:

| trial | core mirrors (%) | load (%) | pair (%) | root sum of squares (%) | phase margin at ss_cold (deg) |
|---|---|---|---|---|---|
| sizes of the README's run | 0.559 | 0.308 | 0.335 | 0.751 | 53.2 |
| mirrors W = 40, L = 56 | no model | | | | |
| mirrors W = 160, L = 20, nf = 16; Mcopy, Mload, Mout W = 40; Mrep, Mrepc W = 16 | 0.449 | 0.245 | 0.335 | 0.646 | 53.6 |
| input pair W = 160, L = 6.5, nf = 16 | 0.559 | 0.294 | 0.237 | 0.706 | 44.6 |
| input pair W = 240, L = 6.5, nf = 24 | 0.559 | 0.286 | 0.194 | 0.690 | 37.6 |

A wider mirror gains little for four times the area, and a larger input pair loses the phase
margin through its capacitance on va and vb. One further trial left the topology: every mirror
device, Mcopy, Mcbp, Mload, Mout and Mrep as two L = 20 um devices in series, with an input pair of
W = 200, L = 6.5, nf = 20. It gave 0.313% for the mirrors, 0.161% for the load, 0.212% for the pair
and 0.460% in all, with 54.2 degrees at ss_cold. The lower mirror transconductance moves the loop's
crossover from 83 to 45 kHz, which leaves room for the larger pair. With the pair as before, vg sat
at 0.534 V at ss_cold (function bench).

Fix: the topology changed. The core mirrors (Mmira1/2, Mmirb1/2, Mmiro1/2 of W = 40 um, nf = 4),
the uncascoded copy (Mcopy1/2, W = 10 um), the vc diode (Mcbp1/2, W = 2 um) and the amplifier's
load (Mload1/2, Mout1/2, W = 10 um) are each two L = 20 um devices in series, and the input pair is
W = 200 um, L = 6.5 um, nf = 20. The compensation capacitor stays at 10.8 pF. The load keeps the
current density of the core mirror, so nd still sits at vg (0.537 against 0.534 V at ss_cold).

## Stacked design

Every figure below is from the schematic core, run with `signoff sim signoff/bandgap.toml BENCH
--corner CORNER --schematic -j 2`, and at the crossings with
`signoff sim crossings/bandgap.toml loop --corner CORNER --samples 0 --schematic -j 2`.

| corner | phase margin (deg) | crossover (kHz) | loop gain (dB) | vg (V) |
|---|---|---|---|---|
| tt | 60.0 | 37.2 | 41.7 | 1.050 |
| ss_cold | 54.0 | 44.8 | 41.2 | 0.534 |
| ff_hot | 66.2 | 28.5 | 39.8 | 1.367 |
| ff_low_hot | 66.4 | 22.9 | 40.0 | |
| ss_high_cold | 54.6 | 55.4 | 42.3 | |
| ff_high_cold | 56.0 | 44.1 | 42.3 | |
| ss_low_hot | 65.6 | 27.8 | 40.2 | |
| sf_low_cold | 52.9 | 49.4 | 35.4 | |
| fs_low_cold | 57.1 | 40.8 | 40.9 | |

At ss_cold the pair's sources sit at 0.325 V, which leaves Mina 0.209 V of drain-source voltage, so
the amplifier's output still reaches vg in saturation. The wider pair raises its sources at ff_hot
to 0.254 V, so the tail keeps more headroom than before.

The budget gives 0.313% for the core mirrors, 0.161% for the load, 0.212% for the pair and 0.460%
in all. The mismatch row reads 0.394% over 30 samples and 0.454% over 300 samples, a 3-sigma
spread of 1.36% (design note "Mismatch stretch row").

The start-up's replica is still a single L = 20 um device on vg. At the gate voltage of the stacked
mirror it passes about twice its former current, so the kick lets go at about half the former
share of nominal current. The release row reads 40.6% at tt, 46.2% at ss_cold and 35.5% at ff_hot
against 65 to 90% (release bench, schematic core) until the replica is stacked the same way. The
same row reads 40.8% at tt with the former amplifier, so the amplifier plays no part in it.
