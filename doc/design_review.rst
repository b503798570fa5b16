Design review
=============

The plan of the macro was reviewed before design work by reviewers who had only the specification
and the plan. A second set of cases was found later by reading the plan. Each finding below gives
the failing case, its severity, the fix taken, and the bench or run that covers it. Figures are
those of the sign-off run named in the README unless a row says otherwise.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The resistor temperature coefficient is dropped by the sign-off model set, so the drift row
       never sees the +30 to +53 ppm/C that res_xhigh_po adds in silicon.
     - serious
     - The signed-off slope is centred negative. ``make drift-tc`` runs the drift deck on the kit's
       ``libs.tech/ngspice`` set. The item is open as a ``tool:`` row in ``signoff/pending``.
     - resistor bench (cold-to-hot ratio 1.0012 for a 10 um unit under sign-off), drift bench (20.6
       to 22.5 ppm/C), ``make drift-tc`` on the schematic core of 4 um units at 93a54ae (14.4, 27.8
       and 16.9 ppm/C at tt, ss_cold and ff_hot); project rows model_drift_kit_tc and
       model_drift_line_tc, the model with the coefficient put back, held to 80 ppm/C at every
       corner (22.7 to 23.4 and 40.9 to 42.1 ppm/C in the CI run at 8c46f19)
   * - R2
     - The start-up releases inside the dead zone, where va and vb differ by less than the
       amplifier's offset, and a mismatched part rests at a low-current state.
     - serious
     - The kick is released only when a replica of the branch current, behind a cascode, passes a
       threshold above the dead zone at every corner. It is held off in IDDQ and re-armed on exit.
     - startup bench at every corner (26.7 to 62.4 us); project row startup_mismatch, 30 samples at
       each corner (worst 63.1 us at ss_cold)
   * - R3
     - Resistor ratios cannot be set finely enough with few, long units.
     - serious
     - One unit segment of w = 2.85 um for every ratioed resistor, r_ptat of at least 12 units.
       Unit counts stand beside each resistor in the core schematic.
     - drift and function benches at tt (29.7 ppm/C, 0.59928 V); unit counts 25, 253, 253 and 124
   * - R4
     - The mismatch budget does not close with a 100 um2 input pair.
     - serious
     - Input devices of at least 520 um2 in weak inversion, mirror outputs of at least 200 um2 in
       strong inversion.
     - mismatch row at tt (stretch, 0.4997% against 0.5%, with the stacks of R18); ``make
       mismatch-budget`` (core mirrors 0.31%, pair 0.19%, load 0.16%, resistors 0.20%); loop bench
       for the pole that the larger pair adds (51.0 degrees at ss_cold)
   * - R5
     - The VBE buffer's load error exceeds the pad budget at ss_cold with a 1 uA follower.
     - serious
     - The buffer is biased only in VBE mode, with the loop gain and output conductance set for
       the 10 MOhm pad load, and the pad gate inside its loop. Node b gets a dummy gate.
     - testpad (at most 0.187 mV) and buffer_loop (at least 75.5 degrees) benches at every corner
   * - R6
     - The stock flow's port buffers and decap cells alone can exceed the IDDQ target.
     - serious
     - The flow runs with DONT_BUFFER_PORTS = 1 and no decap fill. Every whole-circuit bench
       simulates the flow's routed netlist, tap and fill cells included, from the kit's cell
       netlists.
     - iddq row at ff_hot (stretch, 4.63 nA on the routed netlist); flow rows (slack 0.858 ns slow
       and 0.085 ns fast, no routing violation)
   * - R7
     - Headroom figures of the plan were off.
     - minor
     - Corrected figures are used for sizing.
     - line row at ss_cold (0.0061%), function rows at every corner (0.59684 to 0.59943 V)
   * - R8
     - A cascode bias fed through a cascode has a zero-current state after IDDQ that the kick
       cannot leave.
     - serious
     - The cascode bias and the amplifier tail are fed from an uncascoded copy on vg, and the
       start-up senses a branch copy behind a cascode.
     - project row modes_recovery at every corner (at most 54.7 us)
   * - R9
     - A change between the two normal codes passes through IDDQ and cuts the cascodes.
     - serious
     - The disable is asserted only after at least 100 ns and released at once, and the pull-ups
       are long devices.
     - project rows modes_skew at every corner (at most 0.016%) and
       modes_disable_delay (at least 251 ns)
   * - R10
     - Leakage onto vg at ff, 100 C is multiplied into vref.
     - serious
     - Every switch and kick device on vg and vc has L of at least 1 um and is stacked where it can
       be.
     - project row vg_leakage at every corner at 100 C (vg_leakage bench, 0.0055 nA at ff_hot in
       the spec run at ceb5cd5)
   * - R11
     - The decoder's IDDQ leakage was taken from state averages.
     - minor
     - Both decoder outputs are high in IDDQ, and the cells were chosen from the state-specific
       leakage of the kit's Liberty.
     - iddq row at ff_hot (stretch, 4.63 nA for the whole macro)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At -20 C a release at 45% of nominal current lies inside the dead zone (0.55 V across r_vbe
       against a VBE1 of 0.755 V), so a part whose offset favours vb rests near 0.27 V.
     - serious
     - The release threshold is a replica current into a res_xhigh_po sense resistor, so it tracks
       r_vbe, and is set above 61% of nominal current at -20 C.
     - project rows startup_mismatch (worst 63.1 us at ss_cold) and startup_release (release at
       78.6%, 77.5% and 87.7% of nominal current at tt, ss_cold and ff_hot, read on the replica)
   * - S2
     - The only configuration is of kind models, so the extracted rows can pass on the schematic.
     - serious
     - The core is drawn, and every deck of ``signoff/bandgap.toml`` simulates its extraction. The
       configuration of kind analog, ``signoff/bandgap_core.toml``, holds the drawn core to zero
       DRC errors, an LVS match and a row of its own.
     - ``signoff run signoff/bandgap_core.toml`` (DRC, LVS, pex, row core_vref, planted layout
       fault); drift, line, psrr and supply rows on the extracted core
   * - S3
     - No row limits the modes bench, so a failed return from IDDQ or a wrong code 11 passes.
     - serious
     - Project rows hold the output in codes 00, 01 and 11 to the vref_corners window, the
       recovery from IDDQ to 100 us, and the skew excursion to 1%.
     - project rows modes_vref_normal, modes_vref_test, modes_vref_other_normal, modes_recovery,
       modes_skew at every corner (0.59684 to 0.59943 V in every code)

Review of the first landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - The start-up overshoots the output: vref peaks at 0.99 V for about 2 us during power-up from
       the 10 us ramp at tt, at 1.15 V from a 1 us ramp at ff, 1.98 V, -20 C, and near 0.9 V on
       the return after a 20 us collapse of the supply.
     - serious
     - Cfilt, 10.8 pF of MIM from vref to vss in the core, filtered the output with r_out at 4 us,
       and is now 18 pF (D1). A weaker kick, a larger compensation capacitor and less gate load on
       nodes a and b were tried first and left vref between 0.71 and 0.81 V (design note on the
       start-up overshoot).
     - project rows startup_peak at every corner (peak bench: 1 us ramp from cold, 10 us ramp after
       a collapse) and startup_peak_mismatch over 30 samples at each corner (startup bench: 10 us
       ramp from cold, 1 us ramp after a collapse)
   * - R13
     - The leaf schematics are grids of kit symbols joined by net labels, typed out from device
       tables, so the topology cannot be read from them at a review.
     - minor
     - The five leaf schematics are drawn with wires, supply at the top and ground at the bottom,
       with the reason for each size beside its device. They are the sources, and the device
       tables and their writer are gone.
     - netlists equal to the former ones line for line; LVS of the core; function bench at tt
       (0.59932 V, unchanged)

Review of the corners and mismatch
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Two of 300 mismatch samples at tt settled at vref near 1.7 V, because the first operating
       point of a power-up deck put vb at -2768 V in one and the start-up's sense node at -1.45 GV
       in the other, where the kit's res_xhigh_po expression misbehaves.
     - serious
     - Every deck that powers the macro up starts from uic, and the decks that need an operating
       point set a nodeset on the sense node as well.
     - ``make mismatch-long`` (300 samples from 0.5856 to 0.6131 V)
   * - C2
     - The mismatch stretch row cannot be met by sizing: the core mirrors carry 56% of the output's
       variance, and the kit caps their length at 20 um.
     - serious
     - The mirrors and the amplifier's load are stacks of two L = 20 um devices and the input pair
       is W 240, L 6.5 (R18).
     - ``make mismatch-budget`` (0.452%); mismatch row at tt on the extracted core
   * - C3
     - At the crossings of the ranges the start-up releases at 57.6% and 63.4% of nominal current
       at 1.4 V and 100 C and at 91.7% at ss, 1.98 V, -20 C, outside 65 to 90%.
     - serious
     - The pull-up copies the core current and the threshold device works in moderate inversion
       (R14).
     - ``make crossings`` (design note on the crossings)
   * - C4
     - The extracted core, with 655 resistor units, made the macro's decks several times slower,
       and every point of a DC sweep on it fell back to gmin stepping.
     - minor
     - KLU for every deck, a nodeset on the drift fixture's core, and the release bench as a slow
       transient on the replica's sense resistor.
     - CI wall time in the README
   * - C5
     - No operating point of the whole macro converges by Newton alone, even from a neighbouring
       temperature's solution: every point falls to gmin stepping, about 1800 iterations and 27 s
       on the extracted macro, and with the extracted amplifier one point at tt fell on into
       source stepping and an overflow of res_xhigh_po's model. The core with an ideal amplifier
       and linear resistor bodies does the same.
     - minor
     - Open. The point checks now also catch the core's second stable state and the leakage
       fixture has a bench of its own. With the core in 10 um units and the redrawn amplifier,
       gmin stepping reaches every point, and the macro's decks simulate the amplifier's
       extraction since 5e33b68 (design note on operating points with the extracted amplifier).
     - ``operating_point_newton`` in ``signoff/pending``; the drift row in the CI run at 5e33b68
   * - C6
     - Every deck on the extracted macro spent most of its time in the core's 655 resistor units of
       4 um, each a behavioural resistor to the sign-off models, and a clean-clone CI run took 1922
       s on 8 cores against its 1500 s.
     - minor
     - The core's array is drawn in 10 um units, r_ptat, r_vbe and r_out 10, 102 and 50 of them,
       which halves a power-up transient's time, keeps vref within 0.3% of 0.600 V at tt and halves
       the output's slope over temperature (design note on the length of the core's resistor
       units).
     - CI wall time in the README; every row in the CI run at 8c46f19

Review of the model, the decoder and the schematics
---------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The flow's own synthesis maps the decoder onto nor2b_2 and nand2b_1, which leak more than
       and2b_1 and or2b_1 with both outputs high in IDDQ.
     - minor
     - The flow starts from the project's own mapping (``rtl/mode_decoder.ys``).
     - iddq row at ff_hot on the routed netlist
   * - V2
     - The flow's final Verilog leaves out the tap and fill cells, so the whole-circuit decks would
       not hold what is placed.
     - minor
     - The decks' netlist is written from the final database with its power pins, and every cell
       is checked against the kit's netlist.
     - unit tests of ``scripts/decoder_spice.py``; iddq row
   * - V3
     - The model's offset term is linear. With the amplifier's load mirror output at twice its
       width (26 mV of offset at tt) the model is 65 mV from the transistors (``signoff sim
       signoff/bandgap.toml model`` on a patched copy, as for the two figures below).
     - minor
     - The datasheet states that the model holds near the amplifier's real offset (about 14 uV).
       The planted fault, the same device at 12 um (6.9 mV), still agrees within 0.34 mV and is
       caught on the model's output (0.558 V at tt).
     - model_agreement row at every corner; planted fault on model_vref

Review of the drawn core, the model and the views
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - At ss, 1.98 V, -20 C with res and cap low the start-up released at 94.4% of nominal current,
       and the mismatch of its release device and replica (about 2% sigma) could take a part past
       100%, where the kick stays on. No run sampled it.
     - serious
     - The pull-up copies the core current through the stacked replica's gate, with a weak
       trickle beside it that a detector on the sense node switches off before the release (R20),
       and the threshold device is an nfet_01v8_lvt in moderate inversion with a pnp shunt on the
       sense node for the hot corners.
     - startup_release at every corner and crossing (67.7 to 87.3% on the extracted macro with
       the start-up's first layout, design note on the start-up release and the supply); the
       30-sample record at ss_high_cold is still to be made (``crossings_rerun`` in
       ``signoff/pending``)
   * - R15
     - Leaving the VBE test mode with the pad loaded pulls vref up to 91 mV low, because the
       buffer's turn-on and turn-off reach the core through node a. A run on the stacked design
       confirmed it (26.5 mV at tt on leaving code 01): the input device's channel charge, about
       1 pC, is drawn from node a when the tail is pulled to vss.
     - serious
     - While off, the buffer's tail is held at tail_ref, a follower of va at the pair's working
       current density, and the tail sink ramps in over about 20 us after the folds, so the input
       device stays in saturation (design note on entering and leaving the VBE test mode).
     - project row modes_test_excursion, entering and leaving code 01 from 00 and from 11, at most
       1% at every corner; ``make crossings``
   * - R16
     - The start-up's W 0.42, L 20 pfet_01v8 pull-up fails BSIM4's "Pclm is not positive" check at
       ss, -20 C, which signoff's start-up file silences.
     - minor
     - The pull-up is gone. No W 0.42 device of the start-up is longer than 16 um, and a bare
       W 0.42 device passes the check at L = 18 um and fails it at L = 20 um.
     - the check without ng_nomodcheck (design note on the start-up's model check)
   * - R17
     - The drift sweep converged to a false operating point at 25 C at sf, 1.4 V, -20 C (10122
       ppm/C), because every point of a temperature sweep is a fresh operating point.
     - minor
     - The sweep is a loop of checked operating points. A point with a net outside the rails or va
       more than 50 mV from vb is solved again from a power-up transient (optran), and a point
       still off leaves no table.
     - drift bench at every corner and crossing (one point solved again at ff_hot, 27.3 to 31.3
       ppm/C at the crossings); the sweep's point at each crossing's temperature equals the
       function bench's within 5 uV
   * - R18
     - The plan's mirror budget took 0.2% of current sigma for a 200 um2 device and ignored the
       kit's 20 um limit on L.
     - minor (plan)
     - The core mirrors, the uncascoded copy, the vc diode, the amplifier's load and the start-up's
       replica are stacks of two L = 20 um devices, and the input pair is W 240, L 6.5. The plan's
       budget is corrected.
     - mismatch row at tt on the extracted core (0.4997% over 30 samples in the README's run);
       ``make mismatch-long`` (0.423% over 300 samples at a05a054, a 3-sigma spread of 1.27%); ``make
       mismatch-budget`` (0.452%)
   * - V1
     - The supply current is bound on the schematic and on the extraction, but only the extracted
       figure was recorded.
     - minor
     - Both are recorded in the README.
     - ``signoff sim signoff/bandgap.toml supply --corner tt --schematic`` (7.08 uA) beside the
       CI run's extracted figure
   * - V2
     - The decks' decoder netlist was named for placement (``mode_decoder_placed.v``) while the
       README called it routed.
     - minor
     - The netlist is written from the flow's final database (``6_final.odb``), with power pins,
       tap and fill cells, as ``build/flow/mode_decoder_final.v``, and the README says so.
     - unit tests of ``scripts/decoder_spice.py``; iddq row on that netlist
   * - V3
     - CI took 1786 to 2092 s on 8 cores against the specification's aim of 1800 s, mostly in the
       30-sample start-up and peak rows on the extracted core.
     - minor
     - The start-up settling and the start-up peak over mismatch come from one deck and one set of
       30 samples, and the power-up, mismatch and function decks run at a maximum step of 0.5 us.
     - CI wall time in the README

Review of the stacked design
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - The start-up rows cannot fail on a part that lands in the core's second stable state (va
       equal to vb with the pnps off, vref near 0.23 V), because the settling measure takes the end
       of the record as final, and no row holds the level after the supply's collapse and return.
     - serious
     - Project rows hold the output's level before the collapse and after the return inside the
       vref_corners window, and the return's settling, over 30 samples at every corner. The start-up
       deck's measures and its return settling read the record up to its last 10 us, so a transient
       that stops short fails.
     - project rows startup_level, startup_return_level and startup_return
   * - R20
     - The start-up's trickle follows the supply (10 nA at ss_cold, 103 nA at ss, 1.98 V, -20 C) and
       moves the release from 77.5% to 88.3%; 30 samples at ss_high_cold reached 89.75%. At 1.98 V
       and cold the kick was not fully off in normal operation (0.079 nA onto vg).
     - minor
     - A detector on the sense node switches the trickle off once the core carries current, well
       before the release, and Rsense and Rshunt are re-centred (design note on the start-up release
       and the supply). vg_leakage runs at every corner. An sf, 1.98 V, -20 C crossing with res and
       cap low is added.
     - startup_release at every corner and crossing; vg_leakage at every corner; ``make
       crossings`` with the release over 30 samples at ss_high_cold
   * - R21
     - buffer_loop printed its operating point but no row held it, so its phase margin could be
       read on a false operating point.
     - minor
     - Rows hold the output at that operating point in the vref_corners window and the pad within
       3 mV of va.
     - project rows buffer_loop_operating_point and buffer_loop_pad
   * - R22
     - The release share divided a forced copy's replica current by a second copy's, each with its
       own mismatch draw.
     - minor
     - One copy serves both runs of a sample: the loop is closed for the nominal output, then opened
       with its gates forced, and the output is read with the gates held where the kick let go
       (design note on the release share).
     - startup_release
   * - R23
     - The crossings record predated the input pair's widening to W 240 um. Power-up from a 1 us
       ramp at ss, 1.98 V, -20 C with res and cap low peaked at 0.655 V.
     - minor
     - ``make crossings`` runs every bench at the seven crossings, then the release, the power-up
       peak and psrr over 30 samples at ss_high_cold and the peak and psrr over 30 samples at
       sf_low_cold. On the drawn design (ceb5cd5, with the loop and psrr decks' nodesets of
       9b6499e and 2783f51) every row is met at every crossing, nominal; the 30-sample power-up peak at
       ss_high_cold reaches 0.6582 V, under the limit (0.6464 V with the core in 10 um units at
       3c10017, where every row is again met nominal). psrr over 30 samples at sf_low_cold fell to
       35.7 dB (36.4 dB at 3c10017), because the amplifier's input device Mina ran 0.114 V from
       triode there. The input pair became nfet_01v8 of standard threshold, W 160 um, with Cc of
       3.6 pF (5e33b68), which gives Mina 0.223 V and the loop 8.5 dB more gain at that crossing
       (design note on supply rejection over mismatch at sf, 1.4 V, -20 C). ``make crossings`` at
       bf5ea06 then met every row at every crossing; over 30 samples the peak at ss_high_cold
       reaches 0.6334 V and psrr at sf_low_cold falls no lower than 58.0 dB.
     - ``make crossings`` (design note on the crossings)

Findings of the stacked design
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - With the stacked core, the wider pair and the copied pull-up, vref peaked at 0.663 V at
       ff_hot during power-up from a 1 us ramp on the extracted core.
     - serious
     - Cfilt is 18 pF, ten MIM units over the resistor array, so the core's area is unchanged. The
       start-up settles later for it (62.4 us at ss_cold).
     - startup_peak at every corner and crossing (at most 0.6277 V, at ff_hot, with the weak
       pull-up of D2); startup_peak_mismatch over 30 samples at each corner (at most 0.6293 V)
   * - D2
     - With the kick armed only by the edge of dis_b, the core restarted about 110 us after a 20 us
       collapse of the supply at sf, 1.4 V, -20 C, because dis_b stays near 0.5 V through the
       collapse and the copied pull-up is off with the core.
     - serious
     - A weak trickle pull-up beside the copy arms the kick whenever the core is off (R14).
     - peak bench at sf_low_cold (return with a 10 us ramp back to 0.5974 V by 70 us after it);
       startup bench's return after a collapse
   * - D3
     - With stacked core mirrors and the former single-device amplifier load, the amplifier had
       0.7 mV of systematic offset and psrr at sf, 1.4 V, -20 C read 34.2 dB against 40 dB.
     - serious
     - The amplifier's load is stacked like the mirrors, so its diode sits at vg's voltage.
     - psrr at every crossing (50.3 dB at sf_low_cold, extracted core)
   * - D4
     - The model bench found no output mirror in the stacked core, since no single device joins
       vdd to po, and one point of its temperature sweep fell to a false operating point at ff_hot.
     - minor
     - The bench follows each stack from its drain to vdd and sets start values on the stacks'
       mid nodes.
     - model rows at every corner; the amplifier load fault, caught on model_vref
   * - D5
     - The datasheet allowed a light vbe_pad load (the buffer rings), bounded the disable delay
       unchecked, and omitted the input pair's departure.
     - minor
     - vbe_pad: 10 MOhm and 50 pF in code 01; delay: at least 100 ns; departure listed.
     - datasheet
