# Mismatch samples started from a false operating point

The first run of `make mismatch-long` (300 samples at tt) read a sigma over mean of 11.2%, because
sample 113 settled at vref = 1.769 V with vg at 0 V. Its first point, with the supply still at 0 V,
had converged with vb at -2768 V, where the voltage coefficient of the kit's res_xhigh_po lets the
body current saturate. Minb was then cut off, the amplifier held vg low, and every branch ran at
full current for the whole run. Nodesets of 0 V on va, vb and vref mended that sample, but sample
210 then settled at vref = 1.699 V. Its first point had put the start-up's sense node at -1.45 GV,
so Msense never conducted and the kick held vg and vc low for the whole run. No silicon state
corresponds to either.

Fix: every deck that powers the macro up from 0 V (function, supply, line, testpad, iddq, mismatch,
modes, startup, peak, release) starts its transient with uic, so that every node starts at 0 V with the
supply and no first operating point is solved. Sample 210 then settles at 0.5997 V, and the
300-sample run has no outlier (0.5856 to 0.6131 V). ngspice records no point at 0 s in a run from
uic, so the startup bench's ramp starts at 1 us and its settling time is counted from there. The
decks that need an operating point (drift, psrr, loop, buffer_loop) set a nodeset on the sense node
beside those on va, vb and vref, and the drift deck checks every point of its sweep (design note
"False operating point in the drift sweep at sf, 1.4 V, 25 C").
