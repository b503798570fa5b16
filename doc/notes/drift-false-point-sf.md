# False operating point in the drift sweep at sf, 1.4 V, 25 C

At sf, 1.4 V (nominal res and cap) the drift bench's point at 25 C converges to vref = 1.359 V
with vb near -2.8 kV, where the res_xhigh_po body expression turns negative, and the drift row
reads 10122 ppm/C. The points at 24 and 26 C read 0.5983 V. At the same corner the function and line
benches read 0.5979 V after power-up, and the startup bench settles in 30.0 us. The false point appears only under
signoff's start-up file (ngbehavior=hsa): the same deck under plain ngspice reads 0.5983 V at 25 C.
It appears whatever the sweep's start and step, because every point of a temperature sweep is a
fresh operating point.

Nodesets on vg and vc as well, itl1 of up to 1000, gmin, abstol, vntol, pivrel and reltol do not
move it. Source stepping (gminsteps=0) removes it there but gives false points at six other corners,
so it was not taken.

Fix not yet made. The drift row at this corner is open, and the drift figure of any new corner must
be read against its 25 C point.
