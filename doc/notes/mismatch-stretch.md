# Mismatch stretch row missed

Over 30 fixed-seed samples at tt the output's sigma over mean is 0.70% against the stretch limit of
0.5% (sign-off run of the README). The mirror devices are pfet_01v8_lvt, whose threshold mismatch
coefficient (10.89 mV um) is almost twice that of pfet_01v8, and their 800 um2 in strong inversion
give more current sigma than the 0.2% budget. The amplifier's offset sigma is about 0.42 mV.

Fix not yet made: larger and longer mirror and load devices, which the mismatch work on the core
will size. The row is printed and gates nothing.
