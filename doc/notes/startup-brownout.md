# Start-up after a brownout at sf, 1.4 V, -20 C

With the pull-up copied from the core current and the kick armed only by Ckick, the return after a
20 us collapse of the supply restarted late at sf_low_cold. On the extracted core the peak bench's
output was still at 1.3 mV 60 us after its 10 us return ramp, and the startup bench's output was
still 6% low 80 us after its 1 us return ramp (`signoff sim crossings/bandgap.toml peak startup
--corner sf_low_cold --samples 0`). A longer run of the peak deck on the schematic core found the
core back only about 110 us after the supply.

During the collapse dis_b stays near 0.52 V, held up by its driver's well diode, while the kick
node is pushed to -0.21 V and vg to -0.35 V through the compensation capacitor. The return then
lifts dis_b by 0.88 V only, so Ckick brings the kick node to about 0.53 V, below what the kick
stack needs at slow NMOS, 1.4 V and -20 C. The copied pull-up carries nothing while the core is
off, so nothing else raises the kick node, and the core came back only as vg drifted down.

Fix: a weak pull-up beside the copied one, six pfet_01v8 of W = 0.42 um, L = 16 um in series with
their gates on vss (Mtr1 to Mtr6), feeding the same node through the current bound of Mlim1 and
Mlim2 and opened by Mpen in IDDQ. It arms the kick whenever the core is off, whatever the edge of
dis_b. L = 16 um because W = 0.42 um at L = 20 um fails the kit's ss model check ("Pclm is not
positive" at -20 C), while L = 18 um and shorter pass it. The extra pull-up current raised the
release share by about 3 points, so Rsense went from L = 1170 to L = 1240 um to bring it back. With
the fix the peak bench's output is back at 0.5974 V by 170 us at sf_low_cold on the schematic core,
and the release stays inside 65 to 90% at every corner (design note "Crossings of the
specification's ranges").
