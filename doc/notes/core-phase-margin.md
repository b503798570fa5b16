# Core loop phase margin of 25 degrees in the first cut

The amplifier's mirror load was a stack of L = 40 um devices, whose pole (about 130 kHz) sat close
to the 128 kHz loop crossover.

Fix: a single pfet_01v8_lvt load of W = 10 um, L = 20 um at the current density of the core mirror,
W = 40 um mirror devices, and 10.8 pF of MIM on vg. The margin is 59 degrees at tt and 53 degrees at
ss_cold with the VBE buffer's gates on both core nodes. Matching the load's density to the mirror's
also removed a systematic offset of -520 uV, because the diode node now sits at vg.

The stacked design returns to a load of two L = 20 um devices in series, beside core mirrors built
the same way. Their lower transconductance brings the crossover down to 37 kHz at tt and 45 kHz at
ss_cold, so the margin is 60.0 degrees at tt, 54.0 degrees at ss_cold and at least 52.9 degrees at
every crossing, with the same 10.8 pF (design note "Core mirror length limited to 20 um by the
kit's models").
