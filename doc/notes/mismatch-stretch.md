# Mismatch stretch row missed

Over 30 fixed-seed samples at tt the output's sigma over mean reads 0.68% on the extracted core
(the README's CI run) against the stretch limit of 0.5%. On the schematic core it read 0.70% before
the output filter capacitor was added and 0.88% after, and over 300 samples it reads 0.82%, a
3-sigma spread of 2.45% against 1.5% (`make mismatch-long`, schematic core with the capacitor). A
new device, or the 675 units of the extracted resistors, shifts every later draw of the fixed
seeds, and thirty samples estimate sigma only to about 13%. The mirror devices are pfet_01v8_lvt, whose threshold mismatch coefficient (10.89 mV um)
is almost twice that of pfet_01v8, and at L = 20 um each one's current error is about 0.35%.

Fix not yet made. The budget of `make mismatch-budget` puts 56% of the variance in the core mirrors,
whose length the kit's models cap at 20 um, so no resizing within today's topology meets the row
(design note "Core mirror length limited to 20 um by the kit's models", which records the
attempts). Mirrors and load built of two series devices of L = 20 um, with a wider input pair, gave
0.46% in the budget. That changes the drawn core and is the next step. The row is printed and gates
nothing.
