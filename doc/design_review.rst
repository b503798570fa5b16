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
     - resistor bench (cold-to-hot ratio 1.0032 under sign-off), drift bench (29.2 to 31.7 ppm/C),
       ``make drift-tc`` (13.8, 26.6 and 17.1 ppm/C at tt, ss_cold and ff_hot)
   * - R2
     - The start-up releases inside the dead zone, where va and vb differ by less than the
       amplifier's offset, and a mismatched part rests at a low-current state.
     - serious
     - The kick is released only when a replica of the branch current, behind a cascode, passes a
       threshold above the dead zone at every corner. It is held off in IDDQ and re-armed on exit.
     - startup bench at every corner (17.5 to 31.5 us); project row startup_mismatch, 30 samples at
       each corner (worst 32.1 us at ss_cold)
   * - R3
     - Resistor ratios cannot be set finely enough with few, long units.
     - serious
     - One unit segment of w = 2.85 um for every ratioed resistor, r_ptat of at least 12 units.
       Unit counts stand beside each resistor in the core schematic.
     - drift and function benches at tt (30.3 ppm/C, 0.59943 V); unit counts 25, 253, 253 and 124
   * - R4
     - The mismatch budget does not close with a 100 um2 input pair.
     - serious
     - Input devices of at least 520 um2 in weak inversion, mirror outputs of at least 200 um2 in
       strong inversion.
     - mismatch row at tt (stretch, 0.70% against 0.5%, missed and listed); loop bench for the
       pole that the larger pair adds (53.2 degrees at ss_cold)
   * - R5
     - The VBE buffer's load error exceeds the pad budget at ss_cold with a 1 uA follower.
     - serious
     - The buffer is biased only in VBE mode, with the loop gain and output conductance set for
       the 10 MOhm pad load, and the pad gate inside its loop. Node b gets a dummy gate.
     - testpad (at most 0.18 mV) and buffer_loop (at least 71.7 degrees) benches at every corner
   * - R6
     - The stock flow's port buffers and decap cells alone can exceed the IDDQ target.
     - serious
     - The flow will run with DONT_BUFFER_PORTS = 1 and no decap fill. The decoder is simulated from
       the kit's cell netlists in every whole-circuit bench.
     - iddq row at ff_hot (stretch, 6.3 nA on the mapped netlist); the flow is not built yet and is
       listed in ``signoff/pending``
   * - R7
     - Headroom figures of the plan were off.
     - minor
     - Corrected figures are used for sizing.
     - line row at ss_cold (0.0033%), function rows at every corner (0.59697 to 0.59961 V)
   * - R8
     - A cascode bias fed through a cascode has a zero-current state after IDDQ that the kick
       cannot leave.
     - serious
     - The cascode bias and the amplifier tail are fed from an uncascoded copy on vg, and the
       start-up senses a branch copy behind a cascode.
     - project row modes_recovery at every corner (at most 20.2 us)
   * - R9
     - A change between the two normal codes passes through IDDQ and cuts the cascodes.
     - serious
     - The disable is asserted only after at least 100 ns and released at once, and the pull-ups
       are long devices.
     - project row modes_skew at every corner (at most 0.175%)
   * - R10
     - Leakage onto vg at ff, 100 C is multiplied into vref.
     - serious
     - Every switch and kick device on vg and vc has L of at least 1 um and is stacked where it can
       be.
     - project row vg_leakage at ff_hot (drift bench, 0.0022 nA)
   * - R11
     - The decoder's IDDQ leakage was taken from state averages.
     - minor
     - Both decoder outputs are high in IDDQ, and the cells were chosen from the state-specific
       leakage of the kit's Liberty.
     - iddq row at ff_hot (stretch, 6.3 nA for the whole macro)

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
     - project rows startup_mismatch (worst 32.1 us at ss_cold) and startup_release (release at
       77.9%, 79.5% and 69.1% of nominal current at tt, ss_cold and ff_hot)
   * - S2
     - The only configuration is of kind models, so the extracted rows can pass on the schematic.
     - serious
     - A configuration of kind analog for the drawn core will carry the drift, line, PSRR and
       supply rows on the extracted netlist. It is listed in ``signoff/pending`` until the layout
       lands.
     - not built yet
   * - S3
     - No row limits the modes bench, so a failed return from IDDQ or a wrong code 11 passes.
     - serious
     - Project rows hold the output in codes 00, 01 and 11 to the vref_corners window, the
       recovery from IDDQ to 100 us, and the skew excursion to 1%.
     - project rows modes_vref_normal, modes_vref_test, modes_vref_other_normal, modes_recovery,
       modes_skew at every corner (0.59697 to 0.59961 V in every code)
