# False operating points with the copied pull-up

With the pull-up copied from the core current and no bound on it, the drift sweep on the schematic
core read 17149 ppm/C at ff_hot and gave no figure at ss_cold (`signoff sim signoff/bandgap.toml
drift --corner CORNER --schematic -j 2`). The point at -15 C of ff_hot converged to vref = 1.93 V,
and the point at 20 C of ss_cold to vref = -5.2 GV with vg near 0 V and vb at -2.8 kV, where the
res_xhigh_po body expression turns negative. The old start-up read 36.5 and 38.5 ppm/C there.

The deck holds the sense node at 0.68 V by a nodeset while vg is still free. With vg near 0 V the
copy can carry microamperes, more than Msense sinks at 0.68 V (0.7 to 1.3 uA), so the kick
held on and pulled vg further down, and the solution with the kick on was as consistent as the
working point. The fixed pull-up of the old circuit never exceeded Msense there.

Fix: Mlim1 and Mlim2 in series with the copy bound the pull-up at 0.09 to 0.85 uA. The drift
sweep then reads 37.7, 36.5 and 38.4 ppm/C at tt, ss_cold and ff_hot, and 30.1 to 43.3 ppm/C at
the six crossings, with no false point (vg leakage at most 0.005 nA). Three pfet_01v8 in the bound
instead of two gave a false point at tt again, and a bound on the source side of the copy lowered
the release by 1.5 to 8 points, so neither was taken. Widening Mlim1 and Mlim2 to W 1.3 um brought
a false point back at ff_hot, so this fix has little margin, and the drift sweep must be checked
again after any change to the start-up or when the redrawn core's extraction replaces the
schematic.

The release bench's closed loop also settled at vref = 1.91 V with vg near 0 V in some of the 30
mismatch samples at ss_high_cold, and in an earlier cut nodesets on vg and vc made one sample fail with "Timestep
too small". That bench now powers its closed loop up from a 10 us ramp from 0 V, as the startup
bench does, and no sample falls into that state.
