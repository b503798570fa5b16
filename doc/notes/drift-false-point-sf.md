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

Fix: the sweep is a loop of operating points in the deck's control block, one for each of the 26
temperatures (-20 to 100 C in steps of 5 C, and 27 C), and every point is checked before it is
kept. A point with va, vb, vg, vc, vref, the start-up's sense node or the leakage fixture's nodes
outside the rails, or with va more than 50 mV from vb (far beyond the amplifier's offset, so the
loop is out of regulation), is solved again by ngspice's transient operating point (`optran 0 0 0
0.2u 150u 0`, power-up from zero with no other method), and the default optran is restored after
it. A point still off the working point leaves no table, so the post fails and the row is not
measured. The deck prints the number of points solved again (retried_points) and the sweep's output
at 27 C (vref_27_v). On the former netlist at this corner the 25 C point was solved again, read
0.59829 V beside 0.59831 V and 0.59826 V at 20 and 30 C, and the row read 28.0 ppm/C. On the
present netlist the sweep's point at each crossing's own temperature equals the function bench's
output there within 5 uV (design note "Crossings of the specification's ranges"). The model
bench's supply and temperature sweeps of the macro are checked in the same way, after one point of
its supply sweep at ff_hot landed with the sense node at 2.65 V and vref at 1 mV.

Continuing the sweep from the previous point does not help: ngspice tries it first at every point
of a DC sweep, and here it fails at every point, even with 0.05 C or 5 mV steps and itl2 = 1000,
so every point falls back to a fresh operating point.

A first form of the check took 5 mV between va and vb as the loop's limit. The amplifier load
fault (a patch to the amplifier's schematic that drew Mout1 and Mout2 at 12 um; it was replaced by a patch to its layout, `tests/faults/amp_pair_finger.patch`, once the macro's decks simulated the amplifier's extraction) holds its inputs about 6.5 mV apart, so every point of
the faulted copy's model sweeps was rejected and the model bench left no table there, where the
fault must be caught on model_vref. The limit is 50 mV, far above any offset that the pair and its
load can make, and the faulted copy then reads 0.5607 V at tt against the window of 0.588 to
0.612 V.

