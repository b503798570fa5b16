# Start-up release followed the supply through the trickle

The six always-on pull-up devices that arm the kick after a brownout (Mtr1 to Mtr6, pfet_01v8 W 0.42,
L 16, gates on vss) carried a current that rises with vdd: 10 nA at ss_cold against 103 nA at ss,
1.98 V, -20 C with res and cap low. It added to the copied pull-up at the release, so the release
moved from 77.5% of nominal at ss_cold to 88.3% at ss_high_cold, and 30 mismatch samples there
reached 89.75% against the 90% limit of startup_release.

Fix: the trickle now reaches the kick through Mts (pfet_01v8 W 0.42, L 1), which a small detector
opens only while the core carries little current. Mdet (nfet_01v8_lvt W 2, L 1, gate on sense)
pulls det down against a pull-up of its own (Mdp1 to Mdp6, like the trickle), and the inverter
Msw1, Msw2 turns that into sw, the gate of Mts. Mdet has twelve times the W/L of Msense, so det
falls well before the kick lets go, and the release is decided by the copy against Msense alone.
After a brownout sense is at 0 V, so the trickle arms the kick as before.

Two first cuts failed:
- Mdet on the trickle's own node pulled the kick node down through Mts, so it released the kick
  itself at ss_cold (74.4% with W 2, L 1) and the release point moved with Mdet's size.
- Mdet of W 4, L 2 on that node added enough gate to sense that the power-up peak at
  ss_high_cold rose from 0.640 to 0.660 V on the schematic.

With the trickle out of the release, the rest of the supply dependence is the copy running short
of headroom at 1.4 V: the kick lets go with its node near 1.0 V, and the bound Mlim1, Mlim2 then
leaves Mup1, Mup2 about 0.1 V. An lvt bound, a W 2 bound and lvt kick devices moved the whole
window without narrowing it, and were not kept. The window was narrowed instead at the hot end:
Rshunt went from L 1000 to L 612, which lifts the hot corners, and Rsense from L 1240 to L 1183.2
(58 units of 20.4 um), which lowers every corner.

Release on the extracted macro, `signoff sim crossings/bandgap.toml release --samples 0` over the
three sign-off corners and the seven crossings (design note "Crossings of the specification's
ranges"):

| corner | tt | ss_cold | ff_hot | ff_low_hot | ss_high_cold | ff_high_cold | ss_low_hot | sf_low_cold | fs_low_cold | sf_high_cold |
|---|---|---|---|---|---|---|---|---|---|---|
| release (%) | 76.07 | 79.63 | 80.82 | 67.67 | 87.31 | 76.36 | 86.98 | 71.99 | 79.47 | 78.42 |

The supply still moves the release by about 6 points between 1.4 and 1.98 V at ss, -20 C, against
11 before. The static current is unchanged: once the core runs, Mts cuts the trickle off, and the
detector's pull-up sinks its 10 to 100 nA through Mdet, where the trickle used to sink its own
through Msense.
