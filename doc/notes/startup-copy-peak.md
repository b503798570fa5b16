# Start-up peak with the copied pull-up

With the pull-up copied from the core current, the first cut (Msense nfet_01v8_lvt W 2.5, L 20,
kick devices W 0.42 with no resistor) released inside its window at every corner but missed the
startup_peak row at every corner with a 1.8 or 1.98 V supply (peak bench, schematic core,
`signoff sim crossings/bandgap.toml peak --corner CORNER --samples 0 --schematic -j 2`):

| corner | tt | ff_hot | ss_high_cold | ff_high_cold |
|---|---|---|---|---|
| vref peak (V) | 0.728 | 0.746 | 0.811 | 0.865 |

The corners at 1.4 V read 0.616 to 0.637 V. The old pull-up with the same stacked replica read
0.601 V at tt and 0.625 V at ss_high_cold.

At ff_high_cold the copied pull-up held the kick node near 1.8 V, and the kick current rose to
8.9 uA until the release, where the old pull-up had let it taper to 3.4 uA before. The gate of
Msense (50 um2, roughly 0.4 pF) on the 3.7 MOhm sense node also adds an estimated lag of 1.5 us.
vg fell to 1.03 V against 1.16 V with the old circuit, and the branch current overshot while the
core's nodes a and b caught up (design note "Start-up overshoot").

Attempts, peak bench at the corners shown:

| change | ff_high_cold (V) | ss_high_cold (V) | other effect |
|---|---|---|---|
| Ckick 0.05 or 0.1 pF instead of 0.2 pF | 0.816 to 0.830 | | none on the peak |
| two nfet diodes clamping kick | 0.614 | 0.637 | kick below 1 uA at the hot corners, no release |
| Mkg1 and Mkg2 at L = 12 um | 0.653 | 0.657 | not taken, the kick at 1.4 V (2.1 to 2.9 uA at L = 4 um) would fall near the bench's 1 uA criterion |
| Msense W 1, L 8 | 0.705 | 0.692 | |
| Msense W 1.2, L 8, Mkg at W 1 with Rkick of about 140 kOhm | 0.621 | 0.650 | |

Fix: Msense at W 1.35, L 8 (11 um2), and Rkick in the source of the kick stack, which reduces the
rise of the kick current with the supply (2.0 to 2.4 uA at 1.4 V, 4.8 to 5.0 uA at 1.98 V). The
peak bench then reads at most 0.621 V at the nine corners, and the startup_peak_mismatch row reads
at most 0.623 V over 30 samples at ff_hot (`signoff sim signoff/bandgap.toml peak --corner ff_hot
--schematic -j 2`).
