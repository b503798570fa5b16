# Mismatch stretch row

Over 30 fixed-seed samples at tt the output's sigma over mean read 0.68% on the extracted core
(the README's CI run) against the stretch limit of 0.5%. On the schematic core it read 0.70% before
the output filter capacitor was added and 0.88% after, and over 300 samples it read 0.82%, a
3-sigma spread of 2.45% against 1.5% (`make mismatch-long`, schematic core with the capacitor). A
new device, or the 675 units of the extracted resistors, shifts every later draw of the fixed
seeds, and thirty samples estimate sigma only to about 13%. The mirror devices are pfet_01v8_lvt,
whose threshold mismatch coefficient (10.89 mV um) is almost twice that of pfet_01v8, and at
L = 20 um each one's current error is about 0.35%.

The budget of `make mismatch-budget` put 56% of the variance in the core mirrors, whose length the
kit's models cap at 20 um, so no resizing of single devices met the row (design note "Core mirror
length limited to 20 um by the kit's models", which records the attempts).

Fix: the core mirrors, the uncascoded copy, the vc diode and the amplifier's load are stacks of two
L = 20 um devices, and the input pair is W = 200 um, L = 6.5 um, nf = 20. On the schematic core the
row is met:

| run | command | sigma over mean (%) | 3-sigma spread (%) | output range (V) |
|---|---|---|---|---|
| 30 samples at tt | `signoff sim signoff/bandgap.toml mismatch --corner tt --schematic -j 2` | 0.394 | | 0.59339 to 0.60489 |
| 300 samples at tt | the same with `--samples 300`, then `python3 -m measure spread build/signoff/bandgap.sim.mismatch/spec/values.csv` | 0.454 | 1.36 | 0.59237 to 0.60702 |

On the drawn core, with the stacks laid out and extracted, the row is met as well:

| run | command | sigma over mean (%) | 3-sigma spread (%) | output range (V) |
|---|---|---|---|---|
| 30 samples at tt | `signoff sim signoff/bandgap.toml mismatch --corner tt` | 0.436 | | 0.59229 to 0.60311 |
| 300 samples at tt | `make mismatch-long` at commit f5d6019 | 0.442 | 1.32 | 0.59299 to 0.60702 |

The budget of the stacked design gives 0.460% (design note "Mismatch budget of the output"), and
the 300-sample figure on the drawn core sits within the 4% that 300 samples allow of it. The core
mirrors still carry 46% of the variance.
