# Start-up overshoot

In the first cut vref peaked at 1.70 V after power-up. vc stayed at vdd after the kick fired, so the
cascodes were shut, the replica behind its cascode saw no current, and the kick kept pulling vg
down until the mirror gates were far below their working point.

Fix: the kick also pulls vc low through two stacked L = 8 um devices (limited by the vc diode), and
the kick on vg is weaker. Settling is unaffected (18 to 32 us), but vref still peaks at 0.97 V for
about 2 us during power-up at tt and ss_cold (0.80 V at ff_hot). No row limits this. A kick that
follows the replica more gently would remove it.
