# arbsubvolt: sub-1 V bandgap reference for SKY130

A 0.600 V bandgap reference hard macro for the supply-monitor and thermal-sensor converters of a
SKY130 processor die, which buffer its output. It is a Banba current-mode bandgap: a PTAT current
(VT ln 8 / r_ptat, from a unit pnp_05v5 beside an array of eight) and a VBE current (VBE1 / r_vbe)
are summed by a cascoded PMOS mirror into an output resistor, so the output sits far below the
1.4 V minimum supply. An 18 pF MIM capacitor across the output resistor filters the output at
6.5 us, which keeps the start-up's current overshoot off vref. Every resistor is res_xhigh_po, and
every figure is untrimmed. Two static pins select normal operation, the unit device's VBE on a test
pad, or the core disabled for IDDQ.

```
                     vdd (1.4 to 1.98 V)
   +------------------+-----------------------+------------------------------+
   | cascoded mirror, gates on vg, cascodes on vc; uncascoded copy -> vnb, vc |
   |    ia |          ib |               iout |                               |
   |    va o          vb o                    o vref (2 pF load)              |
   |    Q1 x1    r_ptat + Q2 x8  r_out, Cfilt |                               |
   |  r_vbe_a      r_vbe_b                    |                               |
   +------------------------------------------+-------------------------------+
   va, vb --> bandgap_amp --> vg          bandgap_startup --> vg, vc
   va --> vbe_buffer --> gate --> vbe_pad  mode1, mode0 --> mode_decoder --> mode_drivers --> enables
```

| mode1 mode0 | mode | core | VBE buffer and pad gate |
|---|---|---|---|
| 0 0 | normal | on | off |
| 0 1 | VBE test | on | on |
| 1 0 | IDDQ | off, start-up held off | off |
| 1 1 | normal | on | off |

The disable is asserted at least 100 ns after code 10 appears and released at once, so a skewed
change between the two normal codes never disturbs the core.

## Results

Figures from the clean-clone CI run of `signoff run signoff/bandgap.toml` at commit c16234c, which
met every row at every corner. Every deck simulates every block and the routed decoder from their
layout extractions (capacitance only), joined by the top level's schematic,
`cells/bandgap_top.spice`, with a load to vss on each strap between blocks that its extraction
gives (section on the drawn macro). The netlist column says "macro" for that set. The drawn top
level is simulated whole by the rows of `signoff/bandgap_macro.toml`, and each block alone by the
row of its own configuration (section on the other drawn blocks). Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.4 V, -20 C), ff_hot (ff, 1.98 V, 100 C).

| row | limit | tt | ss_cold | ff_hot | netlist |
|---|---|---|---|---|---|
| vref_typical, output (V) | 0.594 to 0.606 | 0.60159 |  |  | macro |
| vref_corners, output (V) | 0.588 to 0.612 | 0.60159 | 0.60143 | 0.59952 | macro |
| drift, box method -20 to 100 C (ppm/C) | at most 80 | 23.5 | 24.6 | 22.8 | macro |
| line, 1.4 V against 1.8 V (%) | at most 0.5 |  | 0.0032 |  | macro |
| psrr at 1 kHz (dB) | at least 40 | 78.8 | 73.4 | 73.5 | macro |
| supply_current (uA) | at most 10 | 7.09 |  |  | macro |
| startup, settling to 1% from a 10 us ramp (us) | at most 100 | 38.3 | 58.3 | 30.2 | macro |
| phase_margin of the core loop (deg) | at least 45 | 59.8 | 53.1 | 66.5 | macro |
| test_pad error in VBE mode (mV) | at most 3 | 0.167 | 0.208 | 0.130 | macro |
| buffer_phase_margin (deg) | at least 45 | 73.4 | 73.6 | 73.6 | macro |
| mismatch, sigma over mean of 30 samples (stretch) | at most 0.5% | 0.3868% |  |  | macro |
| iddq (nA, stretch) | at most 50 |  |  | 6.15 | macro |
| noise at 1 kHz (nV/rtHz, printed) | none | 1116 | 1113 | 1105 | macro |
| noise from 0.1 to 10 Hz (uV rms, printed) | none | 65.6 | 66.5 | 62.1 | macro |
| noise from 10 Hz to 100 kHz (uV rms, printed) | none | 123.7 | 117.0 | 129.1 | macro |
| modes: output in code 00 (V) | 0.588 to 0.612 | 0.60159 | 0.60141 | 0.59952 | macro |
| modes: output in code 01 (V) | 0.588 to 0.612 | 0.60159 | 0.60142 | 0.59952 | macro |
| modes: output in code 11 (V) | 0.588 to 0.612 | 0.60160 | 0.60143 | 0.59953 | macro |
| modes: recovery from IDDQ to 1% (us) | at most 100 | 34.0 | 52.3 | 22.4 | macro |
| modes: excursion on a skewed 00 to 11 change (%) | at most 1 | 0.127 | 0.009 | 0.050 | macro |
| modes: excursion on entering and leaving code 01 (%) | at most 1 | 0.536 | 0.633 | 0.458 | macro |
| modes: disable delay after code 10 appears (ns) | at least 100 | 264 | 459 | 243 | macro |
| start-up, worst of 30 mismatch samples (us) | at most 100 | 39.2 | 59.0 | 32.8 | macro |
| start-up level before the collapse, 30 samples (V) | 0.588 to 0.612 | 0.5963 to 0.6055 | 0.5954 to 0.6055 | 0.5942 to 0.6033 | macro |
| start-up level after the return, 30 samples (V) | 0.588 to 0.612 | 0.5963 to 0.6054 | 0.5947 to 0.6048 | 0.5942 to 0.6033 | macro |
| start-up return after a collapse, worst of 30 samples (us) | at most 100 | 35.6 | 55.4 | 22.6 | macro |
| start-up release, share of nominal current, one copy (%) | 65 to 90 | 75.6 | 79.3 | 80.4 | macro |
| start-up peak, 1 us ramp and 10 us return after a collapse (V) | at most 0.66 | 0.6016 | 0.6011 | 0.6501 | macro |
| start-up peak, 10 us ramp and 1 us return, worst of 30 mismatch samples (V) | at most 0.66 | 0.6055 | 0.6055 | 0.6549 | macro |
| net leakage onto vg at 100 C (nA) | at most 1 | 0.0040 | 0.0024 | 0.0055 | macro |
| buffer loop's operating point, output (V) | 0.588 to 0.612 | 0.60159 | 0.60143 | 0.59952 | macro |
| buffer loop's operating point, pad against va (mV) | at most 3 | 0.167 | 0.208 | 0.130 | macro |
| model_agreement, model against transistors, -20 to 100 C at 1.8 V (mV) | at most 1 | 0.104 | 0.037 | 0.166 | model, macro |
| model_vref, the model's output at 27 C (V) | 0.588 to 0.612 | 0.60165 | 0.60203 | 0.60124 | model |
| model_drift, the model's drift (ppm/C) | at most 80 | 25.9 | 25.3 | 26.5 | model |
| model_drift_kit_tc, drift with tc1 = -1.47e-3/K (ppm/C) | at most 80 | 21.8 | 22.2 | 21.3 | model |
| model_drift_line_tc, drift with tc1 = -2.47e-3/K (ppm/C) | at most 80 | 39.5 | 40.2 | 38.7 | model |
| logic_bench, failed checks of the decoder testbench | at most 0 | 0 |  |  | RTL |
| logic_reset, decoder outputs unknown after reset | at most 0 | 0 |  |  | RTL |
| flow_slack_slow, worst setup or hold slack, 5% derate (ns) | at least 0 | 0.858 |  |  | routed decoder |
| flow_slack_fast, the same at the fast Liberty (ns) | at least 0 | 0.085 |  |  | routed decoder |
| flow_violations, detailed-routing violations | at most 0 | 0 |  |  | routed decoder |

The CI run at 8ea79ee voided the drift runs at every corner: a Newton step of some points strayed
far enough to overflow res_xhigh_po's model, which ngspice reports as an error. The drift deck then
gained nodesets on the stacks' mid nodes, the mirror gates and the released start-ups. The leakage
fixture, a second copy of the extracted core and start-up, left the drift deck for a bench of its
own (`benches/vg_leakage.sp`, run at 100 C), and the point checks of the drift, leakage and model
decks also mark the core's second stable state (design note on operating points with the extracted
amplifier).

The rows down from modes are the project's own. The start-up peak rows read the output's largest
value. At tt and ss_cold it is the output's final value within a few millivolts, and at ff_hot the
kick overshoots the branch current and vref peaks about 51 mV above its final value, 10 mV under
the limit (0.6501 V in the CI run at c16234c). The signed-off model set drops the body temperature coefficient of res_xhigh_po, so
`make drift-tc` runs the drift deck on the kit's `libs.tech/ngspice` set (tc1 = -1.47e-3/K) with
the schematic core. At commit 93a54ae, with the core in 4 um units, it read 14.4 ppm/C at tt, 27.8
ppm/C at ss_cold (one point of the sweep solved again from a transient) and 16.9 ppm/C at ff_hot;
it was not run on the core in 10 um units. The rows model_drift_kit_tc and model_drift_line_tc put
the coefficient back into the Verilog-A model fitted at each corner, and hold it to the drift
limit: with the output's slope at about -16 ppm/C at tt (it was -26 ppm/C with 4 um units) they
read 21.8 and 39.5 ppm/C at tt.

The noise rows print the output noise from `.noise` in normal mode with 2 pF on vref, with no
limit, since the specification sets none. The pnps' base-current flicker noise carries about 97%
of the noise from 0.1 to 10 Hz and 71% at 1 kHz, and the amplifier's input pair most of the rest at
1 kHz (design note on the output noise, which also counts the resistor bodies that the sign-off
models leave silent, and what would lower the noise).
Every open item, met or not, stands in `signoff/pending`, which CI prints.

The core mirrors, the uncascoded copy, the vc diode, the amplifier's load and the start-up's
replica are stacks of two L = 20 um devices, because the kit's models end at L = 20 um and a
mirror's current error falls as 1 / L, and the amplifier's input pair is W = 160 um, L = 6.5 um. Over 300
fixed-seed samples at tt with every block extracted, `make mismatch-long` at a05a054 read 0.423%
sigma over mean, a 3-sigma spread of 1.27% against the specification's 1.5% (outputs from 0.5946
to 0.6091 V). The 30-sample row meets
its 0.5% (0.3868% in the CI run at c16234c, 0.4698% at 8c46f19 with the former input pair), and thirty samples estimate sigma
only to about 13%, so the 300-sample figure is the one that judges the design. `make
mismatch-budget` gave 0.452% in all and put 48% of the variance in the core mirrors
(`doc/notes/mismatch-budget.md`, `doc/notes/mismatch-stretch.md`).

## Planted faults

Each fault is a patch that signoff applies to a copy of the project, and each must turn a passing
item into a failing one. Every fault is caught in the clean-clone CI run named in the section on
running the checks.

| fault | patch | caught by |
|---|---|---|
| the error amplifier joined with its inputs swapped | `tests/faults/amp_inputs_swapped.patch` | vref_typical |
| one finger of Minb given to Mina in the outer rows of the amplifier's drawn input pair (W 180 against 140 um), about 10 mV of offset in the extraction that the decks simulate | `tests/faults/amp_pair_finger.patch` | vref_typical (0.6607 V at tt from `signoff sim signoff/bandgap.toml function --corner tt` on a patched copy of the tree of 5e33b68); the model bench also fits the offset, and its output reads 0.6606 V |
| a shorted r_ptat unit in the core's layout | `tests/faults/ptat_unit_shorted.patch` | LVS of the core |
| code 11 decoded as IDDQ | `tests/faults/code11_disables.patch` | logic_bench (19 failed checks from `signoff sim signoff/bandgap.toml logic` on a patched copy) |
| the vref and vbe_pad pins of the top level exchanged | `tests/faults/top_pins_exchanged.patch` | LVS of the drawn macro |

## The drawn core

`layout/bandgap_core.tcl` draws the core in Magic from the kit's device generators. It measures
408.43 by 82.42 um (33673 um2, signoff's area figure in the CI run at b9a6e47). The resistor array
stands on the left: 264 res_xhigh_po units of w = 2.85 um and l = 10 um in five rows of 53 places
at the kit's spacing, with a dummy at each end and one place empty. r_vbe_a, r_vbe_b and r_out are
dealt out evenly through every row, and r_ptat takes two or three units in each of the top four
rows, so that both of its ends come out on the right. Its centroid then sits half a row (about 7.3
um) above the array's. The units are joined in series on metal1 and metal2. The units were 4 um
long (655 of them in nine rows) until commit b9a6e47: each unit is a behavioural resistor to
signoff's model set, and 10 um units halve a power-up transient's run time (design note on the length of the
core's resistor units). With 10 units of r_ptat, r_vbe is 102 units and r_out 50 (1020 and 500
um, against 1012 and 496 um before), which keeps vref within 0.3% of 0.600 V at tt and halves the
output's slope over temperature. The filter capacitor, ten 30 by 30 um MIM units in five columns of
two, stands over the array with its bottom plate on vss, and the metal4 buses run across the top of
the core, so no bus crosses the resistors.

The mirror well is on the upper right. Every stack's upper devices (Mmira1, Mmirb1, Mmiro1 and
Mcopy1) fill two rows and the lower devices two more, in the order dummy, a, b, output, copy,
output, b, a, dummy. Each W = 40 um device gives two fingers to each of its rows, so branches a, b
and the output are centroidal in every row. An n-tap strip crosses the well between the upper and
lower rows. The cascodes stand in one row below, in the order dummy, a, b, output, output, b, a,
dummy, in a well shared with the vc diode and the disable switches. The nine pnps form a 3 by 3
common centroid at the kit's 6.44 um pitch with Q1 at the centre, beside the NMOS devices. p-tap
rings surround the resistor array, the pnps and the NMOS devices, and n-tap rings both PMOS wells.

The CI run of `signoff run signoff/bandgap_core.toml` at b9a6e47 ends SIGNOFF PASS: no error in the
kit's KLayout deck or in Magic's full rules, an LVS match of every device and port, 4624 fF of
extracted wiring capacitance, and the planted layout fault (a shorted r_ptat unit) caught by LVS.
Its row holds the extracted core, with a testbench servo on vg, to the vref_corners window:
0.6022 V at tt, 0.6008 V at ss_cold and 0.6011 V at ff_hot. Each drawn unit brings its own two
heads, so every drawn resistor reads a little above the schematic's single instance, by the same
share for each resistor, since all three are made of the same unit.

The mirrors, the amplifier's load and every PMOS in a bias or signal path are pfet_01v8_lvt, not
the pfet_01v8 that the specification names, because a long pfet_01v8 needs about 1.2 V of
source-gate voltage and leaves no headroom for a cascode at 1.4 V (`doc/notes/pfet-headroom.md`).

The error amplifier's input pair is nfet_01v8, not the nfet_01v8_lvt that the specification
names, which keeps the supply rejection under mismatch at sf, 1.4 V, -20 C, at the cost of tail
headroom at 100 C (`doc/notes/psrr-mismatch-sf-cold.md`).

## The other drawn blocks

Every block is drawn in Magic from a script of its own in `layout/`, which sources the shared
drawing procedures of `layout/draw.tcl` (rectangles, wires, vias, device placement, taps, rings,
interdigitation and finger rows). Each block has n-tap rings on vdd around its PMOS wells, p-tap
rings on vss around its NMOS, and every port labelled on metal4 in its top cell. Each has its own
configuration in `signoff/`, of kind analog with the three sign-off corners, which `make test` runs
whole: zero errors in the kit's KLayout deck and in Magic's full rules, an LVS match of every device
and port, pex, and one row on the block alone, simulated on its extraction. The decoder's routed
GDS from the flow is its layout (`scripts/decoder_gds.py` draws each pin shape on its metal, design
note on the decoder's ports). The macro's decks simulate every block and the decoder from their
extractions. Sizes are signoff's area figures, and the rows' figures come from
`signoff run signoff/BLOCK.toml` in the clean-clone CI runs at 5e33b68 and c16234c, which read the
same.

| block | size (um) | area (um2) | matching | own row | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| bandgap_amp | 98.96 x 92.76 | 9180 | input pair in four rows ABBA, BAAB, BAAB, ABBA of 8 fingers with end dummies; va and vb gate bars and risers mirrored; stacked load in two crossed rows with dummies; tail devices together; compensation MIM (2 units of 30 um) over the pair | input offset in a unity-gain servo, at most 0.1 mV | 0.0238 mV | 0.0220 mV | 0.0521 mV |
| bandgap_startup | 118.90 x 64.04 | 7652 | replica stack beside its cascode, the copy beside it; Msense at the row's end beside the sense units; kick and hold stacks side by side; Rsense and Rshunt as 20.4 um units in two rows with end dummies, Rkick as two 22.5 um units with dummies; Ckick over the shunt units | gate-source voltage of the forced mirror gates where the kick falls below 1 uA, 0.50 to 0.95 V | 0.712 V | 0.840 V | 0.573 V |
| vbe_buffer | 177.82 x 117.04 | 20834 | M17, M18 and the vb dummy gate M32 interleaved in two mirrored rows of 39 fingers with one centroid and end dummies; vin and vmatch routed as mirror images; PMOS sources interdigitated in four rows with dummies; M23/M24, M19/M20 and M27/M28 interdigitated; the pad's transmission gate beside the pad port | offset in VBE mode on pnp inputs, at most 0.5 mV | 0.170 mV | 0.188 mV | 0.151 mV |
| mode_drivers | 16.86 x 22.73 | 385 | none needed: the delay stage, its gate capacitor and the four inverters, compact | disable delay at -20, 27 and 100 C, at least 100 ns | 220.6 ns (-20 C) | 460.2 ns (-20 C) | 164.9 ns (-20 C) |
| mode_decoder | 42.32 x 43.52 | | placed and routed by the flow | (logic bench, reset test and flow rows in the macro) | | | |

Pictures of the drawn blocks are in `doc/` (`make layout-png`).

## The drawn macro

`layout/bandgap_top.tcl` reads the blocks' GDS into Magic, places them and joins them with straps,
without a general router. The core lies across the top, turned upside down so that its buses face
a channel of metal4 tracks below it. Under the channel stand the VBE buffer, the amplifier and the
start-up, each turned upside down as well. The amplifier's buses then face the channel directly,
and the buffer's and the start-up's reach it through metal3 columns beside them. The drivers and
the decoder sit in a pocket under the start-up, the decoder mirrored so that its request outputs
face the drivers.

| block | lower left (um) | orientation |
|---|---|---|
| bandgap_core | 10.01, 139.47 | upside down |
| vbe_buffer | 10.00, 4.80 | upside down |
| bandgap_amp | 192.52, 29.21 | upside down |
| bandgap_startup | 302.48, 57.68 | upside down |
| mode_drivers | 304.98, 7.01 | as drawn |
| mode_decoder | 326.34, 6.00 | mirrored |

The digital nets (en_b, en, dis_b and dis) take the channel's lowest tracks, under the vss track,
and vnb, va, vb, vg, vc and vdd lie above it. The amplifier stands under the core's va, vb and vg
taps, so its joins to the core are under 60 um long, and none of va, vb, vg or vref passes over or
beside the decoder or the drivers. The drivers' en_b, en, dis_b and dis columns rise to the channel
about 2 um outside the amplifier's right edge, along which its own vb riser runs, and the vss and
vdd columns stand between them and the start-up's vg and vc columns. vref leaves through the left edge on metal2, between two metal2 lines on vss and over a metal1 plate on
vss. vdd and vss are metal4 straps along the channel, and every block is tapped to both. A p-tap
ring on vss runs round the macro, and a second one round the pocket separates the decoder and
drivers from the analog blocks. The decoder's supply grid stops at met4, so the macro uses no met5
and the die can route over it there.

| pin | layer | edge | centre (um) |
|---|---|---|---|
| vdd | metal4 | left | y = 134.22 |
| vss | metal4 | left | y = 127.72 |
| vref | metal2 | left | y = 136.97 |
| vbe_pad | metal3 | bottom | x = 190.42 |
| mode1 | metal3 | right | y = 28.10 |
| mode0 | metal3 | right | y = 26.74 |

Each mode pin has an antenna diode by the right edge, a diode_pw2nd_05v5 of 0.66 by 0.66 um from
the kit's generator, whose anode is tied to the ring. Magic writes the LEF abstract
(`build/layout/bandgap_top.lef`) with each pin on its metal and obstructions on li1 to metal4.

The macro measures 426.01 by 224.99 um (95,848 um2, against 73,600 um2 for the blocks' outlines
alone). `signoff run signoff/bandgap_macro.toml` ended SIGNOFF PASS in the clean-clone CI run at
c16234c: no
error in the kit's KLayout deck or in Magic's full rules, an LVS match of every device and port,
10,160 fF of extracted wiring capacitance in the whole macro, and the lef check. Its rows simulate
the whole extracted macro.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| vref in normal mode (V) | 0.588 to 0.612 | 0.60159 | 0.60143 | 0.59953 |
| startup, settling to 1% from a 10 us ramp (us) | at most 100 | 38.1 | 58.6 | 30.0 |
| supply_current (uA) | at most 10 | 7.09 | | |

The locked rows in `signoff/bandgap.toml` simulate the blocks' own extractions joined by
`cells/bandgap_top.spice`. There each strap between blocks is a capacitor to vss of the net's
capacitance in the whole macro's extraction less the blocks' own, at tt (from the run of
`signoff run signoff/bandgap_macro.toml` at 10cf83e, whose top level is the one drawn now): 44 fF
on va, 25 fF on vb, 27 fF on vg, 53 fF on vref, and at most 62 fF on the others (en and en_b, which
run about 290 um along the channel). The loop and buffer-loop decks, which join the blocks
themselves, carry the same loads. The macro's LVS schematic (`build/cells/bandgap_macro.spice`)
leaves them out. With these loads the psrr row reads 78.8, 73.4 and 73.5 dB at tt, ss_cold and
ff_hot, against 89.1, 78.2 and 79.2 dB without them (CI run at 5e33b68): vg's load to vss keeps
it from following vdd through the compensation capacitor as closely. `make crossings` ran before
these loads were added (design note on the crossings).

## The decoder

The decoder is placed and routed by the stock OpenROAD flow on sky130hd (`make flow`, which
`make netlists` also runs). The flow starts from the mapping of `rtl/mode_decoder.ys`, because its
own synthesis picks nor2b_2 and nand2b_1, which leak more with both outputs high. Its ports are
left unbuffered, its fill has no decap cells, and its supply grid and routing stop at met4. It is timed at the slow (ss, 1.40 V, -40 C) and
fast (ff, 1.95 V, -40 C) Liberty corners with a 5% derate, against a 10 ns bound from pin to
output, a tenth of the disable delay. The die is 42.32 by 43.52 um, and the flow took 36 s in the
CI run at 93a54ae.
The whole-circuit decks simulate `build/flow/mode_decoder_final.v`, which OpenROAD writes from the
flow's final routed database (`6_final.odb`) with its power pins, because the flow's own
`6_final.v` leaves out the tap and fill cells. `scripts/decoder_spice.py` turns it into a SPICE
netlist of the kit's cells, so every placed cell counts in the supply and IDDQ figures.

The logic bench runs two Icarus testbenches of `rtl/mode_decoder.sv`. The first compares both
outputs with the mode table at every code and at every change between codes, mode1 first and mode0
first with 5 ns between them (76 checks). The second starts the pins unknown or undriven and counts
the outputs still unknown once they are driven.

## The model

`model/bandgap.va` is a Verilog-A model of the output against temperature and supply for the
converters' decks. It computes the unit pnp's VBE at its own current, the PTAT term across r_ptat,
the resistors with one temperature coefficient, the amplifier's residual offset and the line
slope, and drives vref through r_out with the 18 pF filter across it. The `model` bench fits its
parameters at each corner from runs of the core's own pnps and resistors, of the error amplifier
and of a supply sweep of the macro, never from the macro's output against temperature. It then
compares the model with the macro on transistors from -20 to 100 C at 1.8 V.

To use it in an ngspice deck, compile it (`make model`, or `openvaf model/bandgap.va -o
bandgap.osdi`), load it in the control block with `pre_osdi bandgap.osdi`, and instantiate it as
`nref vdd vss vref bandgap_tt` with a `.model bandgap_tt bandgap ...` card. The bench writes the
card of each corner into its run folder (`signoff sim signoff/bandgap.toml model --corner tt`
writes `build/signoff/bandgap.sim.model/spec/model/tt/bandgap_tt.mod`). The model follows `.temp`
and the supply. On silicon the resistors carry the body temperature coefficient that the
sign-off models drop; setting tc1 = -2.47e-3 and tc2 = 2.7e-6 gives the pessimistic case.

## Running

`signoff` is the project's sign-off command and is required (it is installed on the build machine,
with ngspice, xschem, Yosys, OpenROAD-flow-scripts, OpenVAF, Icarus Verilog, Magic, netgen,
KLayout and the SKY130 PDK under `$PDK_ROOT`). Its last line is the verdict,
and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`.

| command | what it does |
|---|---|
| `bash .ci/run` | installs the packages, builds everything from source and runs the tests (CI) |
| `make test` | the test command: unit tests, then `signoff run` on each drawn block's configuration, on the drawn macro's and on `signoff/bandgap.toml`, all at once, each log printed whole once all have ended |
| `make sim BENCH=function CORNER=tt` | one bench at one corner while designing |
| `make drift-tc CORNER=tt` | the drift deck on the kit's `libs.tech/ngspice` set |
| `make layout` | draws every block in Magic into `build/layout/`, copies the routed decoder's GDS there, then draws the macro's top level and writes its LEF |
| `make flow` | the decoder through the OpenROAD flow into `build/flow/` |
| `make model` | compiles the Verilog-A model into `build/model/bandgap.osdi` |
| `make datasheet-plots` | draws the datasheet's curves from the run folders of the last `signoff run` |
| `make signoff-core` | `signoff run signoff/bandgap_core.toml`: the drawn core alone, with DRC, LVS, pex, its own row and the planted layout fault |
| `make layout-png` | writes a picture of each drawn block into `doc/` from the built GDS |
| `make mismatch-budget` | each device group's share of the output's sigma beside the 30-sample figure (outside CI) |
| `make noise-budget CORNER=tt` | the noise bench, then each device's share of the output noise and the thermal noise of the res_xhigh_po bodies, which signoff's model set leaves out (outside CI) |
| `make mismatch-long` | the mismatch deck with 300 fixed-seed samples at tt, and its 3-sigma spread (outside CI) |
| `make crossings` | the short benches at the seven crossings of the ranges, and mismatch where the start-up and the amplifier are nearest their limits, logged in `build/crossings/` (outside CI) |

A whole CI run (`bash .ci/run` on a clean clone at c16234c, verdict SIGNOFF PASS for every
configuration) took 1100 s of wall time on 8 cores, and the run at a3b9d9e, which only moved the
straps' loads into one subcircuit, took 1158 s and printed the same figures to the last digit. Both are under the 1500 s that keep a
2-core machine within CI's limit of 120 minutes (123 and 128 min of CPU time in all, so about 62
and 64 min on 2 cores, an estimate from CPU time, not a run). The five block configurations and the drawn macro's ran beside
the locked rows', whose spec check took 952 s and its three planted faults 51 s. The run at
e6222d7 took 1506 s and voided the drift deck at tt, where a first Newton step overflowed
res_xhigh_po's model. The decks that solve operating points now start with gmin stepping, the
start-up deck takes a maximum step of 1 us, and the amplifier's layout fault is caught on the
output rather than by the model bench. Every deck on the extracted macro
spends most of its time in the resistor units' bodies, which signoff's model set makes
behavioural, so the core's array was redrawn from 655 units of 4 um to 264 of 10 um, which halves
a power-up transient's time (design note on the length of the core's resistor units); the run
before it, at 2f0410c, took 1922 s.

## Layout of the project

| path | contents |
|---|---|
| `cells/*.sch`, `cells/*.sym` | xschem schematics and symbols of the leaf cells, with the reason for each size beside its device |
| `cells/bandgap_top.spice` | the hard macro, hand-written SPICE joining the blocks |
| `layout/*.tcl` | one layout script for each block, drawn in Magic from the kit's device generators, and `layout/draw.tcl`, the drawing procedures that they share |
| `doc/*.png` | a picture of each drawn block, written by `scripts/layout_png.py` |
| `rtl/mode_decoder.sv` | the mode decoder, mapped by `rtl/mode_decoder.ys` to sky130_fd_sc_hd cells |
| `flow/` | the decoder's OpenROAD flow script, configuration and constraints, and the Tcl that times the routed decoder |
| `scripts/decoder_spice.py` | writes the routed decoder as a SPICE netlist of the kit's cells |
| `scripts/decoder_gds.py` | copies the routed decoder's GDS for sign-off, with its pin shapes drawn on their metal |
| `model/bandgap.va` | the Verilog-A model of the output |
| `benches/` | one ngspice deck for each group of figures, and the decoder's Icarus testbenches |
| `measure/` | measurement code called from the decks' post scripts (drift, settling, loop gain, modes, mismatch budget) and the model's fit |
| `signoff/` | the configurations of the macro and of each drawn block, the locked limits and the list of open items |
| `crossings/` | the configuration of the crossings of the ranges, which CI does not run |
| `benches/mismatch_budget.toml` | the configuration of the mismatch budget, which CI does not run |
| `tests/` | unit tests, their inputs (`tests/cases/`) and planted faults (`tests/faults/`) |
| `doc/datasheet.rst` | the datasheet, with its curves in `doc/datasheet/` drawn by `scripts/datasheet_plots.py` |
| `doc/` | design review and design notes |

The specification was written from two theses (titles in translation): "Design of a CMOS voltage
reference circuit operated under low-power and low-supply-voltage conditions" (Pontifical Catholic
University of Peru, 2022), chapter 2 for the box-method coefficient and the Banba topology, and
"Analysis of leakage currents in MOS transistors" (Meritorious Autonomous University of Puebla,
2021), chapter 2 for the IDDQ budget.
