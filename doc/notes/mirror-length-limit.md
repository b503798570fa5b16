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

Fix: none within today's topology, so the sizes are unchanged and the row stays missed. Meeting it
needs longer mirrors and load built of series devices, a change of the core's topology.
