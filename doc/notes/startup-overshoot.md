# Start-up overshoot

In the first cut vref peaked at 1.70 V after power-up. vc stayed at vdd after the kick fired, so the
cascodes were shut, the replica behind its cascode saw no current, and the kick kept pulling vg
down until the mirror gates were far below their working point. The kick was changed to pull vc low
as well, through two stacked L = 8 um devices (limited by the vc diode), and the kick on vg was made
weaker.

vref then still peaked at 0.99 V at tt and 0.98 V at ss_cold from the 10 us ramp, at 0.89 V on
the return after a 20 us collapse of the supply, and at 1.15 V from a 1 us ramp at ff, 1.98 V,
-20 C. While the pnps barely conduct, nodes a and b are r_vbe (770 kOhm) against about 5 pF of gate
load, so they lag the branch current by a few microseconds. The amplifier keeps pulling vg down
through that lag, the branch current overshoots by about 65% for about 2 us after the kick lets go,
and the output branch, which has no loop of its own, passes the overshoot to vref through
r_out and the 2 pF load (0.74 us).

Attempts, read on the schematic with the first form of the peak bench (`signoff sim
signoff/bandgap.toml peak`, largest vref from cold power-up with a 1 us and with a 10 us ramp, with
the deck's corner edited to -20 C for the last column):

| change | tt | ss_cold | ff, 1.98 V, -20 C |
|---|---|---|---|
| none | 0.992 V | 0.979 V | 1.148 V |
| kick on vg five times weaker (Mkg1 and Mkg2 at L = 20 um) | 0.786 V | no operating point | |
| twice the amplifier tail | 0.813 V | | |
| compensation capacitor 1.5 times larger | 0.733 V | | |
| VBE buffer's input and dummy gates removed from a and b | 0.712 V | | |
| 5.4 pF from vref to vss | 0.690 V | 0.679 V | |
| 7.2 pF from vref to vss | 0.614 V | 0.600 V | 0.659 V |
| 10 pF from vref to vss | 0.599 V | 0.600 V | 0.599 V |

The loop's own lag sets most of the overshoot, so a gentler kick alone leaves vref near 0.79 V and
slows the start-up. Fix: Cfilt, a 10.8 pF MIM capacitor from vref to vss in the core, which with
r_out filters the output at 4 us. vref no longer rises above its final value at any corner, on the
return after a collapse, or over 30 mismatch samples (rows startup_peak and
startup_peak_mismatch). On the schematic, settling from the 10 us ramp grows from 22, 32 and 18 us to 30, 44 and 24 us
at tt, ss_cold and ff_hot (startup bench), and the supply rejection at 1 kHz is unchanged. The
peak bench now powers up from cold with a 1 us ramp and returns with a 10 us ramp after the
collapse, and the startup bench covers cold power-up from the 10 us ramp.
