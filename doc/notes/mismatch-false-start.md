# A mismatch sample started from a false operating point

The first run of `make mismatch-long` (300 samples at tt) read a sigma over mean of 11.2%, because
sample 113 settled at vref = 1.769 V with vg at 0 V. Its first point, with the supply still at 0 V,
had converged with vb at -2768 V, where the voltage coefficient of the kit's res_xhigh_po lets the
body current saturate. Minb was then cut off, the amplifier held vg low, and every branch ran at
full current for the whole run. No silicon state corresponds to it.

Fix: the mismatch deck sets nodesets of 0 V on va, vb and vref for its first point. Sample 113 then
settles at 0.5946 V, and the 30-sample figure is unchanged at 0.70%. The rerun of
`make mismatch-long` still read 10.6%, because sample 210, which had settled normally before, now
ends at vref = 1.699 V with vb at 1.376 V and vg at 0.831 V after a first point near 0 V. Its cause
is not found yet, so the 300-sample figure stands open. The other decks that start from
a supply at 0 V (function, startup, supply, testpad, iddq, modes) have no such hint yet and share
the hazard in principle, although none of their rows showed it.
