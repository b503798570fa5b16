# Length of the core's resistor units and the decks' run time

Every deck on the extracted macro spends most of its time in the bodies of res_xhigh_po, which
signoff's model set makes behavioural resistors: one power-up transient of the startup bench at tt
takes about 2000 iterations at 23 ms each, 70% of it loading the matrix, and the macro has 771
units, 675 of them in the core (design note on operating points with the extracted amplifier).
The core's units are 4 um long because r_ptat, r_vbe and r_out (100, 1012 and 496 um) share no
longer length; 25, 253, 253 and 124 units make 655.

Probes, each in a scratch copy of the project with only `cells/bandgap_core.sch` (the four
lengths) and the unit length, counts and rows of `layout/bandgap_core.tcl` changed, not kept:

| units | lengths (um) | core (um2) | bandgap_core.toml | vref at tt, ss_cold, ff_hot (V) | drift (ppm/C) | startup transient at tt |
|---|---|---|---|---|---|---|
| 25:253:253:124 of 4 um (as drawn) | 100, 1012, 496 | 39162 | SIGNOFF PASS | 0.59928, 0.59943, 0.59684 | 29.7, 30.9, 28.7 | 41.9 s, 1962 iterations |
| 20:202:202:99 of 5 um, 9 rows | 100, 1010, 495 | 39050 | SIGNOFF PASS | 0.59876 (tt) | 32.0 (tt) | 33.7 s, 2068 iterations |
| 10:101:101:50 of 10 um, 5 rows | 100, 1010, 500 | 33673 | SIGNOFF PASS | 0.60489 (tt) | 31.9 (tt, from its table; the run was voided by one overflow in gmin stepping at 50 C) | 20.7 s, 2099 iterations |
| 10:102:102:50 of 10 um, 5 rows | 100, 1020, 500 | 33673 | SIGNOFF PASS | 0.60163, 0.60142, 0.59973 | 21.5, 22.5, 20.6 | not timed, the same count of units as the row above |

The figures come from `signoff run signoff/bandgap_core.toml` (DRC, LVS, pex, the core's own row
and its planted fault) and `signoff sim signoff/bandgap.toml function drift startup --corner tt`
(or the three corners) in each copy, and the transients from the startup bench's own deck run
again with `rusage`, three at a time on 8 cores (the drawn core's beside the first two probes). The
drawn core's vref and drift are those of the spec run at ceb5cd5, and its area is signoff's figure. Each resistor keeps its total area, so its
mismatch should stay as it is; no mismatch run was made.

With units of 10 um the startup transient takes half the time, and every deck on the extracted
macro should gain about as much. 10:101:101:50 moves r_out's share up by 0.8% and vref with it;
10:102:102:50 takes that back through r_vbe and also halves the slope over temperature, from
-26 to -14 ppm/C at tt.

Kept: 10:102:102:50 of 10 um in five rows (commit b9a6e47). The clean-clone CI run at 8c46f19 met
every row at every corner (README's table): vref 0.60163, 0.60142 and 0.59973 V, drift 21.5, 22.5
and 20.6 ppm/C, and the 30-sample spread 0.4698% sigma over mean. The slope had been centred near
-26 ppm/C so that the drift stays low with the body coefficient that signoff's model set drops;
at -14 ppm/C the rows that put it back into the Verilog-A model read 23.0 ppm/C (tc1 -1.47e-3/K,
against 15.8 before) and 41.4 ppm/C (tc1 -2.47e-3/K, against 29.6 before) at tt, under their 80
ppm/C. Its first CI run, at b9a6e47, voided the buffer loop at ff_hot: the deck's first Newton
steps overflowed res_xhigh_po's model, and the deck now starts its operating point with gmin
stepping (commit 8c46f19). `make crossings` at 3c10017 met every row nominal at every crossing on
this core (design note on the crossings); the 300-sample mismatch run is still to be made
(`mismatch_long` in `signoff/pending`).
