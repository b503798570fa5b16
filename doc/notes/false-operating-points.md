# False operating points of res_xhigh_po

A plain operating point of the whole macro once converged with vb at -6e8 V, where the kit's
res_xhigh_po body expression turns negative, and the first point of a DC temperature sweep at tt,
-20 C converged to vref = 1.77 V. Every point of a DC temperature sweep is a fresh operating point,
so the false solution can appear anywhere in the sweep. Tightening reltol to 1e-5 failed to
converge on the kit's other model set.

Fix: every deck that starts from an operating point (drift, psrr, loop, buffer_loop) sets nodesets
near the working point on vref, va and vb. The startup and function benches show that power-up
reaches that point, and the psrr and loop benches print the operating point's vref, which project
rows hold to the vref_corners window.
