# Notch on a short drop in the core layout

With the buses moved over the mirror rows, one vg drop left a gate bar 0.5 um below its bus. Its
via2 pad (0.34 um) and via3 pad (0.38 um) on metal3 were joined by a 0.30 um wire, and the two
notches between the pads were reported as metal3 spacing under 0.3 um, 14 times by Magic (met3.2)
and twice by KLayout (m3.2), in `signoff run signoff/bandgap_core.toml -j 2`.

Fix: a drop shorter than 0.8 um is drawn 0.38 um wide, as wide as its via3 pad. Longer drops stay
0.30 um wide, so that drops at the 0.64 um pitch keep their spacing.
