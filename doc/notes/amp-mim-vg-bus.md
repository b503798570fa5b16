# Compensation capacitor and the vg bus

The amplifier's compensation capacitor (six MIM units) lies over the input pair and the load, and
the top plates of its two columns reach the vg bus just below it on metal4 stubs. The stubs were
first listed as drops, so `draw_buses` put a metal3 pad and a via3 where each met the bus, 0.7 um
from the metal3 strip that joins the bottom plates. DRC failed with capm.11 in Magic (MiM cap
spacing to unrelated metal3 under 1.34 um), capm.2b_a in KLayout (1.2 um from the bottom plate's
metal3) and metal3 minimum area in both.

Fix: the stubs land on the bus on metal4 alone, and the block's script draws the vg bus out to the
right-hand stub itself, so no metal3 of another net comes within 1.34 um of the plates.
