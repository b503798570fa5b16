# Mismatch stretch row

Over 30 fixed-seed samples at tt the output's sigma over mean read 0.68% on the extracted core
(the README's CI run) against the stretch limit of 0.5%. On the schematic core it read 0.70% before
the output filter capacitor was added and 0.88% after, and over 300 samples it read 0.82%, a
3-sigma spread of 2.45% against 1.5% (`make mismatch-long`, schematic core with the capacitor). A
new device, or the 655 units of the extracted resistors, shifts every later draw of the fixed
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

On the drawn core, with the stacks laid out and extracted, the 30-sample figure moved with every
later change of the design, because a new device shifts every later draw of the fixed seeds:

| design | command | sigma over mean (%) | 3-sigma spread (%) | output range (V) |
|---|---|---|---|---|
| stacks drawn, former start-up, 10.8 pF (commit 6394f59) | `signoff sim signoff/bandgap.toml mismatch --corner tt` | 0.436 | | 0.59229 to 0.60311 |
| start-up with the copied and trickle pull-ups, 18 pF (CI run at 311a9bb) | `bash .ci/run` | 0.511 (missed) | | |
| the same, 300 samples (commit f5d6019) | `make mismatch-long` | 0.442 | 1.32 | 0.59299 to 0.60702 |
| input pair at W = 240 um (commit a0cd9ce) | `signoff sim signoff/bandgap.toml mismatch --corner tt` | 0.4997 | | 0.59325 to 0.60381 |
| the same, 300 samples (commit a0cd9ce) | `make mismatch-long` | 0.434 | 1.30 | 0.59321 to 0.60698 |
| core in 10 um units, input pair of standard threshold at W = 160 um, every block extracted (CI run at 5e33b68) | `bash .ci/run` | 0.412 | | |
| the same, 300 samples (commit a05a054) | `make mismatch-long` | 0.423 | 1.27 | 0.59461 to 0.60913 |

The 300-sample figure judges the design, because thirty samples estimate sigma only to about 13%:
it sits at 0.423% on the drawn design (a05a054), a 3-sigma spread of 1.27% against the
specification's 1.5%, and was 0.434% at a0cd9ce, close to the
budget's 0.452% (design note "Mismatch budget of the output"). The 30-sample row is met with the
wider pair, but only just (0.4997% against 0.5%), so any later change that shifts the draws can
move it either way. The core mirrors still carry 48% of the variance.
