# Entering and leaving the VBE test mode pulled vref

With the pad loaded by 10 MOhm and 50 pF, leaving code 01 for 00 or 11 pulled vref 26.5 mV low at
tt on the extracted core (4.4%, `signoff sim signoff/bandgap.toml modes --corner tt`). Entering
moved it less than 2 mV. The buffer's input device on va (M17, nfet_01v8_lvt W 260, L 2, about
4.4 pF of gate) sat in strong inversion while the buffer was off, with its tail pulled to vss by
M16, and in moderate inversion with the tail near 0.24 V while on. When M16 pulled the tail down,
the extra channel charge, about 1 pC, was drawn from node a within about 100 ns, which the run
showed as va falling and the loop answering on vg.

Three changes did not hold:
- M32, the dummy gate on vb, with its source and drain on the tail moved vb the other way and by
  more, because M32 has no drain current and so a full channel, and entering then read -33 mV.
- With M16 removed, the tail floats at its working level after the buffer turns off, so leaving
  read 0.3 mV, but the first entry after power-up still found the tail at 0 V and read -12 mV.
- With the tail held as below, the first entry at ss_cold still read -10.3 mV, because the bias
  nets start from vss and the PMOS sources and the tail sink rise at once. M17 then takes the
  whole 34 uA tail while its fold gives 24 uA, so its drain collapses into triode under va.

Fix, in three parts:
- M16 joins the tail to tail_ref while off. M33 (nfet_01v8_lvt W 0.42, L 2, gate on va) and M34
  (nfet_01v8 W 0.42, L 16, gate on vnb, about 35 nA) make tail_ref at the pair's working current
  density, so the input device's channel charge hardly changes between modes.
- The tail sink M15 stands on M35 (W 40, L 0.5), whose gate soft rises over about 20 us. A copy of
  the source bias, M36 (pfet_01v8_lvt W 0.42, L 16, gate on vbp), charges it and the gate of M38
  (nfet_01v8 W 10, L 10), and M37 holds it at vss in every other mode. The pair's current ramps in
  after the folds, so M17 stays in saturation.
- M34 is L 16, because at L 20 the whole-circuit transients at ss_cold failed at their initial
  timepoint ("Timestep too small", on a core pnp).

The pad now settles in 5.6 to 12.8 us (testpad bench), against 1.2 to 6.0 us before, which the test
procedure allows for. The largest excursion on entering or leaving code 01 from 00 and from 11 is
held by the project row modes_test_excursion (at most 1%). On the macro with the other blocks
extracted and the buffer on its schematic it read 0.47%, 0.67% and 0.39% at tt, ss_cold and ff_hot,
and 0.38 to 0.66% at the crossings.
