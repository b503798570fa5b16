# Mirror well taps of the stacked core

The first layout of the stacked mirrors placed the four rows of L = 20 um fingers in one n-well with
its tap ring only around the outside. `signoff run signoff/bandgap_core.toml -j 2` then failed DRC
in Magic's full rules with 31 errors of LU.3 (p-diff farther than 15 um from an n-tap), on every
source and drain of the two inner rows but those near the well's left and right edges. Parts of the
inner rows' diffusion lay up to 25 um from the ring's top and bottom sides, and each finger is 21 um
long, so the ring's vertical sides cover little more than one finger of each row. KLayout's deck has
no such rule and passed.

Fix: an n-tap strip on vdd runs across the well between the upper and the lower devices and joins
the ring at both ends, so that every row lies next to the ring or the strip. It costs 1.6 um of
height.
