# Operating points of the macro slowed by the extracted amplifier

With every block simulated from its extraction, operating points of the macro fell to gmin and
source stepping at most temperatures. The drift deck took 1223 s at tt and 1446 s at ss_cold, the
model bench's supply sweep stopped on a false point, and the spec check of `signoff run
signoff/bandgap.toml` took 1615 s of wall time on 8 cores, against about 730 s with the core alone
extracted. Three operating points of the whole macro, at -20, 50 and 100 C, took 58 s with every
block extracted, 28 s with the amplifier on its schematic and 1.3 s with every block on its
schematic (a deck of three `op` lines, `signoff sim` at tt). The extracted amplifier is the same
circuit as its schematic, finger for finger, and its LVS matches; the difference is numerical.

Tried and not kept:
- `.option rshunt=1e12` in the drift deck: three points fell off the working point and were
  solved again from transients, and the run still took 20 min.
- A continuation sweep (`dc temp -20 100 1`) ahead of the checked points: its first point fell
  to an overflow in res_xhigh_po's model at -20 C.

The amplifier is drawn and signed off on its own (`signoff/bandgap_amp.toml`), and the macro's
decks simulate it from its schematic, which `signoff/pending` lists.

With the amplifier on its schematic, the drift deck still voided its runs in a CI run at 8ea79ee:
a Newton step of some points strayed far enough to overflow res_xhigh_po's model, which ngspice
reports as an error. Nodesets on the stacks' mid nodes, the mirror gates and the released
start-ups, as the model bench has, removed it: the deck then took about 9 minutes a corner and
solved no point again (29.7, 30.9 and 28.7 ppm/C at tt, ss_cold and ff_hot at 4dce3f7).

## Where Newton fails

A second look, with the decks' own netlists copied out of `signoff sim` run folders at tt and
run by hand in ngspice (a time-boxed diagnosis, outside CI):
- No operating point of the macro converges by Newton alone, on any netlist, the schematic one
  included. A `dc temp` sweep from -20 to -19 C in 0.25 C steps, each point starting from its
  neighbour's solution, fell to gmin stepping at every point, with `itl2` raised to 2000, with
  reltol loosened to 1e-2 or vntol to 1e-4 (as a probe only), and with Sparse 1.3 in place of
  KLU. On the core and amplifier alone (dis from sources), steps of 0.01 C did the same. So it is
  not a poor starting point or a tolerance: at the working point Newton does not settle.
- Every cut-down netlist on which Newton did converge had solved to a false state: without the
  start-up, to the zero-current state or to the second stable state (vref 0.23 V); with parts of
  the start-up's kick path left out, to the zero-current state at most points. A first reading
  that blamed the start-up, from iteration counts alone, did not hold once the solutions were
  read.
- The core with an ideal amplifier (a voltage source of gain 2000 from vb - va to vg) and the
  resistor bodies made linear still reached its working point only through gmin and source
  stepping, at every point, and so it did with the source's gain cut to 100 and to 10. Taking out
  the core's disable switches (Mdg, Mdc, Mdn) did not change that. With the loop opened (vg held
  by a source at its working value) the same sweep converged by Newton at every point, 135
  iterations for five points. So Newton fails on the closed loop of the core's mirrors, branches
  and amplifier, at any gain tried; why is not yet found.
- The cost of each gmin stepping is the resistor bodies: each unit of res_xhigh_po is a
  behavioural resistor in signoff's model set, and the extracted core had 675 of them (4 um units, since
  redrawn in 10 um units: design note on the length of the core's resistor units). One
  operating point took about 1800 iterations and 27 s, 85% of it loading the matrix; with the
  bodies made linear the same point took 3.6 ms an iteration. A power-up transient of the
  startup bench takes about 2000 iterations at 23 ms each, 70% of it loading the matrix.
- With the extracted amplifier, the point at -5 C at tt fell through dynamic and true gmin
  stepping into source stepping, where res_xhigh_po's body overflowed in a unit of the start-up's
  sense resistor (352 errors), in both the drift deck and the model bench's temperature sweep;
  the schematic amplifier solved the same point by gmin stepping. The same runs also showed the
  core's second stable state passing the point check: one supply point of the model bench's
  line sweep solved to vref 0.169 V with va equal to vb.

Fixes kept: the point checks of the drift deck, the leakage bench and the model bench also mark
vref more than 0.2 V from 0.6 V as off the working point, so the second stable state is solved
again from a transient. The leakage fixture (a second extracted core) left the drift deck for a
bench of its own at 100 C (`benches/vg_leakage.sp`), and the model bench runs its macro sweeps
side by side; drift then took 6.8 min and the model bench 3.9 min at tt with four other runs on
the machine.

Open: a working point that Newton cannot settle is a finding of its own for the macro's users,
whose die-level simulations will meet the same gmin stepping; it is listed in `signoff/pending`
beside the amplifier's extraction.

## The amplifier extracted in the macro's decks

With the core in 10 um units and the amplifier redrawn with an input pair of standard threshold
(design note on supply rejection over mismatch at sf, 1.4 V, -20 C), the drift deck with every
block extracted, the amplifier included, ran at tt in 4 min 46 s with no point solved again
(`signoff sim signoff/bandgap.toml drift --corner tt`, 23.5 ppm/C), and so did the former
amplifier's extraction on the core in 10 um units (9 min 21 s with other runs on the machine, no
point solved again). The point at -5 C no longer falls into source stepping: with
fewer resistor bodies the gmin stepping reaches the working point. The macro's decks now simulate
the amplifier's extraction. Newton alone still settles no operating point of the macro, which
`signoff/pending` keeps as `operating_point_newton`.

## Overflows in Newton's first steps and in source stepping

With every block extracted, two runs were voided by an ngspice error, an overflow of
res_xhigh_po's model ("out of range for ^"): a psrr sample at sf, 1.4 V, -20 C in `make
crossings` at bf5ea06, where gmin stepping failed and source stepping overflowed, and the drift
deck at tt at 80 C in the clean-clone CI run at e6222d7, where a step of the first Newton
iterations overflowed before any stepping began. The deck's own check would have solved both
points again from a transient, but an ngspice error voids the run before it can.

Cause: Newton alone never settles a point of the macro (above), so its first iterations only
wander, and some wander far enough to overflow the resistor model; source stepping does too.

Fix: the decks that solve operating points of the macro (drift, psrr, noise, leakage and the
model bench) start with gmin stepping and leave source stepping out (`optran 0 1 0 100n 10u 0`),
and a point off the working point is solved again from a power-up transient as before. The CI run
at c16234c voided no run, and its drift deck took 4.5 min at tt.
