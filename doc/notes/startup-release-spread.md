# Start-up release outside 65 to 90% at the crossings

The release bench read 61.4% at ff, 1.4 V, 100 C with res and cap high and 94.4% at ss, 1.98 V,
-20 C with res and cap low, against the startup_release window of 65 to 90% (`make crossings`,
core extracted, share read on the sense voltage). The weak pull-up, six pfet_01v8 with their gates
on vss, drew 23 nA at ss_cold against 123 nA at ss, 1.98 V, -20 C, and the sense device
(nfet_01v8, W 1, L 1, in weak inversion) released at a gate voltage of 0.39 V at ff, 100 C and
0.61 V at ss, -20 C, 1.98 V. Once the core mirrors became stacks of two L = 20 um devices, the
replica was stacked the same way, and the release moved to 62.9% (ff_low_hot) and 97.6%
(ss_high_cold) on the schematic.

## Design

The kick node is pulled up by a copy of the core current rather than by a current that follows
vdd, and the threshold device works in moderate inversion, where its gate voltage moves less with
temperature. A pnp shunt on the sense node delays the release at the hot corners alone.

| device | kit device and size | purpose |
|---|---|---|
| Mrep1, Mrep2 | pfet_01v8_lvt, W 4, L 20, in series | replica, one tenth of a core branch |
| Mrepc | pfet_01v8_lvt, W 4, L 2, gate on vc | cascode of the replica |
| Rsense | res_xhigh_po_0p69, L 1240 (3.9 MOhm) | sense resistor, tracks r_vbe |
| Rshunt, Qshunt1 to Qshunt4 | res_xhigh_po_0p69, L 1000 (3.2 MOhm), four pnp_05v5_W3p40L3p40 | shunt on the sense node |
| Mpen | pfet_01v8, W 0.42, L 1, gate on dis | opens the pull-up in IDDQ |
| Mup1, Mup2 | pfet_01v8_lvt, W 2, L 20, in series, gates on vg | pull-up, half the replica current |
| Mtr1 to Mtr6 | pfet_01v8, W 0.42, L 16, in series, gates on vss | weak pull-up beside the copy, arms the kick after a brownout |
| Mlim1, Mlim2 | pfet_01v8, W 1, L 20, in series, gates on vss | bound on the pull-up |
| Msense | nfet_01v8_lvt, W 1.35, L 8 | threshold |
| Ckick | cap_mim_m3_1, 10 by 10 um, from dis_b to kick | arms the kick |
| Mhold | nfet_01v8, W 0.42, L 1, gate on dis | holds the kick off in IDDQ |
| Mkg1, Mkg2, Mkg3, Rkick | nfet_01v8, W 1, L 4 twice and W 1, L 1 on dis_b, then res_xhigh_po_0p69, L 45 (about 140 kOhm) | kick on vg |
| Mkc1, Mkc2 | nfet_01v8, W 0.42, L 8, in series | kick on vc |

The pull-up copy has the replica's gate and half its width, so its current is a fixed fraction of
the branch current and does not follow the supply. The kick lets go when Msense, driven by the
replica current through Rsense, sinks more than the copy. At the release the copy carries about
40 nA (ss_cold) to 85 nA (ff_hot), where Msense is in moderate inversion.

Ckick replaces the DC part of the old pull-up. In the zero-current state the copy is off, so the
rise of dis_b at power-up and on every return from IDDQ couples into kick and starts the kick,
after which the growing copy current holds it until the release. In IDDQ, Mpen opens the pull-up
and Mhold holds kick at vss.

The shunt conducts once the sense voltage exceeds VBE of the four pnps in series with Rshunt. At
-20 C their VBE lies above the release point and the shunt is off. At 100 C it takes part of the
replica current, so the release needs a larger share of it. This is the part of the release that
follows VBE.

Mlim1 and Mlim2 bound the pull-up at 0.09 to 0.85 uA over the nine corners, below what Msense
sinks with its gate at 0.68 V. At the release they are close to triode and move it by up to 2
points. Without them the drift sweep found false operating points (design note "False operating
points with the copied pull-up"). Rkick and the short Msense keep the power-up
peak under the startup_peak limit (design note "Start-up peak with the copied pull-up").

The release bench now reads the share on the replica's drain current. The shunt and the voltage
coefficient of res_xhigh_po make the sense voltage a poor measure of current (with the shunt
absent, the voltage read 83.3% where the current read 85.6% at fs_low_cold). The bench also
powers its closed loop up from a 10 us ramp from 0 V rather than solving an operating point,
because with the copied pull-up some mismatch samples at ss_high_cold settled at vref = 1.91 V
with vg near 0 V.

## Results

Schematic core, `signoff sim crossings/bandgap.toml release --corner CORNER --samples 0 --schematic -j 2`.
The former column is the old pull-up with the stacked replica, read on the sense voltage.

| corner | release (%) | kick peak (uA) | former release (%) |
|---|---|---|---|
| tt | 77.07 | 3.78 | 83.48 |
| ss_cold | 80.79 | 1.97 | 86.96 |
| ff_hot | 77.75 | 4.94 | 73.82 |
| ff_low_hot | 67.21 | 2.11 | 62.95 |
| ss_high_cold | 88.13 | 5.03 | 97.57 |
| ff_high_cold | 77.16 | 4.82 | false operating point |
| ss_low_hot | 82.85 | 2.07 | 68.68 |
| sf_low_cold | 73.41 | 2.39 | 78.56 |
| fs_low_cold | 80.22 | 2.15 | 87.76 |

Over 30 mismatch samples (`--samples 30`) the release reads 86.80 to 89.81% (sigma 0.68%) at
ss_high_cold and 65.68 to 68.50% (sigma 0.64%) at ff_low_hot, so both ends of the window are held
by about 0.2 and 0.7 points only.

On the extracted core in build/layout, which still has single mirror devices, the release bench
reads 109.5% with vref at 0.83 V at tt (`signoff sim signoff/bandgap.toml release --corner tt -j 2`,
136 s), so the extracted figures wait for the redrawn core.

The window is mainly spent by the supply. With nominal res and cap at ss, -20 C, the release reads
81.4% at 1.4 V and 87.2% at 1.98 V (a configuration that adds these two corners to
`signoff/bandgap.toml`). Res low against res high moves it by about 1.3 points.

## With the weak pull-up

The edge of dis_b alone did not restart the core promptly after a brownout at sf_low_cold (design
note "Start-up after a brownout at sf, 1.4 V, -20 C"), so six pfet_01v8 of W 0.42, L 16 now pull
the kick node up beside the copy whenever the start-up is enabled, and Rsense is L 1240. Their
current follows the supply, which widens the release's spread with it: on the extracted core the
release reads 77.5% at ss_cold (1.4 V) and 88.3% at ss_high_cold (1.98 V). Extracted core,
`signoff sim signoff/bandgap.toml release --samples 0` at the sign-off corners and the crossings
pass of the design note "Crossings of the specification's ranges":

| corner | tt | ss_cold | ff_hot | ff_low_hot | ss_high_cold | ff_high_cold | ss_low_hot | sf_low_cold | fs_low_cold |
|---|---|---|---|---|---|---|---|---|---|
| release (%) | 78.56 | 77.46 | 87.74 | 68.13 | 88.25 | 79.06 | 81.63 | 70.18 | 77.62 |

Over 30 mismatch samples at ss_high_cold the release reads 87.20 to 89.75%, so the top of the
window is held by 0.25 points only. The margin at both ends is the start-up's weakest figure.

