# Mismatch stretch row missed

Over 30 fixed-seed samples at tt the output's sigma over mean is 0.70% against the stretch limit of
0.5% (sign-off run of the README). The mirror devices are pfet_01v8_lvt, whose threshold mismatch
coefficient (10.89 mV um) is almost twice that of pfet_01v8, and their 800 um2 in strong inversion
give more current sigma than the 0.2% budget. The amplifier's offset sigma is about 0.42 mV.

Fix not yet made. The budget of `make mismatch-budget` puts 56% of the variance in the core mirrors,
whose length the kit's models cap at 20 um, so no resizing within today's topology meets the row
(design note "Core mirror length limited to 20 um by the kit's models"). The row is printed and
gates nothing.
